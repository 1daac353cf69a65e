import math
from pathlib import Path

import numpy as np
import pytest

from banspread import measure

CASES = Path(__file__).parent / "cases"
T_REF = 4e-9
T_VCO = 250e-12


def square(transitions, stop, high=0.7, ramp=1e-12):
    # Breakpoints only, so linear interpolation puts every crossing of high / 2 exactly at its transition.
    time, volts, level = [0.0], [0.0], 0.0
    for moment in transitions:
        time += [moment - ramp, moment + ramp]
        volts += [level, high - level]
        level = high - level
    return np.array(time + [stop]), np.array(volts + [level])


# WRDATA

def test_read_wrdata_pairs():
    data = measure.read_wrdata(CASES / "measure_pairs.txt", ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.allclose(data["time"], np.arange(6) * 1e-10)
    assert np.allclose(data["v(a)"], np.arange(6) * 0.1)
    assert np.allclose(data["v(b)"], 0.7 - np.arange(6) * 0.1)


def test_read_wrdata_single_scale_with_header():
    data = measure.read_wrdata(CASES / "measure_single.txt", ["a", "b"])
    assert np.allclose(data["a"], np.arange(6) * 0.1)
    assert np.allclose(data["b"], 0.7 - np.arange(6) * 0.1)


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, names", [
    ("measure_missing.txt", ["a", "b"]),
    ("measure_garbled.txt", ["a", "b"]),
    ("measure_ragged.txt", ["a", "b"]),
    ("measure_pairs.txt", ["a", "b", "c"]),
    ("measure_single.txt", ["a", "c"]),
    ("measure_pairs.txt", []),
])
def test_read_wrdata_rejects_bad_files(case, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / case, names)


@pytest.mark.parametrize("text, names", [
    ("", ["a"]),
    (" time v(a)\n", ["a"]),
    (" 0.0 0.1\n 1e-10 nan\n", ["a"]),
    (" 0.0 0.1\n 2e-10 0.2\n 1e-10 0.3\n", ["a"]),
    (" 0.0 0.1 0.0 0.2\n 1e-10 0.1 2e-10 0.2\n", ["a", "b"]),
])
def test_read_wrdata_rejects_bad_text(tmp_path, text, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text), names)


# EDGES

def test_crossings_of_sine():
    frequency = 1e9
    time = np.linspace(0, 3e-9, 30001)
    volts = np.sin(2 * np.pi * frequency * time)
    rising = measure.crossings(time, volts, 0.5, +1)
    falling = measure.crossings(time, volts, 0.5, -1)
    assert np.allclose(rising, (np.arange(3) + 1 / 12) / frequency, atol=1e-14)
    assert np.allclose(falling, (np.arange(3) + 5 / 12) / frequency, atol=1e-14)
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.5, 0)
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 1.5, +1)


def test_periods_and_frequency():
    edges = 1e-9 + np.arange(9) * T_VCO
    assert np.allclose(measure.periods(edges), T_VCO)
    assert measure.frequency(edges) == pytest.approx(4e9)
    with pytest.raises(ValueError):
        measure.frequency(edges[:1])
    with pytest.raises(ValueError):
        measure.periods(edges[::-1])


# LOOP

def test_phase_error_sign_and_pairing():
    ref = np.arange(12) * T_REF + 1e-9
    assert np.allclose(measure.phase_error_ps(ref, ref + 30e-12), 30)
    assert np.allclose(measure.phase_error_ps(ref, ref[2:9] - 30e-12), -30)
    assert measure.phase_error_ps(ref, ref + 30e-12).size == 12
    with pytest.raises(ValueError):
        measure.phase_error_ps(ref, np.delete(ref, 5) + 30e-12)
    with pytest.raises(ValueError):
        measure.phase_error_ps(ref, np.arange(24) * T_REF / 2 + 1e-9)


def test_wander_picks_peak_to_peak_in_both_orders():
    head = [90.0] * 5
    assert measure.wander_ps(head + [0.0] * 18 + [3.0, -1.0]) == pytest.approx(4.0)
    assert measure.wander_ps(head + [-1.0, 3.0] + [0.0] * 18) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        measure.wander_ps([0.0] * 19)


