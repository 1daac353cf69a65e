import numpy as np
import pytest

from banspread import crossings, deck


# HEADERS

@pytest.mark.parametrize("name, model, temp, vdd, passives", [
    ("ss_hot", "7nm_SS.pm", "125", "0.665", "1.2"), ("ff_cold", "7nm_FF.pm", "-40", "0.735", "0.8"),
    ("ff_hot_low_vdd", "7nm_FF.pm", "125", "0.665", "0.8"), ("ss_cold_low_rc", "7nm_SS.pm", "-40", "0.665", "0.8"),
    ("ff_hot_high_rc", "7nm_FF.pm", "125", "0.735", "1.2"), ("tt_low_rc", "7nm_TT.pm", "25", "0.7", "0.8"),
    ("tt_high_rc", "7nm_TT.pm", "25", "0.7", "1.2")])
def test_crossing_headers(tmp_path, name, model, temp, vdd, passives):
    setting = crossings.crossing_setting(name, tmp_path)
    lines = setting.header.splitlines()
    assert lines[0].startswith(".include ") and lines[0].endswith(f"/asap7/models/ngspice/{model}")
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines
    assert f".param rscale={passives}" in lines and f".param cscale={passives}" in lines and ".param cwire=1.5e-16" in lines
    assert setting.vdd == pytest.approx(float(vdd)) and setting.corner == name


def test_setting_at_another_temperature(tmp_path):
    setting = crossings.crossing_setting("ss_hot", tmp_path / "hot")
    cold = setting.at_temperature(-40, "ss_cold", tmp_path / "cold")
    assert ".temp -40" in cold.header.splitlines() and ".temp 125" not in cold.header
    assert cold.params == setting.params and cold.folder == tmp_path / "cold"


def test_setting_at_another_temperature_and_supply(tmp_path):
    setting = crossings.crossing_setting("ss_hot", tmp_path / "hot")
    moved = setting.at_condition(-40, 0.735, "ss_cold_high", tmp_path / "cold_high")
    lines = moved.header.splitlines()
    assert ".temp -40" in lines and ".param vdd=0.735" in lines and ".param vdd=0.665" not in lines
    assert moved.vdd == pytest.approx(0.735) and moved.params["vdd"] == pytest.approx(0.735)
    assert {key: value for key, value in moved.params.items() if key != "vdd"} == {key: value for key, value in setting.params.items() if key != "vdd"}


