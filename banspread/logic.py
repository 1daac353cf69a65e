import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import bench, deck, model, system
from .corners import ROOT

# REGISTER MAP
CTRL = 0x00
OVERRIDE = 0x04
SPREAD_DEPTH = 0x08
SPREAD_PERIOD = 0x0C
CAL_CONFIG = 0x10

DEPTH_RESET = 28185723
PERIOD_RESET = 4000
FRACTION = 2 ** 24

# STATES AND CALIBRATION CODES
STATE_LOCKED = 8
STATE_FAILED = 9
STATUS_DONE = 2
STATUS_NO_BRACKET = 3
STATUS_FB_DEAD = 4
STATUS_RANGE = 5

# DESIGN RULES
TARGET_HZ = 3.99e9                                      # the band search aims at the centre of the down-spread
TRIM_UNITS = (system.TRIM_OFFSET, system.TRIM_OFFSET + 15)
LOSS = 2                                                # FB - REF cycles since lock that flag a loss
LOCK_WINDOW = 64
PHASES = 21
FB_ALIGN = 50e-12                                       # FB edge to REF edge in lock


TRIM_RTL = ROOT / "rtl" / "gain_trim.sv"


def rtl_parameter(name, path=TRIM_RTL):
    """An integer parameter of the gain trim, read from the RTL so that the rule has one source."""
    found = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,?\s*$", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets {name} {len(found)} times, not once")
    return int(found[0])


def trim_constant(path=TRIM_RTL):
    """K of the gain trim, (9 + T) x counted step."""
    return rtl_parameter("K", path)


# REGISTER SETTINGS OF A CASE
def register_writes(case, address):
    return [(int(cycle), int(data)) for cycle, where, data in case.get("writes", []) if int(where) == address]


def setting(case, address, reset, cycle=None):
    """The value last written to a register before cycle, or its reset value."""
    value = reset
    for at, data in register_writes(case, address):
        if cycle is None or at < cycle:
            value = data
    return value


def windows(case):
    """Coarse and fine count windows as powers of two, clamped as the logic does."""
    config = setting(case, CAL_CONFIG, (250 << 16) | (8 << 4) | 7)
    return tuple(min(max(exponent, 4), 9) for exponent in (config & 0xF, (config >> 4) & 0xF))


# EXPECTED OUTCOMES FROM THE MODEL'S LAW
def band_frequencies(values, cal=0):
    return [system.frequency(values, values["vmid"], code, cal) for code in range(64)]


def count_quantum(values, window_log2):
    """Ring frequency worth one FB count in a window of 2^window_log2 reference cycles."""
    return values["ndiv"] * values["fref"] / 2 ** window_log2


def landing_bound(values, case, code):
    """How far the chosen band may sit from the target: half a band step and two fine count steps."""
    frequencies = band_frequencies(values)
    neighbour = frequencies[code + 1] if code < 63 else frequencies[code - 1]
    return abs(neighbour - frequencies[code]) / 2 + 2 * count_quantum(values, windows(case)[1])


def step_counts(values, code):
    """The calibration cell's step as FB counts per 512 reference cycles."""
    step = system.frequency(values, values["vmid"], code, 1) - system.frequency(values, values["vmid"], code, 0)
    return step * 512 / (values["ndiv"] * values["fref"])


def trim_outcomes(values, case, code):
    """Trim codes and flags that the trim rule can give for the step of band code, within the count error.

    The step is the difference of two counts of 2^fine cycles, each off by less than one count, and
    is scaled to 512 cycles, so it is known to 2 x 512 / 2^fine counts.
    """
    step = step_counts(values, code)
    error = 2 * 512 / 2 ** windows(case)[1]
    outcomes = set()
    for tenth in range(-10, 11):
        counted = step + error * tenth / 10
        if counted <= 0:
            outcomes.add((15, True))
            continue
        units = math.floor(trim_constant() / counted + 0.5)
        flagged = not TRIM_UNITS[0] <= units <= TRIM_UNITS[1]
        outcomes.add((min(max(units - system.TRIM_OFFSET, 0), 15), flagged))
    return outcomes


# WAVE READERS
def value_at(result, wave, at):
    return model.sample(result["time"], result[wave], at)