def test_count_error():
    clock = np.arange(160) * T_VCO + 10e-12
    fb = (np.arange(10) * 16 + 1) * T_VCO
    total, counts = measure.count_error(clock, fb)
    assert total == 0 and list(counts) == [16] * 9
    total, counts = measure.count_error(np.delete(clock, 40), fb)
    assert total == 1 and list(counts) == [16, 16, 15] + [16] * 6
    assert measure.count_error(clock, fb, expected=8)[0] == 72
    with pytest.raises(ValueError):
        measure.count_error(clock, fb[:1])


def test_count_error_counts_a_last_period_that_the_record_closes():
    # the divider's FB edge lags the clock edge that makes it, so the last FB edge follows the last clock edge
    clock = np.arange(145) * T_VCO
    fb = np.arange(10) * 16 * T_VCO + 20e-12
    total, counts = measure.count_error(clock, fb)
    assert total == 0 and len(counts) == 8
    total, counts = measure.count_error(clock, fb, end=fb[-1] + 5e-12)
    assert total == 0 and list(counts) == [16] * 9
    total, counts = measure.count_error(np.delete(clock, 140), fb, end=fb[-1] + 5e-12)
    assert total == 1 and list(counts) == [16] * 8 + [15]
    with pytest.raises(ValueError):
        measure.count_error(clock, fb, end=clock[-1] - 1e-12)
    with pytest.raises(ValueError):
        measure.count_error(clock, fb, end=float("nan"))


def test_spur_of_known_phase_modulation():
    phi_peak = 0.02
    edges = np.arange(80) * T_VCO
    for _ in range(3):
        edges = np.arange(80) * T_VCO + phi_peak / (2 * np.pi) * T_VCO * np.sin(2 * np.pi * 250e6 * edges + 0.4)
    full = measure.spur_dbc(edges, 250e6)
    assert full == pytest.approx(20 * math.log10(phi_peak / 2), abs=0.5)
    ideal = np.arange(80) * T_VCO
    half = measure.spur_dbc(ideal + (edges - ideal) / 2, 250e6)
    assert full - half == pytest.approx(6.02, abs=0.1)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:20], 250e6)


def test_average_power():
    time = np.linspace(0, 16e-9, 161)
    current = -(2e-3 + 1e-3 * time / 16e-9)
    assert measure.average_power_mw(time, current, 0.7, 0, 16e-9, delivering=-1) == pytest.approx(1.75)
    assert measure.average_power_mw(time, current, 0.7, 0, 8e-9, delivering=-1) == pytest.approx(1.575)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, current, 0.7, 0, 16e-9, delivering=+1)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, current, 0.7, 0, 20e-9, delivering=-1)


# TAPS AND PULSES

def taps(shifts=None, start=1e-9):
    lsb = T_VCO / 21
    edges = {s: start + s * lsb for s in range(21)}
    for s, shift in (shifts or {}).items():
        edges[s] += shift * lsb
    return edges


def test_phase_law():
    assert measure.phase_law_error_lsb(taps(), T_VCO) < 1e-9
    wrapped = {s: t - T_VCO * (s % 3) + 7e-12 for s, t in taps().items()}
    assert measure.phase_law_error_lsb(wrapped, T_VCO) < 1e-9
    swapped = taps()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert measure.phase_law_error_lsb(swapped, T_VCO) == pytest.approx(1.0, abs=0.01)
    worst = 0.3 - 0.1 / 21
    assert measure.phase_law_error_lsb(taps({2: 0.3, 9: -0.2}), T_VCO) == pytest.approx(worst, abs=1e-4)
    assert measure.phase_law_error_lsb(taps({2: -0.2, 9: 0.3}), T_VCO) == pytest.approx(worst, abs=1e-4)
    with pytest.raises(ValueError):
        measure.phase_law_error_lsb({s: t for s, t in taps().items() if s != 20}, T_VCO)


