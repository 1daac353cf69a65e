import math
import re

import numpy as np
import pytest

from banspread import model, system


# LINEAR LOOP
def test_crossover_without_c2_matches_closed_form():
    values = model.merged({"c2": 0.0})
    icp = values["iup"]
    a = icp * values["k1"] / (values["ndiv"] * values["c1"])
    tau = values["r1"] * values["c1"]
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    figures = model.linear({"c2": 0.0})
    assert figures["unity_mhz"] == pytest.approx(omega / (2 * math.pi) / 1e6, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.01)


def test_nominal_crossover_near_asymptote():
    values = model.merged()
    asymptote = values["iup"] * values["r1"] * values["k1"] / values["ndiv"] * values["c1"] / (values["c1"] + values["c2"])
    figures = model.linear()
    assert figures["unity_mhz"] == pytest.approx(asymptote / (2 * math.pi) / 1e6, rel=0.1)
    assert 3.0 < figures["unity_mhz"] < 5.0
    assert figures["closed_3db_mhz"] > figures["unity_mhz"]
    assert figures["phase_margin_sampled_deg"] < figures["phase_margin_deg"]


# OSCILLATOR
@pytest.mark.parametrize("vctrl", [0.25, 0.45])
def test_open_loop_fb_is_f_over_ndiv(vctrl):
    params = {"k2": -3e8, "cycles": 40}
    values = model.merged(params)
    expected = model.frequency(values, vctrl, 0.7) / values["ndiv"]
    measured = model.open_loop(vctrl, params, name=f"test_open_loop_{vctrl:g}")
    assert measured == pytest.approx(expected, rel=1e-7)


# CLOSED LOOP
def test_settling_from_50_ps():
    result = model.settle(name="test_settle")
    errors = result["errors"]
    assert result["start_error_ps"] >= 49.9
    assert result["wander_ps"] < 5
    assert max(map(abs, errors[-model.SETTLE_WINDOW:])) < 0.1 * max(map(abs, errors[:model.SETTLE_WINDOW]))
    assert result["settle_time_us"] is not None


def test_reference_step_moves_fb_later():
    result = model.step(name="test_step")
    cycle = model.STEP["step_cycle"]
    assert result["errors"][cycle] * 1e12 == pytest.approx(-20, abs=0.1)
    shifts = result["fb_shift"]
    assert all(later > earlier for earlier, later in zip(shifts[cycle:], shifts[cycle + 1:]))
    assert 0 < result["correction_ps"] < 20


# OUTPUT READER
ROWS = " time                   v(ref)                 v(fb)                  v(vctrl)\n"


