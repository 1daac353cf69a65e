import argparse
import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import deck, measure, model
from .deck import code_bits, logic_input, reference_input

FREF = 250e6
NDIV = 16
STEPS = 21
TARGET_HZ = 3.99e9  # the band search aims at the centre of the down-spread
LOCK_HZ = NDIV * FREF
TRIM = 5
CLKOUT_LOAD = "20f"
BAND_CODES = [0, 16, 32, 48, 63]
BAND_START = 16  # the band search starts here; at tt and ff the target lies between it and code 0
# three points for the quadratic that the loop takes; at tt the two inner points of a five-point sweep moved the lock
# voltage by 2 uV and Kvco at it by 0.13 %
TUNING_VOLTS = [0.20, 0.35, 0.50]
# vtoi answers a VCTRL step with a lag of about 1.5 ns, so every point of a sweep is a run of its own that
# starts from its own operating point, and the clock is counted once the start from HOLD has died away
START_SETTLE = 1.5e-9
COUNT_WINDOW = 1.2e-9
PUMP_STEP = 50e-12  # pump fit, between edges; at tt the currents moved 0.02 % and the reset overlap 0.05 % from a 1 ps step
PUMP_GUIDE = (5e-12, 5e-12)  # rising and falling edges; with 10 ps the reset overlap moved 1.7 %
# Planted starts, the ring walk and the phases bench's band search. Held at the operating point, seed 1 at tt read
# 0.00265 LSB at 2 ps and 0.00650 at 3 ps, a tenth of the phase law's margin being 0.0147. At 3 ps the walk's former
# probe at ff, -40 C, stopped with a time step too small in the bias. Resumed at ss from seed 1's node voltages at
# the end of the law window, the walk stopped with a time step too small 35 ps later at 4 ps and 0.93 ns later at
# 3.5 ps (at IBDAC), so it keeps 3 ps.
LAW_STEP = 3e-12
# The open run and the ten loop cycles, where REF, FB and CLKOUT edges are read, and the band search and tuning
# curve, at one limit, since the free ring runs 64 ppm slower at 3 ps than at 2 ps and the tuning fit takes that in
# only if the transistor runs share it. At 3.5 ps the runs stopped with a time step too small.
LOOP_STEP = 3e-12
COARSE_STEP = 3e-12
# The mux and divider from phase sources. At 6 ps the walk stopped at 1.3 ns with a time step too small, and at 5 ps
# at 127 ns of its 129, at the mux's SEL0 inverter (with ITL4=50 too). On the same deck at tt, 4.5 ps against 4 ps
# moved the narrowest pulse from 94.055 to 94.016 ps (60 allowed), the phase spread from 0.0245 to 0.0257 LSB and
# the last FB edge by 0.03 ps, with 10 % fewer points; the miscounts and codes seen stayed at 0 and 32.
CODE_STEP = 4.5e-12
SETTLE_STEP = 200e-12  # between REF edges; over the first 50 cycles at tt the phase error moved 1.5 ps at most from a 5 ps step
SETTLE_GUIDE = (10e-12, 5e-12)  # at ff refbuf stopped in a falling REF edge with 10 ps
# KLU in the transients of the free runs and the pump fit, which at ss took 10 and 17 % off their CPU over the same
# timepoints. Their operating points keep Sparse, with which each deck's starts were found, and the settling run
# keeps it too, since KLU took only 3 % off there.
TRANSIENT_SOLVER = deck.KLU
# Every transistor run of the loop finds its operating point with the pump enabled, and the open run turns the pump
# off at EN_OFF. Enabled after the operating point instead, the pump's source amplifier slewed its 0.2 pF from the
# supply for about 30 ns at ss, and the source delivered too little over the step.
EN_OFF = 0.3e-9
HOLD_ASSERT = 20e-12  # after the operating point, which is found with the ring free
HOLD_RELEASE = 0.6e-9
TAPS = [f"p{s}" for s in range(STEPS)]
OPEN_LOOP_FILES = ["oscillator.sp", "clockgen.sp"]
LOOP_FILES = ["oscillator.sp", "clockgen.sp", "detector.sp", "pll.sp"]


def bias_loads(code, ring_ohms):
    """The bias outputs that go to vtoi and the band DAC are loaded by those cells, and vtoi by a resistor for the ring."""
    bits = " ".join(("vdd" if level else "0") for level in code_bits(code, 6))
    return ["xvtoi vdd 0 vctrl ibvi isum vring vtoi", f"xdac 0 {bits} 0 ibdac ibcal isum band_dac", f"rring vring 0 {ring_ohms:.1f}"]


def pll_instance():
    ports = ["vdd", "0", "refin", "pd", "preset", "en", "hold", "b5", "b4", "b3", "b2", "b1", "b0", "cal", "t3", "t2", "t1", "t0",
             "sel4", "sel3", "sel2", "sel1", "sel0", "rstb", "clkout", "fb", "ref", "strobe", "ckmux", "vctrl"]
    return ["vvdd vdd 0 {vdd}", f"xpll {' '.join(ports)} pll", f"cclkout clkout 0 {CLKOUT_LOAD}"]


def open_loop_core(setting, preset):
    """Bias, pump (off), filter and the clock generator: the loop with its detector left out."""
    lines = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias", "xcpump vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp en vctrl cpump",
             "xlfilter vctrl 0 vmid preset lfilter", f"cclkout clkout 0 {CLKOUT_LOAD}",
             "xclockgen vdd 0 vctrl ibvi ibdac ibcal hold b5 b4 b3 b2 b1 b0 cal sel4 sel3 sel2 sel1 sel0 rstb clkout ckmux fb strobe clockgen"]
    return lines + static_logic(setting, {"pd": 0, "preset": preset, "en": 0, "cal": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1})


def static_logic(setting, levels):
    lines = []
    for node, level in levels.items():
        lines += logic_input(node, setting.vdd, level)
    return lines


def band_inputs(setting, code_changes):
    """B[5:0] sources stepping through codes at the given times."""
    lines = []
    for bit in range(6):
        start = code_bits(code_changes[0][1], 6)[5 - bit]
        changes = [(time, code_bits(code, 6)[5 - bit]) for time, code in code_changes[1:]]
        lines += logic_input(f"b{bit}", setting.vdd, start, changes)
    return lines


def trim_and_select(setting, select=None):
    levels = {f"t{bit}": (TRIM >> bit) & 1 for bit in range(4)}
    if select is not None:
        levels |= {f"sel{bit}": (select >> bit) & 1 for bit in range(5)}
    return static_logic(setting, levels)


def hold_and_reset(setting):
    return logic_input("hold", setting.vdd, 0, [(HOLD_ASSERT, 1), (HOLD_RELEASE, 0)]) + logic_input("rstb", setting.vdd, 0, [(HOLD_RELEASE / 2, 1)])