def test_min_pulse_finds_runt():
    edges = np.arange(1, 12) * T_VCO / 2
    time, volts = square(edges, 7e-9)
    assert measure.min_pulse_ps(time, volts, 0.35, 0, 7e-9) == pytest.approx(125)

    # Runts end at edge 4 (high pulse) or edge 5 (low pulse), with a wider pulse before or after.
    for runts in ({4: 20e-12, 9: 50e-12}, {4: 50e-12, 9: 20e-12}, {5: 20e-12}, {2: 50e-12, 5: 20e-12}):
        planted = np.sort(np.concatenate([edges, [edges[index] - width for index, width in runts.items()]]))
        time, volts = square(planted, 7e-9)
        assert measure.min_pulse_ps(time, volts, 0.35, 0, 7e-9) == pytest.approx(20)
    with pytest.raises(ValueError):
        measure.min_pulse_ps(time, volts, 0.35, 0, 0.2e-9)


# STEP RESPONSE

MODEL = [0.4, -0.3, 0.2, -0.3, -20.0, -18.0, -15.0, -12.5, -10.5, -9.0]


def test_correction_follows_the_reference():
    assert measure.correction_ps(MODEL, 4) == pytest.approx(10.25)
    assert measure.correction_ps(MODEL[:4] + [-20.0] * 6, 4) == pytest.approx(0)
    assert measure.correction_ps(MODEL[:4] + [-20.0, -22.0, -25.0, -27.0, -30.0, -32.0], 4) < 0
    with pytest.raises(ValueError):
        measure.correction_ps(MODEL, 9)


def test_correction_ratio():
    assert measure.correction_ratio(6.0, 12.0) == pytest.approx(0.5)
    assert measure.correction_ratio(-6.0, 12.0) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        measure.correction_ratio(6.0, 0.05)


def test_step_error_picks_worst_cycle_in_both_orders():
    model = np.array(MODEL)
    scale = measure.correction_ps(MODEL, 4)
    first = model + 7.0
    first[6] += 2.0
    first[8] -= 1.0
    second = model + 7.0
    second[6] -= 1.0
    second[8] += 2.0
    for transistor in (first, second):
        assert measure.step_error_pct(transistor, model, 4) == pytest.approx(200 / scale)
    assert measure.step_error_pct(model, model, 4) == pytest.approx(0)
    with pytest.raises(ValueError):
        measure.step_error_pct(model[:-1], model, 4)


def test_step_error_is_scaled_by_the_model_correction():
    model = [0.0] * 4 + [-20.0, -18.0, -16.0, -14.0, -12.0, -12.0]
    late = [0.0] * 4 + [-20.0, -19.0, -18.0, -17.0, -16.0, -16.0]
    assert measure.step_error_pct(late, model, 4) == pytest.approx(50.0)
    assert measure.step_error_pct(model, late, 4) == pytest.approx(100.0)

    # a transistor loop that moves away from the step is judged against the model's correction too
    wrong = [0.0] * 4 + [-20.0, -22.0, -24.0, -26.0, -28.0, -28.0]
    assert measure.step_error_pct(wrong, model, 4) == pytest.approx(200.0)
    assert measure.step_error_pct(model, wrong, 4) == pytest.approx(200.0)


@pytest.mark.parametrize("model", [[0.0] * 4 + [-20.0] * 6, [0.0] * 4 + [-20.0, -19.0, -18.0, -19.0, -20.0, -20.05]])
def test_step_error_fails_without_a_model_correction(model):
    with pytest.raises(ValueError):
        measure.step_error_pct(model, model, 4)


@pytest.mark.parametrize("broken", [None, [], [0.0, np.nan, 0.0, 0.0, -20.0, -18.0, -16.0, -14.0, -12.0, -12.0], "errors"])
def test_step_error_fails_on_a_missing_run(broken):
    model = [0.0] * 4 + [-20.0, -18.0, -16.0, -14.0, -12.0, -12.0]
    with pytest.raises(ValueError):
        measure.step_error_pct(broken, model, 4)
    with pytest.raises(ValueError):
        measure.step_error_pct(model, broken, 4)


# TUNING FIT

def test_fit_curve_slope():
    v = np.linspace(0.2, 0.5, 7)
    f = 4e9 + 4e8 * (v - 0.35) + 1e9 * (v - 0.35) ** 2
    curve = measure.fit_curve(v[::-1], f[::-1])
    assert curve.centre == pytest.approx(0.35)
    assert measure.slope(curve, 0.45) == pytest.approx(6e8)
    assert measure.slope(curve, 0.25) == pytest.approx(2e8)
    assert measure.evaluate(curve, 0.45) == pytest.approx(4.05e9)
    with pytest.raises(ValueError):
        measure.slope(curve, 0.6)
    with pytest.raises(ValueError):
        measure.fit_curve(v[:2], f[:2])


