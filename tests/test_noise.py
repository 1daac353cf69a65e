import math

import numpy as np
import pytest

from banspread import model, noise

F0 = 4e9
PERIOD = 250e-12
QMAX = 4e-15


def gamma(position):
    return 0.1 * np.cos(2 * np.pi * position) + 0.02


def kick_record(sign=+1, kicks=20, spacing=None):
    """Ring crossings of a quiet and a kicked run, each kick moving every later crossing at once."""
    times = 1e-9 + np.arange(kicks) * PERIOD * (spacing or 1 + 1 / kicks) + 0.3 * PERIOD
    charges = 0.5e-15 * (-1.0) ** np.arange(kicks)
    reference = 1e-9 + np.arange(-2, kicks * 2 + 4) * PERIOD
    quiet = np.sort(np.concatenate([reference + node * PERIOD / 21 + half * PERIOD / 2
                                    for node in range(21) for half in (0, 1)]))
    positions = ((times - 1e-9) / PERIOD) % 1
    steps = sign * gamma(positions) / QMAX * charges
    kicked = quiet.copy()
    for time, step in zip(times, steps):
        kicked[quiet > time] -= step * PERIOD / (2 * np.pi)
    return times, charges, reference, quiet, kicked, positions


# ISF FROM KICKS

def test_isf_from_synthetic_kicks():
    times, charges, reference, quiet, kicked, truth = kick_record()
    positions, sensitivity, period = noise.impulse_sensitivity(times, charges, reference, quiet, kicked)
    assert period == pytest.approx(PERIOD)
    assert np.allclose(positions, truth)
    assert np.allclose(sensitivity * QMAX, gamma(truth), atol=1e-6)


def test_isf_sign_follows_a_delay():
    times, charges, reference, quiet, kicked, truth = kick_record(sign=-1)
    _, sensitivity, _ = noise.impulse_sensitivity(times, charges, reference, quiet, kicked)
    assert np.allclose(sensitivity * QMAX, -gamma(truth), atol=1e-6)


def test_kicks_that_miss_part_of_the_cycle_raise():
    with pytest.raises(ValueError, match="unvisited"):
        noise.impulse_sensitivity(*kick_record(spacing=1.01)[:5])


def test_gamma_figures():
    positions = (np.arange(40) + 0.25) / 40
    rms, dc = noise.gamma_figures(positions, gamma(positions) / QMAX, QMAX)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 / 2 + 0.02 ** 2), rel=0.01)
    assert dc == pytest.approx(0.02, abs=1e-3)


def test_cycle_mean_wraps_scattered_positions():
    positions = np.array([0.9, 0.1, 0.5, 0.3, 0.7])
    assert noise.cycle_mean(positions, np.full(5, 3.0)) == pytest.approx(3.0)
    assert noise.cycle_mean(positions, positions * 0 + np.where(positions < 0.5, 1.0, 2.0)) > 1.0