def counted_frequency(time, clock, start, stop):
    """Mean frequency of a clock from its rising edges between start and stop."""
    edges = measure.crossings(time, clock, clock.max() / 2, +1)
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) < 3:
        raise ValueError(f"the clock gave {len(inside)} edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def free_runs(setting, bodies, saved, chain, step=COARSE_STEP, quick=False):
    """The open loop started from HOLD once for each body, side by side, and its CLKOUT frequency counted.

    chain lists (name, near): the order in which the operating points are found, each from the one named near; quick
    is passed to solve."""
    stop = HOLD_RELEASE + START_SETTLE + COUNT_WINDOW
    saved = ["v(clkout)"] + saved
    paths = []
    for name, near in chain:
        body = bodies[name] + hold_and_reset(setting) + resting(setting, "xbias.")
        lines = body + solve(setting, name, body, OPEN_LOOP_FILES, near, quick=quick) + [TRANSIENT_SOLVER]
        lines += deck.control(stop, step, saved, f"{name}.txt")
        paths.append(deck.write(setting, name, lines, OPEN_LOOP_FILES))
    deck.run_all(setting, paths, workers=min(2, len(paths)))
    found = {}
    for name in bodies:
        data = deck.waves(setting, name, saved, stop)
        found[name] = (counted_frequency(data["time"], data["v(clkout)"], stop - COUNT_WINDOW, stop), data)
    return found


# BAND NEAREST THE TARGET

def band_search(setting, step=COARSE_STEP, quick=False):
    """Frequency at VMID for band codes walked from BAND_START toward the target, and the code nearest the target.

    The code is read between the two runs on either side of the target, so the walk goes one code of BAND_CODES at a
    time toward the target and stops once two runs hold it between them, or at an end code. Every run is solved from
    the one before it, quick as solve takes it."""
    def body(code):
        return open_loop_core(setting, 1) + trim_and_select(setting, 0) + band_inputs(setting, [(0, code)])

    first = f"band_{BAND_START}"
    found = free_runs(setting, {first: body(BAND_START)}, ["v(vmid)"], [(first, None)], step, quick)
    vmid = float(np.mean(found[first][1]["v(vmid)"]))
    while True:
        codes = [code for code in BAND_CODES if f"band_{code}" in found]
        frequencies = np.array([found[f"band_{code}"][0] for code in codes])
        if np.any(np.diff(frequencies) <= 0):
            raise ValueError(f"band frequency is not monotonic in the code: {dict(zip(codes, frequencies))}")
        if TARGET_HZ < frequencies[0] and codes[0] != BAND_CODES[0]:
            next_code, near = BAND_CODES[BAND_CODES.index(codes[0]) - 1], codes[0]
        elif TARGET_HZ > frequencies[-1] and codes[-1] != BAND_CODES[-1]:
            next_code, near = BAND_CODES[BAND_CODES.index(codes[-1]) + 1], codes[-1]
        else:
            break
        found |= free_runs(setting, {f"band_{next_code}": body(next_code)}, ["v(vmid)"], [(f"band_{next_code}", f"band_{near}")], step, quick)
    chosen = int(np.clip(round(float(np.interp(TARGET_HZ, frequencies, codes))), 0, 63))
    return chosen, frequencies, vmid


# TUNING CURVE AT THE CHOSEN BAND

def tuning_name(volts):
    return f"tuning_{int(round(volts * 1000))}"


def nearest_band(setting, code):
    """The band-search run of this bench whose code is nearest."""
    return f"band_{min((one for one in BAND_CODES if (setting.folder, f'band_{one}') in SOLVED), key=lambda one: abs(one - code))}"


def held_vctrl(setting, code, volts):
    """The open loop with the pump off and VCTRL from a bench source."""
    source = [f"vvctrl_src vctrl_src 0 {volts:.6g}", "rvctrl_src vctrl_src vctrl 10"]
    return open_loop_core(setting, 0) + trim_and_select(setting, 0) + band_inputs(setting, [(0, code)]) + source


def tuning(setting, code, quick=False):
    """f against VCTRL with the pump off, VCTRL from a bench source; quick as solve takes it."""
    bodies = {tuning_name(volts): held_vctrl(setting, code, volts) for volts in TUNING_VOLTS}
    # the middle point is solved from the nearest band run, and each point outward from its inner neighbour
    middle = len(TUNING_VOLTS) // 2
    chain = [(tuning_name(TUNING_VOLTS[middle]), nearest_band(setting, code))]
    chain += [(tuning_name(TUNING_VOLTS[index]), tuning_name(TUNING_VOLTS[index + 1])) for index in reversed(range(middle))]
    chain += [(tuning_name(TUNING_VOLTS[index]), tuning_name(TUNING_VOLTS[index - 1])) for index in range(middle + 1, len(TUNING_VOLTS))]
    found = free_runs(setting, bodies, ["v(xclockgen.vring)"], chain, quick=quick)
    frequencies = np.array([found[name][0] for name in bodies])
    curve = measure.fit_curve(np.array(TUNING_VOLTS), frequencies, 2)
    vring = float(np.mean(found[list(bodies)[-1]][1]["v(xclockgen.vring)"]))
    return curve, frequencies, vring


def lock_point(setting, code, vctrl):
    """The operating point of the open loop at the lock voltage, which the decks of the closed loop start from."""
    body = held_vctrl(setting, code, vctrl)
    body += logic_input("hold", setting.vdd, 0) + logic_input("rstb", setting.vdd, 0) + resting(setting, "xbias.")
    solve(setting, "lock", body, OPEN_LOOP_FILES, tuning_name(min(TUNING_VOLTS, key=lambda volts: abs(volts - vctrl))))


def lock_voltage(curve):
    """VCTRL at which the fitted curve gives the locked frequency; it must lie inside the swept range."""
    grid = np.linspace(curve.low, curve.high, 2001)
    values = np.array([measure.evaluate(curve, volts) for volts in grid])
    if not values.min() <= LOCK_HZ <= values.max():
        raise ValueError(f"the band reaches only {values.min() / 1e9:.4f} to {values.max() / 1e9:.4f} GHz over the sweep")
    return float(np.interp(LOCK_HZ, values, grid)) if values[-1] > values[0] else float(np.interp(LOCK_HZ, values[::-1], grid[::-1]))


# LAG OF THE RING BEHIND VCTRL

LAG_VOLTS = 10e-3  # VCTRL steps from this far below the lock voltage to this far above it
LAG_AT = HOLD_RELEASE + START_SETTLE + COUNT_WINDOW  # the step follows a tuning run's count window
LAG_RUN = 12e-9  # after the step; at ss the frequency's lag was about 2 ns
LAG_WINDOW = 3e-9  # the window of steady frequency at the end
LAG_STOP = LAG_AT + LAG_RUN


def lag_source(vctrl):
    """VCTRL from a bench source that steps across vctrl at LAG_AT."""
    low, high = vctrl - LAG_VOLTS, vctrl + LAG_VOLTS
    return [f"vvctrl_src vctrl_src 0 {deck.pwl([(0.0, low), (LAG_AT - deck.LOGIC_EDGE / 2, low), (LAG_AT + deck.LOGIC_EDGE / 2, high)])}",
            "rvctrl_src vctrl_src vctrl 10"]


def lag_of(setting, name):
    """The lag of a finished deck with lag_source on VCTRL, HOLD released at HOLD_RELEASE and CLKOUT saved."""
    data = deck.waves(setting, name, ["v(clkout)"], LAG_STOP)
    edges = measure.crossings(data["time"], data["v(clkout)"], setting.vdd / 2, +1)
    return measure.frequency_lag(edges, LAG_AT, (HOLD_RELEASE + START_SETTLE, LAG_AT), (LAG_STOP - LAG_WINDOW, LAG_STOP))


def control_lag(setting, code, vctrl):
    """How long the ring's frequency lags a VCTRL step across the lock voltage, through vtoi and VRING, pump off."""
    body = open_loop_core(setting, 0) + trim_and_select(setting, 0) + band_inputs(setting, [(0, code)]) + lag_source(vctrl)
    body += hold_and_reset(setting) + resting(setting, "xbias.")
    lines = body + solve(setting, "lag", body, OPEN_LOOP_FILES, "lock") + [TRANSIENT_SOLVER]
    deck.run(setting, deck.write(setting, "lag", lines + deck.control(LAG_STOP, LOOP_STEP, ["v(clkout)"], "lag.txt"), OPEN_LOOP_FILES))
    return lag_of(setting, "lag")


# PUMP AND DETECTOR FIT

PUMP_OFFSETS = [0, 0.5e-9, 0.5e-9, 1.0e-9, 1.0e-9, 0, -0.5e-9, -0.5e-9, -1.0e-9, -1.0e-9, 0, 0]


def pump_fit(setting, vctrl, loads, delay=30e-12):
    """Up and down currents and the reset overlap, from the detector with FB offset from REF and VCTRL held."""
    first = 1e-9
    rising = first + np.arange(len(PUMP_OFFSETS)) / FREF
    body = ["vvdd vdd 0 {vdd}", "xdetector vdd 0 refin pd preset en t3 t2 t1 t0 fb vctrl ref ibdac ibcal ibvi detector"]
    body += reference_input("refin", rising, setting.vdd, guide=PUMP_GUIDE)
    body += [line.replace("refin", "fb") for line in reference_input("refin", rising + delay + np.array(PUMP_OFFSETS), setting.vdd, guide=PUMP_GUIDE)]
    body += static_logic(setting, {"pd": 0, "preset": 0, "en": 1} | {f"t{bit}": (TRIM >> bit) & 1 for bit in range(4)})
    body += loads + [f"vhold vhold_src 0 {vctrl:.5f}", "rhold vhold_src vctrl 10"] + pfd_rest(setting, "xdetector.")
    saved = ["v(refin)", "v(ref)", "v(fb)", "i(vhold)", "v(xdetector.up)", "v(xdetector.dn)"]
    stop = rising[-1] + 1 / FREF
    body += resting(setting, "xdetector.xbias.")
    state = solve(setting, "pump", body, ["detector.sp"], "lock", DETECTOR_PLACES)
    path = deck.write(setting, "pump", body + state + [TRANSIENT_SOLVER] + deck.control(stop, PUMP_STEP, saved, "pump.txt"), ["detector.sp"])
    deck.run(setting, path)
    data = deck.waves(setting, "pump", saved, stop)
    level = setting.vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], level, +1)
    fb = measure.crossings(data["time"], data["v(fb)"], level, +1)
    offsets = measure.phase_error_ps(ref, fb) / 1e12
    charges = []
    for edge in ref:
        window = (data["time"] >= edge - 1.5e-9) & (data["time"] <= edge + 2.5e-9)
        # the hold source takes in what the pump delivers
        charges.append(np.trapezoid(data["i(vhold)"][window], data["time"][window]))
    charges = np.array(charges)
    late, early = offsets > 0.2e-9, offsets < -0.2e-9
    up = np.polyfit(offsets[late], charges[late], 1)[0]
    down = np.polyfit(offsets[early], charges[early], 1)[0]  # early FB gives negative offsets and negative charge
    highs = measure.crossings(data["time"], data["v(xdetector.dn)"], level, +1)
    lows = measure.crossings(data["time"], data["v(xdetector.dn)"], level, -1)
    widths = [lows[lows > start][0] - start for start in highs[:-1] if np.any(lows > start)]
    inputs = measure.crossings(data["time"], data["v(refin)"], level, +1)
    passed = float(np.median([ref[ref > edge][0] - edge for edge in inputs if np.any(ref > edge)]))
    return {"iup": float(up), "idn": float(down), "treset": float(np.median(widths)), "delay": passed, "offsets": offsets, "charges": charges}