def cycle_time(result, cycle):
    """Time of the REF rising edge at which the given line of the trace was sampled."""
    return result["ref_edges"][cycle]


def mean_vctrl(result, first, last):
    samples = [value_at(result, "vctrl", cycle_time(result, cycle)) for cycle in range(first, last)]
    return sum(samples) / len(samples)


def ring_frequency(result, first, last):
    """Mean ring frequency between the REF edges of two cycles, from the excess phase."""
    start, end = cycle_time(result, first), cycle_time(result, last)
    excess = value_at(result, "excess", end) - value_at(result, "excess", start)
    return result["values"]["f0"] + excess / (end - start)


def fb_edges_between(result, start, end):
    return sum(1 for edge in result["fb_edges"] if start <= edge < end)


def fb_alignment(result, cycle):
    ref = cycle_time(result, cycle)
    return min((edge - ref for edge in result["fb_edges"]), key=abs)


def first_index(trace, column, value, start=0):
    for index in range(start, len(trace[column])):
        if trace[column][index] == value:
            return index
    return None


# CHECKS
class Checks:
    def __init__(self):
        self.misses = []
        self.notes = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    def note(self, text):
        self.notes.append(text)


def check_lock(checks, result, case, code):
    """Locked at the end, VCTRL at the law's lock voltage for the band, FB on REF."""
    trace = result["trace"]
    values = result["values"]
    cycles = len(trace["cycle"])
    checks.expect(trace["locked"][-1] == 1, "not locked at the end")
    expected = system.lock_voltage(values, code)
    measured = mean_vctrl(result, cycles - 64, cycles)
    checks.expect(abs(measured - expected) < 2e-3, f"VCTRL {measured:.4f} V, law gives {expected:.4f} V for band {code}")
    # The window opens half a period early, so FB edges lying on REF edges fall inside it.
    half = 0.5 / values["fref"]
    start, end = cycle_time(result, cycles - 201), cycle_time(result, cycles - 1)
    counted = fb_edges_between(result, start - half, end - half)
    checks.expect(counted == 200, f"{counted} FB edges in the last 200 REF cycles")
    align = fb_alignment(result, cycles - 1)
    checks.expect(abs(align) < FB_ALIGN, f"FB {align * 1e12:.1f} ps from REF at the end")


def check_band(checks, result, case):
    values = result["values"]
    code = result["trace"]["band"][-1]
    frequencies = band_frequencies(values)
    nearest = min(range(64), key=lambda band: abs(frequencies[band] - TARGET_HZ))
    distance = abs(frequencies[code] - TARGET_HZ)
    bound = landing_bound(values, case, code)
    checks.expect(distance <= bound, f"band {code} sits {distance / 1e6:.1f} MHz from the target, bound {bound / 1e6:.1f} MHz")
    checks.note(f"band {code} (nearest by the law {nearest})")
    return code


def check_trim(checks, result, case, code):
    trim = result["trace"]["trim"][-1]
    allowed = {outcome[0] for outcome in trim_outcomes(result["values"], case, code) if not outcome[1]}
    checks.expect(trim in allowed, f"trim {trim}, the rule gives {sorted(allowed)} for a step of "
                                   f"{step_counts(result['values'], code):.1f} counts")
    checks.note(f"trim {trim}")


def check_sequence(checks, trace, start=0):
    """Power-up order from a reset at index start: PD, then HOLD, then PRESET released with EN."""
    pd_low = first_index(trace, "pd", 0, start)
    hold_low = first_index(trace, "hold", 0, start)
    rstb_high = first_index(trace, "rstb", 1, start)
    en_high = first_index(trace, "en", 1, start)
    order = [pd_low, hold_low, rstb_high, en_high]
    if checks.expect(None not in order, f"sequence incomplete (PD, HOLD, RSTB, EN at {order})"):
        checks.expect(order == sorted(order) and len(set(order)) == 4, f"sequence out of order (PD, HOLD, RSTB, EN at {order})")
        checks.expect(all(trace["preset"][index] == 1 for index in range(start, en_high - 1)), "PRESET released before EN")
        checks.expect(all(trace["rstb"][index] == 0 for index in range(start, hold_low)), "RSTB released before the ring started")