# INPUT CHECKS

BAD = [
    ("empty", np.array([]), np.array([])),
    ("nan", np.array([0.0, 1e-10, 2e-10]), np.array([0.0, np.nan, 0.7])),
    ("mismatch", np.array([0.0, 1e-10, 2e-10]), np.array([0.0, 0.7])),
    ("backwards", np.array([0.0, 2e-10, 1e-10]), np.array([0.0, 0.7, 0.0])),
]


@pytest.mark.parametrize("label, time, volts", BAD)
def test_bad_series_raise(label, time, volts):
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.35, +1)
    with pytest.raises(ValueError):
        measure.min_pulse_ps(time, volts, 0.35, 0, 1e-10)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, -volts, 0.7, 0, 1e-10, delivering=-1)
    if label != "backwards":
        with pytest.raises(ValueError):
            measure.fit_curve(time, volts)


@pytest.mark.parametrize("edges", [[], [0.0, np.nan, 2e-9], [0.0, 2e-9, 1e-9]])
def test_bad_edges_raise(edges):
    with pytest.raises(ValueError):
        measure.phase_error_ps(edges, edges)
    with pytest.raises(ValueError):
        measure.count_error(edges, edges)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 250e6)


@pytest.mark.parametrize("errors", [[], [0.0, np.nan, 1.0]])
def test_bad_errors_raise(errors):
    with pytest.raises(ValueError):
        measure.wander_ps(errors, last=2)
    with pytest.raises(ValueError):
        measure.correction_ps(errors, 1)


def test_time_mean_weights_by_time_over_the_mask():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 10.0])
    assert measure.time_mean(time, values, [True, True, True, False]) == pytest.approx(5.0 / 3.0)
    assert measure.time_mean(time, values, [False, True, True, False]) == pytest.approx(2.0)
    assert measure.time_mean(time, values, [True] * 4) == pytest.approx(11.0 / 4.0)
    with pytest.raises(ValueError):
        measure.time_mean(time, values, [True, False, False, False])
    with pytest.raises(ValueError):
        measure.time_mean(time, values[:3], [True] * 4)


# FREQUENCY LAG

def lagging_edges(tau, f_before=4.0e9, f_after=4.02e9, step_time=2e-9, stop=20e-9):
    """Rising edges of a clock whose frequency follows a step at step_time with a first-order lag tau."""
    time = np.linspace(0, stop, 400001)
    since = np.clip(time - step_time, 0, None)
    phase = f_before * time + (f_after - f_before) * (since - tau * (1 - np.exp(-since / tau)))
    return np.interp(np.arange(np.ceil(phase[-1])), phase, time)[1:]


@pytest.mark.parametrize("tau", [0.5e-9, 2e-9])
def test_frequency_lag_of_a_first_order_step(tau):
    edges = lagging_edges(tau)
    assert measure.frequency_lag(edges, 2e-9, (0.5e-9, 2e-9), (2e-9 + 8 * tau, 20e-9)) == pytest.approx(tau, rel=2e-3)


def test_frequency_lag_of_a_falling_step_keeps_its_sign():
    edges = lagging_edges(1e-9, f_before=4.02e9, f_after=4.0e9)
    assert measure.frequency_lag(edges, 2e-9, (0.5e-9, 2e-9), (10e-9, 20e-9)) == pytest.approx(1e-9, rel=2e-3)
    # a clock that leads its control reads a negative lag
    early = lagging_edges(1e-9, step_time=3e-9)
    assert measure.frequency_lag(early, 4e-9, (0.5e-9, 3e-9), (12e-9, 20e-9)) == pytest.approx(0.0, abs=2e-12)


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_settled_lag_of_a_first_order_step(tau):
    # 21 ns after the step is over ten time constants, so both windows read the lag
    edges = lagging_edges(tau, stop=23e-9)
    assert measure.settled_lag(edges, 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03) == pytest.approx(tau, rel=5e-3)


