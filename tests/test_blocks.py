import math
import shutil
import sys

import numpy as np
import pytest

from banspread import blocks, model

VOLTS = np.round(np.arange(0.0, 0.7001, 0.01), 6)


def linear_bands(step=4e-6, carry=0.0, carry_code=32, hz_per_amp=1e13):
    """Bands with a DAC of equal steps (one step changed by carry), vtoi at 80 uA/V and f = hz_per_amp x I."""
    off = 250e-6 + step * np.arange(blocks.CODES) + np.where(np.arange(blocks.CODES) >= carry_code, carry, 0.0)
    currents = np.linspace(50e-6, 600e-6, 6)
    return blocks.Bands(off + 64e-6, off, 0.35, VOLTS, 80e-6 * VOLTS, currents, hz_per_amp * currents)


# NETLIST VALUES

def test_spice_numbers():
    assert blocks.spice_number("10k") == pytest.approx(1e4)
    assert blocks.spice_number("0.84p") == pytest.approx(0.84e-12)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("20pF") == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        blocks.spice_number("ten")


def test_filter_values_read_at_nominal(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nR1 A B {1k*rscale}\n.ends\n.subckt lfilter VCTRL VSS VMID PRESET\n"
                       "R1 VCTRL VZERO {10k*rscale}\nC1 VZERO VSS {20p*cscale}\nC2 VCTRL VSS {0.84p*cscale}\n.ends\n")
    assert blocks.filter_values(netlist) == pytest.approx({"r1": 1e4, "c1": 20e-12, "c2": 0.84e-12})


def test_filter_without_c2_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lfilter VCTRL VSS VMID PRESET\nR1 VCTRL VZERO {10k*rscale}\nC1 VZERO VSS {20p*cscale}\n.ends\n")
    with pytest.raises(ValueError):
        blocks.filter_values(netlist)


def test_netlist_without_filter_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError):
        blocks.filter_values(netlist)


# TABLES