@pytest.mark.parametrize("text", [
    "",
    " time v(ref) v(fb)\n 0 0 0\n 1e-9 0.7 0.7\n",
    ROWS + " 0 0 0 0.35\n 1e-9 0.7 0.7\n",
    ROWS + " 0 0 0 0.35\n 1e-9 0.7 abc 0.35\n",
    ROWS + " 0 0 0 0.35\n 1e-9 0.7 nan 0.35\n",
    ROWS + " 0 0 0 0.35\n 0 0.7 0.7 0.35\n",
    ROWS + " 0 0 0 0.35\n 1e-9 0.7 0.7 0.35\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(model.ModelOutputError):
        model.read_waveforms(path, ["ref", "fb", "vctrl"], stop=2e-9)


def test_missing_output_raises(tmp_path):
    with pytest.raises(model.ModelOutputError):
        model.read_waveforms(tmp_path / "loop.txt", ["ref", "fb", "vctrl"])


def test_header_without_corner_values_raises():
    with pytest.raises(ValueError):
        model.settle({"header": ".param vdd=0.7\n"}, name="test_bad_header")


# BAND LAW FITTED TO THE STRUCTURE
UNIT = 4e-6  # DAC step, A
KVI = 80e-6  # vtoi, A/V
BAND_HZ = (40e6, 1e15)  # f = 3.0 GHz + 40 MHz per unit + 1e15 Hz/A^2 (I - I at code 0)^2


def quadratic_bands(bent=0.0, calunits=16):
    """Bands of a linear DAC and vtoi with f quadratic in the ring current, bent adds a cubic term (Hz/A^3), and the CAL
    cell adds calunits DAC units."""
    from banspread import blocks

    volts = np.linspace(0.1, 0.6, 51)
    off = 250e-6 + UNIT * np.arange(blocks.CODES)
    currents = np.linspace(250e-6, 600e-6, 16)
    rise = currents - 250e-6
    hertz = 3.0e9 + BAND_HZ[0] / UNIT * rise + BAND_HZ[1] * rise ** 2 + bent * rise ** 3
    bands = blocks.Bands(off + calunits * UNIT, off, 0.35, volts, KVI * volts, currents, hertz)
    if bent:
        bands.fit = np.polynomial.polynomial.polyfit(currents, hertz, 3)
    return bands


def test_band_fit_reads_the_cal_step_on_the_pair_where_the_top_codes_compress_it():
    from banspread import blocks

    bands = quadratic_bands()
    bands.dac_on[48:] -= 8 * UNIT
    code = blocks.chosen_band(bands)
    fit = blocks.model_fit(bands, code, 0.15, 0.55, UNIT / KVI)
    assert bands.cal_units(range(blocks.CODES)) == pytest.approx(14, rel=1e-9)
    assert fit["calunits"] == pytest.approx(16, rel=1e-9) and fit["error"] < 1e3


def test_band_fit_moves_calunits_off_the_measured_step_where_the_dac_bends(monkeypatch):
    from banspread import blocks

    bands = quadratic_bands()
    bends = 0.02 * UNIT * (np.arange(blocks.CODES) - 25) ** 2 / 25
    bands.dac_off, bands.dac_on = bands.dac_off - bends, bands.dac_on - bends
    code = blocks.chosen_band(bands)
    searched = blocks.model_fit(bands, code, 0.15, 0.55, UNIT / KVI)
    monkeypatch.setattr(blocks, "CAL_SEARCH", 0.0)
    measured = blocks.model_fit(bands, code, 0.15, 0.55, UNIT / KVI)
    assert measured["calunits"] == searched["calunits_measured"] != searched["calunits"]
    assert searched["error"] < 0.9 * measured["error"]


@pytest.mark.parametrize("calunits", [16, 12.5, 21.0])
def test_band_fit_of_a_quadratic_structure_is_exact(calunits):
    from banspread import blocks

    bands = quadratic_bands(calunits=calunits)
    assert bands.cal_units([0, 40]) == pytest.approx(calunits, rel=1e-9)
    code = blocks.chosen_band(bands)
    fit = blocks.model_fit(bands, code, 0.15, 0.55, UNIT / KVI)
    # 3.99 GHz lies between codes 24 and 25 (3.9692 and 4.0100 GHz), so the search counts 32, 16, 24, 28, 26 and 25
    assert code == 25 and fit["pair"] == [24, 25] and fit["counted"] == [16, 24, 25, 26, 28, 32]
    rise = UNIT * code
    assert fit["f0"] == pytest.approx(3.0e9 + BAND_HZ[0] * code + BAND_HZ[1] * rise ** 2, rel=1e-9)
    assert fit["k1"] == pytest.approx((BAND_HZ[0] / UNIT + 2 * BAND_HZ[1] * rise) * KVI, rel=1e-7)
    assert fit["k2"] == pytest.approx(BAND_HZ[1] * KVI ** 2, rel=1e-5)
    assert fit["error"] < 1e3 and fit["step"] == pytest.approx(BAND_HZ[0] + 2 * BAND_HZ[1] * UNIT ** 2 * code, rel=1e-6)
    assert fit["calunits"] == pytest.approx(calunits, rel=1e-9) and fit["calunits_measured"] == pytest.approx(calunits, rel=1e-9)


def test_band_fit_error_is_the_worst_point_of_a_bent_structure():
    from banspread import blocks

    bands = quadratic_bands(bent=-2e19)
    code = blocks.chosen_band(bands)
    vunit = UNIT / KVI
    fit = blocks.model_fit(bands, code, 0.15, 0.55, vunit)
    law = system.merged({key: fit[key] for key in ("f0", "k1", "k2", "v0", "vunit", "code0", "calunits")})
    worst = max([abs(system.frequency(law, 0.35, one) - bands.frequency(one, 0.35)) for one in fit["counted"]]
                + [abs(system.frequency(law, volts, one) - bands.frequency(one, volts)) for one in fit["pair"]
                   for volts in np.linspace(0.35 - 1.5 * vunit, 0.35 + 1.5 * vunit, 9)]
                + [abs(system.frequency(law, 0.35, one, cal=1) - bands.frequency(one, 0.35, cal=1)) for one in fit["pair"]])
    assert fit["error"] == pytest.approx(worst, rel=1e-9) and fit["error"] > 1e5
    # the reweighted rounds hold the worst point lower than least squares alone
    assert fit["error"] < 0.9 * blocks.model_fit(bands, code, 0.15, 0.55, vunit, rounds=1)["error"]


# LAG OF THE RING BEHIND VCTRL

def test_lag_is_a_first_order_pole_in_the_loop_gain():
    lagged = model.merged({"lag": 2e-9})
    plain = model.merged()
    for f in (1e6, 4e6, 80e6):
        ratio = model.open_loop_gain(lagged, f) / model.open_loop_gain(plain, f)
        assert ratio == pytest.approx(1 / (1 + 2j * math.pi * f * 2e-9), rel=1e-9)
    # at the crossover the lag takes about 2 pi f tau off the margin
    unity = model.linear()["unity_mhz"] * 1e6
    lost = model.linear()["phase_margin_deg"] - model.linear({"lag": 2e-9})["phase_margin_deg"]
    assert lost == pytest.approx(math.degrees(math.atan(2 * math.pi * unity * 2e-9)), rel=0.1)


def test_lagged_ring_reads_vctrl_through_a_buffered_rc():
    text, vctrl = model.loop_deck(model.merged({"lag": 2e-9}), "lag")
    assert "Elag vctrl_lag_in 0 vctrl 0 1" in text and "Rlag vctrl_lag_in vctrl_lag 1k" in text
    assert "Clag vctrl_lag 0 2e-12" in text and re.search(r"(?m)^Xring vctrl_lag vdd 0 ckmux fb ", text)
    plain, _ = model.loop_deck(model.merged(), "plain")
    # the deck's paths name the checkout's folder, which may hold the word
    assert "lag" not in plain.replace(str(model.ROOT), "").lower().replace("banspread behavioural loop, plain", "")
    assert re.search(r"(?m)^Xring vctrl vdd 0 ckmux fb ", plain)