# SETTLING RUN

# 0.44 us: the wander row reads the last 20 cycles against 5 ps. From 120-cycle runs, the wander over the last 20 of
# the first 100, 110 and 120 cycles read 3.50, 1.50 and 0.89 ps at tt, 1.45, 0.88 and 0.98 at ss, 3.84, 2.02 and
# 0.56 at ff
SETTLE_CYCLES = 110
START_ERROR = 55e-12  # FB late at the first edge
FILTER_NODE = "vzero"  # between R1 and C1


def behavioural_ring(curve, vdd, vctrl, first_fb):
    """The fitted oscillator with its mux and divider, placing its first FB rising edge at first_fb."""
    values = model.merged({"f0": measure.evaluate(curve, curve.centre), "k1": curve.coefficients[1],
                           "k2": curve.coefficients[2] if len(curve.coefficients) > 2 else 0.0, "v0": curve.centre, "vdd0": vdd})
    phase0 = model.ring_phase(values, vctrl, vdd, first_fb)
    # FB edges are left to the error control: the marks placed for the digital pfd of the model stalled refbuf's steps.
    # CKMUX is held low, since nothing reads it here and resolving it would set the time step.
    return model.ring_line(values, phase0, name="xring", nodes="vctrl vdd 0 ckmux fb_source") + " marked=0 clocked=0"


def settle(setting, curve, vctrl, delay, loads):
    """Transistor reference path, detector, pump, filter and bias around the fitted oscillator, from 55 ps off."""
    first = 1e-9
    rising = first + np.arange(SETTLE_CYCLES) / FREF
    body = ["vvdd vdd 0 {vdd}", "xdetector vdd 0 refin pd preset en t3 t2 t1 t0 fb vctrl ref ibdac ibcal ibvi detector"]
    body += reference_input("refin", rising, setting.vdd, guide=SETTLE_GUIDE) + pfd_rest(setting, "xdetector.")
    body += static_logic(setting, {"pd": 0, "preset": 0, "en": 1} | {f"t{bit}": (TRIM >> bit) & 1 for bit in range(4)})
    body += loads + [behavioural_ring(curve, setting.vdd, vctrl, first + delay + START_ERROR), f"rfb fb_source fb {deck.REF_OHMS}"]
    # the default truncation tolerance let the step grow into REF edges until refbuf stopped with a time step too small
    body += [f".ic v(vctrl)={vctrl:.6f} v(xdetector.xlfilter.{FILTER_NODE})={vctrl:.6f}", ".option trtol=1"]
    saved = ["v(ref)", "v(fb)", "v(vctrl)"]
    stop = rising[-1] + 0.5 / FREF
    files = ["detector.sp", "model_blocks.sp"]
    body += resting(setting, "xdetector.xbias.")
    state = solve(setting, "settle", body, files, "lock", DETECTOR_PLACES)
    path = deck.write(setting, "settle", body + state + deck.control(stop, SETTLE_STEP, saved, "settle.txt"), files)
    deck.run(setting, path)
    data = deck.waves(setting, "settle", saved, stop)
    return phase_errors(setting, data), data


# STARTING STATE OF DECKS WITH THE PFD

PFD_HIGH = ["uclk", "xu", "yu", "yut", "dclk", "xd", "yd", "ydt", "rstb0"]
PFD_LOW = ["upi", "ustack", "dni", "dstack", "rst", "rsts"]


def pfd_rest(setting, detector):
    """.ic lines that hold the pfd at rest (X and Y high, UP and DN low) while ngspice solves the rest of the deck.

    Left free, Newton stopped on a metastable point of the reset loop (UP and DN near 0.6 V, RST near 0.3 V) at tt,
    and at ff the whole loop found no operating point at all, while it converged at once with the pfd held. The
    transient releases the pfd at time zero, so an FB that starts high only gives one reset pulse there."""
    levels = {f"{detector}xpfd.{node}": setting.vdd for node in PFD_HIGH} | {f"{detector}xpfd.{node}": 0.0 for node in PFD_LOW}
    levels |= {f"{detector}up": 0.0, f"{detector}upb": setting.vdd, f"{detector}dn": 0.0, f"{detector}dnb": setting.vdd}
    return deck.initial(levels)


def refbuf_rest(setting, prefix):
    """.ic lines that hold refbuf at rest with its input low while ngspice solves the rest of the deck.

    At ss and -40 C the blocks bench's reset deck found no operating point, with Newton stuck at SQ1."""
    levels = {"sq1": setting.vdd, "sq2": 0.0, "sq3": setting.vdd}
    return deck.initial({f"{prefix}xrefbuf.{node}": volts for node, volts in levels.items()})


