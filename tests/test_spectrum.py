import numpy as np
import pytest

from banspread import spectrum

F0 = 4e9
FM = 31.25e3


def triangle(depth=0.005, sign=-1, periods=2, rate=50e6, extra=20e-6):
    """Excess phase in cycles of a clock spread by a triangle that starts at its unspread frequency."""
    time = np.arange(0, periods / FM + extra, 1 / rate)
    fraction = (time * FM) % 1
    shape = np.where(fraction < 0.5, 2 * fraction, 2 - 2 * fraction)
    deviation = sign * depth * F0 * shape
    phase = np.concatenate([[0.0], np.cumsum((deviation[1:] + deviation[:-1]) / 2 * np.diff(time))])
    return time, phase


# SPECTRAL REDUCTION

def test_half_percent_triangle_gives_known_reduction():
    assert spectrum.spectral_reduction_db(*triangle()) == pytest.approx(19.5, abs=1.0)


def test_reduction_follows_the_depth():
    half = spectrum.spectral_reduction_db(*triangle(0.0025))
    full = spectrum.spectral_reduction_db(*triangle(0.005))
    double = spectrum.spectral_reduction_db(*triangle(0.01))
    assert 2.0 < full - half < 4.0
    assert 2.0 < double - full < 4.0


def test_clean_clock_reads_zero_db():
    time = np.arange(0, 60e-6, 2e-8)
    assert spectrum.spectral_reduction_db(time, np.zeros_like(time)) == pytest.approx(0.0, abs=0.01)


def test_unspread_record_sets_the_reference():
    time, phase = triangle()
    offset = 1e6 * time  # a clean clock 1 MHz off its nominal frequency
    assert spectrum.spectral_reduction_db(time, phase, unspread=(time, offset)) == pytest.approx(
        spectrum.spectral_reduction_db(time, phase), abs=0.02)


# PEAK DEVIATION

def test_down_spread_deviation_and_sign():
    highest, lowest = spectrum.deviation_extremes(*triangle(), F0)
    assert highest == pytest.approx(0.0, abs=0.01)
    assert lowest == pytest.approx(-0.5, abs=0.01)


def test_up_spread_deviation_and_sign():
    highest, lowest = spectrum.deviation_extremes(*triangle(sign=+1), F0)
    assert highest == pytest.approx(0.5, abs=0.01)
    assert lowest == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("depth", [0.0025, 0.005, 0.01])
def test_peak_deviation_follows_the_depth(depth):
    assert spectrum.peak_deviation_pct(*triangle(depth), F0) == pytest.approx(100 * depth, rel=0.02)


# SPREAD JITTER

def test_triangle_alone_has_no_spread_jitter():
    assert spectrum.spread_jitter_ps(*triangle(), F0, rate=250e6) < 0.2


def test_spread_jitter_of_a_known_tone():
    time, phase = triangle(rate=100e6)
    amplitude = 10e-12  # seconds of peak time error at 3.3 MHz
    wobble = amplitude * F0 * np.sin(2 * np.pi * 3.3e6 * time)
    assert spectrum.spread_jitter_ps(time, phase + wobble, F0, rate=250e6) == pytest.approx(10 / np.sqrt(2), rel=0.03)


# GARBLED INPUT

@pytest.mark.parametrize("measure", [
    lambda time, phase: spectrum.spectral_reduction_db(time, phase),
    lambda time, phase: spectrum.peak_deviation_pct(time, phase, F0),
    lambda time, phase: spectrum.spread_jitter_ps(time, phase, F0),
])
def test_garbled_records_raise(measure):
    time, phase = triangle()
    spoiled = phase.copy()
    spoiled[100] = np.nan
    backwards = time.copy()
    backwards[50] = backwards[49]
    for bad_time, bad_phase in [(time, spoiled), (backwards, phase), (time, phase[:-1]), (time[:1000], phase[:1000]),
                                ([], []), (time, ["x"] * len(time))]:
        with pytest.raises(ValueError):
            measure(bad_time, bad_phase)


def test_bad_frequency_raises():
    time, phase = triangle()
    for f0 in (0.0, -F0, float("nan"), "fast"):
        with pytest.raises(ValueError):
            spectrum.peak_deviation_pct(time, phase, f0)