def test_table_is_read(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep i(vmeter)\n0.0 1e-6\n0.1 2e-6\n0.2 4e-6\n")
    table = blocks.read_table(path, 1)
    assert table[:, 1] == pytest.approx([1e-6, 2e-6, 4e-6])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.read_table(tmp_path / "none.txt", 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep i(vmeter)\n0.0 1e-6\n0.1 nope\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_table(path, 1)
    path.write_text("v-sweep i(vmeter)\n0.0 1e-6\n0.1\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_table(path, 1)


def test_staircase_reads_each_level():
    time = np.linspace(0, 4e-9, 4001)
    values = np.floor(time / 1e-9) * 2.0 + 1.0
    assert blocks.staircase(time, values, 1e-9, 4) == pytest.approx([1.0, 3.0, 5.0, 7.0], abs=0.01)


# CONTROL WINDOW

def test_control_window_edges():
    up = np.full(VOLTS.size, 50e-6)
    down = 50e-6 * (1 + 2 * (VOLTS - 0.35))  # 10 % apart at 0.35 -+ 0.05 V, roughly
    low, high = blocks.control_window(VOLTS, up, down)
    match = lambda volts: 2 * abs(1 - (1 + 2 * (volts - 0.35))) / (2 + 2 * (volts - 0.35))
    assert match(low) == pytest.approx(0.1, abs=0.002)
    assert match(high) == pytest.approx(0.1, abs=0.002)
    assert low < 0.35 < high


def test_control_window_ignores_a_dead_pump_at_the_rails():
    up = np.where(VOLTS > 0.6, 0.0, 50e-6)
    down = np.where(VOLTS < 0.05, 0.0, 50e-6)
    low, high = blocks.control_window(VOLTS, up, down)
    assert 0.04 <= low <= 0.06 and 0.59 <= high <= 0.61


def test_pump_twice_too_strong_has_no_window():
    with pytest.raises(ValueError):
        blocks.control_window(VOLTS, np.full(VOLTS.size, 100e-6), np.full(VOLTS.size, 50e-6))


def test_ragged_pump_sweep_fails():
    with pytest.raises(ValueError):
        blocks.control_window(VOLTS, np.full(VOLTS.size - 1, 50e-6), np.full(VOLTS.size, 50e-6))


# STRUCTURE OF THE BANDS

def test_band_frequency_from_currents():
    bands = linear_bands()
    assert bands.frequency(10, 0.45) == pytest.approx(1e13 * (290e-6 + 80e-6 * 0.1), rel=1e-6)
    assert bands.frequency(10, 0.35, cal=1) - bands.frequency(10, 0.35) == pytest.approx(1e13 * 64e-6, rel=1e-6)
    assert bands.slope(10, 0.35) == pytest.approx(0.8e9, rel=1e-4)
    assert bands.kvi(0.35) == pytest.approx(80e-6, rel=1e-6)
    assert bands.unit_current() == pytest.approx(4e-6, rel=1e-6)


def test_ring_slowing_with_current_fails():
    currents = np.linspace(50e-6, 600e-6, 6)
    off = 250e-6 + 4e-6 * np.arange(blocks.CODES)
    with pytest.raises(ValueError):
        blocks.Bands(off + 64e-6, off, 0.35, VOLTS, 80e-6 * VOLTS, currents, 1e13 * currents[::-1])


def test_band_edges_and_overlap():
    figures = blocks.band_figures(linear_bands(), 0.25, 0.45)
    assert figures["band_low_ghz"] == pytest.approx(1e13 * (250e-6 - 8e-6) / 1e9, rel=1e-6)
    assert figures["band_high_ghz"] == pytest.approx(1e13 * (250e-6 + 63 * 4e-6 + 8e-6) / 1e9, rel=1e-6)
    # range 160 MHz, step 40 MHz
    assert figures["band_overlap_pct"] == pytest.approx(75.0, abs=0.01)


@pytest.mark.parametrize("carry_code", [5, 40])
def test_worst_overlap_is_found_wherever_it_lies(carry_code):
    figures = blocks.band_figures(linear_bands(carry=12e-6, carry_code=carry_code), 0.25, 0.45)
    assert figures["overlap_code"] == carry_code - 1
    assert figures["band_overlap_pct"] == pytest.approx(100 * (160 - 160) / 160, abs=0.01)


def test_gap_between_bands_is_negative():
    figures = blocks.band_figures(linear_bands(carry=16e-6), 0.25, 0.45)
    assert figures["band_overlap_pct"] == pytest.approx(-25.0, abs=0.01)


def test_chosen_band_is_nearest_the_target():
    bands = linear_bands()
    # 3.98 GHz at code 37 and 4.02 GHz at code 38
    assert blocks.chosen_band(bands) == 37


def test_lock_vctrl_and_out_of_reach():
    bands = linear_bands()
    code = blocks.chosen_band(bands)
    volts = blocks.lock_vctrl(bands, code, 0.1, 0.6)
    assert bands.frequency(code, volts) == pytest.approx(blocks.LOCK_HZ, rel=1e-5)
    with pytest.raises(blocks.BenchError):
        blocks.lock_vctrl(bands, 0, 0.1, 0.6)


def test_operating_point_falls_back_to_the_nearer_window_edge():
    bands = linear_bands()
    assert blocks.operating_vctrl(bands, 0, 0.1, 0.6) == (0.6, False)
    assert blocks.operating_vctrl(bands, 63, 0.1, 0.6) == (0.1, False)
    volts, locked = blocks.operating_vctrl(bands, 37, 0.1, 0.6)
    assert locked and bands.frequency(37, volts) == pytest.approx(blocks.LOCK_HZ, rel=1e-5)


def test_band_step_and_cal_step():
    bands = linear_bands()
    assert blocks.band_step(bands, 20) == pytest.approx(40e6, rel=1e-6)
    assert blocks.band_step(bands, 0) == pytest.approx(40e6, rel=1e-6)
    # 64 uA of CAL at 1e13 Hz/A is 640 MHz, 81.92 counts of FB over 512 reference cycles
    assert blocks.cal_step_counts(bands, 20) == pytest.approx(81.92, rel=1e-6)


def test_high_band_is_the_first_to_reach_4p4_ghz():
    bands = linear_bands()
    code, volts, reaching = blocks.high_band(bands, 0.25, 0.45)
    assert reaching and bands.frequency(code, 0.45) >= blocks.HIGH_BAND_HZ > bands.frequency(code - 1, 0.45)
    assert bands.frequency(code, volts) == pytest.approx(blocks.HIGH_BAND_HZ, rel=1e-5)
    slow = linear_bands(hz_per_amp=5e12)
    assert blocks.high_band(slow, 0.25, 0.45) == (blocks.CODES - 1, 0.45, False)


# GAIN TRIM RANGE

def test_trim_range_ends():
    assert blocks.trim_range(1193) == pytest.approx((1193 / 24.5, 1193 / 8.5))


@pytest.mark.parametrize("counts, margin", [(139, 100 * (1 - 139 / (1193 / 8.5))), (60, 100 * (60 / (1193 / 24.5) - 1)),
                                            (170, 100 * (1 - 170 / (1193 / 8.5))), (50, 100 * (50 / (1193 / 24.5) - 1)),
                                            (200, 100 * (1 - 200 / (1193 / 8.5)))])
def test_trim_margin_takes_the_nearer_end(counts, margin):
    assert blocks.trim_margin_pct(counts, 1193) == pytest.approx(margin, rel=1e-9)


def test_trim_margin_is_negative_outside_the_range():
    assert blocks.trim_margin_pct(48, 1193) < 0 < blocks.trim_margin_pct(50, 1193)
    assert blocks.trim_margin_pct(141, 1193) < 0 < blocks.trim_margin_pct(139, 1193)


@pytest.mark.parametrize("counts, code", [(93.3, 4), (55, 13), (120, 1), (300, 0), (40, 15)])
def test_trim_code_as_the_rtl_maps_it(counts, code):
    assert blocks.trim_code(counts, 1193) == code


def test_trim_code_of_no_step_fails():
    with pytest.raises(blocks.BenchError):
        blocks.trim_code(0.0, 1193)


# SPREAD HEADROOM

COUNT_HZ = blocks.NDIV * blocks.FREF / blocks.COUNT_CYCLES


def test_headroom_below_the_preset_point():
    below = 40e6 / 2 + 20e6 + 2 * COUNT_HZ + 0.01 * 4e9
    headroom = blocks.spread_headroom(4e9, 4e9 - below - 7e6, 4e9 + 1e9, 40e6)
    assert headroom == pytest.approx(7e6, rel=1e-9)


def test_headroom_above_the_preset_point():
    above = 40e6 / 2 + 2 * COUNT_HZ + 0.01 * 4e9
    headroom = blocks.spread_headroom(4e9, 4e9 - 1e9, 4e9 + above - 3e6, 40e6)
    assert headroom == pytest.approx(-3e6, rel=1e-9)


def test_headroom_takes_the_worse_side_in_both_orders():
    need_below = 40e6 / 2 + 20e6 + 2 * COUNT_HZ + 0.01 * 4e9
    need_above = 40e6 / 2 + 2 * COUNT_HZ + 0.01 * 4e9
    first = blocks.spread_headroom(4e9, 4e9 - need_below - 5e6, 4e9 + need_above + 9e6, 40e6)
    second = blocks.spread_headroom(4e9, 4e9 - need_below - 9e6, 4e9 + need_above + 5e6, 40e6)
    assert first == pytest.approx(5e6) and second == pytest.approx(5e6)


# MODEL LOOP WITH THE RTL

def rtl_trace(locked, count=12, band=26, trim=8, state=8, released=2, moves=()):
    """A cycle trace with rst_n released at cycle released, the lock flag from cycle locked and shift steps at moves."""
    shift, shifts = 0, []
    for cycle in range(count):
        shift -= cycle in moves
        shifts.append(shift)
    status = state | (2 << 8) | (band << 16) | (trim << 24)
    return {"cycle": list(range(count)), "time_ns": [1 + 4 * cycle for cycle in range(count)],
            "rst_n": [int(cycle >= released) for cycle in range(count)],
            "locked": [int(locked is not None and cycle >= locked) for cycle in range(count)],
            "band": [band] * count, "trim": [trim] * count, "status": [status] * count, "shift": shifts}


def test_rtl_choice_reads_band_trim_and_lock_cycle():
    assert blocks.rtl_choice(rtl_trace(7, band=27, trim=3)) == (27, 3, 7)


def test_rtl_choice_without_lock_fails():
    with pytest.raises(blocks.BenchError, match="did not lock"):
        blocks.rtl_choice(rtl_trace(None, state=9))


def test_rtl_choice_with_lock_lost_fails():
    trace = rtl_trace(5)
    trace["locked"][9] = 0
    with pytest.raises(blocks.BenchError, match="lost lock at cycle 9"):
        blocks.rtl_choice(trace)


def test_rtl_choice_with_status_unlike_the_pins_fails():
    trace = rtl_trace(5, band=27, trim=3)
    trace["trim"] = [4] * len(trace["trim"])
    with pytest.raises(blocks.BenchError, match="STATUS reads"):
        blocks.rtl_choice(trace)


def test_rtl_choice_of_an_empty_trace_fails():
    trace = rtl_trace(5)
    trace["trim"] = []
    with pytest.raises(blocks.BenchError):
        blocks.rtl_choice(trace)


def test_lock_time_runs_from_reset_release():
    # released at cycle 2 (9 ns), locked at cycle 10 (41 ns)
    assert blocks.lock_time(rtl_trace(10)) == pytest.approx(32e-9)
    assert blocks.lock_time(rtl_trace(10, released=6)) == pytest.approx(16e-9)


def test_lock_time_without_a_lock_flag_fails():
    with pytest.raises(blocks.BenchError):
        blocks.lock_time(rtl_trace(None))


def test_spread_record_starts_at_the_first_move_and_takes_off_the_carrier():
    time = np.linspace(0.0, 40e-9, 401)
    f0, carrier = 3.99e9, 4.0e9
    excess = (carrier - f0) * time + 0.25  # a ring exactly on the carrier
    edges = [1e-9 + 4e-9 * cycle for cycle in range(10)]
    start, phase = blocks.spread_record(time, excess, edges, rtl_trace(3, count=10, moves=(6, 7)), f0, carrier)
    assert start[0] == pytest.approx(edges[5])
    assert np.allclose(phase, phase[0]) and phase[0] == pytest.approx(0.25 + (carrier - f0) * edges[5])


def test_spread_record_of_a_ring_below_the_carrier_falls():
    time = np.linspace(0.0, 40e-9, 401)
    _, phase = blocks.spread_record(time, np.zeros_like(time), [1e-9 + 4e-9 * cycle for cycle in range(10)],
                                    rtl_trace(3, count=10, moves=(2,)), 3.98e9, 4.0e9)
    assert phase[-1] - phase[0] == pytest.approx(-0.02e9 * (time[-1] - 5e-9))


def test_spread_record_without_a_select_move_fails():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(blocks.BenchError, match="never moved"):
        blocks.spread_record(time, np.zeros_like(time), [4e-9 * cycle for cycle in range(10)], rtl_trace(3, count=10), 4e9)


def test_fitted_kvco_is_the_slope_of_the_law():
    fit = {"k1": 700e6, "k2": -50e6, "v0": 0.35, "vunit": 0.05, "code0": 26}
    assert blocks.fitted_kvco(fit, 26, 0.35) == pytest.approx(700e6)
    # one band up and 50 mV down is the same point of the law
    assert blocks.fitted_kvco(fit, 27, 0.30) == pytest.approx(700e6)
    assert blocks.fitted_kvco(fit, 26, 0.45) == pytest.approx(700e6 - 2 * 50e6 * 0.1)


def test_record_holds_a_triangle_and_the_resolution_window():
    assert blocks.RECORD == pytest.approx(32e-6 + 7 * math.sqrt(math.log(2)) / (math.pi * 100e3))
    assert (blocks.MODEL_CYCLES - blocks.LOCK_ALLOWANCE) / blocks.FREF > blocks.RECORD


# SUPPLY SENSITIVITY

def rippled_edges(kvdd, volts=5e-3, ripple=50e6, carrier=4e9, stop=25e-9):
    """Edge times of a clock at carrier + kvdd volts sin(2 pi ripple t)."""
    cycles = lambda time: carrier * time + kvdd * volts / (2 * np.pi * ripple) * (1 - np.cos(2 * np.pi * ripple * time))
    edges = np.arange(1, int(carrier * stop)) / carrier
    for _ in range(20):
        edges = edges - (cycles(edges) - np.arange(1, edges.size + 1)) / carrier
    return edges


@pytest.mark.parametrize("kvdd", [0.7e9, -0.35e9, 1.4e9])
def test_supply_gain_keeps_size_and_sign(kvdd):
    edges = rippled_edges(kvdd)
    assert blocks.supply_gain(edges, 5e-3, 50e6, 4e9) == pytest.approx(kvdd, rel=0.02)


def test_supply_gain_needs_a_whole_period():
    with pytest.raises(ValueError):
        blocks.supply_gain(rippled_edges(0.7e9, stop=10e-9), 5e-3, 50e6, 4e9)


def test_supply_jitter_budget_example():
    assert blocks.supply_jitter_ps(0.7e9, 0.0, 5e-3, 50e6, 4e9) == pytest.approx(5.57, abs=0.01)
    assert blocks.supply_jitter_ps(0.7e9, 0.1e-12 / 1e-3, 5e-3, 50e6, 4e9) == pytest.approx(6.57, abs=0.01)
    assert blocks.supply_jitter_ps(-0.7e9, -0.1e-12 / 1e-3, 5e-3, 50e6, 4e9) == pytest.approx(6.57, abs=0.01)


def test_path_delay_of_a_known_lag():
    time = np.linspace(0, 3e-9, 30001)
    ring = 0.2 + 0.2 * np.sin(2 * np.pi * 4e9 * time)
    output = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * (time - 30e-12))
    vring = np.full(time.size, 0.4)
    assert blocks.path_delays(time, ring, vring, output, 0.35, 0.5e-9, 2.5e-9) == pytest.approx(30e-12, abs=0.2e-12)


def test_ring_points_read_frequency_and_mean_current():
    time = np.linspace(0, 2e-9, 20001)
    clock = (np.sin(2 * np.pi * 4e9 * time) > 0).astype(float)
    current = 300e-6 + 50e-6 * np.sin(2 * np.pi * 8e9 * time)
    (frequency, mean, vring), = blocks.ring_points(time, clock, current, np.full(time.size, 0.36), [(0.5e-9, 2e-9)])
    assert frequency == pytest.approx(4e9, rel=1e-3)
    assert mean == pytest.approx(300e-6, rel=1e-3)
    assert vring == pytest.approx(0.36)


def test_ring_points_average_the_taps():
    time = np.linspace(0, 2e-9, 40001)
    # each tap's edges wander by up to 0.5 ps with its own phase, as a tap buffer's crossings do on the step grid
    clocks = [(np.sin(2 * np.pi * 4e9 * (time - tap * 250e-12 / 21 - 0.5e-12 * np.sin(2 * np.pi * 1.3e9 * time + tap))) > 0).astype(float)
              for tap in range(21)]
    flat = np.full(time.size, 1e-4)
    window = [(0.55e-9, 1.35e-9)]
    (single, _, _), = blocks.ring_points(time, clocks[0], flat, flat, window)
    (averaged, _, _), = blocks.ring_points(time, clocks, flat, flat, window)
    assert abs(averaged / 4e9 - 1) < abs(single / 4e9 - 1)
    assert averaged == pytest.approx(4e9, rel=2e-4)
    slower = [(np.sin(2 * np.pi * 2e9 * (time - tap * 500e-12 / 21)) > 0).astype(float) for tap in range(21)]
    (halved, _, _), = blocks.ring_points(time, slower, flat, flat, [(0.1e-9, 1.9e-9)])
    assert halved == pytest.approx(2e9, rel=1e-3)


def test_a_tap_that_never_rises_fails():
    time = np.linspace(0, 2e-9, 20001)
    clocks = [(np.sin(2 * np.pi * 4e9 * time) > 0).astype(float)] * 20 + [np.zeros(time.size)]
    flat = np.full(time.size, 1e-4)
    with pytest.raises(blocks.BenchError, match="tap 20"):
        blocks.ring_points(time, clocks, flat, flat, [(0.5e-9, 1.5e-9)])


def test_longer_count_keeps_the_settling_time():
    changes, windows = blocks.ring_schedule([0, 8, 32], 1.5e-9)
    assert [end - start for start, end in windows] == pytest.approx([1.5e-9] * 3)
    settling = [start - change for (start, _), (change, _) in zip(windows, changes)]
    assert settling == pytest.approx([blocks.FIRST_SEGMENT - blocks.COUNT] + [blocks.SEGMENT - blocks.COUNT] * 2)
    assert [code for _, code in changes] == [0, 8, 32]
    assert changes[1][0] == pytest.approx(windows[0][1])


def test_count_window_follows_the_period():
    assert blocks.count_window(1 / 2e9) == pytest.approx(blocks.COUNT_PERIODS * 0.5e-9)
    assert blocks.count_window(1 / 2e9) > blocks.COUNT
    assert blocks.count_window(1 / 8e9) == pytest.approx(blocks.COUNT)
    with pytest.raises(blocks.BenchError):
        blocks.count_window(0.0)


def test_count_windows_by_segment():
    changes, windows = blocks.ring_schedule([63, 8], [blocks.COUNT, 1.2e-9])
    assert [end - start for start, end in windows] == pytest.approx([blocks.COUNT, 1.2e-9])
    assert changes[1][0] == pytest.approx(blocks.FIRST_SEGMENT)
    assert windows[1][0] - changes[1][0] == pytest.approx(blocks.SEGMENT - blocks.COUNT)
    with pytest.raises(blocks.BenchError):
        blocks.ring_schedule([63, 8], [blocks.COUNT])


def test_code_windows_shrink_with_the_code():
    low, middle, top = blocks.code_windows(2e9, [0, 31, 63])
    assert low == pytest.approx(blocks.COUNT_PERIODS / 2e9)
    assert top == pytest.approx(blocks.COUNT_PERIODS / (2e9 * (1 + blocks.CODE_RISE)))
    assert low > middle > top
    assert blocks.code_windows(5e9, [8]) == pytest.approx([blocks.COUNT])


def test_short_count_window_is_sized_again():
    windows = [(1.8e-9, 2.6e-9), (3.3e-9, 4.1e-9)]
    assert blocks.resized_windows([(4e9, 0, 0), (5e9, 0, 0)], windows) is None
    assert blocks.resized_windows([(5e9, 0, 0), (2e9, 0, 0)], windows) == pytest.approx([blocks.COUNT, blocks.COUNT_PERIODS / 1.9e9])
    with pytest.raises(blocks.BenchError):
        blocks.resized_windows([(4e9, 0, 0)], windows)


def test_two_gigahertz_ring_is_measured_in_a_window_from_its_period():
    time = np.linspace(0, 4e-9, 40001)
    clock = (np.sin(2 * np.pi * 2e9 * (time - 0.1e-9)) > 0).astype(float)
    flat = np.full(time.size, 1e-4)
    with pytest.raises(blocks.BenchError):
        blocks.ring_points(time, clock, flat, flat, [(1.15e-9, 1.95e-9)])
    (frequency, _, _), = blocks.ring_points(time, clock, flat, flat, [(3.9e-9 - blocks.count_window(0.5e-9), 3.9e-9)])
    assert frequency == pytest.approx(2e9, rel=1e-3)


def test_vring_from_a_line_through_the_ring_points():
    frequencies = [3e9, 4e9, 5e9]
    vrings = [0.30, 0.35, 0.40]
    assert blocks.vring_at(frequencies, vrings, 4.4e9) == pytest.approx(0.37)
    assert blocks.vring_at(frequencies[::-1], vrings[::-1], 2.5e9) == pytest.approx(0.275)
    with pytest.raises(blocks.BenchError):
        blocks.vring_at([4e9], [0.35], 4.4e9)


def test_stopped_ring_fails():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where(time < 0.6e-9, (np.sin(2 * np.pi * 4e9 * time) > 0).astype(float), 0.0)
    with pytest.raises(blocks.BenchError):
        blocks.ring_points(time, clock, np.full(time.size, 1e-4), np.full(time.size, 0.36), [(1e-9, 2e-9)])


# VTOI COMPLIANCE

def test_compliance_of_a_known_knee():
    vring = np.linspace(0.2, 0.7, 501)
    current = 400e-6 * np.where(vring < 0.5, 1.0, 1 - (vring - 0.5))
    assert blocks.compliance_volts(vring, current) == pytest.approx(0.55, abs=1e-3)


def test_compliance_never_reached_fails():
    vring = np.linspace(0.2, 0.7, 51)
    with pytest.raises(ValueError):
        blocks.compliance_volts(vring, np.full(vring.size, 4e-4))


# MODEL FIT

def test_model_fit_of_linear_bands():
    bands = linear_bands()
    fit = blocks.model_fit(bands, 30, 0.2, 0.5, bands.unit_current() / bands.kvi(0.35))
    assert fit["vunit"] == pytest.approx(0.05, rel=1e-6)
    assert fit["k1"] == pytest.approx(0.8e9, rel=1e-4)
    assert abs(fit["k2"]) < 1e3
    assert fit["f0"] == pytest.approx(bands.frequency(30, 0.35), rel=1e-6)
    assert fit["error"] < 1e3
    assert math.isclose(fit["v0"], 0.35)


# DETECTOR RESET

def pulses(time, starts, width):
    return np.where(np.any([(time >= start) & (time < start + width) for start in starts], axis=0), 0.7, 0.0)


@pytest.mark.parametrize("up_width, down_width", [(60e-12, 40e-12), (40e-12, 60e-12)])
def test_reset_overlap_is_the_narrower_pulse(up_width, down_width):
    time = np.linspace(0, 3e-9, 30001)
    starts = [0.5e-9, 1.5e-9, 2.5e-9]
    overlap = blocks.reset_overlap(time, pulses(time, starts, up_width), pulses(time, starts, down_width), 0.35)
    assert overlap == pytest.approx(40e-12, abs=0.2e-12)


def test_missing_down_pulse_fails():
    time = np.linspace(0, 3e-9, 30001)
    with pytest.raises((ValueError, blocks.BenchError)):
        blocks.reset_overlap(time, pulses(time, [0.5e-9, 1.5e-9, 2.5e-9], 40e-12), pulses(time, [0.5e-9, 1.5e-9], 40e-12), 0.35)


def test_reset_overlap_skips_cycles_before_the_given_time():
    time = np.linspace(0, 3e-9, 30001)
    up = pulses(time, [0.5e-9, 1.5e-9, 2.5e-9], 40e-12)
    down = pulses(time, [1.5e-9, 2.5e-9], 60e-12)
    assert blocks.reset_overlap(time, up, down, 0.35, after=1e-9) == pytest.approx(40e-12, abs=0.2e-12)
    with pytest.raises((ValueError, blocks.BenchError)):
        blocks.reset_overlap(time, up, down, 0.35)


# TEMPERATURE DRIFT

@pytest.mark.parametrize("temp, ends", [(-40, [125]), (125, [-40]), (25, [-40, 125])])
def test_drift_goes_to_the_far_end_or_both(temp, ends):
    assert blocks.drift_ends(temp, -40, 125) == ends


def test_drift_keeps_its_size_and_sign():
    assert blocks.drift_pct(4e9, 5.2e9) == pytest.approx(30.0)
    assert blocks.drift_pct(5.2e9, 4e9) == pytest.approx(-23.0769, rel=1e-5)
    with pytest.raises(blocks.BenchError):
        blocks.drift_pct(4e9, 0.0)


def test_charged_drift_is_the_larger_either_way():
    assert blocks.charged_drift({"hot": 30.0, "cold": -35.0}) == pytest.approx(0.35)
    assert blocks.charged_drift({"cold": -35.0, "hot": 30.0}) == pytest.approx(0.35)
    assert blocks.charged_drift({"hot": 2.0}) == pytest.approx(0.02)
    with pytest.raises(blocks.BenchError):
        blocks.charged_drift({})


def test_measured_drift_enters_the_headroom():
    need_above = 40e6 / 2 + 2 * COUNT_HZ
    assumed = blocks.spread_headroom(4e9, 3e9, 4e9 + need_above + 0.01 * 4e9 + 5e6, 40e6)
    measured = blocks.spread_headroom(4e9, 3e9, 4e9 + need_above + 0.01 * 4e9 + 5e6, 40e6, blocks.charged_drift({"hot": 30.0}))
    assert assumed == pytest.approx(5e6) and measured == pytest.approx(5e6 - 0.29 * 4e9)


def test_measured_current_interpolates_between_bracketing_runs():
    points = [(5.0e9, 500e-6, 0.4), (3.0e9, 300e-6, 0.3), (4.5e9, 450e-6, 0.38)]
    assert blocks.measured_current(points, 4.0e9) == pytest.approx(400e-6, rel=1e-9)
    assert blocks.measured_current(points, 3.0e9) == pytest.approx(300e-6, rel=1e-9)


@pytest.mark.parametrize("points, hertz", [([(5.0e9, 500e-6), (4.5e9, 450e-6)], 4.0e9), ([(5.0e9, 500e-6)], 5.0e9),
                                           ([(5.0e9, 400e-6), (3.0e9, 500e-6)], 4.0e9)])
def test_measured_current_outside_or_falling_runs_fails(points, hertz):
    with pytest.raises(blocks.BenchError):
        blocks.measured_current(points, hertz)


def test_pump_tables_put_a_falling_sweep_in_rising_order(tmp_path):
    class Setting:
        folder = tmp_path

    volts = np.round(np.arange(0.0, 0.7001, 0.02), 6)
    (tmp_path / "pump_up_3.txt").write_text("v-sweep i(vmeter)\n" + "".join(f"{v:.6g} {30e-6 + 1e-6 * v:.6g}\n" for v in volts[::-1]))
    (tmp_path / "pump_down_3.txt").write_text("v-sweep i(vmeter)\n" + "".join(f"{v:.6g} {-(40e-6 - 2e-6 * v):.6g}\n" for v in volts))
    grid, up, down = blocks.pump_tables(Setting, [3])[3]
    assert np.all(np.diff(grid) > 0)
    assert up[0] == pytest.approx(30e-6) and up[-1] == pytest.approx(30e-6 + 0.7e-6)
    assert down[0] == pytest.approx(40e-6) and down[-1] == pytest.approx(40e-6 - 1.4e-6)
    (tmp_path / "pump_down_3.txt").write_text("v-sweep i(vmeter)\n" + "".join(f"{v + 0.01:.6g} 1e-6\n" for v in volts))
    with pytest.raises(blocks.BenchError):
        blocks.pump_tables(Setting, [3])


# DECK BATCHES

STOPPING_DECK = "* stub deck whose operating point fails\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.control\ntran 1p 1n\necho bench done\n.endc\n.end\n"
FINISHING_DECK = ("* stub deck that runs for about a second\nv1 a 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 a b 1k\nc1 b 0 1p\n"
                  ".control\ntran 1p 600n\necho bench done\n.endc\n.end\n")


@pytest.mark.parametrize("stopping_first", [True, False])
def test_batch_runs_every_deck_to_its_end_and_names_the_one_that_stopped(tmp_path, stopping_first):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stopping, finishing = tmp_path / "stopping.sp", tmp_path / "finishing.sp"
    stopping.write_text(STOPPING_DECK)
    finishing.write_text(FINISHING_DECK)
    stopped = {}
    blocks.run_batch(None, [stopping, finishing] if stopping_first else [finishing, stopping], stopped)
    assert list(stopped) == [stopping]
    assert "timestep too small" in stopped[stopping].lower()
    assert "bench done" in (tmp_path / "finishing.log").read_text()
    with pytest.raises(blocks.DeckStopped) as raised:
        blocks.require(stopped, [finishing, stopping])
    assert raised.value.stopped == stopped and "stopping.sp" in str(raised.value)
    blocks.require(stopped, [finishing])


@pytest.mark.parametrize("analysis, tried", [("dc v1 0 1 0.1", ["pump.sp", "pump_klu.sp"]), ("tran 1p 1n", ["pump.sp"])])
def test_batch_runs_a_stopped_dc_deck_again_with_klu_and_a_transient_once(tmp_path, monkeypatch, analysis, tried):
    path = tmp_path / "pump.sp"
    path.write_text(f"* stub\nv1 a 0 1\n.control\n{analysis}\necho bench done\n.endc\n.end\n")
    runs = []

    def run(_, deck_path, abandon=None):
        runs.append(deck_path.name)
        raise RuntimeError(f"ngspice did not finish {deck_path.name}")

    monkeypatch.setattr(blocks.deck, "run", run)
    stopped = {}
    blocks.run_batch(None, [path], stopped)
    assert runs == tried and list(stopped) == [path]


def test_deck_without_an_operating_point_is_kept_as_stopped(tmp_path):
    def no_point():
        raise RuntimeError("no operating point for blocks_ripple")

    stopped = {}
    assert blocks.prepared(stopped, tmp_path / "blocks_ripple.sp", no_point) is None
    assert stopped == {tmp_path / "blocks_ripple.sp": "no operating point for blocks_ripple"}
    assert blocks.prepared(stopped, tmp_path / "blocks_buffer.sp", lambda: tmp_path / "blocks_buffer.sp") == tmp_path / "blocks_buffer.sp"
    assert list(stopped) == [tmp_path / "blocks_ripple.sp"]


class ReportSetting:
    corner = "ss"

    def __init__(self, folder):
        self.folder = folder


def test_report_prints_what_it_can_and_names_the_stopped_deck(tmp_path, capsys):
    figures = [("band_code", 23, "structure"), ("kvdd_ghz_per_v", math.nan, "ripple"), ("vmid_v", 0.33, "dc")]
    stopped = {tmp_path / "blocks_ripple.sp": "ngspice did not finish blocks_ripple.sp: timestep too small"}
    assert blocks.report(ReportSetting(tmp_path), figures, None, None, stopped) == 1
    printed = capsys.readouterr()
    assert "band_code = 23" in printed.out and "vmid_v = 0.33" in printed.out and "kvdd" not in printed.out
    assert "deck blocks_ripple.sp stopped: ngspice did not finish blocks_ripple.sp: timestep too small" in printed.err
    assert "kvdd_ghz_per_v" in printed.err


def test_report_of_a_whole_bench_passes_and_a_lone_nan_fails(tmp_path, capsys):
    assert blocks.report(ReportSetting(tmp_path), [("vmid_v", 0.33, "dc")], None, None, {}) == 0
    assert blocks.report(ReportSetting(tmp_path), [("vmid_v", math.nan, "dc")], None, None, {}) == 1
    assert "came out NaN: vmid_v" in capsys.readouterr().err


def test_bench_stopped_early_prints_its_cpu_and_fails(tmp_path, monkeypatch, capsys):
    def stopping(setting, step, stopped):
        raise blocks.DeckStopped({setting.folder / "blocks_ring_high.sp": "ngspice did not finish blocks_ring_high.sp: exit 1"})

    monkeypatch.setattr(blocks, "measure_blocks", stopping)
    monkeypatch.setattr(blocks.deck.Setting, "from_environment", lambda corner, folder: ReportSetting(tmp_path))
    monkeypatch.setattr(sys, "argv", ["blocks", "--corner", "ss"])
    assert blocks.main() == 1
    printed = capsys.readouterr()
    assert "cpu_minutes" in printed.out
    assert "deck blocks_ring_high.sp stopped" in printed.err


def test_missing_drift_leaves_the_charge_unknown():
    assert blocks.drift_pct(4e9, math.nan) != blocks.drift_pct(4e9, math.nan)
    assert blocks.larger_drift({"cold": 1.2, "hot": -1.5}) == ("hot", -1.5)
    assert blocks.larger_drift({"hot": -1.5, "cold": 1.2}) == ("hot", -1.5)
    side, value = blocks.larger_drift({"cold": 3.0, "hot": math.nan})
    assert side is None and math.isnan(value)
    assert math.isnan(blocks.charged_drift({"hot": math.nan, "cold": 3.0}))


# TRIM HELD OVER TEMPERATURE
# Cold: f = 1e13 x I, band 37 nearest 3.99 GHz, CAL step 81.9 counts, T = 6 (5 within a count's resolution), Kvco 800 MHz/V.
# Hot: f = 1.06e13 x I, band 32, CAL step 86.8 counts, T = 5 (4 within a count's resolution), Kvco 848 MHz/V.

def flat_pump(trim):
    current = (blocks.TRIM_OFFSET + trim) * 5e-6
    return VOLTS, np.full(VOLTS.size, current), np.full(VOLTS.size, current)


def held_end(temp, bands, pumps):
    code = blocks.chosen_band(bands)
    return {"temp": temp, "vdd": 0.7, "bands": bands, "pumps": pumps, "source": "runs", "code": code, "counts": blocks.cal_step_counts(bands, code)}


def held_ends(trims=(4, 5, 6), hot_hz_per_amp=1.06e13):
    pumps = {trim: flat_pump(trim) for trim in trims}
    return {"cold": held_end(-40.0, linear_bands(), pumps), "hot": held_end(125.0, linear_bands(hz_per_amp=hot_hz_per_amp), pumps)}


WAYS = [("cold", "hot"), ("hot", "cold"), ("cold", "cold"), ("hot", "hot")]


def band_lock(bands, code, lag, kvco=None):
    """The lock point that ring runs on these bands would give, with the lag given and Kvco the bands' slope unless given."""
    vctrl, locked = blocks.operating_vctrl(bands, code, 0.0, 0.7)
    kvco = bands.slope(code, vctrl) if kvco is None else kvco
    reading = blocks.StepReading(lag, 4e9 - kvco * blocks.bench.LAG_VOLTS, 4e9 + kvco * blocks.bench.LAG_VOLTS)
    return {"vctrl": vctrl, "kvco": kvco, "reading": reading, "centre": vctrl, "locked": locked, "runs": 1}


def held_locks(ends, ways=WAYS, cold=1.7e-9, hot=2.1e-9):
    """Each way's lock point on the held band at its running end, with the lag of that end."""
    lags = {"cold": cold, "hot": hot}
    return {way: (band_lock(ends[way[1]]["bands"], ends[way[0]]["code"], lags[way[1]]), "lag runs") for way in ways}


def held(ends=None, locks=None, rscale=1.0, cscale=1.0):
    ends = ends or held_ends()
    return blocks.held_figures(ends, WAYS, locks or held_locks(ends), FILTER, rscale, cscale, 1193, "tt")


def expected_loop(kvco, trim, lag=0.0):
    _, up, down = flat_pump(trim)
    return model.linear({"k1": kvco, "iup": up[0], "idn": down[0], "r1": 10e3, "c1": 20e-12, "c2": 0.84e-12, "lag": lag})


FILTER = {"r1": 10e3, "c1": 20e-12, "c2": 0.84e-12}


def expected_worst(kvco, trims, lag):
    loops = [expected_loop(kvco, trim, lag) for trim in trims]
    return (max((loop["unity_mhz"] for loop in loops), key=lambda mhz: abs(mhz - 4.0)),
            min(loop["phase_margin_sampled_deg"] for loop in loops))


def test_held_loop_takes_the_lock_of_the_running_end_and_the_trim_of_the_calibrated_one():
    figures = {name: value for name, value, _ in held()}
    assert (figures["band_code_cold"], figures["gain_trim_cold_code"], figures["band_code_hot"], figures["gain_trim_hot_code"]) == (37, 6, 32, 5)
    assert (figures["vctrl_lag_trim_hot_loop_cold_ns"], figures["vctrl_lag_trim_cold_loop_hot_ns"]) == pytest.approx((1.7, 2.1))
    assert (figures["kvco_trim_hot_loop_cold_mhz_per_v"], figures["kvco_trim_cold_loop_hot_mhz_per_v"]) == pytest.approx((800, 848), rel=1e-6)
    cold_then_hot, hot_then_cold = expected_worst(848e6, (5, 6), 2.1e-9), expected_worst(800e6, (4, 5), 1.7e-9)
    assert (figures["bandwidth_trim_cold_loop_hot_mhz"], figures["phase_margin_trim_cold_loop_hot_deg"]) == pytest.approx(cold_then_hot, rel=1e-6)
    assert (figures["bandwidth_trim_hot_loop_cold_mhz"], figures["phase_margin_trim_hot_loop_cold_deg"]) == pytest.approx(hot_then_cold, rel=1e-6)
    assert figures["bandwidth_trim_cold_loop_cold_mhz"] == pytest.approx(expected_worst(800e6, (5, 6), 1.7e-9)[0], rel=1e-6)
    assert figures["bandwidth_trim_hot_loop_hot_mhz"] == pytest.approx(expected_worst(848e6, (4, 5), 2.1e-9)[0], rel=1e-6)
    # the lags swapped between the ends move each margin the other way
    swapped = {name: value for name, value, _ in held(locks=held_locks(held_ends(), cold=2.1e-9, hot=1.7e-9))}
    assert swapped["phase_margin_trim_cold_loop_hot_deg"] > figures["phase_margin_trim_cold_loop_hot_deg"] + 0.1
    assert swapped["phase_margin_trim_hot_loop_cold_deg"] < figures["phase_margin_trim_hot_loop_cold_deg"] - 0.1
    assert figures["bandwidth_trim_cold_loop_hot_mhz"] > figures["bandwidth_trim_hot_loop_cold_mhz"] * 1.1
    assert "phase_margin_trim_cold_loop_cold_deg" not in figures


def test_held_loop_takes_kvco_and_pump_at_the_lock_point_of_the_ring_runs():
    # the ring runs put the lock of the held band 17 mV above the bands' point and a quarter steeper, as at ss at
    # 125 C and 0.665 V, where the pump rises with VCTRL
    ends = held_ends()
    rising = lambda trim: (VOLTS, (blocks.TRIM_OFFSET + trim) * 5e-6 * (1 + VOLTS - 0.35), (blocks.TRIM_OFFSET + trim) * 5e-6 * (1 + VOLTS - 0.35))
    ends["hot"]["pumps"] = {trim: rising(trim) for trim in (4, 5, 6)}
    locks = held_locks(ends)
    bands_lock = locks["cold", "hot"][0]
    ring = band_lock(ends["hot"]["bands"], 37, 2.1e-9, kvco=1.25 * bands_lock["kvco"]) | {"vctrl": bands_lock["vctrl"] + 0.017}
    figures = {name: value for name, value, _ in blocks.held_figures(ends, WAYS, locks, FILTER, 1.0, 1.0, 1193, "tt")}
    moved = {name: value for name, value, _ in blocks.held_figures(ends, WAYS, locks | {("cold", "hot"): (ring, "lag runs")}, FILTER, 1.0, 1.0, 1193, "tt")}
    assert moved["vctrl_lock_trim_cold_loop_hot_v"] == pytest.approx(ring["vctrl"]) and moved["kvco_trim_cold_loop_hot_mhz_per_v"] == pytest.approx(1.25 * 848, rel=1e-6)
    # the cold end maps T = 6, or 5 within a count, and each takes its pump at the ring runs' lock point
    loops = [blocks.loop_figures(ring["kvco"], pump, pump, FILTER, 1.0, 1.0, 2.1e-9)
             for pump in ((blocks.TRIM_OFFSET + trim) * 5e-6 * (1 + ring["vctrl"] - 0.35) for trim in (5, 6))]
    assert moved["bandwidth_trim_cold_loop_hot_mhz"] == pytest.approx(max(loop["unity_mhz"] for loop in loops), rel=1e-6)
    assert moved["phase_margin_trim_cold_loop_hot_deg"] == pytest.approx(min(loop["phase_margin_sampled_deg"] for loop in loops), rel=1e-6)
    assert moved["bandwidth_trim_cold_loop_hot_mhz"] > figures["bandwidth_trim_cold_loop_hot_mhz"] * 1.2
    assert moved["phase_margin_trim_cold_loop_hot_deg"] < figures["phase_margin_trim_cold_loop_hot_deg"] - 1
    assert moved["bandwidth_trim_hot_loop_cold_mhz"] == figures["bandwidth_trim_hot_loop_cold_mhz"]


def test_held_loop_is_judged_at_the_neighbouring_trim_code_too():
    # R1 halved and C1 doubled put the loop below 4 MHz, where the cold end's neighbour T = 5 lies farther out than T = 6
    judged = held(rscale=0.5, cscale=2.0)
    figures = {name: value for name, value, _ in judged}
    pumps = {trim: (blocks.TRIM_OFFSET + trim) * 5e-6 for trim in (5, 6)}
    counted, neighbour = (blocks.loop_figures(848e6, pumps[trim], pumps[trim], FILTER, 0.5, 2.0, 2.1e-9) for trim in (6, 5))
    assert neighbour["unity_mhz"] < counted["unity_mhz"] < 4.0
    assert figures["bandwidth_trim_cold_loop_hot_mhz"] == pytest.approx(neighbour["unity_mhz"], rel=1e-6)
    assert figures["phase_margin_trim_cold_loop_hot_deg"] == pytest.approx(min(counted["phase_margin_sampled_deg"], neighbour["phase_margin_sampled_deg"]), rel=1e-6)
    named = {name: source for name, _, source in judged}
    assert "T = 5 gives" in named["bandwidth_trim_cold_loop_hot_mhz"] and "T = 6 gives" in named["bandwidth_trim_cold_loop_hot_mhz"]
    assert "also map T = 5" in named["gain_trim_cold_code"] and "also map T = 4" in named["gain_trim_hot_code"]


@pytest.mark.parametrize("counts, codes", [(89.1, [4, 5]), (88.8, [4, 5]), (90.9, [4, 5]), (93.0, [4]), (86.9, [5]),
                                           (84.5, [5, 6]), (84.9, [5]), (40.0, [15]), (300.0, [0])])
def test_trim_codes_take_every_code_within_the_count_resolution(counts, codes):
    # with K = 1201 the boundary between T = 4 and 5 is at 1201 / 13.5 = 88.96 counts, that of 5 and 6 at 82.83
    assert blocks.trim_codes(counts, 1201) == codes


@pytest.mark.parametrize("values, worst", [([3.0, 5.2], 5.2), ([5.2, 3.0], 5.2), ([2.7, 5.2], 2.7), ([5.2, 2.7], 2.7), ([4.1], 4.1)])
def test_worst_bandwidth_is_farthest_from_four_megahertz_in_both_orders(values, worst):
    assert blocks.worst_bandwidth(values) == worst


@pytest.mark.parametrize("values", [[math.nan, 4.0], [4.0, math.nan]])
def test_worst_bandwidth_and_least_margin_of_a_missing_loop_are_nan(values):
    assert math.isnan(blocks.worst_bandwidth(values)) and math.isnan(blocks.least_margin(values))


def test_least_margin_in_both_orders():
    assert blocks.least_margin([61.0, 56.0]) == blocks.least_margin([56.0, 61.0]) == 56.0


def test_held_band_out_of_reach_is_given_at_the_window_edge():
    ends = held_ends(trims=(2, 5, 6), hot_hz_per_amp=1.3e13)
    figures = {name: value for name, value, _ in held(ends)}
    assert "bandwidth_trim_cold_loop_hot_mhz_at_window_edge" in figures and "phase_margin_trim_cold_loop_hot_deg_at_window_edge" in figures
    assert "bandwidth_trim_cold_loop_hot_mhz" not in figures and "phase_margin_trim_cold_loop_hot_deg" not in figures
    # a lock inside the window of one T and beyond that of its neighbour is at the window edge too
    ends = held_ends()
    volts = VOLTS
    narrow = (volts, np.where(volts < 0.3, 0.0, 13 * 5e-6), np.full(volts.size, 13 * 5e-6))
    ends["hot"]["pumps"] = dict(ends["hot"]["pumps"]) | {5: narrow}
    assert blocks.control_window(*narrow)[0] == pytest.approx(0.3, abs=0.011)
    locks = held_locks(ends)
    locks["cold", "hot"] = (locks["cold", "hot"][0] | {"vctrl": 0.25}, "lag runs")
    figures = {name: value for name, value, _ in blocks.held_figures(ends, WAYS, locks, FILTER, 1.0, 1.0, 1193, "tt")}
    assert "bandwidth_trim_cold_loop_hot_mhz_at_window_edge" in figures and "bandwidth_trim_cold_loop_hot_mhz" not in figures


def test_held_way_without_a_lock_point_gives_no_loop_figure():
    ends = held_ends()
    locks = held_locks(ends) | {("cold", "hot"): (None, "lag runs"), ("hot", "hot"): (None, "lag runs")}
    figures = blocks.held_figures(ends, WAYS, locks, FILTER, 1.0, 1.0, 1193, "tt")
    missing = blocks.figures_with_values(figures)[1]
    assert {"vctrl_lag_trim_cold_loop_hot_ns", "vctrl_lock_trim_cold_loop_hot_v", "bandwidth_trim_cold_loop_hot_mhz",
            "phase_margin_trim_cold_loop_hot_deg", "bandwidth_trim_hot_loop_hot_mhz"} <= set(missing)
    assert "phase_margin_trim_hot_loop_hot_deg" not in missing
    assert "phase_margin_trim_hot_loop_cold_deg" not in missing and "bandwidth_trim_hot_loop_cold_mhz" not in missing


def test_held_ways_take_the_lock_of_their_own_way():
    # two bands held into the hot end lock at different VCTRL, so each way carries the lag read on its own band
    ends = held_ends()
    ends["cold_high"] = held_end(-40.0, linear_bands(hz_per_amp=0.99e13), ends["cold"]["pumps"]) | {"vdd": 0.735}
    ways = [("cold", "hot"), ("cold_high", "hot")]
    locks = held_locks(ends, ways)
    locks = {("cold", "hot"): locks["cold", "hot"], ("cold_high", "hot"): (locks["cold_high", "hot"][0] | {"reading": blocks.StepReading(4.2e-9, 3.99e9, 4.01e9)}, "band 38")}
    figures = {name: value for name, value, _ in blocks.held_figures(ends, ways, locks, FILTER, 1.0, 1.0, 1193, "tt")}
    assert (figures["vctrl_lag_trim_cold_loop_hot_ns"], figures["vctrl_lag_trim_cold_high_loop_hot_ns"]) == pytest.approx((2.1, 4.2))
    assert figures["phase_margin_trim_cold_high_loop_hot_deg"] < figures["phase_margin_trim_cold_loop_hot_deg"] - 3
    swapped = {way: locks[other] for way, other in zip(ways, reversed(ways))}
    turned = {name: value for name, value, _ in blocks.held_figures(ends, ways, swapped, FILTER, 1.0, 1.0, 1193, "tt")}
    assert turned["phase_margin_trim_cold_high_loop_hot_deg"] > turned["phase_margin_trim_cold_loop_hot_deg"]


@pytest.mark.parametrize("corner, cold, hot", [("tt", 0.7, 0.7), ("ss", 0.665, 0.665), ("ff", 0.735, 0.735)])
def test_held_conditions_take_the_supply_ends_against_the_temperature(tmp_path, corner, cold, hot):
    setting = blocks.deck.Setting.from_header(corner, blocks.corners.header(corner), tmp_path / "cells.spice", tmp_path)
    conditions = blocks.held_conditions(setting)
    assert conditions == {"cold": (-40, cold), "hot": (125, hot), "cold_high": (-40, 0.735), "hot_low": (125, 0.665)}
    assert ("cold_high", "hot_low") in blocks.HELD_WAYS and ("hot_low", "cold_high") in blocks.HELD_WAYS


def fake_held_runs(monkeypatch):
    """Held conditions whose bands are linear_bands, faster by 5 % hot, each with its pump at every T asked for;
    the ring runs 10 MHz below the bands at VMID hot and 20 MHz above them cold."""
    asked, starts = [], {}

    def bands_at(where, workers):
        return linear_bands(hz_per_amp=1.05e13 if where.temperature() > 0 else 1e13), {8: flat_pump(8)}

    def locks(setting, wanted, stopped, made=()):
        starts.update(wanted)
        starts["made"] = list(made)
        return {key: band_lock(linear_bands(), code, 2e-9) for key, (_, code, _, _, _) in wanted.items()}

    monkeypatch.setattr(blocks, "end_bands", bands_at)
    monkeypatch.setattr(blocks, "end_calibration", lambda where, bands: (blocks.chosen_band(bands), blocks.cal_step_counts(bands, blocks.chosen_band(bands)),
                                                                          -10e6 if where.temperature() > 0 else 20e6))
    monkeypatch.setattr(blocks, "pump_deck", lambda where, codes, name: asked.append((where.temperature(), where.vdd, tuple(codes))) or where.folder / f"{name}.sp")
    monkeypatch.setattr(blocks, "run_batch", lambda setting, paths, stopped, workers=2: None)
    monkeypatch.setattr(blocks, "pump_tables", lambda where, codes: {trim: flat_pump(trim) for trim in codes})
    monkeypatch.setattr(blocks, "ring_locks", locks)
    return asked, starts


@pytest.mark.parametrize("corner, own_way", [("tt", None), ("ss", ("cold", "cold"))])
def test_held_trim_figures_at_a_corner_inside_or_at_an_end_of_the_range(tmp_path, monkeypatch, corner, own_way):
    # at tt the setting is none of the held conditions, so its own band and step (T = 15 from 40 counts) take no part
    asked, starts = fake_held_runs(monkeypatch)
    setting = blocks.deck.Setting.from_header(corner, blocks.corners.header(corner), tmp_path / "cells.spice", tmp_path)
    reading = blocks.StepReading(1.5e-9, 3.99e9, 4.01e9)
    own = (37, 40.0, 0.0) if corner == "tt" else (37, blocks.cal_step_counts(linear_bands(), 37), 20e6)
    stopped = {}
    pumps = {8: flat_pump(8)}
    figures = {name: value for name, value, _ in blocks.held_trim_figures(setting, linear_bands(), pumps, own, FILTER, 1193, stopped, (reading, 37, 0.35))}
    assert not stopped
    for way in blocks.HELD_WAYS:
        assert f"bandwidth_trim_{way[0]}_loop_{way[1]}_mhz" in figures and f"phase_margin_trim_{way[0]}_loop_{way[1]}_deg" in figures
    assert all(15 not in codes for _, _, codes in asked)
    assert starts["made"] == [(setting, 37, 0.35, "blocks_lag", reading)]
    assert set(starts) - {"made"} == set(blocks.HELD_WAYS) | ({own_way} if own_way else set())
    assert ("bandwidth_trim_cold_loop_cold_mhz" in figures) == (own_way is not None)
    # each way starts where the bands, moved by the running condition's error at VMID, reach 4.0 GHz
    for (calibrated, running), error in ((("cold", "hot"), -10e6), (("hot", "cold"), 20e6)):
        where, code, guess, low, high = starts[calibrated, running]
        bands = linear_bands(hz_per_amp=1.05e13 if running == "hot" else 1e13)
        assert guess == pytest.approx(blocks.lock_vctrl(bands, code, low, high, blocks.LOCK_HZ - error))
        assert abs(guess - blocks.lock_vctrl(bands, code, low, high)) > 5e-3


def test_held_loop_without_the_pump_at_the_held_trim_fails():
    with pytest.raises(blocks.BenchError):
        held(held_ends(trims=(5,)))

# LAG OF THE RING BEHIND VCTRL

def test_no_lag_gives_the_loop_without_it_exactly():
    values = {"k1": 800e6, "iup": 60e-6, "idn": 55e-6, "r1": 10e3 * 1.2, "c1": 20e-12 * 1.2, "c2": 0.84e-12 * 1.2}
    assert blocks.loop_figures(800e6, 60e-6, 55e-6, FILTER, 1.2, 1.2, 0.0) == model.linear(values)


@pytest.mark.parametrize("lag", [0.5e-9, 1.0e-9])
def test_lag_takes_360_fc_tau_off_the_margin(lag):
    before = blocks.loop_figures(800e6, 60e-6, 60e-6, FILTER, 1.0, 1.0, 0.0)
    after = blocks.loop_figures(800e6, 60e-6, 60e-6, FILTER, 1.0, 1.0, lag)
    taken = 360 * before["unity_mhz"] * 1e6 * lag
    assert before["phase_margin_deg"] - after["phase_margin_deg"] == pytest.approx(taken, rel=5e-3)
    assert before["phase_margin_sampled_deg"] - after["phase_margin_sampled_deg"] == pytest.approx(taken, rel=5e-3)
    assert after["unity_mhz"] == pytest.approx(before["unity_mhz"], rel=1e-3)


def test_lag_not_measured_leaves_the_loop_unknown_and_a_leading_ring_fails():
    loop = blocks.loop_figures(800e6, 60e-6, 60e-6, FILTER, 1.0, 1.0, math.nan)
    assert loop and all(math.isnan(value) for value in loop.values())
    with pytest.raises(blocks.BenchError):
        blocks.loop_figures(800e6, 60e-6, 60e-6, FILTER, 1.0, 1.0, -1e-9)


def write_lag_run(folder, lag, stop=None, vdd=0.7, f_before=3.99e9, f_after=4.01e9, name="blocks_lag"):
    """CLKOUT of a ring whose frequency follows a step at LAG_AT with a first-order lag, as a lag deck writes it."""
    stop = blocks.bench.LAG_AT + blocks.LAG_RUNS[0] if stop is None else stop
    time = np.arange(0.0, stop + 1e-13, 1e-12)
    after = np.clip(time - blocks.bench.LAG_AT, 0.0, None)
    phase = f_before * time + (f_after - f_before) * (after - lag * (1 - np.exp(-after / lag)))
    clock = 0.5 * vdd * (1 - np.cos(2 * np.pi * phase))
    rows = "\n".join(f"{one:.6e} {volts:.6e}" for one, volts in zip(time, clock))
    (folder / f"{name}.txt").write_text("time v(clkout)\n" + rows + "\n")
    return folder / f"{name}.sp"


def bare_setting(tmp_path):
    return blocks.deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("lag", [1.0e-9, 2.0e-9])
def test_lag_read_of_a_known_first_order_lag(tmp_path, lag):
    setting = bare_setting(tmp_path)
    stopped = {}
    rising = blocks.lag_read(setting, write_lag_run(tmp_path, lag), stopped)
    assert rising.lag == pytest.approx(lag, rel=5e-3)
    assert (rising.low_hz, rising.high_hz) == pytest.approx((3.99e9, 4.01e9), rel=1e-5)
    falling = blocks.lag_read(setting, write_lag_run(tmp_path, lag, f_before=4.01e9, f_after=3.99e9), stopped)
    assert falling.lag == pytest.approx(lag, rel=5e-3) and (falling.low_hz, falling.high_hz) == pytest.approx((4.01e9, 3.99e9), rel=1e-5)
    assert not stopped


def test_lag_read_of_a_run_still_moving_raises_or_is_kept(tmp_path):
    # 5.6 ns of lag, as vtoi gave with ss passives at 125 C and 0.665 V, has not settled 21 ns after the step
    setting = bare_setting(tmp_path)
    path = write_lag_run(tmp_path, 5.6e-9)
    stopped = {}
    with pytest.raises(blocks.measure.NotSettled):
        blocks.lag_read(setting, path, stopped, last=False)
    assert not stopped
    assert blocks.lag_read(setting, path, stopped) is blocks.NO_READING and "no lag" in stopped[path]
    longer = write_lag_run(tmp_path, 5.6e-9, stop=blocks.bench.LAG_AT + blocks.LAG_RUNS[1], name="blocks_lag_long")
    assert blocks.lag_read(setting, longer, {}, blocks.LAG_RUNS[1]).lag == pytest.approx(5.6e-9, rel=1e-2)


def test_lag_read_of_a_short_missing_or_stopped_run_is_nan_and_kept(tmp_path):
    setting = bare_setting(tmp_path)
    path = write_lag_run(tmp_path, 1.0e-9, stop=blocks.bench.LAG_AT + blocks.LAG_RUNS[0] - 2e-9)
    stopped = {}
    assert math.isnan(blocks.lag_read(setting, path, stopped).lag) and "no lag" in stopped[path]
    path.with_suffix(".txt").unlink()
    stopped = {}
    assert math.isnan(blocks.lag_read(setting, path, stopped).lag) and path in stopped
    stopped = {path: "ngspice did not finish blocks_lag.sp"}
    assert math.isnan(blocks.lag_read(setting, path, stopped).lag) and stopped[path] == "ngspice did not finish blocks_lag.sp"


def fake_lag_runs(monkeypatch, tmp_path, lags):
    """Lag decks that write a first-order run for their run length, with the lag of their point by deck name."""
    written, ran = [], []

    def write(setting, name, code, vctrl, near="blocks_ring_high", run=blocks.LAG_RUNS[0]):
        written.append((name, near, run))
        return setting.folder / f"{name}.sp"

    def run(setting, paths, stopped, workers=2):
        for path in paths:
            ran.append(path.stem)
            long = path.stem.endswith("_long")
            write_lag_run(tmp_path, lags[path.stem.removesuffix("_long")], name=path.stem,
                          stop=blocks.bench.LAG_AT + blocks.LAG_RUNS[1 if long else 0])

    monkeypatch.setattr(blocks, "lag_deck", write)
    monkeypatch.setattr(blocks, "run_batch", run)
    return written, ran


def test_lag_points_run_again_longer_only_where_still_moving(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    written, ran = fake_lag_runs(monkeypatch, tmp_path, {"fast": 1.5e-9, "slow": 5.6e-9})
    stopped = {}
    lags = blocks.lag_points(setting, {"a": (setting, "slow", 21, 0.514), "b": (setting, "fast", 23, 0.359)}, stopped)
    assert lags["a"].lag == pytest.approx(5.6e-9, rel=1e-2) and lags["b"].lag == pytest.approx(1.5e-9, rel=5e-3) and not stopped
    assert ran == ["slow", "fast", "slow_long"]
    assert ("slow_long", "slow", blocks.LAG_RUNS[1]) in written and not any(name == "fast_long" for name, _, _ in written)


def test_lag_points_keep_a_run_that_never_settles(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    fake_lag_runs(monkeypatch, tmp_path, {"stuck": 40e-9})
    stopped = {}
    lags = blocks.lag_points(setting, {"a": (setting, "stuck", 21, 0.514)}, stopped)
    assert math.isnan(lags["a"].lag) and "no lag" in stopped[tmp_path / "stuck_long.sp"]


def test_lag_points_read_a_first_run_already_made(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    written, ran = fake_lag_runs(monkeypatch, tmp_path, {"blocks_lag": 2e-9})
    path = write_lag_run(tmp_path, 2e-9)
    lags = blocks.lag_points(setting, {"own": (setting, "blocks_lag", 23, 0.359)}, {}, ran={path})
    assert lags["own"].lag == pytest.approx(2e-9, rel=5e-3) and not written and not ran


# LOCK POINT FROM RING RUNS
# Band 21 at ss, 125 C and 0.665 V: 4.0 GHz at 0.514 V with 650 MHz/V there, steepening from 523 MHz/V at 0.500 V.

def steep_band(vctrl):
    return 4.0e9 + 650e6 * (vctrl - 0.514) + 4.536e9 * (vctrl - 0.514) ** 2


def fake_ring_runs(monkeypatch, tmp_path, law=steep_band, lag=2e-9):
    """Lag decks whose ring follows law either side of the step, with a first-order lag; the centre of each by name."""
    centres = {}

    def write(setting, name, code, vctrl, near="blocks_ring_high", run=blocks.LAG_RUNS[0]):
        centres[name] = vctrl
        return setting.folder / f"{name}.sp"

    def run(setting, paths, stopped, workers=2):
        for path in paths:
            centre = centres[path.stem]
            write_lag_run(tmp_path, lag, name=path.stem, f_before=law(centre - blocks.bench.LAG_VOLTS), f_after=law(centre + blocks.bench.LAG_VOLTS))

    monkeypatch.setattr(blocks, "lag_deck", write)
    monkeypatch.setattr(blocks, "run_batch", run)
    return centres


def test_ring_lock_moves_to_where_the_runs_reach_four_gigahertz(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    centres = fake_ring_runs(monkeypatch, tmp_path)
    stopped = {}
    lock = blocks.ring_locks(setting, {"way": (setting, 21, 0.497, 0.2, 0.56)}, stopped)["way"]
    # the chord from 0.487 to 0.507 V reads 496 MHz/V and 3.9907 GHz, so the next run is centred 18.7 mV higher
    assert not stopped and lock["locked"] and lock["runs"] == 2 and list(centres)[0] == "blocks_lag_held_21_4970"
    assert list(centres.values()) == pytest.approx([0.497, 0.5157], abs=2e-4)
    # the chord over 20 mV of the steepening law reads the lock within 1 mV
    assert lock["vctrl"] == pytest.approx(0.514, abs=1e-3) and abs(lock["vctrl"] - lock["centre"]) <= blocks.LOCK_CENTRED
    assert lock["kvco"] == pytest.approx(650e6 + 2 * 4.536e9 * (lock["centre"] - 0.514), rel=5e-3)
    assert lock["reading"].lag == pytest.approx(2e-9, rel=5e-3)
    # from above, the same point
    fake_ring_runs(monkeypatch, tmp_path)
    assert blocks.ring_locks(setting, {"way": (setting, 21, 0.54, 0.2, 0.56)}, {})["way"]["vctrl"] == pytest.approx(0.514, abs=1e-3)


def test_ring_lock_takes_a_run_already_made_at_its_centre(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    centres = fake_ring_runs(monkeypatch, tmp_path)
    made = [(setting, 21, 0.5165, "blocks_lag", blocks.StepReading(2.5e-9, steep_band(0.5065), steep_band(0.5265)))]
    lock = blocks.ring_locks(setting, {"way": (setting, 21, 0.5168, 0.2, 0.56)}, {}, made)["way"]
    assert not centres and lock["runs"] == 1 and lock["reading"].lag == 2.5e-9 and lock["vctrl"] == pytest.approx(0.514, abs=1e-3)
    # another band or another setting runs its own deck
    other = blocks.ring_locks(setting, {"way": (setting, 22, 0.5168, 0.2, 0.56)}, {}, made)["way"]
    assert list(centres)[0] == "blocks_lag_held_22_5168" and other["reading"].lag == pytest.approx(2e-9, rel=5e-3)


def test_ring_lock_beyond_the_window_is_taken_at_its_edge(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    centres = fake_ring_runs(monkeypatch, tmp_path)
    lock = blocks.ring_locks(setting, {"way": (setting, 21, 0.497, 0.2, 0.505)}, {})["way"]
    assert not lock["locked"] and lock["vctrl"] == 0.505 and list(centres) == ["blocks_lag_held_21_4970", "blocks_lag_held_21_5050"]
    below = blocks.ring_locks(setting, {"way": (setting, 21, 0.56, 0.53, 0.6)}, {})["way"]
    assert not below["locked"] and below["vctrl"] == 0.53


def test_ring_lock_that_does_not_come_near_fails_after_its_rounds(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    centres = fake_ring_runs(monkeypatch, tmp_path)
    monkeypatch.setattr(blocks, "LOCK_ROUNDS", 1)
    stopped = {}
    assert blocks.ring_locks(setting, {"way": (setting, 21, 0.47, 0.2, 0.56)}, stopped)["way"] is None
    assert len(centres) == 1 and "did not come within 5 mV" in stopped[tmp_path / "blocks_lag_held_21_4700.sp"]


@pytest.mark.parametrize("law", [lambda vctrl: 4.4e9 - 650e6 * vctrl, lambda vctrl: 4.0e9])
def test_ring_lock_of_a_ring_that_does_not_rise_fails(tmp_path, monkeypatch, law):
    setting = bare_setting(tmp_path)
    fake_ring_runs(monkeypatch, tmp_path, law=law)
    stopped = {}
    assert blocks.ring_locks(setting, {"way": (setting, 21, 0.5, 0.2, 0.56)}, stopped)["way"] is None and stopped


def test_ring_lock_of_a_stopped_run_fails(tmp_path, monkeypatch):
    setting = bare_setting(tmp_path)
    fake_ring_runs(monkeypatch, tmp_path)
    monkeypatch.setattr(blocks, "run_batch", lambda setting, paths, stopped, workers=2: stopped.update({path: "ngspice stopped" for path in paths}))
    stopped = {}
    assert blocks.ring_locks(setting, {"way": (setting, 21, 0.5, 0.2, 0.56)}, stopped)["way"] is None
    assert stopped[tmp_path / "blocks_lag_held_21_5000.sp"] == "ngspice stopped"


def test_lag_deck_steps_vctrl_across_the_point_on_the_band(tmp_path, monkeypatch):
    unsolved(monkeypatch)
    setting = bare_setting(tmp_path)
    text = blocks.lag_deck(setting, "blocks_lag", 23, 0.35).read_text()
    times, volts = pwl_points(text, "vvctrl_src")
    at = blocks.bench.LAG_AT
    assert np.interp(at - 50e-12, times, volts) == pytest.approx(0.34) and np.interp(at + 50e-12, times, volts) == pytest.approx(0.36)
    assert [np.ptp(pwl_points(text, f"vb{bit}_src")[1]) for bit in range(6)] == [0.0] * 6
    assert [pwl_points(text, f"vb{bit}_src")[1][0] > 0 for bit in reversed(range(6))] == [bool(bit) for bit in blocks.code_bits(23, 6)]
    assert f"tran {blocks.RING_STEP:.3g} {at + blocks.LAG_RUNS[0]:.9g}" in text and "save v(clkout)" in text
    longer = blocks.lag_deck(setting, "blocks_lag_long", 23, 0.35, run=blocks.LAG_RUNS[1]).read_text()
    assert f"tran {blocks.RING_STEP:.3g} {at + blocks.LAG_RUNS[1]:.9g}" in longer

# CHOSEN BAND FROM RING RUNS

def test_cal_counts_of_a_known_step():
    assert blocks.cal_counts(4.0e9, 4.4e9) == pytest.approx(51.2, rel=1e-9)
    assert blocks.cal_counts(4.0e9, 4.8e9) == pytest.approx(102.4, rel=1e-9)


@pytest.mark.parametrize("off, on", [(4.4e9, 4.0e9), (4.0e9, 4.0e9), (0.0, 4.4e9), (math.nan, 4.4e9), (4.0e9, math.nan)])
def test_cal_counts_of_a_falling_or_missing_step_fail(off, on):
    with pytest.raises(blocks.BenchError):
        blocks.cal_counts(off, on)


def unsolved(monkeypatch):
    monkeypatch.setattr(blocks.bench, "solve", lambda setting, name, body, includes, *rest, **named: [])
    monkeypatch.setattr(blocks.bench, "resting", lambda setting, bias: [])


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(token) for token in line[line.index("pwl(") + 4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_cal_deck_turns_cal_on_for_the_second_segment_only(tmp_path, monkeypatch):
    unsolved(monkeypatch)
    setting = blocks.deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    path, windows = blocks.cal_deck(setting, "cal", 23, [0.6e-9, 0.5e-9])
    _, expected = blocks.ring_schedule([23, 23], [0.6e-9, 0.5e-9])
    assert windows == expected and len(windows) == 2
    text = path.read_text()
    times, volts = pwl_points(text, "vcal_src")
    assert np.interp(windows[0][1], times, volts) == 0.0 and np.interp(windows[1][0], times, volts) == pytest.approx(0.7)
    assert times[volts > 0].min() >= windows[0][1]
    assert pwl_points(text, "vpreset_src")[1].min() == pytest.approx(0.7)
    for bit in range(6):
        assert np.ptp(pwl_points(text, f"vb{bit}_src")[1]) == 0.0
    blocks.drift_deck(setting, "drift", 23, 0.6e-9)
    assert blocks.ring_schedule([23], 0.6e-9)[1][0] == windows[0]


def test_band_decks_hold_each_window_end_and_size_the_counts(tmp_path, monkeypatch):
    unsolved(monkeypatch)
    setting = blocks.deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    bands = linear_bands(hz_per_amp=1e12)  # slow enough that every window is sized beyond COUNT
    code = 20
    ends = blocks.band_end_decks(setting, bands, code, 0.1, 0.6)
    for side, volts in (("low", 0.1), ("high", 0.6)):
        path, windows = ends[side]
        assert f"vvctrl_src vctrl_src 0 {volts:.6g}" in path.read_text()
        count = windows[0][1] - windows[0][0]
        assert count == pytest.approx(2 / (blocks.DRIFT_LEAST * bands.frequency(code, volts)), rel=1e-9)
    _, windows = blocks.band_cal_deck(setting, bands, code)
    counts = [stop - start for start, stop in windows]
    assert counts[0] == pytest.approx(2 / (blocks.DRIFT_LEAST * bands.frequency(code, bands.vmid)), rel=1e-9)
    assert counts[1] == pytest.approx(2 / (blocks.DRIFT_LEAST * bands.frequency(code, bands.vmid, cal=1)), rel=1e-9)


BAND_RUNS = {"cal": [(3.98e9, 3.5e-3, 0.42), (4.41e9, 4.7e-3, 0.47)], "low": [(3.89e9, 3.3e-3, 0.41)], "high": [(4.05e9, 3.7e-3, 0.43)]}


def fake_band_runs(monkeypatch, runs):
    monkeypatch.setattr(blocks, "ring_run", lambda setting, path, windows: runs[path])
    return {side: (side, []) for side in runs}


def test_band_points_take_each_frequency_from_its_own_run(monkeypatch):
    decks = fake_band_runs(monkeypatch, BAND_RUNS)
    points = blocks.band_points(None, decks)
    assert points == {"preset": 3.98e9, "cal": 4.41e9, "bottom": 3.89e9, "top": 4.05e9}
    figures = {name: value for name, value, _ in blocks.band_run_figures(linear_bands(), points, 37, 0.09, 0.51, "test")}
    assert figures["cal_step_counts"] == pytest.approx(0.43e9 * 512 / 4e9) and figures["run_band_code"] == 37
    assert figures["preset_transient_ghz"] == pytest.approx(3.98) and figures["band_top_transient_ghz"] == pytest.approx(4.05)


def test_band_points_of_swapped_ends_or_cal_fail(monkeypatch):
    decks = fake_band_runs(monkeypatch, BAND_RUNS | {"low": BAND_RUNS["high"], "high": BAND_RUNS["low"]})
    with pytest.raises(blocks.BenchError):
        blocks.band_points(None, decks)
    decks = fake_band_runs(monkeypatch, BAND_RUNS | {"cal": BAND_RUNS["cal"][::-1]})
    with pytest.raises(blocks.BenchError):
        blocks.band_points(None, decks)


def test_band_points_of_a_missing_run_fail(tmp_path):
    setting = blocks.deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    decks = {side: (tmp_path / f"blocks_band_{side}.sp", [(1.8e-9, 2.3e-9)]) for side in ("cal", "low", "high")}
    with pytest.raises(ValueError):
        blocks.band_points(setting, decks)


def test_band_points_without_an_end_run_fail(monkeypatch):
    decks = fake_band_runs(monkeypatch, {"cal": BAND_RUNS["cal"], "low": BAND_RUNS["low"]})
    with pytest.raises(KeyError):
        blocks.band_points(None, decks)


@pytest.mark.parametrize("error, code", [(0.0, 37), (25e6, 37), (35e6, 36), (80e6, 35), (-35e6, 38), (-80e6, 39)])
def test_run_band_moves_the_structure_by_the_error_of_its_run(error, code):
    bands = linear_bands()  # 40 MHz a band, band 37 at 3.98 GHz
    assert blocks.chosen_band(bands) == 37
    assert blocks.run_band(bands, 37, bands.frequency(37, bands.vmid) + error) == code


@pytest.mark.parametrize("preset", [0.0, math.nan])
def test_run_band_without_a_run_fails(preset):
    with pytest.raises(blocks.BenchError):
        blocks.run_band(linear_bands(), 37, preset)


def test_headroom_of_the_runs_charges_the_larger_measured_drift_in_both_orders():
    points = {"preset": 4e9, "cal": 4.4e9, "bottom": 3e9, "top": 4e9 + 100e6}
    above = 100e6 - (40e6 / 2 + 2 * COUNT_HZ)
    for drifts in ({"cold": 0.5, "hot": -1.43}, {"hot": -1.43, "cold": 0.5}):
        assert blocks.run_headroom(points, 40e6, drifts) == pytest.approx(above - 0.0143 * 4e9, rel=1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.run_headroom(points, 40e6, {})


def test_every_tap_drives_one_deselected_mux_slice():
    lines = blocks.mux_loads("quiet")
    taps = [line.split()[3] for line in lines]
    assert sorted(taps) == sorted(f"p{step}" for step in range(blocks.TAPS))
    for line in lines:
        name, supply, ground, tap, row, rowb, bus, cell = line.split()
        assert (supply, ground, row, rowb, bus, cell) == ("quiet", "0", "0", "quiet", "0", "mux_slice")
