import re
from pathlib import Path

import numpy as np
import pytest

from banspread import bench, deck, measure
from banspread.deck import code_bits, logic_levels, pwl


def square(frequencies, plateau, start, step=1e-12):
    """A 0..1 V clock whose frequency steps at each plateau."""
    time = np.arange(0, start + plateau * len(frequencies), step)
    index = np.clip(((time - start) // plateau).astype(int), 0, len(frequencies) - 1)
    phase = np.cumsum(np.array(frequencies)[index]) * step
    return time, (np.sin(2 * np.pi * phase) > 0).astype(float)


# COUNTED FREQUENCY

def test_counted_frequency_reads_each_step():
    time, volts = square([3.0e9, 4.0e9, 5.0e9], 1.8e-9, 0.6e-9)
    found = [bench.counted_frequency(time, volts, start + 0.3e-9, start + 1.8e-9) for start in (0.6e-9, 2.4e-9, 4.2e-9)]
    assert found == pytest.approx([3.0e9, 4.0e9, 5.0e9], rel=0.02)


def test_counted_frequency_of_a_stopped_clock_fails():
    time, volts = square([4.0e9], 1.8e-9, 0.0)
    volts[time > 1.0e-9] = 0.0
    with pytest.raises(ValueError):
        bench.counted_frequency(time, volts, 1.0e-9, 1.8e-9)


# LOCK VOLTAGE

def test_lock_voltage_of_a_known_line():
    curve = measure.fit_curve(np.array([0.2, 0.3, 0.4, 0.5]), 3.9e9 + 800e6 * (np.array([0.2, 0.3, 0.4, 0.5]) - 0.3), 2)
    assert bench.lock_voltage(curve) == pytest.approx(0.425, abs=1e-4)


def test_lock_voltage_on_a_falling_curve():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    curve = measure.fit_curve(volts, 4.1e9 - 800e6 * (volts - 0.3), 2)
    assert bench.lock_voltage(curve) == pytest.approx(0.425, abs=1e-4)


def test_lock_voltage_out_of_reach_fails():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    curve = measure.fit_curve(volts, 3.5e9 + 100e6 * volts, 2)
    with pytest.raises(ValueError):
        bench.lock_voltage(curve)


# PLANTED RING STATES

def test_mode_eleven_snapshot_holds_the_first_half_high():
    levels = bench.planted_state(11, 0.4)
    assert [step for step, volts in levels.items() if volts > 0] == list(range(11))


def test_mode_eight_differs_from_mode_eleven():
    eight, eleven = bench.planted_state(8, 0.4), bench.planted_state(11, 0.4)
    # N[1] is unit cell 2 (chain 2, inverter 0): 16 steps in mode 8, 1 step in mode 11
    assert eight[1] == 0.0 and eleven[1] == 0.4
    assert sum(volts > 0 for volts in eight.values()) == 11


def test_seeded_states_repeat_and_differ():
    assert bench.planted_state(1, 0.4) == bench.planted_state(1, 0.4)
    assert bench.planted_state(1, 0.4) != bench.planted_state(2, 0.4)


# SELECT WALK

def test_steps_wrap_and_illegal_codes_select_zero():
    assert bench.step_of(0, 2) == 2
    assert bench.step_of(2, 20) == -3
    assert bench.step_of(20, 0) == 1
    assert bench.step_of(20, 21) == 1
    assert bench.step_of(25, 31) == 0
    assert bench.step_of(1, 19) == -3


def test_walk_holds_every_code_once_and_every_step():
    steps = {bench.step_of(old, new) for old, new in zip(bench.WALK, bench.WALK[1:])}
    assert bench.WALK[0] == 0 and sorted(bench.WALK[1:]) == list(range(32))
    assert steps == {-3, -2, -1, 0, 1, 2}


def test_ring_walk_takes_every_step_once_from_the_cleared_select():
    steps = [bench.step_of(old, new) for old, new in zip([0] + bench.RING_WALK, bench.RING_WALK)]
    assert sorted(steps) == [-3, -2, -1, 0, 1, 2]


def test_walk_stop_leaves_room_for_a_late_first_edge():
    stop = bench.walk_stop(4e-9)
    assert stop > bench.WALK_RELEASE + (len(bench.RING_WALK) + 1) * 4e-9
    assert stop < bench.WALK_RELEASE + (len(bench.RING_WALK) + 2) * 4e-9


def test_ring_walk_moves_sel_first_a_period_after_the_ring_restarts():
    # the first period after the release holds the cleared 0, so the first load of a new code, half a period after
    # the next FB edge, comes after the law window
    assert bench.RING_WALK[0] == 0 and bench.RING_WALK[1] != 0
    assert bench.WALK_RELEASE + 1.5 * 3.6e-9 > bench.LAW_WINDOW[1]


def test_stopping_sets_the_condition_before_the_transient():
    control = bench.stopping(deck.control(1e-9, 1e-12, ["v(fb)"], "probe.txt"), "when v(fb) > 0.35")
    assert control[control.index("stop when v(fb) > 0.35") + 1].startswith("tran ")


def test_select_edges_lengthen_by_the_step():
    edges, changes = bench.select_edges([0, 2, 19], 5e-9, 4e-9)
    assert np.diff(edges) == pytest.approx([4e-9 * (1 + 2 / 336), 4e-9 * (1 - 4 / 336)])
    assert changes[1] == (pytest.approx(5e-9 + bench.SELECT_DELAY), 2)
    assert changes[2][0] == pytest.approx(edges[1] + bench.SELECT_DELAY)


def test_clock_points_switch_on_their_phase_inside_the_window():
    points = bench.clock_points(7, [(2e-9, 3e-9), (2.5e-9, 3.5e-9)], 0.7)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    rising = np.array([time for (time, volts), (_, before) in zip(points[1:], points) if volts > before]) - 10e-12
    assert rising[0] == pytest.approx(8 * 250e-12 + 7 * 250e-12 / 21)
    assert np.diff(rising) == pytest.approx(250e-12)
    assert rising[-1] + 250e-12 < 3.5e-9 and rising[0] >= 2e-9


def test_clock_points_stay_low_without_a_window():
    assert bench.clock_points(3, [], 0.7) == [(0.0, 0.0)]


# SELECT SEQUENCE

def test_sequence_states_hold_zero_then_step_through_the_codes():
    lines = bench.sequence_states([2, 19]).splitlines()
    assert lines[:2] == ["0 0s 0s 0s 0s 0s 0s 0 -> 1", "0 0s 0s 0s 0s 0s 0s 1 -> 1"]
    assert lines[2] == "1 0s 0s 0s 1s 0s 0s 0 -> 2"
    assert lines[4] == "2 1s 0s 0s 1s 1s 0s 0 -> 3"
    assert lines[6:] == ["3 1s 0s 0s 1s 1s 1s 0 -> 3", "3 1s 0s 0s 1s 1s 1s 1 -> 3"]


def test_select_sequence_drives_every_pin_through_the_logic_resistance(tmp_path):
    setting = type("Setting", (), {"vdd": 0.7, "folder": tmp_path})()
    lines = bench.select_sequence(setting, "host", [2, 3], 3.8e-9)
    assert (tmp_path / "host.states").read_text() == bench.sequence_states([2, 3])
    for bit in bench.SELECT:
        assert f"r{bit}_src {bit}_src {bit} {deck.LOGIC_OHMS}" in lines
    model = next(line for line in lines if "d_state" in line)
    assert "clk_delay=3e-10" in model and 'state_file="host.states"' in model


# WALK FIGURES

def walk_record(codes, narrow=None, missing=None, late=0.0):
    """CKMUX at 4 GHz on input 0, FB rising every 16 cycles from 1 ns and SEL moving 0.3 ns after each FB edge."""
    step, period = 1e-12, 250e-12
    time = np.arange(0.0, 1e-9 + (len(codes) + 1.2) * 16 * period, step)
    phase = (time % period) / period
    clock = (phase < 0.5).astype(float)
    cycle = (time // period).astype(int)
    if narrow is not None:
        clock[(cycle == narrow[0]) & (phase >= narrow[1] / period)] = 0.0
    if missing is not None:
        clock[cycle == missing] = 0.0
    fb_edges = 1e-9 + 60e-12 + np.arange(len(codes) + 1) * 16 * period
    fb = np.zeros_like(time)
    for edge in fb_edges:
        fb[(time >= edge) & (time < edge + 8 * period)] = 1.0
    selected = np.zeros_like(time, dtype=int)
    for edge, code in zip(fb_edges, codes):
        selected[time >= edge + 0.3e-9 + late] = code
    data = {"time": time, "v(ckmux)": 0.7 * clock, "v(fb)": 0.7 * fb}
    for place, bit in enumerate(bench.SELECT):
        data[f"v({bit})"] = 0.7 * ((selected >> (4 - place)) & 1)
    return data, np.arange(0.0, time[-1], period), period


def test_walk_figures_read_a_known_walk():
    setting = type("Setting", (), {"vdd": 0.7})()
    data, zero, period = walk_record([21, 25, 31], narrow=(28, 70e-12))
    pulse, counted, held, offsets = bench.walk_figures(setting, data, zero, period, 0.5e-9, [21, 25, 31])
    assert pulse == pytest.approx(70, abs=1.5)
    assert counted == 0 and held == [21, 25, 31]
    assert bench.phase_spread(offsets) == pytest.approx(0.0, abs=0.15)


def test_walk_figures_see_a_select_that_leaves_the_clock_on_input_zero():
    setting = type("Setting", (), {"vdd": 0.7})()
    data, zero, period = walk_record([21, 2, 2])
    _, _, _, offsets = bench.walk_figures(setting, data, zero, period, 0.5e-9, [21, 2, 2])
    assert bench.phase_spread(offsets) == pytest.approx(2.0, abs=0.15)


def test_walk_figures_count_a_lost_cycle():
    setting = type("Setting", (), {"vdd": 0.7})()
    data, zero, period = walk_record([0, 21, 0], missing=30)
    _, counted, _, _ = bench.walk_figures(setting, data, zero, period, 0.5e-9, [0, 21, 0])
    assert counted == 1


def test_walk_figures_with_other_codes_or_too_few_periods_fail():
    setting = type("Setting", (), {"vdd": 0.7})()
    data, zero, period = walk_record([0, 21, 0])
    with pytest.raises(ValueError):
        bench.walk_figures(setting, data, zero, period, 0.5e-9, [21, 0, 0])
    with pytest.raises(ValueError):
        bench.walk_figures(setting, data, zero, period, 0.5e-9, [0, 21, 0, 21])


def test_ring_walk_reads_the_walk_after_its_release():
    setting = type("Setting", (), {"vdd": 0.7})()
    data, _, _ = walk_record([0] + bench.RING_WALK + [18], narrow=(40, 80e-12))
    data[bench.tap(0)] = data["v(ckmux)"]
    figures = {name: value for name, value, _ in bench.ring_walk(setting, data)}
    assert figures["walk_ring_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["mux_min_pulse_ps"] == pytest.approx(80, abs=1.5) and figures["mux_count_error"] == 0


def test_tap_edges_need_two_periods_in_the_window():
    time = np.arange(0.0, 2e-9, 1e-12)
    data = {bench.tap(step): 0.35 - 0.35 * np.cos(2 * np.pi * (time - step * 250e-12 / 21) / 250e-12) for step in range(bench.STEPS)}
    data["time"] = time
    found, period = bench.tap_edges(data, 0.35, 0.5e-9, 1.5e-9)
    assert period == pytest.approx(250e-12, rel=1e-3)
    assert measure.phase_law_error_lsb(found, period) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(ValueError):
        bench.tap_edges(data, 0.35, 0.5e-9, 0.6e-9)


# REFERENCE EDGES

def test_reference_step_moves_only_the_late_cycles():
    plain = bench.reference_edges(10e-9, 30e-12, 0.0)
    moved = bench.reference_edges(10e-9, 30e-12, 20e-12)
    assert len(plain) == bench.PRE_ROLL + bench.CYCLES
    assert plain[0] == pytest.approx(10e-9 - 30e-12)
    difference = moved - plain
    assert difference[:bench.PRE_ROLL + bench.STEP_CYCLE] == pytest.approx(0.0, abs=1e-18)
    assert difference[bench.PRE_ROLL + bench.STEP_CYCLE:] == pytest.approx(20e-12)
    assert np.diff(plain) == pytest.approx(1 / bench.FREF)


# SOURCES

def test_code_bits_most_significant_first():
    assert code_bits(5, 6) == [0, 0, 0, 1, 0, 1]
    assert code_bits(33, 6) == [1, 0, 0, 0, 0, 1]


def test_logic_levels_flip_only_on_change():
    points = logic_levels([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0.7, 0)
    assert points[0] == (0.0, 0.0)
    assert [volts for _, volts in points] == [0.0, 0.0, 0.7, 0.7, 0.0]


def test_pwl_times_strictly_increase():
    text = pwl([(0.0, 0.0), (1e-9, 0.7), (1e-9, 0.0)])
    times = [float(word) for word in text[4:-1].split()[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# GUIDED REFERENCE

def reference_points(lines):
    words = lines[0].split("pwl(")[1].rstrip(")").split()
    return np.array([float(word) for word in words[0::2]]), np.array([float(word) for word in words[1::2]])


def test_guided_reference_keeps_the_waveform():
    plain = reference_points(deck.reference_input("refin", [1e-9, 5e-9], 0.7))
    guided = reference_points(deck.reference_input("refin", [1e-9, 5e-9], 0.7, guide=(10e-12, 10e-12)))
    assert len(guided[0]) > len(plain[0])
    assert np.all(np.diff(guided[0]) > 0)
    assert np.interp(guided[0], *plain) == pytest.approx(guided[1], abs=1e-9)
    assert np.interp(plain[0], *guided) == pytest.approx(plain[1], abs=1e-9)


def test_guide_points_fill_only_the_windows():
    times, _ = reference_points(deck.reference_input("refin", [1e-9], 0.7, guide=(10e-12, 5e-12)))
    rising = times[(times > 1e-9 - 60e-12) & (times < 1e-9 + 210e-12)]
    falling = times[(times > 3e-9 - 60e-12) & (times < 3e-9 + 110e-12)]
    assert np.diff(rising).max() == pytest.approx(10e-12, rel=1e-6)
    assert rising[0] == pytest.approx(1e-9 - 50e-12) and rising[-1] == pytest.approx(1e-9 + 190e-12)
    assert falling[0] == pytest.approx(3e-9 - 50e-12) and falling[-1] <= 3e-9 + 100e-12 + 1e-15
    assert np.diff(falling).max() == pytest.approx(5e-12, rel=1e-6)
    assert not np.any((times > 1.3e-9) & (times < 2.9e-9))


# PFD REST AND SHARED LEAD RUN

def test_pfd_rest_holds_outputs_low_and_precharged_nodes_high():
    setting = type("Setting", (), {"vdd": 0.7})()
    lines = bench.pfd_rest(setting, "xdetector.")
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert float(levels["xdetector.up"]) == 0.0 and float(levels["xdetector.dnb"]) == pytest.approx(0.7)
    assert float(levels["xdetector.xpfd.yu"]) == pytest.approx(0.7) and float(levels["xdetector.xpfd.rst"]) == 0.0
    assert all(line.startswith(".ic v(xdetector.") for line in lines)


def test_joined_run_keeps_the_lead_before_the_split_and_shifts_the_rest():
    lead = {"time": np.array([0.0, 1e-9, 2e-9]), "v(fb)": np.array([0.0, 0.1, 0.2])}
    rest = {"time": np.array([0.0, 1e-9]), "v(fb)": np.array([0.2, 0.3])}
    joined = bench.joined(lead, rest, 2e-9)
    assert joined["time"] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9])
    assert joined["v(fb)"] == pytest.approx([0.0, 0.1, 0.2, 0.3])


# BAND SEARCH ORDER

def fake_band_runs(monkeypatch, hertz_per_code, base):
    ran = []

    def free_runs(setting, bodies, saved, chain, step=None, quick=False):
        ran.extend(name for name, _ in chain)
        return {name: (base + hertz_per_code * int(name[5:]), {"v(vmid)": np.array([0.35])}) for name, _ in chain}

    monkeypatch.setattr(bench, "free_runs", free_runs)
    monkeypatch.setattr(bench, "open_loop_core", lambda setting, preset: [])
    monkeypatch.setattr(bench, "trim_and_select", lambda setting, select=None: [])
    monkeypatch.setattr(bench, "band_inputs", lambda setting, changes: [])
    return ran


def test_band_search_reads_the_code_between_the_two_runs_around_the_target(monkeypatch):
    ran = fake_band_runs(monkeypatch, 38e6, bench.TARGET_HZ - 38e6 * 26.4)
    code, frequencies, vmid = bench.band_search(None)
    assert code == 26 and vmid == pytest.approx(0.35)
    assert ran == [f"band_{bench.BAND_START}", "band_32"] and len(frequencies) == 2


def test_band_search_walks_toward_the_target_one_code_at_a_time(monkeypatch):
    ran = fake_band_runs(monkeypatch, 38e6, bench.TARGET_HZ - 38e6 * 57.0)
    code, _, _ = bench.band_search(None)
    assert code == 57 and ran == [f"band_{one}" for one in bench.BAND_CODES if one >= bench.BAND_START]
    ran = fake_band_runs(monkeypatch, 38e6, bench.TARGET_HZ - 38e6 * 11.6)
    code, _, _ = bench.band_search(None)
    assert code == 12 and ran == [f"band_{bench.BAND_START}", f"band_{bench.BAND_CODES[0]}"]


def test_band_search_stops_at_an_end_code(monkeypatch):
    ran = fake_band_runs(monkeypatch, 38e6, bench.TARGET_HZ + 38e6 * 30.0)
    code, _, _ = bench.band_search(None)
    assert code == 0 and ran == [f"band_{bench.BAND_START}", f"band_{bench.BAND_CODES[0]}"]
    ran = fake_band_runs(monkeypatch, 38e6, bench.TARGET_HZ - 38e6 * 90.0)
    code, _, _ = bench.band_search(None)
    assert code == 63 and ran[-1] == f"band_{bench.BAND_CODES[-1]}"


def test_band_search_chooses_as_a_search_over_every_code(monkeypatch):
    # the code comes from the two runs around the target alone, so walking to them changes nothing
    def law(code):
        return 2.8e9 * (1 + code / 40) ** 0.9

    for target in (3.0e9, 3.99e9, 4.6e9, 5.3e9):
        monkeypatch.setattr(bench, "TARGET_HZ", target)
        ran = []

        def free_runs(setting, bodies, saved, chain, step=None, quick=False):
            ran.extend(name for name, _ in chain)
            return {name: (law(int(name[5:])), {"v(vmid)": np.array([0.35])}) for name, _ in chain}

        monkeypatch.setattr(bench, "free_runs", free_runs)
        monkeypatch.setattr(bench, "open_loop_core", lambda setting, preset: [])
        monkeypatch.setattr(bench, "trim_and_select", lambda setting, select=None: [])
        monkeypatch.setattr(bench, "band_inputs", lambda setting, changes: [])
        code, _, _ = bench.band_search(None)
        every = [law(one) for one in bench.BAND_CODES]
        assert code == int(np.clip(round(float(np.interp(target, every, bench.BAND_CODES))), 0, 63))
        assert len(ran) <= 3


def test_band_search_falling_with_the_code_fails(monkeypatch):
    fake_band_runs(monkeypatch, -38e6, bench.TARGET_HZ + 38e6 * 26.0)
    with pytest.raises(ValueError):
        bench.band_search(None)


def test_cpu_figures_print_the_budget_line_beside_the_minutes():
    figures = dict((name, value) for name, value, _ in deck.cpu_figures("loop", "ss"))
    assert figures["cpu_budget_minutes"] == deck.BUDGET_MINUTES["loop"]
    assert figures["cpu_minutes"] >= 0
    with pytest.raises(KeyError):
        deck.cpu_figures("nokit", "tt")


def test_budget_lines_set_a_corner_are_read_at_that_corner():
    assert deck.budget_line("blocks", "tt") == deck.BUDGET_MINUTES["blocks"]["tt"]
    assert deck.budget_line("blocks", "ss") == deck.BUDGET_MINUTES["blocks"]["ss"]
    assert deck.budget_line("blocks", "tt") != deck.budget_line("blocks", "ss")
    assert deck.budget_line("blocks", "ss_cold_low_rc") == max(deck.BUDGET_MINUTES["blocks"].values())
    with pytest.raises(KeyError):
        deck.budget_line("blocks", None)
    with pytest.raises(KeyError):
        deck.budget_line("nokit", "tt")


def test_budget_lines_fit_the_ci_budget_with_the_faults():
    corners = ("tt", "ss", "ff")
    def total(bench):
        return sum(deck.budget_line(bench, corner) for corner in corners)
    once = ("crossings", "logic", "reset", "flow")
    lines = sum(deck.budget_line(bench, None) for bench in once) + sum(total(bench) for bench in deck.BUDGET_MINUTES if bench not in once)
    faults = deck.budget_line("logic", None) + deck.budget_line("flow", None) + total("supply")
    assert lines + faults <= 360


# OPERATING POINTS

def write_deck(setting, name, body, includes=()):
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(body))
    return path


def test_quick_solve_tries_source_stepping_first_and_then_the_usual_way(monkeypatch, tmp_path):
    setting = deck.Setting("tt", ".temp 25", Path("cells.spice"), tmp_path, 0.7)
    tried = []

    def run(setting, path, **_):
        quick = bench.QUICK_OP[0] in path.read_text()
        tried.append((path.stem, quick))
        if quick:
            raise RuntimeError("no convergence")
        (tmp_path / "probe_op.nodes").write_text(".ic v(a) = 0.5\n")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    assert bench.solve(setting, "probe", ["r1 a 0 1"], [], quick=True) == [".nodeset v(a)=0.5"]
    assert tried == [("probe_op0", True), ("probe_op1", False)]
    tried.clear()
    bench.solve(setting, "probe", ["r1 a 0 1"], [])
    assert tried == [("probe_op0", False)]


def test_quick_solve_skips_source_stepping_once_it_has_failed_in_the_folder(monkeypatch, tmp_path):
    tried = []

    def run(setting, path, **_):
        quick = bench.QUICK_OP[0] in path.read_text()
        tried.append((setting.folder.name, path.stem, quick))
        if quick and setting.folder.name == "cold":
            raise RuntimeError("timestep too small")
        (setting.folder / f"{path.stem[:-4]}_op.nodes").write_text(".ic v(a) = 0.5\n")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(bench, "QUICK_FAILED", set())
    monkeypatch.setattr(bench, "SOLVED", {})
    settings = {}
    for name in ("cold", "warm"):
        (tmp_path / name).mkdir()
        settings[name] = type("Setting", (), {"folder": tmp_path / name, "vdd": 0.7, "temperature": lambda self: 25.0})()
    bench.solve(settings["cold"], "first", ["r1 a 0 1"], [], quick=True)
    bench.solve(settings["cold"], "second", ["r1 a 0 1"], [], "first", quick=True)
    bench.solve(settings["warm"], "first", ["r1 a 0 1"], [], quick=True)
    assert tried == [("cold", "first_op0", True), ("cold", "first_op1", False), ("cold", "second_op2", False),
                     ("warm", "first_op0", True)]


def test_quick_solve_below_the_coldest_keeps_source_stepping_first_for_a_guess_only(monkeypatch, tmp_path):
    setting = deck.Setting("ss", ".temp -40", Path("cells.spice"), tmp_path, 0.665)
    monkeypatch.setitem(bench.SOLVED, (tmp_path, "near"), {"a": 0.4})
    monkeypatch.setattr(bench, "QUICK_FAILED", set())
    tried = []

    def run(setting, path, **_):
        text = path.read_text()
        tried.append((path.stem, bench.QUICK_OP[0] in text, ".nodeset v(a)=0.4" in text, bench.TRANSIENT_SOLVER in text))
        raise RuntimeError("no convergence")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(RuntimeError, match="no operating point for probe"):
        bench.solve(setting, "probe", ["r1 a 0 1"], [], quick=True)
    assert tried == [("probe_op0", False, False, False), ("probe_op1", False, False, True)]
    tried.clear()
    with pytest.raises(RuntimeError, match="no operating point for probe"):
        bench.solve(setting, "probe", ["r1 a 0 1"], [], "near", quick=True)
    assert tried == [("probe_op0", True, True, False), ("probe_op1", False, True, False), ("probe_op2", False, False, False),
                     ("probe_op3", False, False, True)]


def test_solve_tries_held_nodes_as_a_guess_last(monkeypatch, tmp_path):
    setting = type("Setting", (), {"folder": tmp_path})()
    tried = []

    def run(setting, path, **_):
        text = path.read_text()
        tried.append((path.stem, ".ic v(b)=0.3" in text, ".nodeset v(b)=0.3" in text))
        if ".ic v(b)" in text:
            raise RuntimeError("timestep too small")
        (tmp_path / "held_op.nodes").write_text(".ic v(a) = 0.5\n")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    assert bench.solve(setting, "held", ["r1 a 0 1", ".ic v(b)=0.3"], []) == [".nodeset v(a)=0.5"]
    assert tried == [("held_op0", True, False), ("held_op1", False, True)]
    tried.clear()
    monkeypatch.setattr(deck, "run", lambda setting, path, **_: (_ for _ in ()).throw(RuntimeError("timestep too small")))
    with pytest.raises(RuntimeError, match="no operating point for held"):
        bench.solve(setting, "held", ["r1 a 0 1", ".ic v(b)=0.3"], [])


# GUESS AT ANOTHER BAND CODE

def band_solution(code):
    """Open-loop node voltages with each on slice of the band DAC at 0.34 and 0.078 V and each off slice near 0."""
    voltages = {"xclockgen.vring": 0.52, "xclockgen.xdac.dac_gate": 0.31}
    for bit in range(6):
        on = (code >> bit) & 1
        voltages |= {f"b{bit}": 0.7 if on else 1e-10 * (bit + 1), f"xclockgen.xdac.bit{bit}": 0.34 if on else 5e-7 + 1e-9 * bit,
                     f"xclockgen.xdac.bit{bit}_mid": 0.078 if on else 4e-7 + 1e-9 * bit}
    return voltages


def test_band_levels_read_the_code_at_time_zero():
    setting = type("Setting", (), {"vdd": 0.7})()
    body = ["vvdd vdd 0 {vdd}"] + bench.band_inputs(setting, [(0, 17), (2e-9, 46)])
    assert bench.band_levels(body, 0.7) == {0: 1, 1: 0, 2: 0, 3: 0, 4: 1, 5: 0}
    assert bench.band_levels(["vvdd vdd 0 {vdd}", "vhold hold 0 0.3"], 0.7) == {}


def test_band_levels_of_a_partial_or_garbled_code_fail():
    setting = type("Setting", (), {"vdd": 0.7})()
    body = bench.band_inputs(setting, [(0, 17)])
    with pytest.raises(ValueError, match="band bits"):
        bench.band_levels([line for line in body if not line.startswith("vb3_src")], 0.7)
    with pytest.raises(ValueError, match="unreadable"):
        bench.band_levels([line.replace("pwl(0.000000e+00", "pwl(1.000000e-09") for line in body], 0.7)
    with pytest.raises(ValueError, match="unreadable"):
        bench.band_levels(["vb2_src b4_src 0 pwl(0 0.7)"], 0.7)


def test_recoded_moves_the_slices_whose_bits_change():
    solved = band_solution(16)
    moved = bench.recoded(solved, {bit: (17 >> bit) & 1 for bit in range(6)}, 0.7)
    # the turned-on slice takes bit 4's voltages, and nothing else moves
    assert moved["xclockgen.xdac.bit0"] == 0.34 and moved["xclockgen.xdac.bit0_mid"] == 0.078 and moved["b0"] == 0.7
    assert {node for node in solved if moved[node] != solved[node]} == {"b0", "xclockgen.xdac.bit0", "xclockgen.xdac.bit0_mid"}
    assert solved == band_solution(16)

    # 16 to 32 turns bit 4 off, like bit 0, and bit 5 on, like bit 4
    moved = bench.recoded(solved, {bit: (32 >> bit) & 1 for bit in range(6)}, 0.7)
    assert moved["xclockgen.xdac.bit5"] == 0.34 and moved["b5"] == 0.7
    assert moved["xclockgen.xdac.bit4"] == solved["xclockgen.xdac.bit0"] and moved["xclockgen.xdac.bit4_mid"] == solved["xclockgen.xdac.bit0_mid"]
    assert moved["b4"] == solved["b0"] and moved["xclockgen.vring"] == 0.52


def test_recoded_without_a_slice_at_the_new_level_leaves_the_solution():
    solved = band_solution(0)
    assert bench.recoded(solved, {bit: (1 >> bit) & 1 for bit in range(6)}, 0.7) == solved
    assert bench.recoded(solved, {}, 0.7) == solved


def test_recoded_solution_with_a_slice_missing_fails():
    solved = band_solution(16)
    del solved["xclockgen.xdac.bit4_mid"]
    with pytest.raises(KeyError):
        bench.recoded(solved, {bit: (17 >> bit) & 1 for bit in range(6)}, 0.7)


def test_solve_guesses_from_a_near_band_moved_to_its_own_code(monkeypatch, tmp_path):
    setting = type("Setting", (), {"folder": tmp_path, "vdd": 0.7})()
    monkeypatch.setitem(bench.SOLVED, (tmp_path, "band_16"), band_solution(16))
    texts = []

    def run(setting, path, **_):
        texts.append(path.read_text())
        (tmp_path / "band_17_op.nodes").write_text(".ic v(a) = 0.5\n")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    bench.solve(setting, "band_17", bench.band_inputs(setting, [(0, 17)]), [], "band_16")
    assert ".nodeset v(xclockgen.xdac.bit0)=0.34" in texts[0] and ".nodeset v(b0)=0.7" in texts[0]
    assert ".nodeset v(xclockgen.xdac.bit4)=0.34" in texts[0]


# HELD BIAS CORE

def test_free_bias_nodes_are_drawn_in_the_bias_schematic():
    drawn = set(re.findall(r"lab=(\w+)", (deck.ROOT / "xschem" / "bias.sch").read_text()))
    assert set(bench.FREE_BIAS) <= drawn


def test_every_bias_node_but_the_filtered_gates_is_held():
    solution = {"xbias.ptat_ngate": 0.21, "xbias.nx_3": 0.05, "xbias.pfilt": 0.4, "xbias.nfilt": 0.3, "ibdac": 0.32, "xvtoi.tail": 0.12}
    assert bench.held_nodes(solution) == {"ptat_ngate": 0.21, "nx_3": 0.05}


def test_bias_solution_without_its_filtered_gates_fails():
    with pytest.raises(RuntimeError):
        bench.held_nodes({"xbias.ptat_ngate": 0.21, "xbias.pfilt": 0.4, "ibdac": 0.32})
    with pytest.raises(RuntimeError):
        bench.held_nodes({"xbias.pfilt": 0.4, "xbias.nfilt": 0.3, "ibdac": 0.32})


# TUNING CHAIN

def test_tuning_solves_the_middle_point_first_and_each_point_from_its_inner_neighbour(monkeypatch):
    chains = []

    def free_runs(setting, bodies, saved, chain, quick=False):
        chains.append(chain)
        volts = {bench.tuning_name(one): one for one in bench.TUNING_VOLTS}
        return {name: (4.0e9 + 800e6 * (volts[name] - 0.35), {"v(xclockgen.vring)": np.array([0.3])}) for name in bodies}

    monkeypatch.setattr(bench, "free_runs", free_runs)
    monkeypatch.setattr(bench, "held_vctrl", lambda setting, code, volts: [])
    monkeypatch.setattr(bench, "nearest_band", lambda setting, code: "band_16")
    curve, frequencies, _ = bench.tuning(None, 12)
    chain = dict(chains[0])
    names = [bench.tuning_name(one) for one in bench.TUNING_VOLTS]
    middle = len(names) // 2
    assert chains[0][0] == (names[middle], "band_16") and len(chain) == len(names)
    assert all(chain[names[index]] == names[index + 1] for index in range(middle))
    assert all(chain[names[index]] == names[index - 1] for index in range(middle + 1, len(names)))
    # three points hold the quadratic that the loop takes
    assert len(bench.TUNING_VOLTS) >= 3 and bench.lock_voltage(curve) == pytest.approx(0.35, abs=1e-4)
    assert measure.slope(curve, 0.35) == pytest.approx(800e6, rel=1e-6)


def pulses(time, rising, width, vdd=0.7):
    """Square pulses of the given width from each rising edge, with 2 ps ramps."""
    rising = np.asarray(rising)
    index = np.searchsorted(rising, time, side="right") - 1
    since = np.where(index >= 0, time - rising[np.clip(index, 0, None)], np.inf)
    return vdd * np.clip(np.minimum(since, width - since) / 2e-12 + 0.5, 0, 1)


def loop_record(after, clock_period=0.25e-9, extra=None):
    """REF at 250 MHz from 1 ns with FB 10 ps after each edge and CKMUX from 1.1 ns, ending after the last REF edge."""
    ref = 1e-9 + np.arange(bench.PRE_ROLL + bench.CYCLES) / bench.FREF
    time = np.arange(0, ref[-1] + after, 1e-12)
    clock = np.arange(1.1e-9, time[-1], clock_period)
    ckmux = pulses(time, clock, 0.4 * clock_period)
    if extra is not None:
        ckmux = np.maximum(ckmux, pulses(time, [extra], 0.1e-9))
    return {"time": time, "v(ref)": pulses(time, ref, 2e-9), "v(fb)": pulses(time, ref + 10e-12, 2e-9), "v(ckmux)": ckmux}


def test_miscounts_reads_the_clock_cycles_of_every_fb_period():
    assert bench.miscounts("closed", loop_record(bench.STOP_AFTER), 0.35) == 0
    # one pulse more in one period, then every period at twice the clock
    assert bench.miscounts("closed", loop_record(bench.STOP_AFTER, extra=11.975e-9), 0.35) == 1
    assert bench.miscounts("closed", loop_record(bench.STOP_AFTER, clock_period=0.125e-9), 0.35) == (bench.CYCLES - 1) * bench.NDIV


def test_miscounts_fails_on_a_record_that_leaves_a_period_open_or_lacks_ref():
    with pytest.raises(ValueError, match=f"closes {bench.CYCLES - 2} of its {bench.CYCLES - 1} FB periods"):
        bench.miscounts("step", loop_record(0.05e-9), 0.35)
    record = loop_record(bench.STOP_AFTER)
    record["v(ref)"][record["time"] > 3e-9] = 0.0
    with pytest.raises(ValueError, match="REF edges"):
        bench.miscounts("step", record, 0.35)


def test_transistor_runs_end_after_the_last_feedback_edge():
    # the last REF edge crosses about a refbuf delay after REFIN, and FB within a few tens of ps of it
    assert 0.3e-9 <= bench.STOP_AFTER < 1e-9


def test_refbuf_rest_holds_each_stage_opposite_its_input():
    setting = deck.Setting("tt", "", Path("cells.spice"), Path("."), 0.7)
    lines = bench.refbuf_rest(setting, "xdetector.")
    assert lines == [".ic v(xdetector.xrefbuf.sq1)=0.7", ".ic v(xdetector.xrefbuf.sq2)=0", ".ic v(xdetector.xrefbuf.sq3)=0.7"]


def test_tuning_fit_and_transistor_runs_share_the_step_limit():
    # the ring runs slower at a longer step, so the lock voltage holds only for runs at the tuning runs' limit
    assert bench.LOOP_STEP == bench.COARSE_STEP


def test_rest_run_tries_again_from_the_same_run_in_another_folder(monkeypatch, tmp_path):
    ran = []

    def run(setting, path, **_):
        ran.append(path.name)
        if ".nodeset v(a)=0.4" not in path.read_text() and setting.folder.name == "cold":
            raise RuntimeError("timestep too small")
        (setting.folder / "alone.nodes").write_text(".ic v(a) = 0.45\n")

    monkeypatch.setattr(deck, "write", write_deck)
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(bench, "RESTING", {(tmp_path / "warm", "alone"): {"a": 0.4, "b_src": 0.7}})
    cold = tmp_path / "cold"
    cold.mkdir()
    setting = type("Setting", (), {"folder": cold})()
    assert bench.rest_run(setting, "alone", ["r1 a 0 1"]) == {"a": 0.45}
    assert ran == ["alone.sp", "alone_near.sp"]

    monkeypatch.setattr(bench, "RESTING", {})
    with pytest.raises(RuntimeError, match="timestep too small"):
        bench.rest_run(setting, "alone", ["r1 a 0 1"])


def test_bench_folder_takes_signoffs_folder_else_the_default(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert deck.bench_folder(tmp_path / "own") == tmp_path / "own"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "given"))
    assert deck.bench_folder(tmp_path / "own") == tmp_path / "given"


def test_node_voltages_reads_wrnodev_lines(tmp_path):
    path = tmp_path / "deck.nodes"
    path.write_text("* comment\n.ic v(vring) = 0.389\n.ic v(xbias.ngate) = -1.5e-3\n")
    assert bench.node_voltages(path) == {"vring": 0.389, "xbias.ngate": -1.5e-3}


@pytest.mark.parametrize("text", [".ic v(vring) = nan\n.ic v(vdd) = 0.7\n", ".ic v(vdd) = 0.7\n.ic v(vring) = -inf\n", "* nothing written\n"])
def test_node_voltages_fail_on_a_nan_or_empty_solution(tmp_path, text):
    path = tmp_path / "deck.nodes"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        bench.node_voltages(path)


def en_source(lines):
    return next(line for line in lines if line.startswith("ven_src "))


def test_every_transistor_run_finds_its_operating_point_with_the_pump_on(monkeypatch, tmp_path):
    setting = deck.Setting("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path, 0.7)
    written = {}
    monkeypatch.setattr(bench, "resting", lambda setting, bias: [])
    monkeypatch.setattr(bench, "solve", lambda setting, name, body, *rest, **options: [])
    monkeypatch.setattr(bench, "solution", lambda setting, name: [])
    monkeypatch.setattr(deck, "write", lambda setting, name, body, files=(): written.setdefault(name, list(body)) and tmp_path / name)
    bench.transistor_deck(setting, "open", 20, 0.33, 0, [], 3e-9)
    bench.transistor_deck(setting, "lead", 20, 0.33, 1, [2e-9], 5e-9)
    # the pump is on at time zero in both, and only the open run turns it off
    closed = en_source(written["lead"])
    opened = en_source(written["open"])
    assert re.search(r"pwl\(0\.000000e\+00 0\.7\)", closed)
    assert opened.startswith("ven_src en_src 0 pwl(0.000000e+00 0.7 ") and opened.endswith(" 0)")
    off = float(re.findall(r"([0-9.e+-]+) 0\)$", opened)[0])
    assert bench.EN_OFF <= off < bench.HOLD_RELEASE


def test_lag_run_reads_the_frequency_well_after_a_two_nanosecond_lag():
    # the end window starts five lags after the step, and the window before it is a tuning run's count window
    assert bench.LAG_RUN - bench.LAG_WINDOW >= 5 * 1.8e-9
    assert bench.LAG_AT - bench.COUNT_WINDOW == bench.HOLD_RELEASE + bench.START_SETTLE
