import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import bench, corners, deck, logic, measure, model, noise, spectrum, system
from .deck import code_bits, logic_input

FREF = 250e6
NDIV = 16
LOCK_HZ = NDIV * FREF
TARGET_HZ = 3.99e9  # the band search aims at the centre of the down-spread
BANDWIDTH_HZ = 4.0e6
CODES = 64
TRIM_CODES = 16
TRIM_OFFSET = system.TRIM_OFFSET
MATCH = 0.10  # up and down within 10 % inside the control window
SPREAD_HZ = 20e6
COUNT_CYCLES = 256  # reference cycles of the last two search counts
TRIM_CYCLES = 512  # the trim step is normalised to this many reference cycles
COUNT_RESOLUTION = TRIM_CYCLES / COUNT_CYCLES  # each count is read over COUNT_CYCLES, so the step is off by up to this
DRIFT = 0.01
DRIFT_LEAST = 0.9  # the drift runs' count window holds two periods down to this share of the preset frequency
HIGH_BAND_HZ = 4.4e9
RIPPLE_VOLTS = 5e-3
RIPPLE_HZ = 50e6
BUFFER_STEP_VOLTS = 10e-3
SWEEP_STEP = 20e-3
COMPLIANCE_DROP = 0.05
LOGIC_OHMS = 1000

# RING RUNS
# VCTRL is held for a whole run and only the band code steps, because vtoi answers a VCTRL step with a lag of
# about 1.5 ns while a code step settles well inside a segment.
FIRST_SEGMENT = 2.3e-9  # HOLD falls at 0.6 ns, and 1.2 ns later the probe's current at tt is within 0.02 % of its end
SEGMENT = 1.2e-9
COUNT = 0.5e-9  # shortest count window, at the end of each segment
COUNT_PERIODS = 2  # least periods of the slowest ring point in a count window, counted on every tap
CODE_RISE = 0.5  # least rise of the ring frequency from code 0 to code 63, in probe frequencies
PROBE_COUNT = 1.0e-9  # two periods down to 2 GHz
PROBE_LONG = 1.6e-9  # two edges down to 1.25 GHz, for a probe with too few edges in PROBE_COUNT
RING_STEP = 2.5e-12  # at 3 ps the high ring run at ff_cold stopped with a time step too small at xbias.bypass
CHECKED = {"low": [0, 8, 32, 56], "high": [63, 56, 31, 8]}  # codes at the low and high end of the control window
CHECK_POINTS = [("low", 0), ("low", 32), ("high", 31), ("high", 63)]
LOW_BAND_HZ = 3.6e9

# SUPPLY RUNS
STARTED = 1.6e-9  # the ring has left HOLD and settled
RIPPLE_START = STARTED
RIPPLE_PERIODS = 1.0
RIPPLE_STOP = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_HZ
RIPPLE_STEP = 4e-12  # at tt Kvdd read 0.6 % above the 2.5 ps run, inside its fit's 2 %, and at 5 ps the run stopped in the bias
BUFFER_RUN = 4.4e-9
BUFFER_STEP_AT = 3.2e-9
BUFFER_TIME_STEP = 2e-12  # at 2.5 ps the faulted bias stopped this run with a time step too small at ff

TAPS = 21


def oscillator_lines(buffer_supply):
    """The ring with its 21 tap buffers and the output buffer on tap 0.

    The dummy output buffers of taps 1 to 20 are left out: they load only the tap buffers' outputs, which the ring
    does not see."""
    lines = ["xring vring 0 hold " + " ".join(f"n{step}" for step in reversed(range(TAPS))) + " ring"]
    lines += [f"xtap{step} {buffer_supply} 0 vring n{step} p{step} tapbuf" for step in range(TAPS)]
    lines += [f"cw_p{step} p{step} 0 {{cwire}}" for step in range(TAPS)]
    return lines + [f"xout0 {buffer_supply} 0 p0 clkout outbuf", "cclkout clkout 0 20f"]


def mux_loads(buffer_supply):
    """Each tap's own input slice of the phase mux, deselected, for decks that leave the mux out.

    With only their wire load on the tap outputs, the ripple deck at ff and -40 C stopped with a time step too
    small 0.9 ns into the run, and ran through with each tap driving its slice."""
    return [f"xload{step} {buffer_supply} 0 p{step} 0 {buffer_supply} 0 mux_slice" for step in range(TAPS)]


class BenchError(RuntimeError):
    """A run or a measurement of the blocks bench that cannot give its figure."""


# DECK BATCHES
# Every deck of a batch runs to its end, so a deck that stops takes with it only the figures that need it.

class DeckStopped(BenchError):
    """Decks that stopped, by deck file, where every later figure needs them."""

    def __init__(self, stopped):
        self.stopped = dict(stopped)
        super().__init__("; ".join(f"{path.name}: {error}" for path, error in self.stopped.items()))


def run_batch(setting, decks, stopped, workers=2):
    """Runs the decks side by side, each to its end, and adds every deck that stopped to stopped with its error.

    A DC deck that stops runs once more with KLU."""
    def job(path):
        def one(abandon):
            try:
                (deck.run_dc if deck.is_dc(path) else deck.run)(setting, path)
            except RuntimeError as error:
                return str(error)
            return None
        return one

    errors = deck.side_by_side([job(path) for path in decks], workers)
    stopped |= {path: error for path, error in zip(decks, errors) if error is not None}


def prepared(stopped, path, make):
    """The deck that make writes at path, or None with the error kept in stopped when its operating point was not found."""
    try:
        return make()
    except RuntimeError as error:
        stopped[path] = str(error)
        return None


def require(stopped, decks):
    """Raises when any of the decks stopped."""
    if any(path in stopped for path in decks):
        raise DeckStopped({path: stopped[path] for path in decks if path in stopped})


def figures_with_values(figures):
    """The figures that have a value, and the names of those left without one because a deck they need stopped."""
    missing = lambda value: isinstance(value, float) and math.isnan(value)
    return [figure for figure in figures if not missing(figure[1])], [figure[0] for figure in figures if missing(figure[1])]


