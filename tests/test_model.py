import math

import pytest

from banspread import model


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
