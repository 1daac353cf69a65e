import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

PS = 1e12


class Curve(NamedTuple):
    centre: float
    coefficients: np.ndarray  # ascending powers of (v - centre)
    low: float
    high: float


# INPUT CHECKS

def _array(values, label, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{label} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} contains NaN or infinite values")
    return array


def _increasing(values, label, minimum=1):
    array = _array(values, label, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{label} is not strictly increasing")
    return array


def _series(time, volts, label="signal"):
    time = _increasing(time, "time", 2)
    volts = _array(volts, label, 2)
    if time.size != volts.size:
        raise ValueError(f"time has {time.size} values but {label} has {volts.size}")
    return time, volts


def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite")
    return number


def _window(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    return start, stop


# NGSPICE WRDATA

def _plain_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_header(tokens, names, path):
    single = ["time"] + list(names)
    paired = [token for name in names for token in ("time", name)]
    for expected in (single, paired):
        if len(tokens) == len(expected) and all(_plain_name(a) == _plain_name(b) for a, b in zip(tokens, expected)):
            return
    raise ValueError(f"{path}: header {' '.join(tokens)} does not match the names {' '.join(names)}")


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if rows and not any(_is_float(token) for token in rows[0][1]):
        _check_header(rows[0][1], names, path)
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")

    width = len(rows[0][1])
    table = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns where the first row has {width}")
        try:
            table.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value in the data")

    # Column layout
    if width == 2 * len(names):
        time = table[:, 0]
        for column in range(2, width, 2):
            if not np.allclose(table[:, column], time, rtol=1e-6, atol=0.0):
                raise ValueError(f"{path}: time column {column + 1} differs from the first")
        values = table[:, 1::2]
    elif width == len(names) + 1:
        time = table[:, 0]
        if width % 2 == 0 and all(np.array_equal(table[:, column], time) for column in range(2, width, 2)):
            raise ValueError(f"{path}: holds time and value pairs for {width // 2} vectors, not {len(names)}")
        values = table[:, 1:]
    else:
        raise ValueError(f"{path}: {width} columns do not fit {len(names)} vectors")

    time = _increasing(time, f"{path}: time", 2)
    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = values[:, index].copy()
    return data



def time_mean(time, values, inside):
    """Time-weighted mean of values over the samples that the mask inside picks, which must span time."""
    time, values, inside = np.asarray(time, dtype=float), np.asarray(values, dtype=float), np.asarray(inside, dtype=bool)
    if time.shape != values.shape or time.shape != inside.shape:
        raise ValueError("time, values and mask differ in length")
    if inside.sum() < 2 or not time[inside][-1] > time[inside][0]:
        raise ValueError("a time mean needs two samples at different times")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# EDGES AND PERIODS

def crossings(time, volts, level, edge):
    time, volts = _series(time, volts)
    level = _number(level, "level")
    if edge not in (1, -1):
        raise ValueError(f"edge must be +1 (rising) or -1 (falling), not {edge}")

    above = volts > level
    if edge == 1:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"no {'rising' if edge == 1 else 'falling'} crossing of {level}")

    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    return np.diff(_increasing(edges, "edges", 2))


def frequency(edges):
    edges = _increasing(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _count_line(edges, window, label):
    """Slope (Hz) and intercept of a line through the edge count inside window."""
    start, stop = window
    inside = np.flatnonzero((edges >= start) & (edges <= stop))
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges in the window {label or f'from {start:.4g} to {stop:.4g} s'}, at least 3 needed")
    return np.polyfit(edges[inside], inside.astype(float), 1)


def window_frequency(edges, window):
    """A clock's frequency over the (start, stop) window, from a line through its edge count."""
    return float(_count_line(_increasing(edges, "edges", 2), window, "")[0])


def frequency_lag(edges, step_time, before, after):
    """How long a clock's frequency step lags a control step at step_time (s).

    This is the phase that a clock stepping at once would gain over the record, divided by the frequency step, which
    for a first-order response is its time constant. before and after are (start, stop) windows of steady frequency,
    and a line through the edge count in each gives the phase on either side."""
    edges = _increasing(edges, "edges", 2)
    step_time = _number(step_time, "step time")
    lines = [_count_line(edges, window, f"{label} the step") for label, window in (("before", before), ("after", after))]
    if not before[1] <= step_time <= after[0]:
        raise ValueError(f"the step at {step_time:.4g} s does not lie between the two windows")
    (f_before, n_before), (f_after, n_after) = lines
    jump = f_after - f_before
    if abs(jump) < 1e-4 * abs(f_before):
        raise ValueError(f"the frequency moved by {jump:.4g} Hz, too little to time")
    return float(((f_before * step_time + n_before) - (f_after * step_time + n_after)) / jump)


class NotSettled(ValueError):
    """A frequency step still moving at the end of its record."""


def settled_lag(edges, step_time, before, stop, window, tolerance, floor=0.0):
    """frequency_lag over the window that ends at stop, where the one that ends half a window earlier reads within
    tolerance of it (a share) or within floor (s), whichever is wider; a record whose frequency is still moving
    raises NotSettled."""
    stop, window, tolerance, floor = (_number(value, label) for value, label in
                                      ((stop, "stop"), (window, "window"), (tolerance, "tolerance"), (floor, "floor")))
    if not window > 0 or not tolerance > 0 or floor < 0:
        raise ValueError("the window and the tolerance must be positive, and the floor not negative")
    last = frequency_lag(edges, step_time, before, (stop - window, stop))
    earlier = frequency_lag(edges, step_time, before, (stop - 1.5 * window, stop - 0.5 * window))
    if abs(last - earlier) > max(tolerance * abs(last), floor):
        raise NotSettled(f"the lag read {earlier * 1e9:.3g} ns half a window before the end and {last * 1e9:.3g} ns at it")
    return last


# LOOP PHASE ERROR

def phase_error_ps(ref_edges, fb_edges):
    ref = _increasing(ref_edges, "REF edges", 2)
    fb = _increasing(fb_edges, "FB edges", 1)
    half = 0.5 * np.median(np.diff(ref))

    # Nearest FB edge to each REF edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    offset = fb[nearest] - ref

    # REF edges beyond either end of the FB record are dropped. Every other REF edge needs its own FB edge.
    covered = (ref > fb[0] - half) & (ref < fb[-1] + half)
    if not np.any(covered):
        raise ValueError("no REF edge lies within the FB record")
    lone = covered & (np.abs(offset) >= half)
    if np.any(lone):
        raise ValueError(f"REF edge at {ref[lone][0]:.6e} s has no FB edge within half a period")
    used = nearest[covered]
    inside = np.flatnonzero((fb > ref[0] - half) & (fb < ref[-1] + half))
    if np.unique(used).size != used.size or not np.array_equal(np.sort(used), inside):
        raise ValueError("REF and FB edges do not pair one to one")
    return offset[covered] * PS


def wander_ps(errors, last=20):
    errors = _array(errors, "errors")
    if last < 2:
        raise ValueError(f"last must be at least 2, not {last}")
    if errors.size < last:
        raise ValueError(f"{errors.size} errors, at least {last} needed")
    tail = errors[-last:]
    return float(tail.max() - tail.min())


def count_error(clock_edges, fb_edges, expected=16, end=None):
    """Clock edges miscounted over the FB periods, and each complete period's count.

    A period is complete when the clock record spans it: from its first clock edge to end, the time at which the
    record stops, or to its last clock edge when end is not given."""
    clock = _increasing(clock_edges, "clock edges", 2)
    fb = _increasing(fb_edges, "FB edges", 2)
    end = clock[-1] if end is None else _number(end, "record end")
    if end < clock[-1]:
        raise ValueError(f"the record ends at {end:.6g} s, before its last clock edge at {clock[-1]:.6g} s")

    first, stop = fb[:-1], fb[1:]
    complete = (first >= clock[0]) & (stop <= end)
    if not np.any(complete):
        raise ValueError("no complete FB period inside the clock record")
    counts = np.searchsorted(clock, stop[complete]) - np.searchsorted(clock, first[complete])
    return int(np.abs(counts - expected).sum()), counts


# REFERENCE SPUR

def spur_dbc(edge_times, spur_hz):
    edges = _increasing(edge_times, "edge times", 6)
    spur_hz = _number(spur_hz, "spur frequency")
    span = edges[-1] - edges[0]
    carrier = (edges.size - 1) / span
    if not 0 < spur_hz < carrier / 2:
        raise ValueError(f"spur at {spur_hz:.4g} Hz lies outside 0 to half the carrier ({carrier:.4g} Hz)")
    if span * spur_hz < 2:
        raise ValueError(f"edges span {span * spur_hz:.2f} spur periods, at least 2 needed")

    # Line and spur fitted together, because over a few spur periods the sine is not orthogonal to the line.
    count = np.arange(edges.size, dtype=float)
    angle = 2 * np.pi * spur_hz * edges
    basis = np.column_stack([np.ones_like(count), count, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    period = solution[1]
    phi_peak = 2 * np.pi * math.hypot(solution[2], solution[3]) / period
    if phi_peak == 0:
        raise ValueError("no phase modulation found at the spur frequency")
    return 20 * math.log10(phi_peak / 2)


# SUPPLY POWER

def average_power_mw(time, supply_current, vdd, start, stop, *, delivering):
    time, current = _series(time, supply_current, "supply current")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if delivering not in (1, -1):
        raise ValueError(f"delivering must be +1 or -1, not {delivering}")
    start, stop = _window(time, start, stop)

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    power = delivering * charge * vdd / (stop - start) * 1e3
    if power < 0:
        raise ValueError(f"average power is {power:.4g} mW, so the supply absorbs power or the sign is wrong")
    return power


# TAP PHASES AND PULSES

def phase_law_error_lsb(tap_edges, period, steps=21):
    period = _number(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    if set(tap_edges) != set(range(steps)):
        missing = sorted(set(range(steps)) - set(tap_edges))
        extra = sorted(set(tap_edges) - set(range(steps)))
        raise ValueError(f"taps must be exactly 0 to {steps - 1} (missing {missing}, extra {extra})")
    taps = np.arange(steps)
    edges = _array([tap_edges[s] for s in taps], "tap edges", steps)

    lsb = period / steps
    angle = 2 * np.pi * (edges - taps * lsb) / period
    offset = np.angle(np.mean(np.exp(1j * angle)))
    residual = np.angle(np.exp(1j * (angle - offset)))
    return float(np.max(np.abs(residual)) * steps / (2 * np.pi))


def min_pulse_ps(time, volts, level, start, stop):
    time, volts = _series(time, volts)
    start, stop = _window(time, start, stop)
    edges = []
    for edge in (1, -1):
        try:
            edges.append(crossings(time, volts, level, edge))
        except ValueError:
            edges.append(np.empty(0))
    edges = np.sort(np.concatenate(edges))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} crossings of {level} in the window, at least 2 needed")
    return float(np.diff(edges).min() * PS)


# PHASE STEP RESPONSE

def _step_split(errors, step_cycle):
    errors = _array(errors, "errors", 3)
    if not isinstance(step_cycle, (int, np.integer)) or not 1 <= step_cycle <= errors.size - 2:
        raise ValueError(f"step cycle {step_cycle} must leave at least one cycle before and two after")
    return errors, int(step_cycle)


def correction_ps(errors, step_cycle):
    errors, step_cycle = _step_split(errors, step_cycle)
    # Measured from the step cycle, not the pre-step mean, because the step itself moves every later error by
    # its full size and would read as a correction even with the loop open.
    return float(errors[-2:].mean() - errors[step_cycle])


def correction_ratio(transistor, model):
    transistor = _number(transistor, "transistor correction")
    model = _number(model, "model correction")
    if abs(model) < 0.1:
        raise ValueError(f"model correction {model:.3g} ps is under 0.1 ps, so the ratio means nothing")
    return transistor / model


def step_error_pct(transistor_errors, model_errors, step_cycle):
    transistor, step_cycle = _step_split(transistor_errors, step_cycle)
    model, _ = _step_split(model_errors, step_cycle)
    if transistor.size != model.size:
        raise ValueError(f"transistor run has {transistor.size} cycles and the model {model.size}")

    transistor_move = transistor[step_cycle:] - transistor[:step_cycle].mean()
    model_move = model[step_cycle:] - model[:step_cycle].mean()
    # Scaled by the model's correction, not its largest move, which is the step itself and passes either loop open.
    scale = abs(correction_ps(model, step_cycle))
    if scale < 0.1:
        raise ValueError(f"the model corrects {scale:.3g} ps after the step, too little to compare against")
    return float(100 * np.abs(transistor_move - model_move).max() / scale)


# TUNING CURVE

def fit_curve(v, f, order=2):
    v = _array(v, "v", 2)
    f = _array(f, "f", 2)
    if v.size != f.size:
        raise ValueError(f"v has {v.size} values but f has {f.size}")
    if not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"order must be a positive integer, not {order}")
    if np.unique(v).size < order + 1:
        raise ValueError(f"{np.unique(v).size} distinct points cannot fit order {order}")
    sort = np.argsort(v)
    v, f = v[sort], f[sort]
    centre = float(v.mean())
    coefficients = np.polynomial.polynomial.polyfit(v - centre, f, order)
    return Curve(centre, coefficients, float(v[0]), float(v[-1]))


def evaluate(curve, v):
    v = _number(v, "v")
    _inside(curve, v)
    return float(np.polynomial.polynomial.polyval(v - curve.centre, curve.coefficients))


def slope(curve, v):
    v = _number(v, "v")
    _inside(curve, v)
    derivative = np.polynomial.polynomial.polyder(curve.coefficients)
    return float(np.polynomial.polynomial.polyval(v - curve.centre, derivative))


def _inside(curve, v):
    if not curve.low <= v <= curve.high:
        raise ValueError(f"{v} lies outside the fitted range {curve.low} to {curve.high}")
