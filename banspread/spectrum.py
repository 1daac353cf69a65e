import math

import numpy as np

RBW = 100e3
TRIANGLE_HZ = 31.25e3
RATE = 500e6  # resampling rate of the excess phase, well above the loop bandwidth and the spread
SMOOTHING = 0.5e-6  # frequency averaging window, short against the 32 us triangle
HARMONICS = 64  # triangle harmonics removed before the spread jitter, up to 2 MHz
WINDOW_SIGMAS = 3.5


# INPUT CHECKS

def record(time, phase, minimum=0.0):
    """Time and excess phase (cycles) as arrays; a short, ragged, non-numeric or non-increasing record raises."""
    try:
        time = np.asarray(time, dtype=float)
        phase = np.asarray(phase, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("time or phase is not numeric") from None
    if time.ndim != 1 or phase.ndim != 1:
        raise ValueError("time and phase must be one-dimensional")
    if time.size != phase.size:
        raise ValueError(f"time has {time.size} values but phase has {phase.size}")
    if time.size < 3:
        raise ValueError(f"the record has {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise ValueError("the record contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if time[-1] - time[0] < minimum:
        raise ValueError(f"the record lasts {(time[-1] - time[0]) * 1e6:.3g} us, at least {minimum * 1e6:.3g} us needed")
    return time, phase


def positive(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{label} must be positive and finite, not {value!r}")
    return number


def uniform(time, phase, rate=RATE):
    grid = np.arange(time[0], time[-1], 1 / rate)
    return grid, np.interp(grid, time, phase)


# FREQUENCY DEVIATION

def deviation_pct(time, phase, f0, window=SMOOTHING):
    """Frequency deviation in percent of f0, averaged over a sliding window, against the window centres."""
    f0 = positive(f0, "f0")
    time, phase = record(time, phase, 2 * window)
    centres = np.linspace(time[0] + window / 2, time[-1] - window / 2, max(3, int((time[-1] - time[0]) / window * 8)))
    change = np.interp(centres + window / 2, time, phase) - np.interp(centres - window / 2, time, phase)
    return centres, 100 * change / window / f0


def deviation_extremes(time, phase, f0, triangle_hz=TRIANGLE_HZ):
    """Highest and lowest smoothed deviation in percent of f0, over at least one triangle period."""
    time, phase = record(time, phase, 1 / positive(triangle_hz, "triangle frequency"))
    _, deviation = deviation_pct(time, phase, f0)
    return float(deviation.max()), float(deviation.min())


def peak_deviation_pct(time, phase, f0, triangle_hz=TRIANGLE_HZ):
    highest, lowest = deviation_extremes(time, phase, f0, triangle_hz)
    return highest - lowest


# SPECTRUM AT THE RESOLUTION BANDWIDTH

def rbw_spectrum(time, phase, rbw=RBW, triangle_hz=TRIANGLE_HZ, rate=RATE):
    """Power of the clock's carrier through a Gaussian filter of rbw (-3 dB), averaged over whole triangle periods.

    The carrier is exp(j 2 pi phase), so a clean clock reads 1 (0 dB) at its own frequency. The windows start at
    even spacing over whole triangle periods, so the average is that of a swept analyser with an rms detector."""
    rbw = positive(rbw, "rbw")
    period = 1 / positive(triangle_hz, "triangle frequency")
    sigma = math.sqrt(math.log(2)) / (math.pi * rbw)  # Gaussian window with a -3 dB width of rbw
    length = 2 * WINDOW_SIGMAS * sigma
    time, phase = record(time, phase, period + length)
    grid, sampled = uniform(time, phase, rate)
    size = int(round(length * rate))
    window = np.exp(-0.5 * ((np.arange(size) - (size - 1) / 2) / (rate * sigma)) ** 2)
    periods = int((grid[-1] - grid[0] - length) // period)
    hops = max(8, int(math.ceil(periods * period / (sigma / 2))))
    starts = np.round(np.arange(hops) * periods * period / hops * rate).astype(int)
    points = 1 << int(math.ceil(math.log2(max(size, 10 * rate / rbw))))
    power = np.zeros(points)
    carrier = np.exp(2j * np.pi * sampled)
    for start in starts:
        power += np.abs(np.fft.fft(carrier[start:start + size] * window, points)) ** 2
    power /= len(starts) * window.sum() ** 2
    return np.fft.fftshift(np.fft.fftfreq(points, 1 / rate)), np.fft.fftshift(power)


def spectral_reduction_db(time, phase, unspread=None, rbw=RBW, triangle_hz=TRIANGLE_HZ):
    """dB from the unspread clock's peak down to the spread clock's highest peak, both at rbw.

    unspread is a (time, phase) record of the clock with spread off; without it the unspread clock is a clean
    carrier, whose peak is 0 dB."""
    _, spread = rbw_spectrum(time, phase, rbw, triangle_hz)
    reference = 1.0 if unspread is None else rbw_spectrum(*unspread, rbw, triangle_hz)[1].max()
    return float(10 * math.log10(reference / spread.max()))


# JITTER WITH SPREAD ON

def spread_jitter_ps(time, phase, f0, triangle_hz=TRIANGLE_HZ, harmonics=HARMONICS, rate=RATE):
    """rms time error of the clock once a quadratic phase and the triangle's harmonics are fitted and removed."""
    f0 = positive(f0, "f0")
    triangle_hz = positive(triangle_hz, "triangle frequency")
    time, phase = record(time, phase, 1 / triangle_hz)
    grid, sampled = uniform(time, phase, rate)
    scaled = (grid - grid[0]) / (grid[-1] - grid[0])
    columns = [np.ones_like(scaled), scaled, scaled ** 2]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * triangle_hz * (grid - grid[0])
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    fitted, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    residual = sampled - basis @ fitted
    return float(np.sqrt(np.mean(residual ** 2)) / f0 * 1e12)