def test_settled_lag_of_a_slow_step_needs_a_long_record():
    # 5.6 ns read 4.8 ns at the end of a 21 ns record and 4.5 ns half a window earlier; 63 ns read it
    with pytest.raises(measure.NotSettled):
        measure.settled_lag(lagging_edges(5.6e-9, stop=23e-9), 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03)
    assert measure.settled_lag(lagging_edges(5.6e-9, stop=65e-9), 2e-9, (0.5e-9, 2e-9), 65e-9, 6e-9, 0.03) == pytest.approx(5.6e-9, rel=5e-3)


def test_settled_lag_floor_passes_a_small_wander_only():
    # 4 ns reads 3.79 ns at the end of a 21 ns record and 3.62 ns half a window earlier, 0.17 ns apart
    edges = lagging_edges(4e-9, stop=23e-9)
    with pytest.raises(measure.NotSettled):
        measure.settled_lag(edges, 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03, 0.1e-9)
    assert measure.settled_lag(edges, 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03, 0.2e-9) == pytest.approx(3.79e-9, rel=5e-3)
    with pytest.raises(measure.NotSettled):
        measure.settled_lag(lagging_edges(5.6e-9, stop=23e-9), 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03, 0.2e-9)
    with pytest.raises(ValueError):
        measure.settled_lag(edges, 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03, -0.1e-9)


def test_settled_lag_of_a_falling_step_keeps_its_sign():
    edges = lagging_edges(2e-9, f_before=4.02e9, f_after=4.0e9, stop=23e-9)
    assert measure.settled_lag(edges, 2e-9, (0.5e-9, 2e-9), 23e-9, 6e-9, 0.03) == pytest.approx(2e-9, rel=5e-3)


@pytest.mark.parametrize("stop, window, tolerance", [(23e-9, 0.0, 0.03), (23e-9, 6e-9, 0.0), (math.nan, 6e-9, 0.03), ("end", 6e-9, 0.03), (30e-9, 6e-9, 0.03)])
def test_settled_lag_with_a_garbled_window_fails(stop, window, tolerance):
    # a stop past the record leaves the last window without edges
    with pytest.raises(ValueError):
        measure.settled_lag(lagging_edges(1e-9, stop=23e-9), 2e-9, (0.5e-9, 2e-9), stop, window, tolerance)


def test_window_frequency_reads_each_side_of_a_step():
    edges = lagging_edges(1e-9, f_before=3.9866e9, f_after=3.9970e9, stop=23e-9)
    assert measure.window_frequency(edges, (0.5e-9, 2e-9)) == pytest.approx(3.9866e9, rel=1e-5)
    assert measure.window_frequency(edges, (17e-9, 23e-9)) == pytest.approx(3.9970e9, rel=1e-5)
    falling = lagging_edges(1e-9, f_before=4.0078e9, f_after=3.9948e9, stop=23e-9)
    assert measure.window_frequency(falling, (17e-9, 23e-9)) == pytest.approx(3.9948e9, rel=1e-5)


@pytest.mark.parametrize("edges, window", [(lagging_edges(1e-9), (0.5e-9, 0.6e-9)), ([], (0.5e-9, 2e-9)), ([2e-9, 1e-9, 3e-9], (0.0, 4e-9))])
def test_window_frequency_with_too_few_or_garbled_edges_fails(edges, window):
    with pytest.raises(ValueError):
        measure.window_frequency(edges, window)


def test_frequency_lag_without_edges_or_step_fails():
    edges = lagging_edges(1e-9)
    with pytest.raises(ValueError):
        measure.frequency_lag(edges, 2e-9, (0.5e-9, 0.6e-9), (10e-9, 20e-9))
    with pytest.raises(ValueError):
        measure.frequency_lag(edges, 12e-9, (0.5e-9, 2e-9), (10e-9, 20e-9))
    with pytest.raises(ValueError):
        measure.frequency_lag(lagging_edges(1e-9, f_after=4.0e9), 2e-9, (0.5e-9, 2e-9), (10e-9, 20e-9))
    with pytest.raises(ValueError):
        measure.frequency_lag([], 2e-9, (0.5e-9, 2e-9), (10e-9, 20e-9))