def node_voltages(path):
    """Node voltages that ngspice wrote with wrnodev; a file with none, or with a NaN or infinite one, fails.

    Newton can end on NaN nodes with no error in the log, so such a point is no solution."""
    voltages = {node: float(volts) for node, volts in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", path.read_text())}
    if not voltages:
        raise RuntimeError(f"{path.name} holds no node voltages")
    strange = [node for node, volts in voltages.items() if not math.isfinite(volts)]
    if strange:
        raise RuntimeError(f"{path.name}: {len(strange)} nodes are not finite, {strange[0]} first")
    return voltages


RESTING_LOCK = threading.RLock()
RESTING = {}  # node voltages of this process's own rest runs, by bench folder and block
FREE_BIAS = ("pfilt", "nfilt")  # the filtered mirror gates, which gate leakage through the 560 kOhm filter sets


def rest_run(setting, name, body, analysis="op"):
    """Node voltages at the end of a short run made once a bench run, by name.

    A run that fails from nothing is tried again from the same run made in another folder of this process (the
    bias alone at the other end of the temperature range), since at tt, -40 C with R and C at 1.2 the bias alone
    found no point from nothing and did from the 25 C solution."""
    with RESTING_LOCK:
        if (setting.folder, name) not in RESTING:
            (setting.folder / f"{name}.nodes").unlink(missing_ok=True)
            control = [".control", analysis, f"wrnodev {name}.nodes", "echo bench done", ".endc"]
            try:
                deck.run(setting, deck.write(setting, name, body + control))
                RESTING[setting.folder, name] = node_voltages(setting.folder / f"{name}.nodes")
            except RuntimeError:
                known = [voltages for (folder, other), voltages in RESTING.items() if other == name and folder != setting.folder]
                if not known:
                    raise
                (setting.folder / f"{name}.nodes").unlink(missing_ok=True)
                deck.run(setting, deck.write(setting, f"{name}_near", body + nodeset_lines(known[0]) + control))
                RESTING[setting.folder, name] = node_voltages(setting.folder / f"{name}.nodes")
    return RESTING[setting.folder, name]


# The open loop's nodes as they are named in the decks that hold its blocks
DETECTOR_PLACES = {"xbias.": "xdetector.xbias.", "xcpump.": "xdetector.xcpump.", "xlfilter.": "xdetector.xlfilter.",
                   "xclockgen.xvtoi.": "xvtoi.", "xclockgen.xdac.": "xdac."}
LOOP_PLACES = {"xbias.": "xpll.xdetector.xbias.", "xcpump.": "xpll.xdetector.xcpump.", "xlfilter.": "xpll.xdetector.xlfilter.",
               "xclockgen.": "xpll.xclockgen."}
SOLVED = {}  # operating points of this process's own decks, by bench folder and name


def solution(setting, name):
    """Lines that start a transient on the operating point found for name."""
    return guess(setting, name)


def guess(setting, near, places=None, body=None):
    """.nodeset lines from the operating point named near, its nodes renamed by places where the decks differ.

    Given the deck's body, the band DAC is first moved to the deck's own band code (see recoded)."""
    if near is None:
        return []
    voltages = SOLVED[setting.folder, near]
    if body is not None:
        voltages = recoded(voltages, band_levels(body, setting.vdd), setting.vdd)
    return nodeset_lines(voltages, places)


def band_levels(body, vdd):
    """B[5:0] at time zero, by bit, from the deck's band sources; empty for a deck without them."""
    levels = {}
    for line in body:
        if not re.match(r"vb\d_src ", line):
            continue
        match = re.match(r"vb(\d)_src b(\d)_src 0 pwl\(\s*0(?:\.0*)?(?:e[-+]?0+)?\s+([-+0-9.eE]+)[\s)]", line)
        if match is None or match[1] != match[2]:
            raise ValueError(f"unreadable band source: {line}")
        levels[int(match[1])] = int(float(match[3]) > vdd / 2)
    if levels and sorted(levels) != list(range(6)):
        raise ValueError(f"the deck drives band bits {sorted(levels)}, not B[5:0]")
    return levels


def recoded(voltages, levels, vdd):
    """A solution's node voltages with each band DAC slice whose bit differs from levels set like a slice of the
    same solution that is already at the new level.

    The slices share one current density, so every on slice sits at the same voltages, and every off slice too. At
    ss, Newton, source stepping and the transient op failed from the neighbouring band's point until gmin stepping
    found it (17 to 25 s a try), while the same guess with the turned-on slice set like an on slice converged at
    once (1.8 s)."""
    old = {bit: int(voltages[f"b{bit}"] > vdd / 2) for bit in levels if f"b{bit}" in voltages}
    moved = dict(voltages)
    for prefix in sorted({node[:-len("xdac.bit0")] for node in voltages if re.search(r"xdac\.bit\d$", node)}):
        for bit, level in levels.items():
            if bit not in old or old[bit] == level:
                continue
            donor = next((other for other in sorted(old) if old[other] == level), None)
            if donor is None:
                continue
            moved[f"b{bit}"] = voltages[f"b{donor}"]
            for suffix in ("", "_mid"):
                moved[f"{prefix}xdac.bit{bit}{suffix}"] = voltages[f"{prefix}xdac.bit{donor}{suffix}"]
    return moved


def nodeset_lines(voltages, places=None):
    """.nodeset lines from node voltages, sources left out, the nodes renamed by places where the decks differ."""
    lines = []
    for node, volts in voltages.items():
        if node.endswith("_src"):
            continue
        if places is None:
            lines.append(f".nodeset v({node})={volts:.6g}")
            continue
        for old, new in places.items():
            if node.startswith(old):
                lines.append(f".nodeset v({new}{node[len(old):]})={volts:.6g}")
    return lines


# Source stepping at once when Newton fails from the first guess, which found the open loop's first point in 8 s
# at tt against 45 s through gmin stepping, within 8 uV. At ss source stepping failed for every free run of the loop
# bench (19 to 27 s a try) and gmin stepping followed, so once a quick try has failed in a bench's folder, the
# bench's later decks go straight to gmin stepping.
QUICK_OP = [".option gminsteps=0"]
QUICK_FAILED = set()  # bench folders in which a quick try has failed
# At ss (-40 C) every quick try from nothing failed after 18 to 27 s, on the band runs' first point and on the
# decks whose guess failed, while gmin stepping found the first point in 25 to 27 s. Below this temperature (C)
# quick keeps QUICK_OP for a guess only.
QUICK_COLDEST = 0.0


def solve(setting, name, body, includes, near=None, places=None, quick=False):
    """The operating point of a deck, and .nodeset lines that give it back to the deck's transient.

    Newton strays into NaN in some decks and not in others that differ only in a band code or VCTRL, and which ones
    fail moves with the first guess, so the point is sought from a nearby solution and then from nothing. The
    transient's own operating point then starts on the solution and gives it again. quick tries every start with
    QUICK_OP first, and then again without it, except the start from nothing below QUICK_COLDEST, until a quick
    try fails in the bench's folder. A deck that holds nodes by .ic is last tried with those voltages as a guess
    only, since at ss and -40 C the held bias core sent Newton to a time step too small at its drain in decks whose
    copies with .nodeset converged. The last try takes the KLU solver."""
    control = [".control", "tran 1p 1p", f"wrnodev {name}_op.nodes", "echo bench done", ".endc"]
    attempts = [guess(setting, near, places, body), []] if near is not None else [[]]
    if quick:
        cold = setting.temperature() < QUICK_COLDEST
        attempts = [QUICK_OP + first for first in attempts if first or not cold] + attempts
    tries = [(body, first) for first in attempts]
    if any(line.startswith(".ic ") for line in body):
        tries.append(([".nodeset " + line[4:] if line.startswith(".ic ") else line for line in body], []))
    # KLU found the point of the code deck at ff and -40 C where the default solver stopped at a time step too small
    tries.append((body, [TRANSIENT_SOLVER]))
    failures = []
    for number, (lines, first) in enumerate(tries):
        hurried = first[:len(QUICK_OP)] == QUICK_OP
        if hurried and setting.folder in QUICK_FAILED:
            continue
        (setting.folder / f"{name}_op.nodes").unlink(missing_ok=True)
        try:
            deck.run(setting, deck.write(setting, f"{name}_op{number}", lines + first + control, includes))
            SOLVED[setting.folder, name] = node_voltages(setting.folder / f"{name}_op.nodes")
        except RuntimeError as error:
            failures.append(str(error))
            if hurried:
                QUICK_FAILED.add(setting.folder)
            continue
        return guess(setting, name)
    raise RuntimeError(f"no operating point for {name}: " + "; ".join(failures))


def held_nodes(voltages, instance="xbias."):
    """The nodes of one bias instance in a rest run's solution, less FREE_BIAS, by their names inside the bias.

    A solution that lacks a free node or holds no other node of the bias fails, since the filter would then be held or
    the bias left free without a word."""
    inside = {node[len(instance):]: volts for node, volts in voltages.items() if node.startswith(instance)}
    missing = [node for node in FREE_BIAS if node not in inside]
    if missing:
        raise RuntimeError(f"the bias alone reports no node {', '.join(missing)}")
    held = {node: volts for node, volts in inside.items() if node not in FREE_BIAS}
    if not held:
        raise RuntimeError(f"the bias alone reports no node of {instance.rstrip('.')} to hold")
    return held


def resting(setting, bias):
    """.ic lines that hold every node of the bias at its operating point while ngspice solves the rest.

    The bias sent Newton to NaN at some band codes and VCTRL levels, so every node inside it is held at the operating
    point of the bias alone, the inner nodes of its series stacks too, since with only the named nodes of its cores
    held the loop bench at ss found no point for its band runs. The filtered gates are left free. A run started
    with uic instead leaves the devices' internal nodes at zero, and the kick moves the bias filter, which takes
    microseconds to recover and shifts the ring by a few percent."""
    alone = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias", "vcp ibcp 0 {vdd/2}", "vctrl vctrl 0 {vdd/2}"]
    alone += static_logic(setting, {"pd": 0}) + bias_loads(BAND_CODES[len(BAND_CODES) // 2], RING_OHMS)
    voltages = rest_run(setting, "bias_alone", alone)
    return deck.initial({bias + node: volts for node, volts in held_nodes(voltages).items()})


# TEN REFERENCE CYCLES ON TRANSISTORS

PRE_ROLL = 1  # REF edges before the ten cycles, the first on the open run's FB edge
CYCLES = 10
STEP_CYCLE = 4  # first of the ten cycles whose REF edge is moved
REF_STEP = 20e-12
SELECT = ["sel4", "sel3", "sel2", "sel1", "sel0"]
FIRST_FB = 1.2e-9  # earliest FB edge that the reference is placed on, well after the open run turns the pump off


def transistor_deck(setting, name, code, vctrl, enable, rising, stop, resume=None, nodes=None):
    """The whole loop on transistors, SEL from the RTL through d_cosim with spread off.

    Every run starts from the same operating point with the pump on and REFIN low, so FB keeps the open run's edges
    until the first REF edge: the divider's TSPC nodes have more than one DC solution, and a deck that differs at time
    zero can land on another. resume is (time, node voltages) from a lead run that wrote them (nodes): the deck then
    goes on from that time, its sources shifted by it and every node held at the lead's voltage while ngspice finds
    the devices' internal nodes."""
    since = 0.0 if resume is None else resume[0]
    body = pll_instance() + ["vlogic vdl 0 {vdd}"]
    if resume is None:
        body += [f"xselect vdl 0 ref rstb spread {' '.join(SELECT)} select_cosim"] + hold_and_reset(setting)
        body += logic_input("en", setting.vdd, 1, [] if enable else [(EN_OFF, 0)])
    else:
        if since < HOLD_RELEASE + deck.LOGIC_EDGE or since < EN_OFF + deck.LOGIC_EDGE:
            raise ValueError(f"a run can go on from {since * 1e9:.2f} ns only once HOLD, RSTB and EN have settled")
        # The select logic's registers do not carry over, so its own reset is pulsed at the start. With spread off it
        # holds SEL at 0 throughout, as it did in the lead run.
        body += [f"xselect vdl 0 ref rstb_logic spread {' '.join(SELECT)} select_cosim"]
        body += logic_input("rstb_logic", setting.vdd, 0, [(deck.LOGIC_EDGE, 1)]) + static_logic(setting, {"hold": 0, "rstb": 1, "en": enable})
    body += trim_and_select(setting) + band_inputs(setting, [(0, code)])
    body += static_logic(setting, {"pd": 0, "preset": 0, "cal": 0, "spread": 0})
    rising = np.asarray(rising, dtype=float)
    if np.any((rising > since - 2e-9 - deck.REF_EDGE) & (rising <= since + deck.REF_EDGE)):
        raise ValueError(f"REFIN must be low and still at {since * 1e9:.2f} ns")
    later = rising[rising > since] - since
    body += reference_input("refin", later, setting.vdd) if len(later) else logic_input("refin", setting.vdd, 0)
    body += [".option klu"]
    saved = ["v(ref)", "v(fb)", "v(ckmux)", "v(clkout)", "v(vctrl)", "i(vvdd)"] + [f"v({bit})" for bit in SELECT]
    files = LOOP_FILES + ["select_cosim.sp"]
    if resume is not None:
        state = deck.initial({node: volts for node, volts in resume[1].items() if not node.endswith("_src")})
    else:
        body += [f".ic v(vctrl)={vctrl:.6f} v(xpll.xdetector.xlfilter.{FILTER_NODE})={vctrl:.6f}"] + pfd_rest(setting, "xpll.xdetector.")
        body += resting(setting, "xpll.xdetector.xbias.")
        state = solve(setting, "open", body, files, "lock", LOOP_PLACES) if name == "open" else solution(setting, "open")
    control = deck.control(stop - since, LOOP_STEP, saved, f"{name}.txt", nodes=nodes)
    path = deck.write(setting, name, body + state + control, files)
    return path, saved


def open_loop_edge(setting, code, vctrl):
    """The first FB rising edge after FIRST_FB with the pump off, and the CKMUX frequency from then on."""
    stop = HOLD_RELEASE + 1.25 / FREF
    path, saved = transistor_deck(setting, "open", code, vctrl, 0, [], stop)
    deck.run(setting, path)
    data = deck.waves(setting, "open", saved, stop)
    edges = measure.crossings(data["time"], data["v(fb)"], setting.vdd / 2, +1)
    edges = edges[edges > FIRST_FB]
    if not len(edges):
        raise ValueError(f"the open loop gave no FB edge between {FIRST_FB * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(edges[0]), counted_frequency(data["time"], data["v(ckmux)"], FIRST_FB, stop)


def reference_edges(first_fb, delay, step):
    """REFIN rising edges: the first on the open run's FB edge, then periodic, moved by step from STEP_CYCLE on."""
    cycles = np.arange(PRE_ROLL + CYCLES)
    return first_fb + cycles / FREF + np.where(cycles >= PRE_ROLL + STEP_CYCLE, step, 0.0) - delay


SPLIT_LEAD = 1e-9  # the lead run ends this long before the first moved REF edge, with REF low and the pump idle


# The runs end this long after the last REFIN edge, once REF, FB and the CKMUX edge after FB have crossed. That CKMUX
# edge came 0.19 to 0.22 ns after the last REFIN edge at tt, ss and ff.
STOP_AFTER = 0.4e-9


def lead_run(setting, code, vctrl, delay, first_fb):
    """The lead run that the ten cycles with and without the REF step share, up to just before the step.

    Returns its vectors and where it ended (time, node voltages), from which both go on."""
    split = reference_edges(first_fb, delay, 0.0)[PRE_ROLL + STEP_CYCLE] - SPLIT_LEAD
    path, saved = transistor_deck(setting, "lead", code, vctrl, 1, reference_edges(first_fb, delay, 0.0), split, nodes="lead.nodes")
    (setting.folder / "lead.nodes").unlink(missing_ok=True)
    deck.run(setting, path)
    return deck.waves(setting, "lead", saved, split), (split, node_voltages(setting.folder / "lead.nodes"))


def closed_runs(setting, code, vctrl, delay, first_fb, lead):
    """The ten cycles with and without the REF step, which go on side by side from the lead run.

    Both go on from the lead's node voltages in the same way, and restarted at 12 ns at tt a run kept the
    uninterrupted run's CKMUX edges within 0.06 ps and VCTRL within 3 uV. The run without the step is needed whole:
    at tt its FB - REF moved from -0.4 to +16.1 ps over the ten cycles, so the baseline of the step response
    cannot be drawn from the lead's four cycles."""
    data, resume = lead
    split = resume[0]
    runs = {}
    for name, step in (("closed", 0.0), ("step", REF_STEP)):
        rising = reference_edges(first_fb, delay, step)
        path, saved = transistor_deck(setting, name, code, vctrl, 1, rising, rising[-1] + STOP_AFTER, resume)
        runs[name] = (path, saved, rising[-1] + STOP_AFTER)
    deck.run_all(setting, [path for path, _, _ in runs.values()])
    return {name: joined(data, deck.waves(setting, name, saved, stop - split), split) for name, (_, saved, stop) in runs.items()}


def miscounts(name, data, level):
    """CKMUX cycles miscounted over a run's FB periods from the FB edge on its first counted REF edge to the last.

    The runs end soon after their last FB edge, so a period that the CKMUX record does not close fails."""
    fb = measure.crossings(data["time"], data["v(fb)"], level, +1)
    ref = measure.crossings(data["time"], data["v(ref)"], level, +1)
    if len(ref) < PRE_ROLL + 2:
        raise ValueError(f"the {name} run gave {len(ref)} REF edges, at least {PRE_ROLL + 2} needed")
    inside = fb[(fb > ref[PRE_ROLL] - 0.5 / FREF) & (fb < ref[-1] + 0.5 / FREF)]
    counted, periods = measure.count_error(measure.crossings(data["time"], data["v(ckmux)"], level, +1), inside, NDIV)
    if len(periods) != len(inside) - 1:
        raise ValueError(f"the {name} run's CKMUX record closes {len(periods)} of its {len(inside) - 1} FB periods")
    return counted


def joined(lead, rest, split):
    """One run's vectors from a lead run up to split and the run that went on from there."""
    before = lead["time"] < split
    return {key: np.concatenate([lead[key][before], rest[key] + (split if key == "time" else 0.0)]) for key in lead}


def phase_errors(setting, data):
    """FB - REF in ps at every REF rising edge of a run."""
    level = setting.vdd / 2
    return measure.phase_error_ps(measure.crossings(data["time"], data["v(ref)"], level, +1), measure.crossings(data["time"], data["v(fb)"], level, +1))


def cycle_errors(setting, data):
    errors = phase_errors(setting, data)
    if len(errors) < PRE_ROLL + CYCLES:
        raise ValueError(f"{len(errors)} REF cycles paired, {PRE_ROLL + CYCLES} needed")
    return errors[PRE_ROLL:PRE_ROLL + CYCLES]


# PHASE LAW FROM SEVERAL STARTS

STARTS = {"seed1": 1, "seed2": 2, "mode8": 8, "mode14": 14}
HOLD_ON, HOLD_OFF = 1.0e-9, 1.6e-9  # start switches applied after a free run from the planted state
BEFORE_HOLD = (0.45e-9, 0.95e-9)
LAW_WINDOW = (3.8e-9, 4.4e-9)  # from 2.2 ns after the start switches open, over two ring periods and more
MODES = (8, 11, 14)
WALK_HOST = "seed1"  # the start that goes on through the ring walk once its phase law has been read


def tap(step):
    return f"v(xclockgen.p{step})"


def ring_node(step):
    return f"xclockgen.xosc.n[{step}]"


def planted_state(start, vring):
    """Ring node voltages: a snapshot of phase mode p, or seeded random levels."""
    if start in MODES:
        levels = {}
        for step in range(STEPS):
            cell = 2 * step % STEPS  # the unit cell at phase s in mode 11
            phase = (start * (cell % 7) + 14 * (cell // 7)) % STEPS
            levels[step] = vring if phase < STEPS / 2 else 0.0
        return levels
    draw = np.random.default_rng(start)
    return {step: float(draw.uniform(0, vring)) for step in range(STEPS)}


def phases_core(setting, code, walked=False):
    """The open loop at the chosen band, with SEL static at 0 or, for the walk, left to the caller's sources."""
    return open_loop_core(setting, 1) + trim_and_select(setting, None if walked else 0) + band_inputs(setting, [(0, code)])


def operating_point(setting, code):
    """Node voltages with the ring free and HOLD low, for the runs that start from a planted ring state."""
    body = phases_core(setting, code) + logic_input("hold", setting.vdd, 0) + logic_input("rstb", setting.vdd, 0)
    body += resting(setting, "xbias.")
    solve(setting, "phases", body, OPEN_LOOP_FILES, nearest_band(setting, code), quick=True)
    return SOLVED[setting.folder, "phases"]


def tap_edges(data, level, after, until):
    """The first rising edge of each tap at or after tap 0's first edge past after, and the period up to until."""
    zero = measure.crossings(data["time"], data[tap(0)], level, +1)
    zero = zero[(zero > after) & (zero <= until)]
    if len(zero) < 2:
        raise ValueError(f"tap 0 rose {len(zero)} times from {after * 1e9:.2f} to {until * 1e9:.2f} ns, 2 needed")
    period = float(np.median(np.diff(zero)))
    found = {}
    for step in range(STEPS):
        edges = measure.crossings(data["time"], data[tap(step)], level, +1)
        edges = edges[edges >= zero[0] - 1e-15]
        if not len(edges):
            raise ValueError(f"tap {step} did not rise after {zero[0] * 1e9:.3f} ns")
        found[step] = float(edges[0])
    return found, period


def walk_stop(fb_period):
    """Latest end of the host run, which the sequencer ends at its done state: the walk's FB periods from the first FB
    edge after WALK_RELEASE, which comes up to a period late, with 10 % to spare."""
    return WALK_RELEASE + (len(RING_WALK) + 1) * fb_period * 1.1


def stopping(control, condition):
    """A .control block with a stop condition set before its transient."""
    index = next(index for index, line in enumerate(control) if line.startswith("tran "))
    return control[:index] + [f"stop {condition}"] + control[index:]


def start_decks(setting, code, nodes, fb_period):
    """The ring from planted states: every node is held by .ic at the operating point with the ring nodes replaced
    while ngspice solves the devices' internal nodes, and released at time zero.

    Started with uic instead, the internal nodes began at zero, and the kick moved the bias and put the ring 4 % slow
    (the phase law of seed 1 at tt read 0.014 LSB, against 0.0017 from the held start). The host start then walks the
    select, from FB, through every step from -3 to +2."""
    vring = nodes.get("xclockgen.vring", setting.vdd / 2)
    decks = {}
    for name, start in STARTS.items():
        state = nodes | {ring_node(step): volts for step, volts in planted_state(start, vring).items()}
        hosted = name == WALK_HOST
        body = phases_core(setting, code, walked=hosted) + logic_input("hold", setting.vdd, 0, [(HOLD_ON, 1), (HOLD_OFF, 0)])
        body += logic_input("rstb", setting.vdd, 0, [(HOLD_RELEASE / 2, 1)]) + deck.initial(state)
        if hosted:
            # The walk's first period holds 0 and reloads it, its step of 0, on a STROBE that can fall inside the law
            # window, which it leaves alone: SEL has not moved and reaches no tap. SEL first moves a period later,
            # and that load comes after the window.
            body += select_sequence(setting, f"start_{name}", RING_WALK, WALK_RELEASE)
        stop = walk_stop(fb_period) if hosted else LAW_WINDOW[1]
        control = deck.control(stop, LAW_STEP, start_saved(hosted), f"start_{name}.txt")
        if hosted:
            control = stopping(control, f"when v(walk_done) > {setting.vdd / 2:.4g}")
        decks[name] = (deck.write(setting, f"start_{name}", body + control, OPEN_LOOP_FILES), stop)
    return decks


def start_saved(hosted):
    return [tap(step) for step in range(STEPS)] + (["v(ckmux)", "v(fb)", "v(walk_done)"] + [f"v({bit})" for bit in SELECT] if hosted else [])


def start_figures(setting, decks):
    """Phase law before and after the start switches for every start, and the host's own record for its walk."""
    level, figures, host = setting.vdd / 2, [], None
    for name, (_, stop) in decks.items():
        if name == WALK_HOST:
            data = deck.waves(setting, f"start_{name}", start_saved(True))
            if data["v(walk_done)"][-1] < setting.vdd / 2:
                raise RuntimeError(f"start_{name} ended at {data['time'][-1] * 1e9:.3f} ns before its select walk was done")
        else:
            data = deck.waves(setting, f"start_{name}", start_saved(False), stop)
        early, period = tap_edges(data, level, BEFORE_HOLD[0], LAW_WINDOW[1])
        late, period_late = tap_edges(data, level, *LAW_WINDOW)
        figures.append((f"{name}_law_before_hold_lsb", measure.phase_law_error_lsb(early, period), "free run from the planted state"))
        figures.append((f"{name}_law_lsb", measure.phase_law_error_lsb(late, period_late), "after the start switches"))
        host = data if name == WALK_HOST else host
    return figures, host


# SELECT SEQUENCE FROM FB

def sequence_states(codes):
    """d_state table: code 0 in reset, then the next code of the list at each clock, and at the clock after the last
    one the same code with the done output high."""
    lines = []
    table = [(code, 0) for code in [0] + list(codes)] + [(codes[-1], 1)]
    for state, (code, done) in enumerate(table):
        bits = " ".join("1s" if level else "0s" for level in code_bits(code, 5) + [done])
        lines += [f"{state} {bits} {idle} -> {min(state + 1, len(table) - 1)}" for idle in (0, 1)]
    return "\n".join(lines) + "\n"


def select_sequence(setting, name, codes, release):
    """SEL held at 0 until release, then moved to the next code SELECT_DELAY after each FB rising edge.

    In lock the select logic runs on REF, which lies on FB, so a sequence clocked by FB keeps that timing and
    needs no probe run to place its edges. It drives the SEL pins as logic_input does, through LOGIC_OHMS, and
    raises walk_done on the FB edge that closes the last code's period, which ends the run."""
    (setting.folder / f"{name}.states").write_text(sequence_states(codes))
    reset = deck.pwl([(0.0, setting.vdd), (release - deck.LOGIC_EDGE / 2, setting.vdd), (release + deck.LOGIC_EDGE / 2, 0.0)])
    logic = " ".join(f"{bit}_logic" for bit in SELECT)
    lines = [f"vwalk_reset walk_reset 0 {reset}", "vwalk_idle walk_idle 0 0",
             "awalk_sense [fb walk_reset walk_idle] [walk_clock walk_clear walk_input] walk_sense",
             f"awalk [walk_input] walk_clock walk_clear [{logic} done_logic] walk_states",
             f"awalk_drive [{logic} done_logic] [{' '.join(f'{bit}_src' for bit in SELECT)} walk_done] walk_drive",
             "rwalk_done walk_done 0 1meg"]
    lines += [f"r{bit}_src {bit}_src {bit} {deck.LOGIC_OHMS}" for bit in SELECT]
    # bridge delays are set, since the XSPICE default is 1 ns
    lines += [".model walk_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
              f'.model walk_states d_state(clk_delay={SELECT_DELAY:.4g} reset_delay=1e-12 state_file="{name}.states" reset_state=0)',
              f".model walk_drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={deck.LOGIC_EDGE:.4g} t_fall={deck.LOGIC_EDGE:.4g})"]
    return lines


# MUX WALK

WALK = [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 19, 17, 15, 13, 11, 9, 7, 5, 3, 0,
        21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 1]  # after the cleared 0, every code once and every step from -3 to +2
# From the cleared 0, every step from -3 to +2 once. The sequencer leaves reset as the start switches release the
# ring, so the first FB period after that holds 0 and its STROBE reloads it, the step of 0; the phase is read late in
# each period, in this one after the law window. Led by 2, 3, 3, 2, 0, 18 from the law window, the walk took a period
# more (the first FB edge after the window came 1.45 ns after it at tt).
RING_WALK = [0, 2, 3, 2, 0, 18]
WALK_RELEASE = HOLD_OFF
SELECT_DELAY = 0.3e-9  # SEL moves this long after an FB rising edge, as logic on REF does in lock
WALK_TAIL = 0.1e-9  # a run goes on this long after its last judged FB edge


def step_of(old, new):
    """Phase step in T/21 from one select code to the next; codes 21 to 31 select input 0."""
    return ((min(new, 21) % STEPS) - (min(old, 21) % STEPS) + 10) % STEPS - 10


def input_of(code):
    return min(code, 21) % STEPS


def select_edges(codes, start, period):
    """Predicted FB rising edges and the SEL changes, each just after an edge, for a list of codes."""
    edges, changes = [start], [(HOLD_RELEASE, codes[0])]
    for index in range(1, len(codes)):
        changes.append((edges[-1] + SELECT_DELAY, codes[index]))
        edges.append(edges[-1] + period * (1 + step_of(codes[index - 1], codes[index]) / (NDIV * STEPS)))
    return edges, changes


def select_inputs(setting, changes):
    lines = []
    for bit in range(5):
        lines += logic_input(f"sel{bit}", setting.vdd, 0, [(time, (new >> bit) & 1) for time, new in changes])
    return lines


def walk_figures(setting, data, zero, period, since, codes):
    """Narrowest CKMUX pulse, miscounts and the selected phase over the FB periods after since, which must hold codes.

    zero holds the rising edges of input 0 and period is the clock period of the inputs."""
    level = setting.vdd / 2
    fb = measure.crossings(data["time"], data["v(fb)"], level, +1)
    fb = fb[fb > since]
    clock = measure.crossings(data["time"], data["v(ckmux)"], level, +1)
    held, offsets = [], []
    for start, stop in zip(fb[:-1], fb[1:]):
        index = np.searchsorted(data["time"], start + 0.5 * (stop - start))
        selected = sum(int(data[f"v({bit})"][index] > level) << (4 - place) for place, bit in enumerate(SELECT))
        held.append(selected)
        # CKMUX edges late in the period, after the mux has moved, against input 0
        for tick in clock[(clock > start + 0.75 * (stop - start)) & (clock < stop - period)]:
            before = zero[zero <= tick][-1]
            offsets.append(((tick - before) / period * STEPS - input_of(selected)) % STEPS)
    if held[:len(codes)] != list(codes):
        raise ValueError(f"the FB periods after {since * 1e9:.2f} ns held codes {held}, not {list(codes)}")
    pulse = measure.min_pulse_ps(data["time"], data["v(ckmux)"], level, fb[0], data["time"][-1])
    counted, periods = measure.count_error(clock, fb, NDIV, data["time"][-1])
    if len(periods) != len(fb) - 1:
        raise ValueError(f"the CKMUX record spans {len(periods)} of the {len(fb) - 1} FB periods after {since * 1e9:.2f} ns")
    return pulse, counted, held, np.array(offsets)


def phase_spread(offsets):
    return float(np.ptp(np.unwrap(offsets / STEPS * 2 * np.pi) / (2 * np.pi) * STEPS))


def ring_walk(setting, data):
    """The host start's ring, tap buffers, mux and divider through one select step of every size, over the FB periods
    from the first after the start switches release the ring."""
    zero = measure.crossings(data["time"], data[tap(0)], setting.vdd / 2, +1)
    zero = zero[zero > WALK_RELEASE]
    period = float(np.median(np.diff(zero)))
    pulse, counted, _, offsets = walk_figures(setting, data, zero, period, WALK_RELEASE, RING_WALK)
    source = f"ring walk over every step from -3 to +2, step 0 first, from the first FB period after the {WALK_HOST} start's HOLD"
    return [("mux_min_pulse_ps", pulse, source), ("mux_count_error", counted, "CKMUX cycles per FB period against 16, over the ring walk"),
            ("mux_phase_spread_lsb", phase_spread(offsets), "CKMUX phase less the selected step, over the ring walk"),
            ("walk_ring_ghz", 1e-9 / period, "tap 0 over the ring walk, at the band search's code")]


# EVERY SELECT CODE ON THE MUX AND DIVIDER

CLOCK_PERIOD = 1 / LOCK_HZ
CLOCK_START = 0.1e-9  # the sources first switch after the run has left its operating point
LIVE = (1e-9, 0.5e-9)  # an input runs from this long before the load that selects it to this long after the next load


def clock_points(step, windows, vdd):
    """Input step of a 4 GHz phase set, switching only inside the windows and low outside them."""
    merged = []
    for first, last in sorted(windows):
        first = max(first, CLOCK_START)
        if merged and first <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], last))
        else:
            merged.append((first, last))
    points = [(0.0, 0.0)]
    for first, last in merged:
        cycle = max(0, int(np.ceil((first - step * CLOCK_PERIOD / STEPS) / CLOCK_PERIOD)))
        while (rising := cycle * CLOCK_PERIOD + step * CLOCK_PERIOD / STEPS) + CLOCK_PERIOD < last:
            falling = rising + CLOCK_PERIOD / 2
            points += [(rising - deck.LOGIC_EDGE / 2, 0.0), (rising + deck.LOGIC_EDGE / 2, vdd),
                       (falling - deck.LOGIC_EDGE / 2, vdd), (falling + deck.LOGIC_EDGE / 2, 0.0)]
            cycle += 1
    return points


def divider_path(setting, windows, changes):
    """The mux and divider alone, every input a 4 GHz phase source live inside its windows."""
    body = ["vvdd vdd 0 {vdd}", f"xmux vdd 0 {' '.join(f'p{step}' for step in reversed(range(STEPS)))} {' '.join(SELECT)} strobe rstb ckmux phase_mux",
            "xdiv vdd 0 ckmux fb strobe div16"]
    body += [f"cw_{node} {node} 0 {{cwire}}" for node in ["ckmux", "strobe", "fb"] + [f"p{step}" for step in range(STEPS)]]
    for step in range(STEPS):
        body += [f"vp{step}_src p{step}_src 0 {deck.pwl(clock_points(step, windows.get(step, []), setting.vdd))}",
                 f"rp{step}_src p{step}_src p{step} {deck.LOGIC_OHMS}"]
    body += logic_input("rstb", setting.vdd, 0, [(HOLD_RELEASE / 2, 1)]) + select_inputs(setting, changes)
    return body


def code_probe(setting, abandon=None):
    """The first FB rising edge of the divider path after HOLD_RELEASE, with the select at 0. The run stops on it (1.4
    ns at tt), or at the latest 1.25 FB periods after HOLD_RELEASE."""
    stop = HOLD_RELEASE + 1.25 * NDIV * CLOCK_PERIOD
    body = divider_path(setting, {0: [(0.0, stop)]}, [(0.0, 0)])
    state = solve(setting, "codes", body, [], quick=True)
    control = stopping(deck.control(stop, CODE_STEP, ["v(fb)"], "code_probe.txt"), f"when v(fb) > {setting.vdd / 2:.4g} when time > {HOLD_RELEASE:.4g}")
    deck.run(setting, deck.write(setting, "code_probe", body + state + control), abandon=abandon)
    data = deck.waves(setting, "code_probe", ["v(fb)"])
    edges = measure.crossings(data["time"], data["v(fb)"], setting.vdd / 2, +1)
    edges = edges[edges > HOLD_RELEASE]
    if not len(edges):
        raise ValueError(f"the divider path gave no FB edge from {HOLD_RELEASE * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(edges[0])


def code_walk(setting, start, abandon=None):
    """WALK on the divider path. The mux loads a code when STROBE rises, half an FB period after the edge that
    moved SEL, and each input runs only around the FB periods that select it."""
    half = NDIV * CLOCK_PERIOD / 2
    edges, changes = select_edges(WALK, start, NDIV * CLOCK_PERIOD)
    stop = edges[-1] + WALK_TAIL
    windows = {0: [(0.0, edges[0] + half + LIVE[1])]}
    for index in range(1, len(WALK)):
        windows.setdefault(input_of(WALK[index]), []).append((edges[index - 1] + half - LIVE[0], edges[index] + half + LIVE[1]))
    body = divider_path(setting, windows, changes)
    saved = ["v(ckmux)", "v(fb)"] + [f"v({bit})" for bit in SELECT]
    body += solution(setting, "codes") + deck.control(stop, CODE_STEP, saved, "codes.txt")
    deck.run(setting, deck.write(setting, "codes", body), abandon=abandon)
    return deck.waves(setting, "codes", saved, stop)


def every_code(setting, abandon=None):
    """WALK on the mux and divider alone, with RSTB held high, so that every one of the 32 codes is held a period."""
    data = code_walk(setting, code_probe(setting, abandon), abandon)
    zero = np.arange(0.0, data["time"][-1], CLOCK_PERIOD)
    pulse, counted, codes, offsets = walk_figures(setting, data, zero, CLOCK_PERIOD, HOLD_RELEASE, WALK[1:])
    source = "divider path from 4 GHz phase sources over every code and step, RSTB high"
    return [("codes_min_pulse_ps", pulse, source), ("codes_count_error", counted, source),
            ("mux_codes_seen", len(set(codes)), source), ("codes_phase_spread_lsb", phase_spread(offsets), source)]


# LOOP BENCH

RING_OHMS = 124.0  # VRING over the ring current near 4 GHz at tt, for the settling run's stand-in of the ring
SETTLE_RUN = "settling run: refbuf, pfd, cpump, lfilter, bias on transistors, oscillator with mux and div16 behavioural, fitted at this corner"
TRANSISTOR_RUN = "transistor run: every block on transistors, ten reference cycles from lock"
MODEL_RUN = "model run: behavioural loop fitted at this corner with the measured lag, same step"


def phases(setting):
    code, frequencies, _ = band_search(setting, LAW_STEP, quick=True)
    searched = [one for one in BAND_CODES if (setting.folder, f"band_{one}") in SOLVED]
    fb_period = NDIV / float(np.interp(code, searched, frequencies))
    nodes = operating_point(setting, code)
    decks = start_decks(setting, code, nodes, fb_period)

    # the host start is the longest run, so it goes first
    jobs = [lambda abandon: deck.run(setting, decks[WALK_HOST][0], abandon=abandon)]
    jobs += [lambda abandon, path=path: deck.run(setting, path, abandon=abandon) for name, (path, _) in decks.items() if name != WALK_HOST]
    deck.side_by_side(jobs)

    figures, host = start_figures(setting, decks)
    laws = [value for name, value, _ in figures if name.endswith("_law_lsb")]
    return ([("band_code", code, "band search at VMID"), ("phase_law_error_lsb", max(laws), f"worst of {len(laws)} starts after the start switches")]
            + figures + ring_walk(setting, host))


def model_step(setting, curve, pump, lag, step):
    values = {"f0": measure.evaluate(curve, curve.centre), "k1": float(curve.coefficients[1]), "k2": float(curve.coefficients[2]),
              "v0": curve.centre, "vdd0": setting.vdd, "iup": pump["iup"], "idn": pump["idn"], "treset": pump["treset"], "lag": lag,
              "header": setting.header, "step": step, "step_cycle": STEP_CYCLE, "cycles": CYCLES}
    return np.array(model.step(values, name=f"{setting.corner}_step_{int(step * 1e12)}ps")["errors"]) * 1e12


def loop(setting):
    figures = []
    code, _, _ = band_search(setting, quick=True)
    curve, _, _ = tuning(setting, code, quick=True)
    vctrl = lock_voltage(curve)
    loads = bias_loads(code, RING_OHMS)
    lock_point(setting, code, vctrl)
    with ThreadPoolExecutor(1) as pool:
        opened = pool.submit(open_loop_edge, setting, code, vctrl)
        pump = pump_fit(setting, vctrl, loads)
        first_fb, ckmux = opened.result()
    delay = pump["delay"]
    figures += [("band_code", code, "band search at VMID"), ("vctrl_lock_v", vctrl, "tuning fit"),
                ("kvco_mhz_per_v", measure.slope(curve, vctrl) / 1e6, "tuning fit")]
    figures.append(("open_ckmux_error_ppm", (ckmux / LOCK_HZ - 1) * 1e6, "transistor open run at the fitted lock voltage, pump off"))

    # the settling run and then the lag run go beside the lead run, and the two runs that go on from the lead side by
    # side after it
    with ThreadPoolExecutor(1) as pool:
        settling = pool.submit(settle, setting, curve, vctrl, delay, loads)
        lagging = pool.submit(control_lag, setting, code, vctrl)
        lead = lead_run(setting, code, vctrl, delay, first_fb)
        errors, _ = settling.result()
        lag = lagging.result()
    runs = closed_runs(setting, code, vctrl, delay, first_fb, lead)
    figures += [("settle_start_error_ps", abs(errors[0]), SETTLE_RUN), ("settle_wander_ps", measure.wander_ps(errors, 20), SETTLE_RUN),
                ("icp_up_ua", pump["iup"] * 1e6, "pump fit"), ("icp_down_ua", pump["idn"] * 1e6, "pump fit"),
                ("reset_overlap_ps", pump["treset"] * 1e12, "pump fit"),
                ("vctrl_lag_ns", lag * 1e9, f"transistor open run, VCTRL stepped {2 * LAG_VOLTS * 1e3:g} mV across the lock voltage, pump off")]

    level = setting.vdd / 2
    counts = sum(miscounts(name, data, level) for name, data in runs.items())
    quiet = runs["closed"]
    ref = measure.crossings(quiet["time"], quiet["v(ref)"], level, +1)
    clock = measure.crossings(quiet["time"], quiet["v(clkout)"], level, +1)
    clock = clock[(clock > ref[PRE_ROLL]) & (clock < ref[PRE_ROLL + CYCLES - 1])]
    power = measure.average_power_mw(quiet["time"], quiet["i(vvdd)"], setting.vdd, ref[PRE_ROLL], ref[PRE_ROLL + 4], delivering=-1)
    changes = sum(len(measure.crossings(data["time"], data[f"v({bit})"], level, edge)) if np.ptp(data[f"v({bit})"]) > level else 0
                  for data in runs.values() for bit in SELECT for edge in (+1, -1))

    moved = cycle_errors(setting, runs["step"]) - cycle_errors(setting, runs["closed"])
    modelled = model_step(setting, curve, pump, lag, REF_STEP) - model_step(setting, curve, pump, lag, 0.0)
    figures += [("tr_count_error", counts, TRANSISTOR_RUN), ("sel_changes", changes, TRANSISTOR_RUN + ", SEL from the RTL"),
                ("ref_spur_dbc", measure.spur_dbc(clock, FREF), TRANSISTOR_RUN), ("power_mw", power, TRANSISTOR_RUN),
                ("tr_correction_ps", measure.correction_ps(moved, STEP_CYCLE), TRANSISTOR_RUN),
                ("model_correction_ps", measure.correction_ps(modelled, STEP_CYCLE), MODEL_RUN),
                ("tr_correction_ratio", measure.correction_ratio(measure.correction_ps(moved, STEP_CYCLE), measure.correction_ps(modelled, STEP_CYCLE)),
                 "transistor run over model run"),
                ("model_step_error_pct", measure.step_error_pct(moved, modelled, STEP_CYCLE), "transistor run against model run")]
    figures += [(f"tr_step_response_{cycle}_ps", value, TRANSISTOR_RUN) for cycle, value in enumerate(moved)]
    figures += [(f"model_step_response_{cycle}_ps", value, MODEL_RUN) for cycle, value in enumerate(modelled)]
    return figures


# FULL TRANSISTOR LOCK

FULL_START_ERROR = 50e-12


def full_loop(setting, nanoseconds):
    """Every block on transistors, REF periodic from the start and 50 ps early against the open-loop FB."""
    code, _, _ = band_search(setting, quick=True)
    curve, _, _ = tuning(setting, code, quick=True)
    vctrl = lock_voltage(curve)
    lock_point(setting, code, vctrl)
    delay = pump_fit(setting, vctrl, bias_loads(code, RING_OHMS))["delay"]
    first_fb, _ = open_loop_edge(setting, code, vctrl)
    rising = first_fb - FULL_START_ERROR - delay + np.arange(0, nanoseconds * 1e-9 * FREF) / FREF
    path, saved = transistor_deck(setting, "full", code, vctrl, 1, rising, rising[-1] + 1e-9)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck.run(setting, path, timeout=48 * 3600)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = deck.waves(setting, "full", saved, rising[-1] + 1e-9)
    errors = phase_errors(setting, data)
    last = min(20, len(errors))
    figures = [("full_start_error_ps", errors[0], "full transistor run"), ("full_final_error_ps", errors[-1], "full transistor run"),
               ("full_wander_ps", measure.wander_ps(errors, last), f"full transistor run, last {last} reference cycles"),
               ("full_simulated_ns", nanoseconds, "full transistor run"), ("full_cpu_minutes", seconds / 60, "ngspice, one core")]
    return figures + [(f"full_error_{cycle}_ps", value, "full transistor run") for cycle, value in enumerate(errors)]


def report(figures):
    for name, value, source in figures:
        print(f"{name} = {value:.6g}  ({source})" if isinstance(value, float) else f"{name} = {value}  ({source})")


def tuning_figures(setting):
    code, _, _ = band_search(setting)
    curve, points, vring = tuning(setting, code)
    vctrl = lock_voltage(curve)
    figures = [("band_code", code, "band search at VMID")]
    figures += [(f"f_{int(round(volts * 1000))}mv_ghz", frequency / 1e9, "tuning run") for volts, frequency in zip(TUNING_VOLTS, points)]
    return figures + [("kvco_mhz_per_v", measure.slope(curve, vctrl) / 1e6, "tuning fit"), ("vctrl_lock_v", vctrl, "tuning fit"),
                      ("vring_v", vring, "tuning run, last plateau")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["phases", "codes", "loop", "tuning", "full"])
    parser.add_argument("--corner")
    parser.add_argument("--nanoseconds", type=float, default=1500, help="length of the full transistor run")
    args = parser.parse_args()
    setting = deck.Setting.from_environment(args.corner, deck.bench_folder(deck.ROOT / "build" / "run" / args.bench / (args.corner or "tt")))
    chosen = {"phases": phases, "codes": every_code, "loop": loop, "tuning": tuning_figures, "full": lambda one: full_loop(one, args.nanoseconds)}
    figures = chosen[args.bench](setting)
    report(figures + (deck.cpu_figures(args.bench, setting.corner) if args.bench in deck.BUDGET_MINUTES else []))
    for name, seconds in sorted(deck.CPU_SECONDS.items(), key=lambda item: -item[1]):
        print(f"{name}: {seconds / 60:.2f} CPU minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