# NETLIST VALUES

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def filter_values(netlist):
    """R1, C1 and C2 of the lfilter cell at nominal passives, read from the netlist."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ims)^\.subckt\s+lfilter\b(.*?)^\.ends", text)
    if block is None:
        raise ValueError(f"{netlist} holds no lfilter subcircuit")
    values = {}
    for name in ("r1", "c1", "c2"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", block[1])
        if line is None:
            raise ValueError(f"lfilter in {netlist} has no {name.upper()}")
        value = re.fullmatch(r"\{?\s*([^*}\s]+)\s*(?:\*\s*(rscale|cscale))?\s*\}?", line[1], re.I)
        if value is None:
            raise ValueError(f"lfilter {name.upper()} value {line[1]!r} is not a number times its scale")
        values[name] = spice_number(value[1])
    return values


# DC TABLES

def read_table(path, count):
    """A wrdata table of count vectors with one sweep column; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no ngspice output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not all(_number(token) for token in rows[0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two data rows")
    table = []
    for index, row in enumerate(rows):
        if len(row) != count + 1 or not all(_number(token) for token in row):
            raise BenchError(f"{path}: row {index + 1} is garbled: {' '.join(row)}")
        table.append([float(token) for token in row])
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite value")
    return table


def _number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def dc_control(sweeps):
    """A .control block that runs each (prelude, source, start, stop, step, file, vectors) sweep and writes its table."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for prelude, source, start, stop, step, data, vectors in sweeps:
        lines += list(prelude) + [f"dc {source} {start:.6g} {stop:.6g} {step:.6g}", f"wrdata {data} {' '.join(vectors)}"]
    return lines + ["echo bench done", ".endc"]


def dc_source(node, volts):
    return [f"v{node}_src {node}_src 0 dc {volts:.6g}", f"r{node}_src {node}_src {node} {LOGIC_OHMS}"]


def held_bias(setting, prefix):
    """.nodeset lines that start Newton on the bias core of the bias alone, for DC sweeps."""
    return [line.replace(".ic", ".nodeset", 1) for line in bench.resting(setting, bias=prefix)]


# CHARGE PUMP

def pump_deck(setting, trims, name):
    """Pump up and down currents against VCTRL at the given trim codes, fed by its own bias."""
    vdd = setting.vdd
    body = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias",
            "xcpump vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp en vctrl cpump", "vmeter vctrl vsweep 0", f"vsweep vsweep 0 {vdd / 2:.6g}"]
    body += bench.bias_loads(CODES // 2, bench.RING_OHMS) + bench.static_logic(setting, {"pd": 0, "en": 1})
    body = [line.replace("xvtoi vdd 0 vctrl", "xvtoi vdd 0 vload") for line in body] + [f"vload vload 0 {vdd / 2:.6g}"]
    for node in ("up", "upb", "dn", "dnb", "t3", "t2", "t1", "t0"):
        body += dc_source(node, 0.0)
    body += held_bias(setting, "xbias.")
    sweeps = []
    for trim in trims:
        for direction, levels in (("up", {"up": 1, "upb": 0, "dn": 0, "dnb": 1}), ("down", {"up": 0, "upb": 1, "dn": 1, "dnb": 0})):
            levels = levels | {f"t{bit}": (trim >> bit) & 1 for bit in range(4)}
            prelude = [f"alter v{node}_src dc = {level * vdd:.6g}" for node, level in levels.items()]
            # Both sweeps start at the top, since Newton found no point with VCTRL at 0 V for the up source at
            # the largest trim code (tt devices with R and C at 1.2), nor for the down source at T = 8 with ss
            # devices at -40 C and R and C at 0.8.
            top = math.floor(vdd / SWEEP_STEP + 1e-6) * SWEEP_STEP
            sweeps.append((prelude, "vsweep", top, 0.0, -SWEEP_STEP, f"pump_{direction}_{trim}.txt", ["i(vmeter)"]))
    return deck.write(setting, name, body + dc_control(sweeps))


def pump_tables(setting, trims):
    """Up and down currents (A, both positive when the pump works) on the VCTRL grid, by trim code."""
    tables = {}
    for trim in trims:
        up, down = (read_table(setting.folder / f"pump_{direction}_{trim}.txt", 1) for direction in ("up", "down"))
        up, down = (table[np.argsort(table[:, 0])] for table in (up, down))
        if not np.allclose(up[:, 0], down[:, 0]):
            raise BenchError(f"trim {trim}: up and down sweeps differ")
        # the meter carries the up current out of VCTRL into the sweep source, and the down current the other way
        tables[trim] = (up[:, 0], up[:, 1], -down[:, 1])
    return tables


def control_window(volts, up, down, limit=MATCH):
    """The contiguous VCTRL range around the best match where up and down agree within limit."""
    volts, up, down = (np.asarray(values, dtype=float) for values in (volts, up, down))
    if not volts.size == up.size == down.size or volts.size < 3:
        raise ValueError("the pump sweep needs at least three points of VCTRL, up and down")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("VCTRL of the pump sweep is not increasing")
    working = (up > 0) & (down > 0)
    if not np.any(working):
        raise ValueError("the pump never gives both up and down current")
    match = np.full(volts.size, np.inf)
    match[working] = 2 * np.abs(up[working] - down[working]) / (up[working] + down[working])
    best = int(np.argmin(match))
    if match[best] > limit:
        raise ValueError(f"up and down never match within {limit:.0%} (best {match[best]:.1%})")
    low = best
    while low > 0 and match[low - 1] <= limit:
        low -= 1
    high = best
    while high < volts.size - 1 and match[high + 1] <= limit:
        high += 1
    edge = lambda inner, outer: float(volts[inner]) if not np.isfinite(match[outer]) else float(
        np.interp(limit, [match[inner], match[outer]], [volts[inner], volts[outer]]))
    return (edge(low, low - 1) if low > 0 else float(volts[0])), (edge(high, high + 1) if high < volts.size - 1 else float(volts[-1]))


# OSCILLATOR CORE

def core_lines(setting, supply="vdd", buffer_supply="vdd", preset=0):
    """Bias, pump, filter, vtoi, band DAC and the ring with its tap and output buffers."""
    lines = [f"xbias {supply} 0 pd ibcp ibdac ibcal ibvi vmid bias", f"xcpump {supply} 0 up upb dn dnb t3 t2 t1 t0 ibcp en vctrl cpump",
             "xlfilter vctrl 0 vmid preset lfilter", f"xvtoi {supply} 0 vctrl ibvi isum vring_feed vtoi",
             "vring vring_feed vring 0", "xdac 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac",
             "cw_isum isum 0 {cwire}", "cw_vring vring 0 {cwire}"] + oscillator_lines(buffer_supply)
    levels = {"pd": 0, "en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": preset} | {f"t{bit}": 0 for bit in range(4)}
    return lines + bench.static_logic(setting, levels)


def held_vctrl(volts):
    return [f"vvctrl_src vctrl_src 0 {volts:.6g}", "rvctrl_src vctrl_src vctrl 10"]


def ring_schedule(codes, count=COUNT):
    """(start of count, end of count) of each segment, and the code changes that make them.

    count is one window for every segment or a list with one for each. A count window longer than COUNT
    lengthens its segment, so the settling time before it stays the same."""
    counts = [count] * len(codes) if np.isscalar(count) else list(count)
    if len(counts) != len(codes):
        raise BenchError(f"{len(counts)} count windows for {len(codes)} codes")
    changes, windows, start = [], [], 0.0
    for index, (code, count) in enumerate(zip(codes, counts)):
        length = (FIRST_SEGMENT if index == 0 else SEGMENT) - COUNT + count
        changes.append((start, code))
        windows.append((start + length - count, start + length))
        start += length
    return changes, windows


def count_window(period):
    """A count window that holds COUNT_PERIODS of the given period, and never less than COUNT."""
    if not period > 0:
        raise BenchError(f"a ring period of {period} s cannot size a count window")
    return max(COUNT, COUNT_PERIODS * period)


def code_windows(probe_hz, codes):
    """A count window for each code, sized from a least frequency that rises with the code from the probe's.

    The probe counts code 0 at the bottom of the control window, the slowest point. At tt and at the crossings
    code 63 ran at 1.65 to 2.15 times the probe's frequency and code 8 at 1.2 to 1.45 times, so CODE_RISE allows
    for less than half of that rise, spread evenly over the codes. A window that still comes out short is run
    again by ring_runs."""
    return [count_window(1 / (probe_hz * (1 + CODE_RISE * code / (CODES - 1)))) for code in codes]


def resized_windows(points, windows, margin=0.05):
    """Count windows from the measured frequencies, less margin, if any window held fewer than COUNT_PERIODS periods, else None."""
    if len(points) != len(windows):
        raise BenchError(f"{len(points)} ring points for {len(windows)} count windows")
    if all((stop - start) * hertz >= COUNT_PERIODS * (1 - 1e-9) for (hertz, _, _), (start, stop) in zip(points, windows)):
        return None
    return [count_window(1 / (hertz * (1 - margin))) for hertz, _, _ in points]


RING_SAVED = [f"v(p{step})" for step in range(TAPS)] + ["i(vring)", "v(vring)"]


def ring_deck(setting, name, vctrl, codes, count=COUNT, near=None):
    """The ring with VCTRL held and the band codes stepped; near names a solved deck that gives Newton its first guess."""
    changes, windows = ring_schedule(codes, count)
    body = ["vvdd vdd 0 {vdd}"] + core_lines(setting) + held_vctrl(vctrl) + bench.band_inputs(setting, changes)
    body += logic_input("cal", setting.vdd, 0) + bench.hold_and_reset(setting)[:2] + bench.resting(setting, bias="xbias.")
    state = bench.solve(setting, name, body, [], near)
    stop = windows[-1][1]
    return deck.write(setting, name, body + state + deck.control(stop, RING_STEP, RING_SAVED, f"{name}.txt")), windows


def ring_points(time, clocks, current, vring, windows):
    """Frequency, mean ring current and mean VRING in each count window.

    Each tap output is counted over its own whole periods and the frequency is the mean over the taps. A tap
    buffer's edge spans only three or four time steps, so one tap's crossings scatter by up to 0.1 % of a period
    with the step grid, and the taps cross at other points of the grid. The means are taken over whole periods of
    the first tap."""
    clocks = np.atleast_2d(np.asarray(clocks, dtype=float))
    rising = []
    for tap, clock in enumerate(clocks):
        try:
            rising.append(measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), +1))
        except ValueError:
            raise BenchError(f"tap {tap} of the ring never rises") from None
    points = []
    for start, stop in windows:
        rates = []
        for tap, edges in enumerate(rising):
            edges = edges[(edges > start) & (edges < stop)]
            if edges.size < 2:
                raise BenchError(f"tap {tap} of the ring gave {edges.size} edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
            rates.append((edges.size - 1) / (edges[-1] - edges[0]))
            if tap == 0:
                inside = (time >= edges[0]) & (time <= edges[-1])
        points.append((float(np.mean(rates)), measure.time_mean(time, current, inside), measure.time_mean(time, vring, inside)))
    return points


def ring_run(setting, path, windows):
    """(frequency, ring current, VRING) of each count window of a finished ring deck."""
    data = deck.waves(setting, path.stem, RING_SAVED, windows[-1][1])
    clocks = [data[f"v(p{step})"] for step in range(TAPS)]
    return ring_points(data["time"], clocks, data["i(vring)"], data["v(vring)"], windows)


def ring_runs(setting, wanted, probe_hz):
    """Points of ring decks given as (name, VCTRL, codes), run side by side with count windows from the probe.

    A deck in which a window held fewer than COUNT_PERIODS periods runs again with windows from the frequencies
    that it measured."""
    decks = [ring_deck(setting, name, vctrl, codes, code_windows(probe_hz, codes)) for name, vctrl, codes in wanted]
    stopped = {}
    run_batch(setting, [path for path, _ in decks], stopped)
    require(stopped, [path for path, _ in decks])
    results = []
    for (name, vctrl, codes), (path, windows) in zip(wanted, decks):
        points = ring_run(setting, path, windows)
        counts = resized_windows(points, windows)
        if counts is not None:
            path, windows = ring_deck(setting, name, vctrl, codes, counts)
            deck.run(setting, path)
            points = ring_run(setting, path, windows)
            if resized_windows(points, windows) is not None:
                raise BenchError(f"{name}: a count window still holds fewer than {COUNT_PERIODS} periods")
        results.append(points)
    return results


def probe_deck(setting, name, vctrl, count=PROBE_COUNT):
    """Code 0 at the bottom of the window, the slowest point of the bands, over a long count."""
    return ring_deck(setting, name, vctrl, [0], count)


def probe_point(setting, name, vctrl, path, windows):
    """The point of a finished probe deck, or of its run again over a window that holds COUNT_PERIODS periods.

    A probe whose taps gave fewer than two edges in PROBE_COUNT runs again over PROBE_LONG."""
    try:
        points = ring_run(setting, path, windows)
    except BenchError:
        counts = [PROBE_LONG]
    else:
        counts = resized_windows(points, windows)
        if counts is None:
            return points[0]
    path, windows = probe_deck(setting, name, vctrl, counts[0])
    deck.run(setting, path)
    return ring_run(setting, path, windows)[0]


# TEMPERATURE DRIFT
# After calibration BAND and T stay frozen while the die moves across the temperature range. The drift is the
# frequency of the calibrated band with VCTRL preset to VMID at the other end, against the same run at the corner's
# own temperature.

def drift_deck(setting, name, code, count=COUNT):
    """The ring on band code with VCTRL preset to VMID by the filter's switch, as the loop-open calibration holds it.

    Its count window is that of ring_schedule([code], count)."""
    changes, windows = ring_schedule([code], count)
    body = ["vvdd vdd 0 {vdd}"] + core_lines(setting, preset=1) + bench.band_inputs(setting, changes)
    body += logic_input("cal", setting.vdd, 0) + bench.hold_and_reset(setting)[:2] + bench.resting(setting, bias="xbias.")
    state = bench.solve(setting, name, body, [])
    stop = windows[-1][1]
    return deck.write(setting, name, body + state + deck.control(stop, RING_STEP, RING_SAVED, f"{name}.txt"))


def drift_ends(temp, coldest, hottest):
    """The ends of the temperature range that a die calibrated at temp can reach: the far end, or both from inside."""
    return [end for end in (coldest, hottest) if end != temp]


def drift_pct(calibrated, moved):
    """Frequency at the other end over the calibrated one, less 1, in %; NaN where a run that stopped left NaN."""
    if math.isnan(calibrated) or math.isnan(moved):
        return math.nan
    if not calibrated > 0 or not moved > 0:
        raise BenchError(f"a drift needs two ring frequencies, not {calibrated:.4g} and {moved:.4g} Hz")
    return 100 * (moved / calibrated - 1)


def charged_drift(drifts):
    """The drift charged to spread_headroom, as a fraction: the largest either way.

    It is charged on both sides of the preset point, as the assumed 1 % was. A drift left NaN by a run that stopped
    leaves the charge NaN, since the larger one is then not known."""
    return abs(larger_drift(drifts)[1]) / 100


def larger_drift(drifts):
    """The side and signed value of the larger drift either way, or (None, NaN) when a drift is NaN."""
    if not drifts:
        raise BenchError("no drift was measured")
    if any(math.isnan(value) for value in drifts.values()):
        return None, math.nan
    side = max(drifts, key=lambda name: abs(drifts[name]))
    return side, drifts[side]


def vring_at(frequencies, vrings, target):
    """VRING at a frequency from a line through the ring points, which also serves outside their range."""
    frequencies, vrings = np.asarray(frequencies, dtype=float), np.asarray(vrings, dtype=float)
    if frequencies.size < 2 or frequencies.size != vrings.size or np.ptp(frequencies) <= 0:
        raise BenchError("a VRING line needs two ring points at different frequencies")
    return float(np.polyval(np.polyfit(frequencies, vrings, 1), target))


# VTOI AND DAC
# The currents are read from slow staircases in transient runs, not from DC sweeps: Newton lost the beta
# multiplier to NaN between DC points, while a transient started from the held bias core stays on it.
CODE_HOLD = 1.5e-9
VCTRL_STEP = 10e-3
SETTLED = 0.4e-9  # each level is read over the end of its hold
STAIR_STEP = 40e-12  # at tt every level of the DAC table came within 0.01 uA of a 20 ps run
COMPLIANCE_STEP = 5e-3


def copy_lines(setting, tag, ring_line, vctrl_node, cal):
    """One bias, pump, vtoi and DAC, loaded by the ring's line (VRING = offset + slope x current)."""
    lines = [f"xbias{tag} vdd 0 pd ibcp{tag} ibdac{tag} ibcal{tag} ibvi{tag} vmid{tag} bias",
             f"xcpump{tag} vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp{tag} en {vctrl_node} cpump",
             f"xvtoi{tag} vdd 0 {vctrl_node} ibvi{tag} isum{tag} vring{tag} vtoi",
             f"xdac{tag} 0 {' '.join(f'b{bit}{tag}' for bit in reversed(range(6)))} cal{tag} ibdac{tag} ibcal{tag} isum{tag} band_dac",
             f"vmeter{tag} vring{tag} load{tag} 0", f"rload{tag} load{tag} offset{tag} {ring_line[1]:.6g}",
             f"voffset{tag} offset{tag} 0 {ring_line[0]:.6g}"]
    return lines + logic_input(f"cal{tag}", setting.vdd, cal) + bench.resting(setting, bias=f"xbias{tag}.")


def shared_logic(setting):
    levels = {"pd": 0, "en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1} | {f"t{bit}": 0 for bit in range(4)}
    return ["vvdd vdd 0 {vdd}"] + bench.static_logic(setting, levels)


def code_lines(setting, tag, changes):
    lines = []
    for bit in range(6):
        start = code_bits(changes[0][1], 6)[5 - bit]
        lines += logic_input(f"b{bit}{tag}", setting.vdd, start, [(time, code_bits(code, 6)[5 - bit]) for time, code in changes[1:]])
    return lines


def code_deck(setting, ring_line, hold=CODE_HOLD):
    """Ring current at every code with VCTRL preset to VMID by the filter's switch, CAL off and on."""
    changes = [(index * hold, code) for index, code in enumerate(range(CODES))]
    body = shared_logic(setting) + logic_input("preset", setting.vdd, 1)
    for tag, cal in (("a", 0), ("b", 1)):
        body += copy_lines(setting, tag, ring_line, f"vctrl{tag}", cal) + code_lines(setting, tag, changes)
        body += [f"xlfilter{tag} vctrl{tag} 0 vmid{tag} preset lfilter"]
    state = bench.solve(setting, "blocks_codes", body, [])
    saved = ["i(vmetera)", "i(vmeterb)", "v(vctrla)"]
    stop = CODES * hold
    return deck.write(setting, "blocks_codes", body + state + deck.control(stop, STAIR_STEP, saved, "blocks_codes.txt")), saved, stop


def dac_tables(setting, saved, stop, hold=CODE_HOLD, settled=SETTLED):
    """Ring current by code with CAL off and on, and VMID, from a finished code deck."""
    data = deck.waves(setting, "blocks_codes", saved, stop)
    dac_off, dac_on = (staircase(data["time"], data[name], hold, CODES, settled) for name in ("i(vmetera)", "i(vmeterb)"))
    return dac_off, dac_on, float(staircase(data["time"], data["v(vctrla)"], hold, CODES, settled).mean())


def vtoi_deck(setting, ring_line, low, high):
    """Ring current at code 0 against VCTRL by DC sweeps that start at mid-supply and run outwards.

    Held levels in a transient do not serve here: vtoi slews for several nanoseconds after each VCTRL step."""
    body = shared_logic(setting) + copy_lines(setting, "c", ring_line, "vctrlc", 0) + code_lines(setting, "c", [(0, 0)])
    body = [line.replace(".ic", ".nodeset", 1) for line in body] + [f"vsweep vctrlc 0 {setting.vdd / 2:.6g}"]
    middle = setting.vdd / 2
    sweeps = [((), "vsweep", middle, max(high, middle + VCTRL_STEP), VCTRL_STEP, "vtoi_up.txt", ["i(vmeterc)"]),
              ((), "vsweep", middle, min(low, middle - VCTRL_STEP), -VCTRL_STEP, "vtoi_down.txt", ["i(vmeterc)"])]
    return deck.write(setting, "blocks_vtoi", body + dc_control(sweeps))


def vtoi_curve(setting):
    up = read_table(setting.folder / "vtoi_up.txt", 1)
    down = read_table(setting.folder / "vtoi_down.txt", 1)
    table = np.concatenate([down[::-1], up[1:]])
    return table[:, 0], table[:, 1]


def staircase(time, values, hold, count, settled=SETTLED):
    """The mean of values over the settled end of each of count holds."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    levels = []
    for index in range(count):
        inside = (time > (index + 1) * hold - settled) & (time <= (index + 1) * hold)
        if inside.sum() < 2:
            raise BenchError(f"hold {index} holds {inside.sum()} time points")
        levels.append(measure.time_mean(time, values, inside))
    return np.array(levels)


def compliance_deck(setting, code, vctrl):
    """vtoi's output current against a forced VRING at the given band and VCTRL, by a DC sweep."""
    body = shared_logic(setting) + copy_lines(setting, "c", (0.0, 1.0), "vctrlc", 0) + code_lines(setting, "c", [(0, code)])
    body = [line.replace(".ic", ".nodeset", 1) for line in body if not line.startswith(("rloadc", "voffsetc"))]
    body += ["rloadc loadc offsetc 1", "voffsetc offsetc 0 0.2", f"vvctrl_src vctrlc 0 {vctrl:.6g}"]
    sweeps = [((), "voffsetc", 0.2, setting.vdd, COMPLIANCE_STEP, "compliance.txt", ["i(vmeterc)", "v(vringc)"])]
    return deck.write(setting, "blocks_compliance", body + dc_control(sweeps))


def compliance_volts(vring, current, drop=COMPLIANCE_DROP):
    """VRING at which the output current first falls drop below its value at the lowest VRING."""
    vring, current = np.asarray(vring, dtype=float), np.asarray(current, dtype=float)
    if vring.size < 2 or vring.size != current.size or np.any(np.diff(vring) <= 0):
        raise ValueError("the compliance sweep needs increasing VRING and one current for each")
    if current[0] <= 0:
        raise ValueError("vtoi gives no output current at the bottom of the compliance sweep")
    floor = (1 - drop) * current[0]
    below = np.flatnonzero(current < floor)
    if below.size == 0:
        raise ValueError("the output current never falls to the compliance level inside the sweep")
    index = below[0]
    if index == 0:
        raise ValueError("the output current falls at the first point of the sweep")
    return float(np.interp(floor, [current[index], current[index - 1]], [vring[index], vring[index - 1]]))


def compliance_of(setting):
    """vtoi's compliance from a finished compliance deck."""
    table = read_table(setting.folder / "compliance.txt", 2)
    return compliance_volts(table[:, 2], table[:, 1])


# STRUCTURE OF THE BANDS

class Bands:
    """f of code, CAL and VCTRL: the band code adds DAC current to vtoi's, and f is a function of the ring current."""

    def __init__(self, dac_on, dac_off, vmid, vtoi_volts, vtoi_current, ring_current, ring_hz):
        self.dac_off = np.asarray(dac_off, dtype=float)  # ring current at VMID, CAL off, by code
        self.dac_on = np.asarray(dac_on, dtype=float)
        if self.dac_off.size != CODES or self.dac_on.size != CODES:
            raise ValueError(f"the DAC table needs {CODES} codes")
        if self.dac_off[-1] <= self.dac_off[0]:
            raise ValueError("the ring current does not rise from the lowest to the highest band code")
        self.vmid = float(vmid)
        self.volts = np.asarray(vtoi_volts, dtype=float)
        self.current = np.asarray(vtoi_current, dtype=float)  # ring current at code 0, by VCTRL
        if np.any(np.diff(self.volts) <= 0):
            raise ValueError("VCTRL of the vtoi sweep is not increasing")
        if self.current[-1] <= self.current[0]:
            raise ValueError("the ring current does not rise with VCTRL over the window")
        if not self.volts[0] <= self.vmid <= self.volts[-1]:
            raise ValueError(f"VMID {self.vmid:.4f} V lies outside the vtoi sweep")
        order = np.argsort(ring_current)
        self.ring_current = np.asarray(ring_current, dtype=float)[order]
        self.ring_hz = np.asarray(ring_hz, dtype=float)[order]
        if self.ring_current.size < 3 or np.any(np.diff(self.ring_hz) <= 0):
            raise ValueError("the ring's frequency does not rise with its current over the fitted points")
        self.fit = np.polynomial.polynomial.polyfit(self.ring_current, self.ring_hz, 2)

    def ring_at(self, code, vctrl, cal=0):
        table = self.dac_on if cal else self.dac_off
        return table[code] + np.interp(vctrl, self.volts, self.current) - np.interp(self.vmid, self.volts, self.current)

    def frequency(self, code, vctrl, cal=0):
        return float(np.polynomial.polynomial.polyval(self.ring_at(code, vctrl, cal), self.fit))

    def slope(self, code, vctrl, delta=5e-3):
        return (self.frequency(code, vctrl + delta) - self.frequency(code, vctrl - delta)) / (2 * delta)

    def kvi(self, vctrl, delta=5e-3):
        """dI/dVCTRL of the ring current at vctrl."""
        return float((np.interp(vctrl + delta, self.volts, self.current) - np.interp(vctrl - delta, self.volts, self.current)) / (2 * delta))

    def unit_current(self):
        """Mean DAC step in ring current, from the straight line through every code."""
        return float(np.polyfit(np.arange(CODES), self.dac_off, 1)[0])

    def cal_units(self, codes):
        """The CAL cell's step in DAC units, its mean over the given codes."""
        codes = list(codes)
        return float(np.mean(self.dac_on[codes] - self.dac_off[codes])) / self.unit_current()


def measured_current(points, hertz):
    """Ring current at hertz between the two ring runs (frequency, current, ...) that bracket it.

    The fitted f(I) leaves out the check runs, so at R and C 0.8 with ss devices its lowest run lay above 4 GHz."""
    ordered = sorted((float(point[0]), float(point[1])) for point in points)
    frequencies = np.array([frequency for frequency, _ in ordered])
    currents = np.array([current for _, current in ordered])
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or np.any(np.diff(currents) <= 0):
        raise BenchError("the ring runs do not rise in frequency with their current")
    if not frequencies[0] <= hertz <= frequencies[-1]:
        raise BenchError(f"the ring runs span {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, not {hertz / 1e9:.3f} GHz")
    return float(np.interp(hertz, frequencies, currents))


def band_figures(bands, low, high):
    """Band edges over the control window and the smallest overlap of adjacent bands, in % of a band's range."""
    bottoms = np.array([bands.frequency(code, low) for code in range(CODES)])
    tops = np.array([bands.frequency(code, high) for code in range(CODES)])
    overlaps = 100 * (tops[:-1] - bottoms[1:]) / (tops[1:] - bottoms[1:])
    worst = int(np.argmin(overlaps))
    return {"band_low_ghz": float(bottoms.min()) / 1e9, "band_high_ghz": float(tops.max()) / 1e9,
            "band_overlap_pct": float(overlaps[worst]), "overlap_code": worst}


def chosen_band(bands):
    """The code whose frequency at VMID is nearest the target, as the search ends."""
    return int(np.argmin([abs(bands.frequency(code, bands.vmid) - TARGET_HZ) for code in range(CODES)]))


def band_step(bands, code):
    """Mean step of the bands around code at VMID (Hz)."""
    below, above = max(code - 1, 0), min(code + 1, CODES - 1)
    return (bands.frequency(above, bands.vmid) - bands.frequency(below, bands.vmid)) / (above - below)


def cal_step_counts(bands, code):
    """The CAL step of band code at VMID in FB counts over TRIM_CYCLES reference cycles, unrounded."""
    return (bands.frequency(code, bands.vmid, cal=1) - bands.frequency(code, bands.vmid)) * TRIM_CYCLES / (NDIV * FREF)


def trim_range(k):
    """Least and greatest counted step that the gain trim maps inside its codes, K / 24.5 and K / 8.5."""
    return k / (TRIM_OFFSET + TRIM_CODES - 0.5), k / (TRIM_OFFSET - 0.5)


def trim_margin_pct(counts, k):
    """How far the counted step lies inside the trim's range, in % of the nearer end; negative outside it."""
    least, greatest = trim_range(k)
    return 100 * min((counts - least) / least, (greatest - counts) / greatest)


def trim_code(counts, k):
    """T that the gain trim maps from a counted step: round(K / step) - 9, held inside its codes."""
    if not counts > 0:
        raise BenchError(f"a counted CAL step of {counts:.4g} maps to no trim code")
    return int(min(max(math.floor(k / counts + 0.5) - TRIM_OFFSET, 0), TRIM_CODES - 1))


def trim_codes(counts, k):
    """Every T that the RTL can map from a true step of counts, since its count is off by up to COUNT_RESOLUTION."""
    return sorted({trim_code(counts + shift, k) for shift in (-COUNT_RESOLUTION, 0.0, COUNT_RESOLUTION)})


def worst_bandwidth(values):
    """The bandwidth farthest from BANDWIDTH_HZ, in MHz, since the row is symmetric about it; NaN if any is NaN."""
    if any(math.isnan(mhz) for mhz in values):
        return math.nan
    return max(values, key=lambda mhz: abs(mhz * 1e6 - BANDWIDTH_HZ))


def least_margin(values):
    """The least phase margin; NaN if any is NaN."""
    return math.nan if any(math.isnan(degrees) for degrees in values) else min(values)


def spread_headroom(preset, bottom, top, band_step, drift=DRIFT):
    """Least margin of a band's range around the preset point beyond spread, count error and drift (Hz)."""
    if not bottom < preset < top:
        return min(preset - bottom, top - preset) - band_step / 2
    count_step = NDIV * FREF / COUNT_CYCLES
    below = (preset - bottom) - (band_step / 2 + SPREAD_HZ + 2 * count_step + drift * preset)
    above = (top - preset) - (band_step / 2 + 2 * count_step + drift * preset)
    return min(below, above)


# CHOSEN BAND FROM RING RUNS
# The headroom and the CAL step are read from the chosen band's own ring runs, not from the DAC table at VMID plus
# vtoi's increment. At the window ends that sum ran up to 79 MHz high against the ring runs, more than the thinnest
# headroom, and its CAL step moved by two counts with the ring points that the quadratic f(I) went through.

def cal_deck(setting, name, code, count):
    """The ring on band code with VCTRL preset to VMID, CAL off in the first segment and on in the second.

    The first segment is the drift deck's run at the same count, since CAL rises only after its count window."""
    changes, windows = ring_schedule([code, code], count)
    body = ["vvdd vdd 0 {vdd}"] + core_lines(setting, preset=1) + bench.band_inputs(setting, changes)
    body += logic_input("cal", setting.vdd, 0, [(windows[0][1] + deck.LOGIC_EDGE, 1)]) + bench.hold_and_reset(setting)[:2]
    body += bench.resting(setting, bias="xbias.")
    state = bench.solve(setting, name, body, [])
    stop = windows[-1][1]
    return deck.write(setting, name, body + state + deck.control(stop, RING_STEP, RING_SAVED, f"{name}.txt")), windows


def cal_counts(off_hz, on_hz):
    """The CAL step in FB counts over TRIM_CYCLES reference cycles, from the band's frequency with CAL off and on."""
    if not 0 < off_hz < on_hz:
        raise BenchError(f"CAL must raise the band's frequency, not take it from {off_hz:.6g} to {on_hz:.6g} Hz")
    return (on_hz - off_hz) * TRIM_CYCLES / (NDIV * FREF)


def band_count(hertz):
    """A count window sized from a frequency of the structure as the drift runs' window is from the preset one."""
    return count_window(1 / (DRIFT_LEAST * hertz))


def band_cal_deck(setting, bands, code):
    """Band code at VMID with CAL off and then on, each count window sized from the structure's frequency."""
    counts = [band_count(bands.frequency(code, bands.vmid, cal)) for cal in (0, 1)]
    return cal_deck(setting, "blocks_band_cal", code, counts)


def run_band(bands, code, preset_hz):
    """The band nearest the target at VMID once the structure is moved by the error that the ring run on code found."""
    if not preset_hz > 0:
        raise BenchError(f"a ring run of {preset_hz:.4g} Hz on band {code} cannot place the bands")
    error = preset_hz - bands.frequency(code, bands.vmid)
    return int(np.argmin([abs(bands.frequency(other, bands.vmid) + error - TARGET_HZ) for other in range(CODES)]))


def band_end_decks(setting, bands, code, low, high):
    """Band code with VCTRL held at each end of the window."""
    return {side: band_end_deck(setting, bands, code, side, volts) for side, volts in (("low", low), ("high", high))}


def band_end_deck(setting, bands, code, side, volts, near=None):
    return ring_deck(setting, f"blocks_band_{side}", volts, [code], band_count(bands.frequency(code, volts)), near)


def band_points(setting, decks):
    """Frequencies of the band from its finished decks: preset and CAL on at VMID, bottom and top of the window."""
    (preset, _, _), (cal, _, _) = ring_run(setting, *decks["cal"])
    bottom, top = (ring_run(setting, *decks[side])[0][0] for side in ("low", "high"))
    if not bottom < top:
        raise BenchError(f"the band runs {bottom / 1e9:.4f} GHz at the bottom of the window and {top / 1e9:.4f} GHz at its top")
    cal_counts(preset, cal)
    return {"preset": preset, "cal": cal, "bottom": bottom, "top": top}


def band_runs(setting, bands, code, low, high, workers=2):
    """The band's points from its ring runs, which run to their end; a deck that stopped or found no operating point
    raises DeckStopped after them.

    At ss and -40 C Newton found no point for the run at the top of the window from nothing, and did at once from the
    point of the ring run at the same VCTRL, so each end starts from that run."""
    stopped = {}
    decks = {"cal": prepared(stopped, setting.folder / "blocks_band_cal.sp", lambda: band_cal_deck(setting, bands, code))}
    for side, volts in (("low", low), ("high", high)):
        decks[side] = prepared(stopped, setting.folder / f"blocks_band_{side}.sp",
                               lambda side=side, volts=volts: band_end_deck(setting, bands, code, side, volts, f"blocks_ring_{side}"))
    run_batch(setting, [made[0] for made in decks.values() if made is not None], stopped, workers)
    if stopped:
        raise DeckStopped(stopped)
    return band_points(setting, decks)


def run_headroom(points, band_step, drifts):
    """spread_headroom of the band's ring runs, with the larger measured drift (% by side) charged."""
    return spread_headroom(points["preset"], points["bottom"], points["top"], band_step, charged_drift(drifts))


def band_run_figures(bands, points, code, low, high, source):
    """The chosen band's frequencies from its ring runs, and the CAL step counted from them."""
    counts = cal_counts(points["preset"], points["cal"])
    return [("preset_transient_ghz", points["preset"] / 1e9, f"{source}, band {code} with VCTRL preset to VMID"),
            ("run_band_code", run_band(bands, code, points["preset"]), f"band nearest 3.99 GHz at VMID once the structure is moved by the error of the"
             f" ring run on band {code}"),
            ("cal_on_transient_ghz", points["cal"] / 1e9, f"{source}, band {code} with VCTRL preset to VMID and CAL on"),
            ("band_bottom_transient_ghz", points["bottom"] / 1e9, f"{source}, band {code} at VCTRL {low:.4f} V"),
            ("band_top_transient_ghz", points["top"] / 1e9, f"{source}, band {code} at VCTRL {high:.4f} V"),
            ("cal_step_counts", counts, f"{source}, band {code}, CAL on less off over {TRIM_CYCLES} reference cycles, unrounded")]


def high_band(bands, low, high):
    """The first band that reaches 4.4 GHz and the VCTRL where it does, or the top band at the window's top."""
    reaching = [code for code in range(CODES) if bands.frequency(code, high) >= HIGH_BAND_HZ]
    if not reaching:
        return CODES - 1, high, False
    code = reaching[0]
    if bands.frequency(code, low) >= HIGH_BAND_HZ:
        return code, low, True
    return code, lock_vctrl(bands, code, low, high, HIGH_BAND_HZ), True


def lock_vctrl(bands, code, low, high, target=LOCK_HZ):
    """VCTRL on the band at which f reaches target; a target beyond the window fails."""
    grid = np.linspace(low, high, 401)
    values = np.array([bands.frequency(code, volts) for volts in grid])
    if not values[0] <= target <= values[-1]:
        raise BenchError(f"band {code} spans {values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz over the window, not {target / 1e9:.3f} GHz")
    return float(np.interp(target, values, grid))


def operating_vctrl(bands, code, low, high, target=LOCK_HZ):
    """The lock VCTRL on the band, or the window edge nearest the target when the band does not reach it."""
    try:
        return lock_vctrl(bands, code, low, high, target), True
    except BenchError:
        return (high if bands.frequency(code, high) < target else low), False


CAL_SEARCH = 0.2  # calunits is sought within this share of the CAL step measured on the pair
CAL_TOLERANCE = 1e-4  # and to this share


def model_fit(bands, code, low, high, vunit, rounds=60):
    """f0, k1, k2 and calunits of f on x = (VCTRL - v0) + vunit (code + calunits CAL - code0), with code0 = code, fitted
    where the RTL reads the bands: at VMID on every band that its search counts, with CAL on the two bands around the
    target, and on those two over the VCTRL of lock and spread.

    The least-squares fit is reweighted in rounds toward the least worst error (Lawson's iteration), because the
    RTL's choice turns on the worst band rather than the mean. calunits is the value near the CAL step measured on
    the pair that gives the least worst error, found by golden-section search, or the measured step where that is
    no worse."""
    # one code a bit from the top, as the search counts them, then both codes around the target
    kept, counted = 0, set()
    for bit in reversed(range(6)):
        band = kept | (1 << bit)
        counted.add(band)
        if bands.frequency(band, bands.vmid) < TARGET_HZ:
            kept = band
    pair = sorted({kept, min(kept + 1, CODES - 1)})
    counted |= set(pair)

    # points on x, with code0 = code and v0 = VMID; the CAL points move with calunits
    points = [(vunit * (one - code), bands.frequency(one, bands.vmid)) for one in sorted(counted)]
    # lock lies within half a band step of VMID and the spread takes 0.5 % below it, so 1.5 band steps hold both
    reach = 1.5 * vunit
    for volts in np.linspace(max(low, bands.vmid - reach), min(high, bands.vmid + reach), 9):
        points += [(volts - bands.vmid + vunit * (one - code), bands.frequency(one, volts)) for one in pair]
    calibrated = [(vunit * (one - code), bands.frequency(one, bands.vmid, cal=1)) for one in pair]

    def fitted(calunits):
        xs, fs = np.array(points + [(x + vunit * calunits, hertz) for x, hertz in calibrated]).T
        return lawson(xs, fs, rounds)

    # At ff the CAL step on the pair, 18.4 units of the mean DAC step, left the law 0.30 band steps off the
    # structure, and 17.5 units 0.05: the mean step is not the local one, and f(I) is not exactly quadratic.
    measured = bands.cal_units(pair)
    low_units, high_units = measured * (1 - CAL_SEARCH), measured * (1 + CAL_SEARCH)
    ratio = (math.sqrt(5) - 1) / 2
    while high_units - low_units > CAL_TOLERANCE * measured:
        left, right = high_units - ratio * (high_units - low_units), low_units + ratio * (high_units - low_units)
        if fitted(left)[1] <= fitted(right)[1]:
            high_units = right
        else:
            low_units = left
    calunits = min((low_units + high_units) / 2, measured, key=lambda units: fitted(units)[1])
    best, error = fitted(calunits)
    return {"f0": float(best[0]), "k1": float(best[1]), "k2": float(best[2]), "v0": bands.vmid, "vunit": vunit, "code0": code,
            "calunits": calunits, "calunits_measured": measured, "error": error, "step": band_step(bands, code),
            "counted": sorted(counted), "pair": pair}


def lawson(xs, fs, rounds):
    """A quadratic through (xs, fs) reweighted toward the least worst error, and that error."""
    weights = np.full(xs.size, 1.0 / xs.size)
    best, error = None, math.inf
    for _ in range(rounds):
        coefficients = np.polynomial.polynomial.polyfit(xs, fs, 2, w=np.sqrt(weights))
        residual = np.abs(np.polynomial.polynomial.polyval(xs, coefficients) - fs)
        if residual.max() < error:
            best, error = coefficients, float(residual.max())
        # an exact law leaves residuals of rounding alone, and weights drawn from them leave the fit ill-conditioned
        if error < 1.0:
            break
        weights = weights * residual / np.sum(weights * residual)
    return best, error


# GAIN TRIM AND LOOP

def loop_figures(kvco, iup, idn, filter_nominal, rscale, cscale, lag):
    """The linear loop with the ring's lag behind VCTRL (s) as the model's first-order pole; a lag left NaN by a run
    that stopped leaves every figure NaN."""
    values = {"k1": kvco, "iup": iup, "idn": idn, "r1": filter_nominal["r1"] * rscale, "c1": filter_nominal["c1"] * cscale,
              "c2": filter_nominal["c2"] * cscale, "lag": lag}
    if math.isnan(lag):
        return dict.fromkeys(model.linear(values | {"lag": 0.0}), math.nan)
    if lag < 0:
        raise BenchError(f"a ring that leads VCTRL by {-lag * 1e9:.3g} ns has no place in the loop")
    return model.linear(values)


# LAG OF THE RING BEHIND VCTRL
# The loop bench's step on this bench's cells: VCTRL steps 20 mV across the lock voltage from a source, and the lag is
# the phase that an instant step would gain over the frequency step. It is read over the last LAG_WINDOW of a run of
# LAG_RUNS[0] after the step where the window half as far back reads within LAG_SETTLED of it; a run still moving
# then runs again for LAG_RUNS[1]. With ss passives at 125 C and 0.665 V on band 21 at VCTRL 0.514 V, vtoi's
# input pair with a 4:1 load of 8 and 2 fins took 40 ns to settle at 5.6 ns of lag, which the loop bench's 12 ns
# run read as 3.6 ns; on band 23 at 0.359 V a 12 ns run read 2.7 ns of a settled 2.9. A small step reads a lag
# that wanders with the window: at ff the 11 MHz step's lag of about 0.95 ns moved by 0.12 ns between windows
# 3 ns apart 21 ns after the step, and by up to 0.3 ns 40 ns after it, so the two readings need only agree
# within LAG_NOISE.
LAG_RUNS = (21e-9, 42e-9)  # seven and fourteen time constants of 3 ns
LAG_WINDOW = 6e-9
LAG_SETTLED = 0.03
LAG_NOISE = 0.2e-9
LAG_SAME_POINT = 1e-3  # a lag run centred this near one already made takes its reading


def lag_deck(setting, name, code, vctrl, near="blocks_ring_high", run=LAG_RUNS[0]):
    """The ring on band code with VCTRL stepped across vctrl, CLKOUT saved for run after the step."""
    body = ["vvdd vdd 0 {vdd}"] + core_lines(setting) + bench.lag_source(vctrl) + bench.band_inputs(setting, [(0, code)])
    body += logic_input("cal", setting.vdd, 0) + bench.hold_and_reset(setting)[:2] + bench.resting(setting, bias="xbias.")
    state = bench.solve(setting, name, body, [], near)
    lines = body + state + [bench.TRANSIENT_SOLVER]
    return deck.write(setting, name, lines + deck.control(bench.LAG_AT + run, RING_STEP, ["v(clkout)"], f"{name}.txt"))


class StepReading(NamedTuple):
    """A lag deck's settled lag (s) and the ring's frequency on either side of the step (Hz)."""
    lag: float
    low_hz: float
    high_hz: float


NO_READING = StepReading(math.nan, math.nan, math.nan)


def lag_value(setting, name, run):
    """The reading of a finished lag deck that ran for run after the step: the settled lag, the frequency before the
    step and over the last LAG_WINDOW. A frequency still moving at the end raises measure.NotSettled."""
    stop = bench.LAG_AT + run
    data = deck.waves(setting, name, ["v(clkout)"], stop)
    edges = measure.crossings(data["time"], data["v(clkout)"], setting.vdd / 2, +1)
    before = (bench.HOLD_RELEASE + bench.START_SETTLE, bench.LAG_AT)
    lag = measure.settled_lag(edges, bench.LAG_AT, before, stop, LAG_WINDOW, LAG_SETTLED, LAG_NOISE)
    return StepReading(lag, measure.window_frequency(edges, before), measure.window_frequency(edges, (stop - LAG_WINDOW, stop)))


def lag_read(setting, path, stopped, run=LAG_RUNS[0], last=True):
    """The reading of a finished lag deck, or NO_READING with the reason kept in stopped where the deck stopped or gave
    no lag. A frequency still moving at the end is such a reason when last is set, and otherwise raises
    measure.NotSettled."""
    if path in stopped:
        return NO_READING
    try:
        reading = lag_value(setting, path.stem, run)
    except measure.NotSettled as error:
        if not last:
            raise
        stopped[path] = f"no lag: {error} after {run * 1e9:.3g} ns"
        return NO_READING
    except (RuntimeError, ValueError) as error:
        stopped[path] = f"no lag: {error}"
        return NO_READING
    if not reading.lag >= 0:
        stopped[path] = f"no lag: the ring leads VCTRL by {-reading.lag * 1e9:.3g} ns"
        return NO_READING
    return reading


def lag_points(setting, points, stopped, ran=()):
    """The reading at each point, given by key as (setting, deck name, band code, VCTRL), NO_READING where a deck
    stopped. Decks of the first run named in ran have run already; the others are written and run here, and a point
    whose first run is still moving runs again for LAG_RUNS[1], from the first run's solution."""
    readings = dict.fromkeys(points, NO_READING)
    paths = {key: where.folder / f"{name}.sp" for key, (where, name, _, _) in points.items()}
    fresh = [key for key in points if paths[key] not in ran
             and prepared(stopped, paths[key], lambda key=key: lag_deck(*points[key]))]
    run_batch(setting, [paths[key] for key in fresh], stopped)
    longer = {}
    for key, (where, name, code, vctrl) in points.items():
        try:
            readings[key] = lag_read(where, paths[key], stopped, LAG_RUNS[0], last=False)
        except measure.NotSettled:
            path = where.folder / f"{name}_long.sp"
            if prepared(stopped, path, lambda: lag_deck(where, f"{name}_long", code, vctrl, near=name, run=LAG_RUNS[1])):
                longer[key] = path
    run_batch(setting, list(longer.values()), stopped)
    for key, path in longer.items():
        readings[key] = lag_read(points[key][0], path, stopped, LAG_RUNS[1])
    return readings


def lag_label(place, code, vctrl):
    return (f"schematic, transient run of {place}: ring on band {code}, VCTRL stepped {2 * bench.LAG_VOLTS * 1e3:g} mV"
            f" across {vctrl:.3f} V from a source, read once settled")


# LOCK POINT FROM RING RUNS
# The held band's lock point is read from its own lag runs at the running condition, not from the DC-current bands:
# with ss passives at 125 C and 0.665 V on band 21 the bands put 4.0 GHz at VCTRL 0.497 V, where the ring runs at
# 3.990 GHz, and the band reached it at 0.514 V, where the tuning is a quarter steeper and the ring lags longer.
# Each run's line through its frequencies either side of the step gives the next centre, until 4.0 GHz lies within
# LOCK_CENTRED of one; the lock point, Kvco and lag are that run's.
LOCK_ROUNDS = 3
LOCK_CENTRED = 5e-3


def step_lock(reading, centre, target=LOCK_HZ):
    """VCTRL at which the line through a lag run's two frequencies, at centre -+ LAG_VOLTS, reaches target, and its
    slope (Hz/V)."""
    kvco = (reading.high_hz - reading.low_hz) / (2 * bench.LAG_VOLTS)
    if not kvco > 0:
        raise BenchError(f"the ring ran {reading.low_hz / 1e9:.4f} GHz below the step across {centre:.4f} V and {reading.high_hz / 1e9:.4f} GHz above it")
    return centre - bench.LAG_VOLTS + (target - reading.low_hz) / kvco, kvco


def lock_name(code, centre):
    return f"blocks_lag_held_{code}_{round(centre * 1e4)}"


def ring_locks(setting, starts, stopped, made=(), target=LOCK_HZ):
    """The lock point on the held band at each key of starts, given as (setting, band code, first VCTRL, window low,
    window high), from lag runs whose centre stays inside the window. Each point gives its VCTRL, Kvco, reading and
    centre, and whether the band reaches target inside the window, or is None with the reason in stopped. made holds
    readings already had as (setting, code, centre, deck name, reading); a centre within LAG_SAME_POINT of one takes
    it."""
    made = [tuple(one) for one in made]

    def run_at(key):
        where, code = starts[key][:2]
        return next((one for one in made if one[0] is where and one[1] == code and abs(one[2] - centres[key]) <= LAG_SAME_POINT), None)

    centres = {key: min(max(vctrl, low), high) for key, (_, _, vctrl, low, high) in starts.items()}
    locks, runs = {}, {key: [] for key in starts}
    for _ in range(LOCK_ROUNDS):
        pending = [key for key in starts if key not in locks]
        if not pending:
            break
        wanted = {}
        for key in pending:
            if run_at(key) is None:
                where, code = starts[key][:2]
                centre = round(centres[key], 4)
                wanted[where.folder, lock_name(code, centre)] = (where, lock_name(code, centre), code, centre)
        readings = lag_points(setting, wanted, stopped)
        made += [(where, code, centre, name, readings[where.folder, name]) for where, name, code, centre in wanted.values()]
        for key in pending:
            where, code, _, low, high = starts[key]
            _, _, centre, name, reading = run_at(key)
            runs[key].append(name)
            if math.isnan(reading.lag):
                locks[key] = None
                continue
            try:
                vctrl, kvco = step_lock(reading, centre, target)
            except BenchError as error:
                stopped[where.folder / f"{name}.sp"] = str(error)
                locks[key] = None
                continue
            inside = min(max(vctrl, low), high)
            if abs(vctrl - centre) <= LOCK_CENTRED or abs(inside - centre) <= LAG_SAME_POINT:
                locks[key] = {"vctrl": inside, "kvco": kvco, "reading": reading, "centre": centre, "locked": inside == vctrl, "runs": len(runs[key])}
            else:
                centres[key] = inside
    for key in starts:
        if key not in locks:
            where, code = starts[key][:2]
            stopped[where.folder / f"{runs[key][-1]}.sp"] = (f"band {code} did not come within {LOCK_CENTRED * 1e3:g} mV of"
                                                             f" {target / 1e9:.3f} GHz in {LOCK_ROUNDS} lag runs")
            locks[key] = None
    return locks


def lock_label(place, code, lock, target=LOCK_HZ):
    reading = lock["reading"]
    where = (f"{target / 1e9:.1f} GHz at VCTRL {lock['vctrl']:.4f} V" if lock["locked"]
             else f"{target / 1e9:.1f} GHz out of reach, so the window edge at {lock['vctrl']:.4f} V")
    return (f"{lag_label(place, code, lock['centre'])}, {reading.low_hz / 1e9:.4f} to {reading.high_hz / 1e9:.4f} GHz;"
            f" {where}, the last of {lock['runs']} runs")


# MODEL LOOP WITH THE RTL
# The run starts from reset with the spread enabled, so the triangle starts at its top as soon as
# the RTL flags lock. The record after the first select move must hold a whole triangle period and
# the window of the 100 kHz resolution.
CTRL_SPREAD = 0x7  # enable, recalibrate, spread
LOCK_ALLOWANCE = 2600  # reference cycles from reset, the 10 us stretch and a margin
MODEL_STEP = 1e-9  # largest time step of the model run
RBW_SIGMA = math.sqrt(math.log(2)) / (math.pi * spectrum.RBW)
RECORD = 1 / spectrum.TRIANGLE_HZ + 2 * spectrum.WINDOW_SIGMAS * RBW_SIGMA
MODEL_CYCLES = LOCK_ALLOWANCE + int(math.ceil(RECORD * FREF)) + 40
STATE_LOCKED = 8


def model_values(setting, fit, kvdd, vmid, pump, trim0, treset, filter_nominal):
    """Parameters of the behavioural loop at this corner: the fit, the measured pump at trim0 and the built filter."""
    return {"f0": fit["f0"], "k1": fit["k1"], "k2": fit["k2"], "v0": fit["v0"], "kvdd": kvdd, "vdd0": setting.vdd,
            "vunit": fit["vunit"], "code0": fit["code0"], "calunits": fit["calunits"], "iup": pump[0], "idn": pump[1], "trim0": trim0,
            "treset": treset, "vmid": vmid, "r1": filter_nominal["r1"], "c1": filter_nominal["c1"],
            "c2": filter_nominal["c2"], "header": setting.header}


def model_run(setting, values, step=MODEL_STEP):
    case = {"name": "blocks model loop", "cycles": MODEL_CYCLES, "writes": [[4, 0x00, CTRL_SPREAD]]}
    return system.run(values, case, name="blocks_model", folder=setting.folder / "blocks_model", step=step)


def rtl_choice(trace):
    """BAND and T that the RTL chose, read back from STATUS against its pins, and the cycle of its lock flag.

    A run that never locks, loses lock or reads back other codes fails."""
    for column in ("band", "trim", "locked", "status", "rst_n"):
        if not trace.get(column):
            raise BenchError(f"the model run's trace has no {column}")
    status = system.status_fields(trace["status"][-1])
    locked = next((index for index, flag in enumerate(trace["locked"]) if flag), None)
    if locked is None or status["state"] != STATE_LOCKED:
        raise BenchError(f"the RTL did not lock: state {status['state']}, calibration status {status['cal_status']},"
                         f" BAND {trace['band'][-1]}, T {trace['trim'][-1]}")
    if not all(trace["locked"][locked:]):
        lost = locked + trace["locked"][locked:].index(0)
        raise BenchError(f"the RTL lost lock at cycle {lost} after locking at cycle {locked}")
    pins = (trace["band"][locked], trace["trim"][locked])
    if (status["band_chosen"], status["trim_chosen"]) != pins:
        raise BenchError(f"STATUS reads BAND {status['band_chosen']} and T {status['trim_chosen']}, the pins {pins[0]} and {pins[1]}")
    return pins + (locked,)


def lock_time(trace):
    """Seconds from the release of rst_n to the RTL's lock flag, both from the cycle trace."""
    released = next((index for index, level in enumerate(trace["rst_n"]) if level), None)
    if released is None:
        raise BenchError("rst_n is never released in the trace")
    locked = next((index for index in range(released, len(trace["locked"])) if trace["locked"][index]), None)
    if locked is None:
        raise BenchError("the lock flag never rises after reset")
    return (trace["time_ns"][locked] - trace["time_ns"][released]) * 1e-9


def spread_record(time, excess, ref_edges, trace, f0, carrier=LOCK_HZ):
    """Time and phase (cycles beyond carrier t) from the REF edge of the first select move to the end.

    excess is the ring's phase beyond f0 t, so carrier t is taken off as well."""
    shift = trace["shift"]
    moved = next((index for index in range(1, len(shift)) if shift[index] != shift[index - 1]), None)
    if moved is None:
        raise BenchError("the select never moved, so the spread did not start")
    start = ref_edges[moved - 1]
    time, excess = np.asarray(time, dtype=float), np.asarray(excess, dtype=float)
    inside = time >= start
    if inside.sum() < 3:
        raise BenchError("the run ends where the spread starts")
    return time[inside], excess[inside] + (f0 - carrier) * (time[inside] - start)


def spread_figures(result, values, locked_cycle, run):
    """Lock time, and the spread rows from the record after the first select move."""
    trace = result["trace"]
    time, phase = spread_record(result["time"], result["excess"], result["ref_edges"], trace, values["f0"])
    source = f"model, {run}"
    return [("lock_time_us", lock_time(trace) * 1e6, f"{source}, rst_n release to the RTL's lock flag (cycle {locked_cycle})"),
            ("spread_record_us", (time[-1] - time[0]) * 1e6, f"{source}, from the first select move"),
            ("peak_deviation_pct", spectrum.peak_deviation_pct(time, phase, LOCK_HZ), f"{source}, frequency averaged over 0.5 us"),
            ("spectral_reduction_db", spectrum.spectral_reduction_db(time, phase),
             f"{source}, at 100 kHz resolution against the unspread carrier, which the noiseless model gives as a clean line"),
            ("spread_jitter_ps", spectrum.spread_jitter_ps(time, phase, LOCK_HZ),
             f"{source}, rms after the triangle's harmonics are removed; the model is noiseless, so this is deterministic error and not random jitter")]


def fitted_kvco(fit, band, vctrl):
    """Slope of the fitted law at band and VCTRL (Hz/V)."""
    x = vctrl - fit["v0"] + fit["vunit"] * (band - fit["code0"])
    return fit["k1"] + 2 * fit["k2"] * x


# SUPPLY SENSITIVITY

def tone(edges, frequency):
    """Amplitude (s) and in-phase part of a tone at frequency in the edge times, beside a line and a slow bend."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("at least eight increasing edges are needed")
    if (edges[-1] - edges[0]) * frequency < 0.9:
        raise ValueError("the edges span less than 0.9 periods of the tone")
    index = np.arange(edges.size, dtype=float) / edges.size
    angle = 2 * np.pi * frequency * edges
    basis = np.column_stack([np.ones_like(index), index, index ** 2, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    return float(math.hypot(solution[3], solution[4])), float(solution[3])


def supply_gain(edges, ripple_volts, ripple_hz, carrier_hz):
    """Kvdd (Hz/V) from the edge-time tone of a ripple A sin(2 pi fm t): t_n moves by Kvdd A cos(2 pi fm t) / (2 pi fm f0)."""
    amplitude, in_phase = tone(edges, ripple_hz)
    gain = amplitude * 2 * np.pi * ripple_hz * carrier_hz / ripple_volts
    return gain if in_phase >= 0 else -gain


def supply_jitter_ps(kvdd, delay_per_volt, ripple_volts, ripple_hz, carrier_hz):
    return (ripple_volts * abs(kvdd) / (math.pi * ripple_hz * carrier_hz) + 2 * ripple_volts * abs(delay_per_volt)) * 1e12


def ripple_deck(setting, code, vctrl):
    """Ripple on VDD of bias, vtoi, DAC and ring together, the buffers on a quiet supply, tap 0 timed."""
    body = [f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_VOLTS:.6g} {RIPPLE_HZ:.6g} {RIPPLE_START:.6g})", "vquiet quiet 0 {vdd}"]
    body += core_lines(setting, buffer_supply="quiet") + mux_loads("quiet") + held_vctrl(vctrl)
    # the band bits come from logic on the rippled supply
    body += [f"rb{bit} {'vdd' if level else '0'} b{bit} {LOGIC_OHMS}" for bit, level in zip(reversed(range(6)), code_bits(code, 6))]
    body += logic_input("cal", setting.vdd, 0) + bench.hold_and_reset(setting)[:2] + bench.resting(setting, bias="xbias.")
    # Newton found no point from nothing at ss with the bias held, and did from the ring run's point
    state = bench.solve(setting, "blocks_ripple", body, [], "blocks_ring_high")
    return deck.write(setting, "blocks_ripple", body + state + deck.control(RIPPLE_STOP, RIPPLE_STEP, ["v(p0)"], "blocks_ripple.txt"))


def ripple_gain(setting):
    """Kvdd (Hz/V) and the carrier (Hz) from a finished ripple deck."""
    data = deck.waves(setting, "blocks_ripple", ["v(p0)"], RIPPLE_STOP)
    p0 = measure.crossings(data["time"], data["v(p0)"], setting.vdd / 2, +1)
    p0 = p0[p0 > RIPPLE_START]
    carrier = measure.frequency(p0)
    return supply_gain(p0 - RIPPLE_START, RIPPLE_VOLTS, RIPPLE_HZ, carrier), carrier


MUX_SELECT = ["sel4", "sel3", "sel2", "sel1", "sel0"]
BUFFER_SAVED = ["v(ckmux)", "v(xtap0.a1)", "v(vring)"]


def path_lines(setting):
    """Phase mux and divider on the buffer supply, SEL at tap 0."""
    lines = ["xmux buffer 0 " + " ".join(f"p{step}" for step in reversed(range(TAPS))) + " " + " ".join(MUX_SELECT) + " strobe rstb ckmux phase_mux",
             "xdiv buffer 0 ckmux fb strobe div16", "cw_ckmux ckmux 0 {cwire}", "cw_strobe strobe 0 {cwire}", "cw_fb fb 0 {cwire}"]
    return lines + bench.static_logic(setting, {bit: 0 for bit in MUX_SELECT})


def buffer_guess(setting, near):
    """A first guess for the buffer deck: the point of near, and that of the mux and divider with the taps held at near's levels.

    From near's point alone, which leaves the mux and divider nodes at zero, Newton went to gmin stepping and took
    17 to 27 CPU seconds at tt, against about 7 for the mux and divider point and the deck's own."""
    taps = bench.SOLVED[setting.folder, near]
    body = ["vvdd vdd 0 {vdd}", "vbuffer buffer 0 {vdd}"] + [f"vp{step} p{step} 0 {taps[f'p{step}']:.6g}" for step in range(TAPS)]
    bench.solve(setting, "blocks_path", body + path_lines(setting) + logic_input("rstb", setting.vdd, 0), [])
    bench.SOLVED[setting.folder, "blocks_buffer_guess"] = taps | bench.SOLVED[setting.folder, "blocks_path"]
    return "blocks_buffer_guess"


def buffer_deck(setting, code, vctrl, near="blocks_ripple"):
    """Tap buffers, phase mux and divider on a supply that steps once, the core quiet; ring node to CKMUX timed.

    near names the solved deck whose core nodes start Newton."""
    vdd = setting.vdd
    body = ["vvdd vdd 0 {vdd}", f"vbuffer buffer 0 pwl(0 {vdd:.6g} {BUFFER_STEP_AT:.6g} {vdd:.6g} {BUFFER_STEP_AT + 20e-12:.6g} {vdd + BUFFER_STEP_VOLTS:.6g})"]
    body += core_lines(setting, buffer_supply="buffer") + held_vctrl(vctrl) + bench.band_inputs(setting, [(0, code)]) + path_lines(setting)
    body += logic_input("cal", vdd, 0) + bench.hold_and_reset(setting) + bench.resting(setting, bias="xbias.")
    # the ripple run's operating point shares the core's nodes, and Newton found none for this deck at ff without it
    state = bench.solve(setting, "blocks_buffer", body, [], buffer_guess(setting, near))
    return deck.write(setting, "blocks_buffer", body + state + deck.control(BUFFER_RUN, BUFFER_TIME_STEP, BUFFER_SAVED, "blocks_buffer.txt"))


def buffer_gain(setting):
    """Change of the ring-to-CKMUX delay per volt of the buffer supply (s/V), from a finished buffer deck."""
    data = deck.waves(setting, "blocks_buffer", BUFFER_SAVED, BUFFER_RUN)
    before = path_delays(data["time"], data["v(xtap0.a1)"], data["v(vring)"], data["v(ckmux)"], setting.vdd / 2, STARTED + 0.4e-9, BUFFER_STEP_AT)
    after = path_delays(data["time"], data["v(xtap0.a1)"], data["v(vring)"], data["v(ckmux)"], (setting.vdd + BUFFER_STEP_VOLTS) / 2,
                        BUFFER_STEP_AT + 0.3e-9, BUFFER_RUN)
    return (after - before) / BUFFER_STEP_VOLTS


def path_delays(time, ring_node, vring, output, level, start, stop):
    """Delay from each ring node rising edge to the next output rising edge, between start and stop."""
    inputs = measure.crossings(time, ring_node, float(np.mean(vring[(time > start) & (time < stop)])) / 2, +1)
    outputs = measure.crossings(time, output, level, +1)
    delays = []
    for edge in inputs[(inputs > start) & (inputs < stop)]:
        later = outputs[outputs > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise BenchError(f"{len(delays)} ring-to-CKMUX delays between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.median(delays))


# DETECTOR RESET AND RANDOM JITTER

RESET_EDGES = [0.4e-9, 1.0e-9, 1.6e-9]
FB_LAG = 20e-12
RESET_STEP = 2e-12
RESET_SAVED = ["v(up)", "v(dn)"]
RESET_STOP = RESET_EDGES[-1] + 0.4e-9


def reset_deck(setting):
    """refbuf and pfd with REF and FB rising together, loaded by the pump with VCTRL held."""
    vdd = setting.vdd
    body = ["vvdd vdd 0 {vdd}", "xrefbuf vdd 0 refin ref refbuf", "xpfd vdd 0 ref fb up upb dn dnb pfd",
            "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias", "xcpump vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp en vhold cpump",
            f"vhold vhold_src 0 {vdd / 2:.6g}", "rhold vhold_src vhold 10"]
    body += [line.replace("xvtoi vdd 0 vctrl", "xvtoi vdd 0 vhold") for line in bench.bias_loads(CODES // 2, bench.RING_OHMS)]
    body += [f"cw_{node} {node} 0 {{cwire}}" for node in ("up", "upb", "dn", "dnb", "ref", "fb")]
    body += deck.reference_input("refin", RESET_EDGES, vdd, high=0.25e-9)
    body += logic_input("fb", vdd, 0, [change for edge in RESET_EDGES for change in ((edge + FB_LAG, 1), (edge + FB_LAG + 0.25e-9, 0))])
    body += bench.static_logic(setting, {"pd": 0, "en": 1} | {f"t{bit}": 0 for bit in range(4)})
    body += bench.resting(setting, bias="xbias.") + bench.pfd_rest(setting, "") + bench.refbuf_rest(setting, "")
    state = bench.solve(setting, "blocks_reset", body, [])
    return deck.write(setting, "blocks_reset", body + state + deck.control(RESET_STOP, RESET_STEP, RESET_SAVED, "blocks_reset.txt"))


def reset_overlap(time, up, down, level, after=0.0):
    """The narrower of the UP and DN pulses of each detector cycle that starts after the given time, as a median."""
    widths = []
    for signal in (up, down):
        rising = measure.crossings(time, signal, level, +1)
        rising = rising[rising > after]
        falling = measure.crossings(time, signal, level, -1)
        widths.append([falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)])
    if not widths[0] or len(widths[0]) != len(widths[1]):
        raise BenchError(f"UP gave {len(widths[0])} pulses and DN {len(widths[1])}")
    return float(np.median(np.minimum(widths[0], widths[1])))


def detector_overlap(setting):
    """The reset overlap of a finished reset deck; the first cycle starts from the pfd held at rest, so it is skipped."""
    data = deck.waves(setting, "blocks_reset", RESET_SAVED, RESET_STOP)
    return reset_overlap(data["time"], data["v(up)"], data["v(dn)"], setting.vdd / 2, after=(RESET_EDGES[0] + RESET_EDGES[1]) / 2)


def random_jitter_figures(setting, fit, code, vctrl, pump, treset, filter_nominal, trim):
    """The noise budget's figures at the lock point, with the fitted model and the measured pump."""
    values = {"k1": fit["k1"], "k2": fit["k2"], "v0": fit["v0"], "iup": pump[0], "idn": pump[1], "treset": treset,
              "r1": filter_nominal["r1"] * setting.params.get("rscale", 1.0), "c1": filter_nominal["c1"] * setting.params.get("cscale", 1.0),
              "c2": filter_nominal["c2"] * setting.params.get("cscale", 1.0)}
    # the ripple deck's point starts the ISF deck, or the high ring run's where the ripple deck found none
    near = "blocks_ripple" if (setting.folder, "blocks_ripple") in bench.SOLVED else "blocks_ring_high"
    _, figures = noise.random_jitter(setting, values, {"band": code, "vctrl": vctrl}, trim, near=near)
    return figures


# TRIM HELD OVER TEMPERATURE
# BAND and T are chosen where the die is when calibration runs and are held while it and the supply move. Each
# condition of held_conditions that is not the setting's own gets its bands from shorter runs of the same cells at
# the setting's process and passives.
END_CODES = [63, 31, 8]  # at the top of the window; the probe gives code 0 at the bottom
# Read over its last 0.2 ns, each code of a 0.8 ns hold came within 0.27 uA of its level at the end of the 1.5 ns
# hold, at tt and at ss, where the code step is 78 and 53 uA.
END_HOLD = 0.8e-9
END_SETTLED = 0.2e-9


def middle_window(setting, stopped):
    """The middle trim code, its pump table and its control window, which places the ring runs."""
    middle = TRIM_CODES // 2
    path = pump_deck(setting, [middle], "blocks_pump")
    run_batch(setting, [path], stopped)
    require(stopped, [path])
    pumps = pump_tables(setting, [middle])
    return (middle, pumps) + control_window(*pumps[middle])


def end_bands(setting, workers=2):
    """Bands and the pump table at the middle trim code at this setting, from the probe, END_CODES and END_HOLD."""
    stopped = {}
    _, pumps, low, high = middle_window(setting, stopped)

    probe, windows = probe_deck(setting, "blocks_ring_probe", low)
    run_batch(setting, [probe], stopped)
    require(stopped, [probe])
    points = [probe_point(setting, "blocks_ring_probe", low, probe, windows)]
    points += ring_runs(setting, [("blocks_ring_high", high, END_CODES)], points[0][0])[0]
    frequencies, currents, vrings = (np.array(values) for values in zip(*points))
    slope, offset = np.polyfit(currents, vrings, 1)

    codes, saved, stop = code_deck(setting, (offset, slope), END_HOLD)
    decks = [codes, vtoi_deck(setting, (offset, slope), max(low - 2 * VCTRL_STEP, 0.0), min(high + 2 * VCTRL_STEP, setting.vdd))]
    run_batch(setting, decks, stopped, workers)
    require(stopped, decks)
    dac_off, dac_on, vmid = dac_tables(setting, saved, stop, END_HOLD, END_SETTLED)
    return Bands(dac_on, dac_off, vmid, *vtoi_curve(setting), currents, frequencies), pumps


def end_calibration(setting, bands):
    """BAND as the search ends at this setting, its CAL step counted from the band's own ring run, and how far that
    run lies above the bands at VMID (Hz)."""
    code = chosen_band(bands)
    path, windows = band_cal_deck(setting, bands, code)
    stopped = {}
    run_batch(setting, [path], stopped)
    require(stopped, [path])
    (preset, _, _), (cal, _, _) = ring_run(setting, path, windows)
    return code, cal_counts(preset, cal), preset - bands.frequency(code, bands.vmid)


def held_conditions(setting):
    """Where BAND and T may be chosen and the loop may then run, by name, as (temperature, supply): each end of the
    temperature range at the setting's supply, cold at the highest supply and hot at the lowest."""
    coldest, hottest = corners.temperature_range()
    lowest, highest = corners.supply_range()
    return {"cold": (coldest, setting.vdd), "hot": (hottest, setting.vdd), "cold_high": (coldest, highest), "hot_low": (hottest, lowest)}


# Each way calibrates at the first condition and runs the loop at the second. The supply moves with the die in the
# last two, the ways in which both slow or both speed the ring and the held band drifts farthest.
HELD_WAYS = [("cold", "hot"), ("hot", "cold"), ("cold_high", "hot_low"), ("hot_low", "cold_high")]


def held_loops(lock, pumps, codes, filter_nominal, rscale, cscale):
    """The linear loop at a held band's lock point from its ring runs, with the pump of each T in codes there, by T;
    a T whose window does not hold the point takes its pump at the nearer edge and is not locked."""
    loops = {}
    for trim in codes:
        volts, up, down = pumps[trim]
        low, high = control_window(volts, up, down)
        vctrl = min(max(lock["vctrl"], low), high)
        iup, idn = float(np.interp(vctrl, volts, up)), float(np.interp(vctrl, volts, down))
        loop = loop_figures(lock["kvco"], iup, idn, filter_nominal, rscale, cscale, lock["reading"].lag)
        loops[trim] = loop | {"iup": iup, "idn": idn, "locked": lock["locked"] and vctrl == lock["vctrl"]}
    return loops


def held_figures(ends, ways, locks, filter_nominal, rscale, cscale, trim_k, corner):
    """Figures of the loop held from calibration, for each way (calibrated, running) between the conditions.

    ends holds, by condition, the temperature ("temp") and supply ("vdd"), bands, pump tables by trim code ("pumps"),
    the source of both, the band chosen there ("code") and its counted CAL step ("counts"). locks holds, by way, the
    held band's lock point from ring_locks at the running condition, or None where its runs gave none, with its
    source. Each way is judged at every T that the RTL can reach from the step, and gives the bandwidth farthest from
    BANDWIDTH_HZ and, where the die moves, the least phase margin. The pump tables must hold each of those T."""
    trims = {name: trim_codes(end["counts"], trim_k) for name, end in ends.items()}
    place = lambda end: f"{end['temp']:g} C and {end['vdd']:g} V"
    figures = []
    for name, end in ends.items():
        counted = trim_code(end["counts"], trim_k)
        reach = f"; within {COUNT_RESOLUTION:g} counts of a rounding boundary the RTL can also map T = {', '.join(str(trim) for trim in trims[name] if trim != counted)}" if len(trims[name]) > 1 else ""
        figures += [(f"band_code_{name}", end["code"], f"band nearest 3.99 GHz at VMID at {place(end)}, {end['source']}"),
                    (f"gain_trim_{name}_code", counted, f"T that the gain trim maps from the CAL step of {end['counts']:.1f} counts"
                     f" on band {end['code']} at {place(end)}, K = {trim_k}, from the band's ring run with CAL off and on{reach}")]
    for calibrated, running in ways:
        held, end = ends[calibrated], ends[running]
        code, codes = held["code"], trims[calibrated]
        missing = [trim for trim in codes if trim not in end["pumps"]]
        if missing:
            raise BenchError(f"no pump table at T = {missing[0]} at {place(end)}")
        lock, lock_source = locks[calibrated, running]
        way = f"trim_{calibrated}_loop_{running}"
        if lock is None:
            unknown = [f"vctrl_lag_{way}_ns", f"vctrl_lock_{way}_v", f"kvco_{way}_mhz_per_v", f"bandwidth_{way}_mhz"]
            unknown += [f"phase_margin_{way}_deg"] if calibrated != running else []
            figures += [(figure, math.nan, f"{lock_source}, which gave no lock point") for figure in unknown]
            continue
        loops = held_loops(lock, end["pumps"], codes, filter_nominal, rscale, cscale)
        suffix = "" if all(one["locked"] for one in loops.values()) else "_at_window_edge"
        each = ", ".join(f"T = {trim} gives {one['unity_mhz']:.2f} MHz, {one['phase_margin_sampled_deg']:.1f} deg,"
                         f" pump {one['iup'] * 1e6:.1f} and {one['idn'] * 1e6:.1f} uA" for trim, one in loops.items())
        text = (f"model, linear loop at {place(end)} on band {code} with T held from {place(held)}"
                f" ({each}): Kvco {lock['kvco'] / 1e6:.0f} MHz/V at VCTRL {lock['vctrl']:.4f} V and ring lag"
                f" {lock['reading'].lag * 1e9:.2f} ns there from ring runs, {corner} passives; pump from {end['source']}")
        if suffix:
            text += f"; band {code} does not reach 4.0 GHz inside the window of every T at {place(end)}"
        figures += [(f"vctrl_lag_{way}_ns", lock["reading"].lag * 1e9, lock_source), (f"vctrl_lock_{way}_v", lock["vctrl"], lock_source),
                    (f"kvco_{way}_mhz_per_v", lock["kvco"] / 1e6, lock_source + ", the slope between the two frequencies")]
        figures.append((f"bandwidth_{way}_mhz{suffix}", worst_bandwidth([one["unity_mhz"] for one in loops.values()]),
                        text + ", the bandwidth farthest from 4.0 MHz"))
        if calibrated != running:
            figures.append((f"phase_margin_{way}_deg{suffix}", least_margin([one["phase_margin_sampled_deg"] for one in loops.values()]),
                            text + ", half a reference period of sampling delay, the least margin"))
    return figures


def held_trim_figures(setting, bands, pumps, own, filter_nominal, trim_k, stopped, own_lag):
    """The held-trim figures of HELD_WAYS; own is the chosen band at the setting, its counted CAL step and how far
    its ring run at VMID lies above the bands, and own_lag the lag deck's reading at the setting with its band and
    VCTRL. A condition whose runs stopped goes into stopped, and then no figure is given.

    A condition other than the setting's own gets its bands from shorter runs of the same cells at the setting's
    process and passives. Each way takes its lock point, Kvco and lag from ring_locks at the running condition on the
    held band, starting where the bands, moved by that condition's error at VMID, reach 4.0 GHz within the window of
    the held T; own_lag serves as the run at its own point."""
    if math.isnan(own[1]):
        return []
    here = (setting.temperature(), setting.vdd)
    conditions = held_conditions(setting)
    places = {}
    for name, (temp, vdd) in conditions.items():
        if (temp, vdd) not in places:
            places[temp, vdd] = setting if (temp, vdd) == here else setting.at_condition(
                temp, vdd, f"{setting.corner} at {temp:g} C and {vdd:g} V", setting.folder / f"held_{name}")
    wheres = {name: places[point] for name, point in conditions.items()}
    measured = [point for point, where in places.items() if where is not setting]

    def one(where):
        try:
            found_bands, tables = end_bands(where, 1 if len(measured) > 1 else 2)
            return (found_bands, tables) + end_calibration(where, found_bands)
        except DeckStopped as error:
            return error.stopped
        except (RuntimeError, ValueError) as error:
            return {where.folder: f"{type(error).__name__}: {error}"}

    found = {here: (bands, dict(pumps)) + tuple(own)}
    with ThreadPoolExecutor(max(1, len(measured))) as pool:
        for point, result in zip(measured, pool.map(one, [places[point] for point in measured])):
            if isinstance(result, dict):
                stopped |= result
            else:
                found[point] = result
    if not set(places) <= set(found):
        return []
    found = {point: found[point] for point in places}

    # the pump at every T that any condition can choose
    trims = {trim for _, _, _, counts, _ in found.values() for trim in trim_codes(counts, trim_k)}
    wanted = {point: sorted(trims - set(found[point][1])) for point in places}
    decks = {point: pump_deck(places[point], codes, "blocks_pump_held") for point, codes in wanted.items() if codes}
    run_batch(setting, list(decks.values()), stopped)
    if any(path in stopped for path in decks.values()):
        return []
    for point in decks:
        found[point][1].update(pump_tables(places[point], wanted[point]))
    found = {name: found[point] for name, point in conditions.items()}

    # the lock point of each held band from its ring runs
    # The bands put the held lock points up to 82 mV from the ring runs' at ff, and moved by the error of each
    # condition's own ring run at VMID within 5 mV of them at tt, ss and ff (CI run of commit ccb60ad).
    ways = HELD_WAYS + [(name, name) for name in ("cold", "hot") if wheres[name] is setting]
    starts = {}
    for calibrated, running in ways:
        code = found[calibrated][2]
        pump = found[running][1][trim_code(found[calibrated][3], trim_k)]
        low, high = control_window(*pump)
        guess = operating_vctrl(found[running][0], code, low, high, LOCK_HZ - found[running][4])[0]
        starts[calibrated, running] = (wheres[running], code, guess, low, high)
    reading, code, vctrl = own_lag
    locks = ring_locks(setting, starts, stopped, [(setting, code, vctrl, "blocks_lag", reading)])
    places_of = {way: f"the blocks bench's cells at {setting.corner} process and passives, {wheres[way[1]].temperature():g} C and {wheres[way[1]].vdd:g} V"
                 for way in ways}
    held = {way: (lock, lock_label(places_of[way], starts[way][1], lock) if lock else
                  f"schematic, lag runs of {places_of[way]} on band {starts[way][1]}") for way, lock in locks.items()}

    sources = {"own": f"schematic, blocks bench runs at {setting.corner}",
               "short": f"schematic, DC and short transient runs of the blocks bench's cells at {setting.corner} process and passives"}
    ends = {name: {"temp": where.temperature(), "vdd": where.vdd, "bands": found[name][0], "pumps": found[name][1], "code": found[name][2],
                   "counts": found[name][3], "source": sources["own" if where is setting else "short"]} for name, where in wheres.items()}
    return held_figures(ends, ways, held, filter_nominal, setting.params.get("rscale", 1.0), setting.params.get("cscale", 1.0), trim_k, setting.corner)


# THE BENCH

def measure_blocks(setting, step=MODEL_STEP, stopped=None):
    """Figures, the failure and the reason the RTL did not lock; every deck that stopped goes into stopped.

    A figure that needs a deck that stopped is NaN; a deck that every later figure needs raises DeckStopped."""
    figures = []
    stopped = {} if stopped is None else stopped
    netlist_filter = filter_values(setting.netlist)
    rscale, cscale = setting.params.get("rscale", 1.0), setting.params.get("cscale", 1.0)

    # pump and control window
    # the window at the middle trim code places the ring runs; the chosen code's own window is measured later
    middle, pumps, low, high = middle_window(setting, stopped)

    # ring frequency against its current
    # The probe's frequency sizes the count windows of the other ring runs, since a band near 2 GHz gives a single
    # edge in the shortest window.
    probe, probe_windows = probe_deck(setting, "blocks_ring_probe", low)
    reset = setting.folder / "blocks_reset.sp"
    run_batch(setting, [probe] + ([reset] if prepared(stopped, reset, lambda: reset_deck(setting)) else []), stopped)
    require(stopped, [probe])
    runs = {("low", CHECKED["low"][0]): probe_point(setting, "blocks_ring_probe", low, probe, probe_windows)}
    codes_of = {"low": CHECKED["low"][1:], "high": CHECKED["high"]}
    sides = [("low", low), ("high", high)]
    measured = ring_runs(setting, [(f"blocks_ring_{side}", volts, codes_of[side]) for side, volts in sides], runs["low", CHECKED["low"][0]][0])
    for (side, _), points in zip(sides, measured):
        for code, point in zip(codes_of[side], points):
            runs[side, code] = point
    fitted = [point for key, point in runs.items() if key not in CHECK_POINTS]
    currents = np.array([point[1] for point in runs.values()])
    vrings = np.array([point[2] for point in runs.values()])
    slope, offset = np.polyfit(currents, vrings, 1)

    # DAC and vtoi currents with the ring's line as load
    line = (offset, slope)
    (codes_path, codes_saved, codes_stop) = code_deck(setting, line)
    structure_decks = [codes_path, vtoi_deck(setting, line, max(low - 2 * VCTRL_STEP, 0.0), min(high + 2 * VCTRL_STEP, setting.vdd))]
    run_batch(setting, structure_decks, stopped)
    require(stopped, structure_decks)
    dac_off, dac_on, vmid = dac_tables(setting, codes_saved, codes_stop)
    vtoi_volts, vtoi_current = vtoi_curve(setting)
    bands = Bands(dac_on, dac_off, vmid, vtoi_volts, vtoi_current, [point[1] for point in fitted], [point[0] for point in fitted])

    # checked against direct runs
    checks = []
    for side, code in CHECK_POINTS:
        volts = low if side == "low" else high
        predicted = bands.frequency(code, volts)
        direct = runs[side, code][0]
        checks.append((side, code, predicted, direct))
    fit_error = max(abs(predicted - direct) for _, _, predicted, direct in checks)

    code = chosen_band(bands)
    band_hz = band_step(bands, code)
    preset = bands.frequency(code, vmid)

    # CAL step and the fit around the nearest band
    kvi = bands.kvi(vmid)
    vunit = bands.unit_current() / kvi
    counts = cal_step_counts(bands, code)
    trim_k = logic.trim_constant()
    fit = model_fit(bands, code, low, high, vunit)
    treset = math.nan if reset in stopped else detector_overlap(setting)

    # model loop with the RTL from reset: band search, gain trim, lock, then the spread
    # VDD is steady in this run, so Kvdd, measured later on the RTL's band, does not enter it.
    vpreset, _ = operating_vctrl(bands, code, low, high)
    volts, up, down = pumps[middle]
    pump_middle = (float(np.interp(vpreset, volts, up)), float(np.interp(vpreset, volts, down)))
    values = model_values(setting, fit, 0.0, vmid, pump_middle, middle, treset, netlist_filter)
    # A run that fails is a failure of the bench. A run in which the RTL does not lock is an outcome of
    # the design: the rows that need the lock stay unprinted, so they fail as not measured.
    failure, unlocked, result = None, None, None
    if reset in stopped:
        failure = f"model loop with the RTL at {setting.corner} not run, since it needs the detector's reset overlap"
    else:
        try:
            result = model_run(setting, values, step)
        except (RuntimeError, system.SystemOutputError, model.ModelOutputError) as error:
            failure = f"model loop with the RTL at {setting.corner}: {error}"
    try:
        rtl_band, trim, locked_cycle = rtl_choice(result["trace"]) if result else (code, middle, None)
    except BenchError as error:
        unlocked = f"model loop with the RTL at {setting.corner}: {error}"
        rtl_band, trim, locked_cycle = result["trace"]["band"][-1], middle, None
    status = system.status_fields(result["trace"]["status"][-1]) if result else None

    # the pump at the chosen trim code
    if trim != middle:
        trim_pump = pump_deck(setting, [trim], "blocks_pump_trim")
        run_batch(setting, [trim_pump], stopped)
        require(stopped, [trim_pump])
    pumps |= pump_tables(setting, [trim])

    # supply, vtoi's compliance and the drift
    # Each of these decks runs to its end; a figure that needs one that stopped is left NaN and is not printed.
    vlock, _ = operating_vctrl(bands, rtl_band, low, high)
    high_code, high_vctrl, reaching = high_band(bands, low, high)
    ripple, buffer, compliance = (setting.folder / f"{name}.sp" for name in ("blocks_ripple", "blocks_buffer", "blocks_compliance"))
    near = "blocks_ripple" if prepared(stopped, ripple, lambda: ripple_deck(setting, rtl_band, vlock)) else "blocks_ring_high"
    prepared(stopped, buffer, lambda: buffer_deck(setting, rtl_band, vlock, near))
    compliance_deck(setting, high_code, high_vctrl)
    lagging = setting.folder / "blocks_lag.sp"
    prepared(stopped, lagging, lambda: lag_deck(setting, "blocks_lag", rtl_band, vlock))
    lag_point = (rtl_band, vlock)
    coldest, hottest = corners.temperature_range()
    temp = setting.temperature()
    # at ff the band ran 2.4 % slower at -40 C, so the window is sized below the preset frequency
    drift_count = count_window(1 / (DRIFT_LEAST * preset))
    drifts = {"calibrated": setting}
    for end in drift_ends(temp, coldest, hottest):
        side = "cold" if end == coldest else "hot"
        drifts[side] = setting.at_temperature(end, f"{setting.corner} at {end:g} C", setting.folder / f"drift_{side}")
    for where in drifts.values():
        prepared(stopped, where.folder / "blocks_drift.sp", lambda where=where: drift_deck(where, "blocks_drift", code, drift_count))
    decks = [ripple, buffer, compliance, lagging] + [where.folder / "blocks_drift.sp" for where in drifts.values()]
    run_batch(setting, [path for path in decks if path not in stopped], stopped)
    windows = ring_schedule([code], drift_count)[1]
    drift_hz = {side: math.nan if where.folder / "blocks_drift.sp" in stopped else ring_run(where, where.folder / "blocks_drift.sp", windows)[0][0]
                for side, where in drifts.items()}
    drift = {side: drift_pct(drift_hz["calibrated"], hz) for side, hz in drift_hz.items() if side != "calibrated"}
    low, high = control_window(*pumps[trim])
    edges = band_figures(bands, low, high)
    try:
        chosen = band_runs(setting, bands, code, low, high)
    except DeckStopped as error:
        stopped |= error.stopped
        chosen = dict.fromkeys(("preset", "cal", "bottom", "top"), math.nan)
    headroom = run_headroom(chosen, band_hz, drift)
    band_ran = not math.isnan(chosen["preset"])
    counted = cal_counts(chosen["preset"], chosen["cal"]) if band_ran else math.nan
    preset_error = chosen["preset"] - preset
    vlock, locked = operating_vctrl(bands, rtl_band, low, high)
    if locked:
        vlock = system.lock_voltage(system.merged(values), rtl_band)
    kvco = fitted_kvco(fit, rtl_band, vlock)
    volts, up, down = pumps[trim]
    iup, idn = float(np.interp(vlock, volts, up)), float(np.interp(vlock, volts, down))
    own_reading = lag_points(setting, {"own": (setting, "blocks_lag", rtl_band, vlock)}, stopped, ran={lagging})["own"]
    lag = own_reading.lag
    loop = loop_figures(kvco, iup, idn, netlist_filter, rscale, cscale, lag)

    # headroom of vtoi's output on the band that reaches 4.4 GHz
    # VRING against f is close to a line, so the VRING that 4.4 GHz needs is read from a line through the ring runs,
    # which also serves where no band reaches 4.4 GHz.
    vring_high = vring_at([point[0] for point in runs.values()], vrings, HIGH_BAND_HZ)

    kvdd, carrier = (math.nan, LOCK_HZ) if ripple in stopped else ripple_gain(setting)
    delay_per_volt = math.nan if buffer in stopped else buffer_gain(setting)
    compliance_v = math.nan if compliance in stopped else compliance_of(setting)

    corner = setting.corner
    structure = f"schematic, blocks bench at {corner}: DC currents of the DAC and vtoi, ring f(I) from its transient runs"
    transient = f"schematic, transient run of the blocks bench at {corner}"
    dc = f"schematic, DC run of the blocks bench at {corner}"
    pump = f"schematic, pump DC sweep of the blocks bench at {corner}, T = {trim}"
    fitted = f"model, fitted at {corner} from the schematic runs of this bench"
    figures += [("band_low_ghz", edges["band_low_ghz"], structure), ("band_high_ghz", edges["band_high_ghz"], structure),
                ("band_overlap_pct", edges["band_overlap_pct"], structure + f", bands {edges['overlap_code']} and {edges['overlap_code'] + 1}"),
                ("spread_headroom_mhz", headroom / 1e6, f"schematic, ring runs of the blocks bench at {corner} on band {code}, {100 * charged_drift(drift):.2f} % drift charged"),
                ("spread_headroom_structure_mhz", spread_headroom(preset, bands.frequency(code, low), bands.frequency(code, high), band_hz, charged_drift(drift)) / 1e6,
                 structure + f", band {code}, the same drift charged")]
    if band_ran:
        figures += band_run_figures(bands, chosen, code, low, high, f"schematic, ring runs of the blocks bench at {corner}")
    ends = {"cold": coldest, "hot": hottest}
    for side, value in drift.items():
        figures.append((f"band_drift_{side}_pct", value, f"schematic, ring runs on band {code} with VCTRL preset to VMID: {drift_hz[side] / 1e9:.4f} GHz"
                        f" at {ends[side]:g} C against {drift_hz['calibrated'] / 1e9:.4f} GHz at {temp:g} C, same process, supply and passives"))
    worst_side, worst = larger_drift(drift)
    figures.append(("band_drift_pct", worst, f"the larger drift, to {ends.get(worst_side, math.nan):g} C, charged to spread_headroom_mhz"))
    for side, one, predicted, direct in checks:
        figures += [(f"band_{one}_{side}_ghz", predicted / 1e9, structure), (f"band_{one}_{side}_transient_ghz", direct / 1e9, transient)]
    figures += [("band_fit_error_mhz", fit_error / 1e6, "structure against its transient runs, worst of four"),
                ("window_low_v", low, pump), ("window_high_v", high, pump), ("vmid_v", vmid, dc),
                ("band_code", code, "band nearest 3.99 GHz at VMID, " + structure), ("preset_ghz", preset / 1e9, structure),
                ("band_step_mhz", band_hz / 1e6, structure), ("kvi_ua_per_v", kvi * 1e6, dc + ", ring current per volt at VMID"),
                ("dac_unit_ua", bands.unit_current() * 1e6, dc + ", ring current per code"),
                ("ring_current_at_4ghz_ma", measured_current(list(runs.values()), LOCK_HZ) * 1e3,
                 f"schematic, between the ring's transient runs of the blocks bench at {corner} that bracket 4 GHz"),
                ("cal_step_structure_counts", counts, f"CAL step over {TRIM_CYCLES} reference cycles, unrounded, band {code}, " + structure),
                ("trim_margin_pct", trim_margin_pct(counted, trim_k), f"CAL step of the ring runs inside the trim's range for K = {trim_k}, in % of the nearer end"),
                ("icp_up_ua", iup * 1e6, pump), ("icp_down_ua", idn * 1e6, pump),
                ("kvdd_ghz_per_v", kvdd / 1e9, transient + f", {RIPPLE_VOLTS * 1e3:g} mV at {RIPPLE_HZ / 1e6:g} MHz on bias, vtoi, DAC and ring"),
                ("buffer_delay_ps_per_mv", delay_per_volt * 1e12 / 1e3, transient + f", tap buffer and mux supply stepped {BUFFER_STEP_VOLTS * 1e3:g} mV")]

    # rows at the lock point
    run = f"model loop with the RTL from reset at {corner} (blocks bench, {MODEL_CYCLES} reference cycles)"
    jitter = supply_jitter_ps(kvdd, delay_per_volt, RIPPLE_VOLTS, RIPPLE_HZ, carrier)
    chosen = f"the T that the RTL chose in the {run}" if unlocked is None and failure is None else f"T = {trim}, the middle code, since the RTL chose none"
    linear = f"model, linear loop at {chosen}, pump measured at that T, fitted Kvco, {corner} passives, ring lag {lag * 1e9:.2f} ns"
    lag_source = lag_label(f"the blocks bench at {corner}", *lag_point)
    at_lock = [("vctrl_lock_v", vlock, f"model, fitted law on band {rtl_band}"), ("kvco_mhz_per_v", kvco / 1e6, f"model, fitted law on band {rtl_band}"),
               ("bandwidth_mhz", loop["unity_mhz"], linear),
               ("phase_margin_deg", loop["phase_margin_sampled_deg"], linear + ", half a reference period of sampling delay"),
               ("phase_margin_unsampled_deg", loop["phase_margin_deg"], linear),
               ("closed_loop_3db_mhz", loop["closed_3db_mhz"], linear),
               ("supply_jitter_pp_ps", jitter, f"model, Jpp = A Kvdd / (pi fm f0) + 2 A dtau/dV from the transient runs on band {rtl_band}")]
    figures.append(("reset_overlap_ps", treset * 1e12, transient + ", refbuf and pfd with REF and FB 20 ps apart"))
    figures.append(("vctrl_lag_ns", lag * 1e9, lag_source))
    if unlocked is not None:
        figures.append(("rtl_locked", 0, f"model, {unlocked}"))
    elif failure is None:
        figures += [("rtl_locked", 1, f"model, lock flag of the RTL in the {run}"),
                    ("rtl_band_code", rtl_band, f"model, BAND that the RTL chose in the {run}"),
                    ("gain_trim_code", trim, f"model, T that the RTL chose in the {run}"),
                    ("gain_trim_in_range", int(status["cal_status"] == 2), f"model, calibration status {status['cal_status']} of the RTL in the {run}")]
        try:
            figures += spread_figures(result, values, locked_cycle, run)
        except (BenchError, ValueError) as error:
            failure = f"spread figures of the {run}: {error}"
    if locked and failure is None and unlocked is None:
        figures += at_lock
        figures += random_jitter_figures(setting, fit, rtl_band, vlock, (iup, idn), treset, netlist_filter, trim)
    elif failure is None:
        # The rows stay unprinted, so that they fail as not measured, and the same figures at the window edge are shown.
        reason = f"band {rtl_band} does not reach 4.0 GHz" if not locked else "the RTL did not lock"
        figures += [(f"{name}_at_window_edge", value, f"{source}; {reason}") for name, value, source in at_lock]

    reach = "first band reaching 4.4 GHz" if reaching else "no band reaches 4.4 GHz, so the top band at the window's top"
    figures += [("high_band_code", high_code, f"{reach}, " + structure),
                ("vring_at_4p4_ghz_v", vring_high, f"schematic, line through the ring's transient runs at {corner}"),
                ("vtoi_compliance_v", compliance_v, f"schematic, DC sweep of a forced VRING in the blocks bench at {corner}, output current 5 % down on band {high_code} at VCTRL {high_vctrl:.3f} V"),
                ("vtoi_headroom_mv", (compliance_v - vring_high) * 1e3, "compliance less the VRING that 4.4 GHz needs, schematic runs of the blocks bench"),
                ("model_f0_ghz", fit["f0"] / 1e9, fitted), ("model_k1_mhz_per_v", fit["k1"] / 1e6, fitted),
                ("model_k2_mhz_per_v2", fit["k2"] / 1e6, fitted), ("model_v0_v", fit["v0"], fitted),
                ("model_vunit_mv", fit["vunit"] * 1e3, fitted + ", DAC unit over Kvi"), ("model_code0", fit["code0"], fitted),
                ("model_calunits", fit["calunits"], f"{fitted}, the CAL cell's step in DAC units, with the least worst error within"
                 f" {CAL_SEARCH:.0%} of the {fit['calunits_measured']:.2f} units measured on bands {fit['pair'][0]} and {fit['pair'][-1]}"),
                ("model_kvdd_ghz_per_v", kvdd / 1e9, fitted), ("model_vdd0_v", setting.vdd, fitted),
                ("model_fit_error_mhz", fit["error"] / 1e6, f"model against the structure at VMID on the bands that the RTL's search"
                 f" counts ({', '.join(map(str, fit['counted']))}), with CAL on {fit['pair'][0]} and {fit['pair'][-1]}, and on"
                 f" those two over 1.5 band steps of VCTRL each side of VMID"),
                ("model_fit_limit_mhz", fit["step"] / 4e6, f"a quarter of the band step at band {code}, " + structure),
                ("model_fit_error_steps", fit["error"] / fit["step"], "model_fit_error_mhz in band steps")]
    figures += held_trim_figures(setting, bands, pumps, (code, counted, preset_error), netlist_filter, trim_k, stopped, (own_reading,) + lag_point)
    return figures, failure, unlocked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--model-step", type=float, default=MODEL_STEP, help="largest time step of the model run (s)")
    args = parser.parse_args()
    setting = deck.Setting.from_environment(args.corner, deck.ROOT / "build" / "run" / "blocks" / (args.corner or "tt"))
    stopped = {}
    try:
        figures, failure, unlocked = measure_blocks(setting, args.model_step, stopped)
    except DeckStopped as error:
        stopped |= error.stopped
        figures, failure, unlocked = [], "the bench stopped, since every later figure needs the decks that stopped", None
    return report(setting, figures, failure, unlocked, stopped)


def report(setting, figures, failure, unlocked, stopped):
    """Prints every figure that has a value, then on stderr each deck that stopped and each figure left without one.

    Returns the exit code: 1 when the bench failed, a deck stopped or a figure has no value."""
    printed, missing = figures_with_values(figures)
    bench.report(printed + deck.cpu_figures("blocks", setting.corner))
    for path, error in stopped.items():
        print(f"deck {path.relative_to(setting.folder) if path.is_relative_to(setting.folder) else path} stopped: {error}", file=sys.stderr)
    if missing:
        reason = "a deck they need stopped" if stopped else "they came out NaN"
        print(f"not printed, since {reason}: " + ", ".join(missing), file=sys.stderr)
    if unlocked is not None:
        print(f"{unlocked}; bandwidth, phase margin and the spread rows are not printed", file=sys.stderr)
    if failure is not None:
        print(failure, file=sys.stderr)
    return 1 if failure is not None or stopped or missing else 0


if __name__ == "__main__":
    sys.exit(main())