def status_at_end(trace):
    return system.status_fields(trace["status"][-1])


# CASES
def case_cold_start(result, case):
    checks = Checks()
    trace = result["trace"]
    status = status_at_end(trace)
    checks.expect(status["state"] == STATE_LOCKED and status["cal_status"] == STATUS_DONE,
                  f"state {status['state']}, calibration status {status['cal_status']}")
    check_sequence(checks, trace)
    code = check_band(checks, result, case)
    check_trim(checks, result, case, code)
    check_lock(checks, result, case, code)
    locked = first_index(trace, "locked", 1)
    if locked is not None:
        checks.note(f"lock {trace['time_ns'][locked] / 1e3:.2f} us from reset")
    return checks


def case_spread(result, case):
    checks = Checks()
    trace = result["trace"]
    values = result["values"]
    code = trace["band"][-1]
    depth = setting(case, SPREAD_DEPTH, DEPTH_RESET) / FRACTION
    ramp = setting(case, SPREAD_PERIOD, PERIOD_RESET)
    switching = register_writes(case, CTRL)
    on = next(cycle for cycle, data in switching if data & 4)
    off = next(cycle for cycle, data in switching if cycle > on and not data & 4)
    shift = trace["shift"]
    moves = [later - earlier for earlier, later in zip(shift, shift[1:])]
    moving = [index + 1 for index, move in enumerate(moves) if move]
    locked = first_index(trace, "locked", 1)
    if not checks.expect(locked is not None and locked < on and moving, "no lock before the spread, or no moves"):
        return checks
    first, last = moving[0], moving[-1]
    checks.expect(first > on, f"SEL moved at cycle {first}, before the spread was switched on at {on}")
    checks.expect(all(trace["locked"][index] for index in range(locked, len(trace["cycle"]))), "lock lost during the spread")
    checks.expect(all(-3 <= move <= 2 for move in moves), "a select move outside -3 to +2")

    # whole triangles only
    total = shift[-1] - shift[0]
    triangles = -total / (depth * ramp)
    checks.expect(abs(triangles - round(triangles)) * depth * ramp <= 3 and round(triangles) >= 1,
                  f"{-total} steps moved, {triangles:.2f} triangles of {depth * ramp:.1f}")
    checks.expect(last > off, f"last move at cycle {last}, before the spread was switched off at {off}")

    # frequency at the switching points and at the bottom
    window = max(ramp // 8, 4)
    peak = depth / PHASES / values["ndiv"]
    before = ring_frequency(result, first - window, first)
    after = ring_frequency(result, first, first + window)
    ending = ring_frequency(result, last - window, last)
    checks.expect(abs(after - before) / before < 0.25 * peak, f"ring frequency steps {(after / before - 1) * 100:.3f} % at the start")
    checks.expect(abs(ending - before) / before < 0.25 * peak, f"ring frequency {(ending / before - 1) * 100:.3f} % off at the stop")
    bottom = min(ring_frequency(result, index, index + window) for index in range(first, last - window))
    deviation = 1 - bottom / before
    checks.expect(0.7 * peak < deviation < 1.1 * peak, f"peak deviation {deviation * 100:.3f} %, expected {peak * 100:.3f} %")
    checks.note(f"{round(triangles)} triangles, deviation {deviation * 100:.3f} %")
    check_lock(checks, result, case, code)
    return checks


def case_no_bracket(result, case):
    checks = Checks()
    trace = result["trace"]
    frequencies = band_frequencies(result["values"])
    checks.expect(not min(frequencies) <= TARGET_HZ <= max(frequencies), "the case's bands bracket the target")
    nearest = min(range(64), key=lambda band: abs(frequencies[band] - TARGET_HZ))
    status = status_at_end(trace)
    checks.expect(status["state"] == STATE_FAILED and status["cal_status"] == STATUS_NO_BRACKET,
                  f"state {status['state']}, calibration status {status['cal_status']}")
    checks.expect(trace["band"][-1] == nearest, f"BAND {trace['band'][-1]}, nearest code {nearest}")
    checks.expect(trace["en"][-1] == 0 and trace["preset"][-1] == 1, "loop not left open")
    return checks


def case_fb_dead(result, case):
    checks = Checks()
    trace = result["trace"]
    status = status_at_end(trace)
    checks.expect(status["state"] == STATE_FAILED and status["cal_status"] == STATUS_FB_DEAD,
                  f"state {status['state']}, calibration status {status['cal_status']}")
    checks.expect(len(result["fb_edges"]) == 0, f"{len(result['fb_edges'])} FB edges from a held ring")
    checks.expect(trace["en"][-1] == 0 and trace["preset"][-1] == 1, "loop not left open")
    return checks


def case_trim_range(result, case):
    checks = Checks()
    trace = result["trace"]
    code = trace["band"][-1]
    outcomes = trim_outcomes(result["values"], case, code)
    checks.expect(all(flagged for _, flagged in outcomes), "the case's step lies inside the trim range")
    status = status_at_end(trace)
    checks.expect(status["state"] == STATE_FAILED and status["cal_status"] == STATUS_RANGE,
                  f"state {status['state']}, calibration status {status['cal_status']}")
    allowed = {trim for trim, _ in outcomes}
    checks.expect(trace["trim"][-1] in allowed, f"trim {trace['trim'][-1]}, clamped codes {sorted(allowed)}")
    checks.note(f"step {step_counts(result['values'], code):.1f} counts, trim {trace['trim'][-1]}")
    return checks


def case_drift(result, case):
    checks = Checks()
    trace = result["trace"]
    values = result["values"]
    code = trace["band"][-1]
    sag_time, sag, ramp = case["ring_supply"][0]
    reach = system.frequency(values, values["vmax"], code, 0, values["vdd0"] + sag)
    error = reach / (values["ndiv"] * values["fref"]) - 1
    checks.expect(abs(error) * LOCK_WINDOW < LOSS, f"a {error * 100:.2f} % error is seen by a {LOCK_WINDOW}-cycle window")
    sag_cycle = next(index for index, at in enumerate(trace["time_ns"]) if at * 1e-9 >= sag_time)
    locked = first_index(trace, "locked", 1)
    if not checks.expect(locked is not None and locked < sag_cycle, "no lock before the supply sag"):
        return checks
    lost = first_index(trace, "locked", 0, locked)
    latest = sag_cycle + (ramp * values["fref"]) + LOSS / abs(error) + 2 * LOCK_WINDOW
    checks.expect(lost is not None and sag_cycle < lost <= latest,
                  f"lock lost at cycle {lost}, expected after {sag_cycle} and by {latest:.0f}")
    checks.expect(system.status_fields(trace["status"][-1])["locked"] == 0, "STATUS still reads locked")
    checks.note(f"{error * 100:.2f} % error, lost {'never' if lost is None else lost - sag_cycle} cycles after the sag")
    return checks


def case_reset(result, case):
    checks = Checks()
    trace = result["trace"]
    _, length = case["resets"][0]
    reset = first_index(trace, "rst_n", 0, 10)
    if not checks.expect(reset is not None, "no reset in the trace"):
        return checks
    searching = first_index(trace, "rstb", 1)
    checks.expect(searching is not None and searching < reset, "the reset did not come during calibration")
    checks.expect(system.status_fields(trace["status"][reset - 1])["cal_status"] == 1, "calibration was not running at the reset")
    after = range(reset + 1, reset + length + 1)
    checks.expect(all(trace["rstb"][index] == 0 and trace["pd"][index] == 1 for index in after),
                  "RSTB or PD not asserted during the reset")
    checks.expect(trace["band"][reset + 1] == 32, f"band {trace['band'][reset + 1]} after reset, not the search start 32")
    check_sequence(checks, trace, reset + 1)
    status = status_at_end(trace)
    checks.expect(status["state"] == STATE_LOCKED and status["cal_status"] == STATUS_DONE,
                  f"state {status['state']}, calibration status {status['cal_status']}")
    code = check_band(checks, result, case)
    check_trim(checks, result, case, code)
    check_lock(checks, result, case, code)
    return checks


def case_select(result, case):
    checks = Checks()
    trace = result["trace"]
    overrides = [(cycle, (data >> 16) & 0x1F) for cycle, data in register_writes(case, OVERRIDE) if data & (1 << 21)]
    locked = first_index(trace, "locked", 1)
    if not checks.expect(locked is not None and locked < overrides[0][0], "no lock before the override"):
        return checks
    checks.expect(all(trace["locked"][index] for index in range(locked, len(trace["cycle"]))), "lock lost after an override")
    sel = trace["sel"]
    checks.expect(all(code < PHASES for code in sel), "SEL left 0 to 20")
    for (cycle, code), following in zip(overrides, [cycle for cycle, _ in overrides[1:]] + [len(sel)]):
        target = code if code < PHASES else 0
        checks.expect(sel[following - 1] == target, f"SEL {sel[following - 1]} before cycle {following}, expected {target}")
    moves = [(later - earlier + 10) % PHASES - 10 for earlier, later in zip(sel, sel[1:])]
    checks.expect(all(-3 <= move <= 2 for move in moves), "a select move outside -3 to +2")
    shift = trace["shift"][-1]
    checks.expect(shift % PHASES == sel[-1] % PHASES, f"mux phase {shift} does not match SEL {sel[-1]}")
    check_lock(checks, result, case, trace["band"][-1])
    return checks


CASES = {
    "cold_start": case_cold_start,
    "spread": case_spread,
    "no_bracket": case_no_bracket,
    "no_bracket_high": case_no_bracket,
    "fb_dead": case_fb_dead,
    "trim_range": case_trim_range,
    "drift": case_drift,
    "reset_mid_calibration": case_reset,
    "select_override": case_select,
}


# BENCH
def run_case(name, folder, keep=None):
    case = system.load_case(system.CASES / f"{name}.toml")
    result = system.run(case=case, name=name, folder=folder / name)
    if keep is not None:
        keep[name] = result
    return CASES[name](result, case)


def plot_lock(result, path, title):
    """VCTRL, BAND, T and LOCKED against time from reset."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    cycle_us = [at / 1e3 for at in trace["time_ns"]]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5), height_ratios=[3, 2, 1, 1])
    axes[0].plot([at * 1e6 for at in result["time"]], result["vctrl"], linewidth=0.8)
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].step(cycle_us, trace["band"], where="post")
    axes[1].set_ylabel("BAND")
    axes[2].step(cycle_us, trace["trim"], where="post")
    axes[2].set_ylabel("T")
    axes[2].set_ylim(-0.5, 15.5)
    axes[3].step(cycle_us, trace["locked"], where="post")
    axes[3].set_ylabel("LOCKED")
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time from reset (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--plot", type=Path, help="draw the cold start into this file")
    args = parser.parse_args()
    if args.plot and "cold_start" not in args.cases:
        sys.exit("--plot draws the cold_start case")
    unknown = set(args.cases) - set(CASES)
    if unknown:
        sys.exit(f"unknown cases: {', '.join(sorted(unknown))}")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else system.RUNS
    failures = 0
    crashed = []
    results = {}
    for name in args.cases:
        began = sum(os.times()[:4])
        try:
            checks = run_case(name, folder, results)
        except Exception as error:  # noqa: BLE001
            failures += 1
            crashed.append(name)
            print(f"case {name}: error, {type(error).__name__}: {error}")
            continue
        spent = sum(os.times()[:4]) - began
        notes = "; ".join(checks.notes)
        if checks.misses:
            failures += 1
            print(f"case {name}: FAIL, {'; '.join(checks.misses)}" + (f" ({notes})" if notes else ""))
        else:
            print(f"case {name}: pass" + (f" ({notes})" if notes else "") + f" [{spent:.0f} s]")
    print(f"failures = {failures}")
    print(f"cases = {len(args.cases)}")
    bench.report(deck.cpu_figures("logic", None))
    if args.plot and "cold_start" in results:
        title = "Lock from reset: behavioural model with the logic RTL (cold_start case, nominal parameters)"
        plot_lock(results["cold_start"], args.plot, title)
    if crashed:
        sys.exit(f"simulation failed in {', '.join(crashed)}")


if __name__ == "__main__":
    main()