def test_header_without_one_supply_fails(tmp_path):
    setting = deck.Setting.from_header("twice", ".temp 25\n.param vdd=0.7\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError):
        setting.at_condition(125, 0.665, "hot_low", tmp_path / "hot_low")


def test_header_without_temperature_fails(tmp_path):
    setting = deck.Setting.from_header("bare", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError):
        setting.at_temperature(125, "hot", tmp_path / "hot")


# TAP BUFFER FLOOR

def test_floor_schedule_steps_down_from_vdd():
    schedule = crossings.floor_schedule(0.7)
    assert schedule[0][0] == pytest.approx(0.7) and schedule[1][0] == pytest.approx(0.7 - crossings.FLOOR_STEP)
    assert schedule[-1][0] > crossings.FLOOR_LOWEST * 0.7 - 1e-9
    assert schedule[0][2] - schedule[0][1] == pytest.approx(crossings.FLOOR_CYCLES / crossings.FLOOR_HZ)
    assert all(one[2] == pytest.approx(two[1]) for one, two in zip(schedule, schedule[1:]))


def buffer_run(vdd, swings, glitch=None):
    """Time, output and VRING of the floor run with a full-swing output at levels for which swings(level) holds."""
    schedule = crossings.floor_schedule(vdd)
    time = np.arange(0, schedule[-1][2], 2e-12)
    output = np.full(time.size, vdd)
    vring = np.zeros(time.size)
    for level, start, end in schedule:
        inside = (time >= start) & (time < end)
        vring[inside] = level
        if swings(level) or (glitch is not None and abs(level - glitch) < 1e-6):
            output[inside] = vdd * (np.sin(2 * np.pi * crossings.FLOOR_HZ * (time[inside] - start)) > 0)
    return time, output, vring, schedule


def test_floor_is_the_lowest_full_swing_level():
    time, output, vring, schedule = buffer_run(0.7, lambda level: level > 0.295)
    assert crossings.buffer_floor(time, output, vring, 0.7, schedule) == pytest.approx(0.30, abs=1e-3)
    time, output, vring, schedule = buffer_run(0.7, lambda level: level > 0.145)
    assert crossings.buffer_floor(time, output, vring, 0.7, schedule) == pytest.approx(0.15, abs=1e-3)


def test_floor_ignores_a_full_swing_level_below_a_failure():
    time, output, vring, schedule = buffer_run(0.7, lambda level: level > 0.295, glitch=0.2)
    assert crossings.buffer_floor(time, output, vring, 0.7, schedule) == pytest.approx(0.30, abs=1e-3)


def test_output_short_of_a_rail_is_not_full_swing():
    time, output, vring, schedule = buffer_run(0.7, lambda level: level > 0.295)
    output = np.where(vring < 0.4, np.maximum(output, 0.1), output)
    assert crossings.buffer_floor(time, output, vring, 0.7, schedule) == pytest.approx(0.40, abs=1e-3)


def test_floor_above_the_sweep_fails():
    time, output, vring, schedule = buffer_run(0.7, lambda level: False)
    with pytest.raises(crossings.BenchError):
        crossings.buffer_floor(time, output, vring, 0.7, schedule)


def test_floor_below_the_sweep_fails():
    time, output, vring, schedule = buffer_run(0.7, lambda level: True)
    with pytest.raises(crossings.BenchError):
        crossings.buffer_floor(time, output, vring, 0.7, schedule)


def test_floor_run_cut_short_fails():
    time, output, vring, schedule = buffer_run(0.7, lambda level: level > 0.295)
    keep = time < schedule[len(schedule) // 2][1]
    with pytest.raises(crossings.BenchError):
        crossings.buffer_floor(time[keep], output[keep], vring[keep], 0.7, schedule)


def test_floor_deck_feeds_a_ring_swing_sine(tmp_path):
    setting = deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    path, saved, stop = crossings.floor_deck(setting)
    text = path.read_text()
    assert "xtap vdd 0 vring in out tapbuf" in text and "xout vdd 0 out clkout outbuf" in text
    assert f"rin_src in_src in {crossings.FLOOR_OHMS}" in text
    source = next(line for line in text.splitlines() if line.startswith("vin_src"))
    values = [float(token) for token in source[source.index("pwl(") + 4:-1].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    first = times < crossings.FLOOR_CYCLES / crossings.FLOOR_HZ
    assert volts[first].max() == pytest.approx(0.7, rel=1e-3) and volts[first].min() == pytest.approx(0.0, abs=1e-9)
    assert stop == pytest.approx(crossings.floor_schedule(0.7)[-1][2]) and saved == ["v(out)", "v(vring)"]


# BAND SEARCH

def linear_bands():
    """Bands 40 MHz apart with band 37 at 3.98 GHz at VMID."""
    off = 250e-6 + 4e-6 * np.arange(crossings.blocks.CODES)
    currents = np.linspace(50e-6, 600e-6, 6)
    volts = np.round(np.arange(0.0, 0.7001, 0.01), 6)
    return crossings.blocks.Bands(off + 64e-6, off, 0.35, volts, 80e-6 * volts, currents, 1e13 * currents)


def fake_cal_runs(monkeypatch, error_by_code):
    ran = []
    bands = linear_bands()

    def cal_deck(setting, bands, code):
        ran.append(code)
        return code, []

    monkeypatch.setattr(crossings.blocks, "band_cal_deck", cal_deck)
    monkeypatch.setattr(crossings, "run", lambda setting, path: "")
    monkeypatch.setattr(crossings.blocks, "ring_run", lambda setting, code, windows: [
        (bands.frequency(code, bands.vmid) + error_by_code[code], 3e-3, 0.4), (4.5e9, 4e-3, 0.45)])
    return bands, ran


def test_band_of_the_structure_is_kept_where_its_run_agrees(monkeypatch):
    bands, ran = fake_cal_runs(monkeypatch, {37: 15e6})
    assert crossings.search_band(None, bands, 37) == (37, (37, [])) and ran == [37]


@pytest.mark.parametrize("error, code", [(35e6, 36), (-35e6, 38)])
def test_band_moves_once_to_the_nearer_neighbour(monkeypatch, error, code):
    bands, ran = fake_cal_runs(monkeypatch, {37: error, code: error + 40e6 * (37 - code) * 2})
    assert crossings.search_band(None, bands, 37) == (code, (code, [])) and ran == [37, code]


# BAND DRIFT

def fake_drift_runs(monkeypatch, hertz_by_temperature):
    ran = []

    def drift_deck(setting, name, code, count):
        ran.append((setting.temperature(), code, count, setting.folder.name))
        return setting.folder / f"{name}.sp", [(1.8e-9, 1.8e-9 + count)]

    monkeypatch.setattr(crossings.blocks, "drift_deck", drift_deck)
    monkeypatch.setattr(crossings, "run", lambda setting, path: "")
    monkeypatch.setattr(crossings.blocks, "ring_run", lambda setting, path, windows: [(hertz_by_temperature[setting.temperature()], 3e-3, 0.4)])
    return ran


def test_hot_crossing_drifts_to_the_cold_end_only(tmp_path, monkeypatch):
    ran = fake_drift_runs(monkeypatch, {-40.0: 4.0014e9, 125.0: 5e9})
    moved = crossings.band_drift(crossings.crossing_setting("ss_hot", tmp_path), 23, 0.55e-9)
    assert moved == {"cold": (-40.0, 4.0014e9)} and ran == [(-40.0, 23, 0.55e-9, "drift_cold")]


def test_room_temperature_crossing_drifts_to_both_ends(tmp_path, monkeypatch):
    ran = fake_drift_runs(monkeypatch, {-40.0: 3.95e9, 125.0: 4.05e9})
    moved = crossings.band_drift(crossings.crossing_setting("tt_low_rc", tmp_path), 8, 0.55e-9)
    assert moved == {"cold": (-40.0, 3.95e9), "hot": (125.0, 4.05e9)}
    assert sorted(folder for *_, folder in ran) == ["drift_cold", "drift_hot"]


def test_largest_drift_is_the_worst_in_both_orders():
    first, second = [("band_drift_pct", 1.43, "")], [("band_drift_pct", 0.48, "")]
    for figures in ({"one": first, "two": second}, {"two": second, "one": first}):
        worst = {name: (value, source) for name, value, source in crossings.worst_figures(figures)}
        assert worst["band_drift_pct"][0] == 1.43 and worst["band_drift_pct"][1].endswith("at one")


# WORST OVER THE CROSSINGS

def test_worst_of_each_figure_in_both_orders():
    first = [("band_low_ghz", 3.2, ""), ("band_high_ghz", 4.6, ""), ("vtoi_margin_mv", 40.0, "")]
    second = [("band_low_ghz", 3.7, ""), ("band_high_ghz", 4.3, ""), ("vtoi_margin_mv", -5.0, "")]
    for figures in ({"one": first, "two": second}, {"two": second, "one": first}):
        worst = {name: (value, source) for name, value, source in crossings.worst_figures(figures)}
        assert worst["band_low_ghz"][0] == 3.7 and worst["band_low_ghz"][1].endswith("at two")
        assert worst["band_high_ghz"][0] == 4.3 and worst["vtoi_margin_mv"][0] == -5.0


def test_worst_is_left_out_where_a_crossing_gave_no_figure():
    figures = {"one": [("band_low_ghz", 3.2, ""), ("trim_margin_pct", 20.0, "")], "two": [("band_low_ghz", 3.4, "")]}
    worst = {name: value for name, value, _ in crossings.worst_figures(figures)}
    assert worst == {"band_low_ghz": 3.4}


def test_failed_crossing_keeps_its_figures_and_fails_the_bench(tmp_path, monkeypatch, capsys):
    def measure(setting, figures, trim_k):
        figures.append(("band_low_ghz", 3.0 if setting.corner == "ss_hot" else 3.1, "test"))
        if setting.corner == "ff_cold":
            raise RuntimeError("ngspice did not finish")
        figures.append(("band_high_ghz", 4.5, "test"))

    monkeypatch.setattr(crossings, "measure_crossing", measure)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["crossings", "ss_hot", "ff_cold"])
    assert crossings.main() == 1
    printed = capsys.readouterr()
    assert "band_low_ghz_ss_hot = 3" in printed.out and "band_low_ghz_ff_cold = 3.1" in printed.out
    assert "band_low_ghz = 3.1" in printed.out and "band_high_ghz =" not in printed.out
    assert "cpu_minutes =" in printed.out and f"cpu_budget_minutes = {crossings.deck.BUDGET_MINUTES['crossings']:g}" in printed.out
    assert "crossing ff_cold: RuntimeError: ngspice did not finish" in printed.err


def test_unknown_crossing_is_refused(monkeypatch):
    monkeypatch.setattr("sys.argv", ["crossings", "ss_warm"])
    with pytest.raises(SystemExit):
        crossings.main()


# DECK RUNS

@pytest.mark.parametrize("analysis, runner", [("dc vvctrl_src 0 0.7 0.01", "run_dc"), ("tran 2.5p 10n", "run")])
def test_dc_decks_run_through_the_klu_retry_and_transients_do_not(tmp_path, monkeypatch, analysis, runner):
    path = tmp_path / "one.sp"
    path.write_text(f"* one\n.control\n{analysis}\n.endc\n.end\n")
    called = []
    monkeypatch.setattr(crossings.deck, "run_dc", lambda setting, path: called.append("run_dc"))
    monkeypatch.setattr(crossings.deck, "run", lambda setting, path: called.append("run"))
    crossings.run(None, path)
    assert called == [runner]