def test_garbled_kick_records_raise():
    times, charges, reference, quiet, kicked, _ = kick_record()
    cases = [
        (times[::-1], charges, reference, quiet, kicked),
        (times, charges * 0, reference, quiet, kicked),
        (times, charges[:-1], reference, quiet, kicked),
        (times, charges, reference[:10], quiet, kicked),
        (times, charges, reference, quiet, kicked[kicked < times[5]]),
        (times * 0.5 + 1e-9, charges, reference, quiet, kicked),
        (times, charges, reference, np.append(quiet, np.nan), kicked),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            noise.impulse_sensitivity(*case)



# FREE RING BEFORE THE KICKS

def free_run(end=2.6e-9, drift=0.0, settle=0.3e-9, period=PERIOD):
    """A quiet run of the ring up to end: node step lags node 0 by step / 21 of a half period, the period drifting
    by drift of itself with the time constant settle."""
    time = np.arange(0.0, end + 0.1e-12, 0.5e-12)
    phase = time / period - drift * settle / period * np.exp(-time / settle)
    data = {"time": time, "vring": np.full(time.size, 0.38), "vsense#branch": 3e-3 + 1e-4 * np.sin(2 * np.pi * phase)}
    for step in range(noise.STEPS):
        data[noise.ring_node(step)] = 0.19 + 0.19 * np.sin(2 * np.pi * (phase - step / (2 * noise.STEPS)))
    return data



def test_swing_level_is_the_middle_of_the_late_swing():
    time = np.linspace(0, 2e-9, 2001)
    volts = np.where(time < 1e-9, 0.5, 0.1 + 0.3 * (np.sin(2 * np.pi * 4e9 * time) > 0))
    assert noise.swing_level(time, volts, 1e-9) == pytest.approx(0.25)
    assert noise.swing_level(time, volts, 0.0) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        noise.swing_level(time, volts, 3e-9)

def test_mean_period_pools_every_sequence():
    sequences = [np.arange(10) * 2.0 + 0.3, np.arange(10) * 2.0 + 1.1, np.array([5.0])]
    assert noise.mean_period(sequences, 3.0, 13.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        noise.mean_period(sequences, 30.0, 40.0)


def test_continued_crossings_keep_the_period():
    assert np.allclose(noise.continued([1.0, 3.0, 5.0], 2.0, 10.5), [1, 3, 5, 7, 9])
    assert np.allclose(noise.continued([1.0, 3.0], 2.0, 2.0), [1, 3])
    for sequence, period in (([], 2.0), ([1.0, 3.0], 0.0), ([1.0, np.nan], 2.0)):
        with pytest.raises(ValueError):
            noise.continued(sequence, period, 10.0)


def test_free_ring_reads_period_levels_and_means():
    data = free_run()
    free = noise.free_ring(data, PERIOD)
    assert free["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert free["levels"] == pytest.approx([0.19] * noise.STEPS, abs=1e-3)
    assert free["vring"] == pytest.approx(0.38)
    assert free["current"] == pytest.approx(3e-3, rel=1e-4)
    rising = free["sequences"][2 * noise.KICK_NODE]
    assert np.allclose(np.diff(rising), PERIOD, rtol=1e-6)
    falling = free["sequences"][2 * 5 + 1]
    assert falling[-1] - rising[rising < falling[-1]][-1] == pytest.approx(PERIOD / 2 + 5 * PERIOD / (2 * noise.STEPS), rel=1e-3)


def test_free_state_repeats_the_last_period():
    data = free_run()
    free = noise.free_ring(data, PERIOD)
    later = 2.6e-9 + 7.3 * PERIOD
    expected = [0.19 + 0.19 * np.sin(2 * np.pi * (later / PERIOD - step / (2 * noise.STEPS))) for step in range(noise.STEPS)]
    assert noise.free_state(data, free, later) == pytest.approx(expected, abs=2e-3)
    assert noise.free_state(data, free, 2.6e-9) == pytest.approx(noise.free_state(data, free, 2.6e-9 - PERIOD), abs=1e-9)


def test_unsettled_or_short_free_ring_raises():
    with pytest.raises(ValueError, match="settled"):
        noise.free_ring(free_run(drift=0.02, settle=1e-9), PERIOD)
    noise.free_ring(free_run(drift=0.02, settle=0.1e-9), PERIOD)
    with pytest.raises(ValueError):
        noise.free_ring(free_run(end=2.0e-9), PERIOD)


def test_continued_quiet_run_gives_the_isf_of_the_whole_one():
    times, charges, reference, quiet, kicked, truth = kick_record()
    end, stop = times[0], kicked[-1]
    offsets = [node * PERIOD / 21 + half * PERIOD / 2 for node in range(21) for half in (0, 1)]
    cut = [reference[reference + offset <= end] + offset for offset in offsets]
    every = np.sort(np.concatenate([noise.continued(sequence, PERIOD, stop) for sequence in cut]))
    assert every.size > quiet[quiet <= stop].size - 42
    _, sensitivity, _ = noise.impulse_sensitivity(times, charges, noise.continued(cut[0], PERIOD, stop), every, kicked)
    assert np.allclose(sensitivity * QMAX, gamma(truth), atol=1e-6)


# PHASE NOISE AND JITTER

def test_jitter_of_a_known_phase_noise():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = 2 * 1e-10 * (1e6 / frequency) ** 2  # L = -100 dBc/Hz at 1 MHz, falling 20 dB a decade
    expected = math.sqrt(2e-10 * 1e12 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * F0) * 1e12
    assert noise.jitter_ps(frequency, density, F0) == pytest.approx(expected, rel=0.005)
    assert noise.jitter_ps(frequency, density * 4, F0) == pytest.approx(2 * expected, rel=0.005)


def test_single_sideband_of_known_density():
    assert noise.single_sideband_dbc(2e-10) == pytest.approx(-100.0)


def test_garbled_phase_noise_raises():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = np.full(61, 1e-12)
    spoiled = density.copy()
    spoiled[30] = np.nan
    for case in [(frequency, spoiled), (frequency[:30], density[:30]), (frequency[::-1], density), (frequency, -density),
                 (frequency, density[:-1])]:
        with pytest.raises(ValueError):
            noise.jitter_ps(*case, F0)


def test_ring_phase_noise_white_and_flicker():
    positions = (np.arange(24) + 0.5) / 24
    frequency = np.array([1e5, 1e6, 1e7])
    white = np.full(24, 1e-23)
    flicker = np.zeros((24, 2, 3))
    sensitivity = gamma(positions) / QMAX
    only_white = noise.ring_phase_noise(frequency, positions, sensitivity, white, flicker)
    expected = 21 * noise.cycle_mean(positions, sensitivity ** 2) * 1e-23 / (2 * np.pi * frequency) ** 2
    assert np.allclose(only_white, expected)

    flicker[:, 0, :] = 1e-18 / frequency  # one device with a 1/f density, the same all cycle
    both = noise.ring_phase_noise(frequency, positions, sensitivity, white, flicker)
    dc = 0.02 / QMAX
    assert np.allclose(both - only_white, 21 * dc ** 2 * 1e-18 / frequency / (2 * np.pi * frequency) ** 2, rtol=1e-3)


def test_frequency_noise_to_phase_noise():
    # 1 kHz rms of frequency in 1 Hz at 1 MHz is 1e-3 rad in 1 Hz
    assert noise.frequency_noise_phase(1e6, 1e6) == pytest.approx(1e-6)


def test_loop_shapes_the_sources():
    values = model.merged({"k1": 700e6})
    closed = noise.closed_loop(values, np.array([1e3, 1e9]))
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(closed[1]) < 1e-3
    assert abs(1 - closed[0]) < 1e-3
    unity = model.linear(values)["unity_mhz"] * 1e6
    gain = model.open_loop_gain(values, unity)
    assert abs(noise.closed_loop(values, [unity])[0]) == pytest.approx(abs(gain / (1 + gain)))


def test_sampled_edges_give_known_jitter():
    frequency = np.geomspace(1e4, 1e9, 51)
    density = noise.sampled_edge_phase(frequency, 1e-12, 250e6, F0)
    assert noise.jitter_ps(frequency, density, F0) == pytest.approx(math.sqrt(2 * (1e8 - 1e5) / 250e6), rel=1e-3)


def test_edge_sigma_of_one_stage():
    kt = noise.BOLTZMANN * 300.15
    assert noise.edge_sigma(27.0, 1) == pytest.approx(math.sqrt(kt / noise.STAGE_CAP) / noise.STAGE_SLEW)
    assert noise.edge_sigma(27.0, 4) == pytest.approx(2 * noise.edge_sigma(27.0, 1))
    assert noise.edge_sigma(27.0, 1, noise.STAGE_SLEW / 10) == pytest.approx(10 * noise.edge_sigma(27.0, 1))


# NOISE TABLES

def test_read_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    frequency, table = noise.read_table(path, ["onoise_spectrum"])
    assert np.allclose(frequency, [1e3, 1e4])
    assert np.allclose(table["onoise_spectrum"], [2e-9, 1e-9])


@pytest.mark.parametrize("text", ["", "frequency other\n1e3 2e-9\n1e4 1e-9\n", "frequency onoise_spectrum\n1e3 x\n1e4 1e-9\n",
                                  "frequency onoise_spectrum\n1e3 2e-9 5\n1e4 1e-9\n", "frequency onoise_spectrum\n1e3 nan\n1e4 1e-9\n"])
def test_garbled_tables_raise(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_table(path, ["onoise_spectrum"])


def test_missing_table_raises(tmp_path):
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "absent.txt", ["onoise_spectrum"])


def test_devices_read_the_cell_from_the_run_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt ringx A B", "NA A B 0 0 nmos_slvt nfin=2 l=21n", ".ends",
        ".subckt ring VRING VSS N[0] N[1]", "NP0 N[1] N[0] VRING VRING pmos_slvt nfin=8 l=42n",
        "NN0 N[1] N[0] VSS VSS nmos_slvt nfin=8 l=42n", "R1 N[0] VSS 1k", "CL0 N[0] VSS 7f", ".ends"]))
    assert noise.devices(netlist, "ring") == ["np0", "nn0", "r1"]
    assert noise.devices(netlist, "ring", {"N[0]"}) == ["np0", "nn0", "r1"]
    assert noise.devices(netlist, "ring", {"VRING"}) == ["np0"]
    with pytest.raises(ValueError):
        noise.devices(netlist, "pfd")
    with pytest.raises(OSError):
        noise.devices(tmp_path / "missing.spice", "ring")
