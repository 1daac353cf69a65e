import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import deck, measure, model
from .bench import band_inputs, report, resting, solve, static_logic
from .deck import logic_input

STEPS = 21
BAND = (100e3, 100e6)
BOLTZMANN = 1.380649e-23
ESTIMATE = "estimate: ngspice has no periodic noise analysis and its devices are silent in transient"

# ISF RUN
KICKS = 20
# Kicks of 0.25 fC are about 7 % of a ring node's charge swing at tt. Kicks of 0.5 fC read Gamma near the
# rising crossing at about half its value, while 0.125 fC gave the Gamma rms and dc of 0.25 fC within 3 %.
KICK_CAP = 0.25e-15
KICK_VOLTS = 1.0
KICK_OHMS = 1000
KICK_EDGE = 2e-12
KICK_NODE = 0
ISF_STEP = 1.25e-12  # 200 steps a cycle at 4 GHz
HOLD_ON, HOLD_OFF = 20e-12, 0.6e-9
FIRST_KICK = 2.6e-9  # the quiet run ends here; at tt the free period had settled within 1e-5 by 1.9 ns
FREE_PERIODS = 2  # lock periods of the free ring before the first kick that give its period, levels and states
SETTLED = 1e-4  # largest change of the free period from the stretch before those periods
CORE_PLACES = {name: name for name in ("xbias.", "xvtoi.", "xdac.", "ibcp", "ibdac", "ibcal", "ibvi", "isum", "vmid", "vring")}  # as the blocks decks name them

# NOISE RUNS
NOISE_POINTS = 6  # a decade
NOISE_START, NOISE_STOP = 1e3, 1e9
SENSE_OHMS = 1.0
KVI_STEP = 5e-3


def ring_node(step):
    return f"xosc.n[{step}]"


def taps():
    return " ".join(f"p{step}" for step in reversed(range(STEPS)))


# ISF DECKS

def ring_core(setting, code, vctrl):
    """Bias, vtoi, band DAC and the oscillator at the lock band, VCTRL from a bench source, taps loaded as by the mux."""
    lines = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias",
             "ncp ibcp ibcp vdd vdd pmos_slvt nfin=4 l=42n",  # the pump's bias mirror input
             "xvtoi vdd 0 vctrl ibvi isum vring_feed vtoi", "vsense vring_feed vring 0",
             "xdac 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac",
             f"xosc vdd 0 vring hold {taps()} clkout oscillator", "cclkout clkout 0 20f",
             "cw_isum isum 0 {cwire}", "cw_vring vring 0 {cwire}", "cw_vmid vmid 0 {cwire}",
             f"vvctrl_src vctrl_src 0 {vctrl:.6f}", "rvctrl_src vctrl_src vctrl 10"]
    for step in range(STEPS):
        lines += [f"nmp{step} q{step} p{step} vdd vdd pmos_slvt nfin=2 l=21n", f"nmn{step} q{step} p{step} 0 0 nmos_slvt nfin=2 l=21n",
                  f"cq{step} q{step} 0 {{cwire}}", f"cw_p{step} p{step} 0 {{cwire}}"]
    lines += band_inputs(setting, [(0, code)]) + static_logic(setting, {"pd": 0, "cal": 0})
    lines += logic_input("hold", setting.vdd, 0, [(HOLD_ON, 1), (HOLD_OFF, 0)])
    return lines


def kick_source(times):
    """The kick source toggles at each kick time, so the kicks alternate in sign and the source stays bounded."""
    points, level = [(0.0, 0.0)], 0.0
    for time in times:
        new = KICK_VOLTS - level
        points += [(time - KICK_EDGE / 2, level), (time + KICK_EDGE / 2, new)]
        level = new
    return [f"vkick kick_src 0 {deck.pwl(points)}", f"rkick kick_src kick_mid {KICK_OHMS}",
            f"ckick kick_mid {ring_node(KICK_NODE)} {KICK_CAP:g}"]


def kick_times(period):
    """One kick a cycle, each a 1/KICKS of a period later in the cycle than the one before."""
    return FIRST_KICK + np.arange(KICKS) * period * (1 + 1 / KICKS)


def kick_charges():
    return KICK_CAP * KICK_VOLTS * np.array([(-1.0) ** index for index in range(KICKS)])


def isf_stop(period):
    """The last kick's window ends a period after it, and its crossings find partners within a quarter period."""
    return kick_times(period)[-1] + 1.5 * period


def isf_saved():
    return ["vring", "vsense#branch"] + [ring_node(step) for step in range(STEPS)]


def control(stop, step, saved, data):
    """The names are quoted, because ngspice does not parse a bracket inside v()."""
    names = " ".join(f'"{name}"' for name in saved)
    return [".control", "set wr_singlescale", "set wr_vecnames", f"save {names}", f"tran {step:.3g} {stop:.6g}",
            f"wrdata {data} {names}", "echo bench done", ".endc"]


def isf_waves(setting, name, stop):
    """A run's vectors by their plain names; wrdata keeps the quotes of the names in its header."""
    data = deck.waves(setting, name, [f'"{name}"' for name in isf_saved()], stop)
    return {key.strip('"'): value for key, value in data.items()}


def isf_deck(setting, name, body, state, kicks, stop):
    lines = body + kick_source(kicks) + state + control(stop, ISF_STEP, isf_saved(), f"{name}.txt")
    return deck.write(setting, name, lines, ["oscillator.sp"])


# ISF FROM THE KICKS

def swing_level(time, volts, start):
    """The middle of a ring node's swing from start to the end of the run."""
    steady = time >= start
    if steady.sum() < 2:
        raise ValueError(f"the run holds no swing after {start * 1e9:.4f} ns")
    return float((volts[steady].max() + volts[steady].min()) / 2)


def mean_period(sequences, start, stop):
    """Mean spacing of the crossings from start to stop, pooled over every sequence with two or more there."""
    span, periods = 0.0, 0
    for sequence in sequences:
        inside = np.asarray(sequence, dtype=float)
        inside = inside[(inside >= start) & (inside <= stop)]
        if inside.size >= 2:
            span += inside[-1] - inside[0]
            periods += inside.size - 1
    if periods == 0 or not span > 0:
        raise ValueError(f"no ring node crosses twice from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    return span / periods


def continued(sequence, period, stop):
    """A free ring's crossings continued by whole periods from the last one up to stop."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size == 0 or not period > 0 or not np.all(np.isfinite(sequence)):
        raise ValueError("a crossing sequence and a positive period are needed to continue it")
    later = sequence[-1] + period * np.arange(1, max(int(np.floor((stop - sequence[-1]) / period)), 0) + 1)
    return np.concatenate([sequence, later])


def common_shift(quiet, kicked, start, stop, period):
    """Mean phase advance in radians of the kicked run over the quiet one, from every crossing in a window."""
    inside = quiet[(quiet >= start) & (quiet < stop)]
    if inside.size == 0:
        raise ValueError(f"no ring crossing from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    nearest = kicked[np.clip(np.searchsorted(kicked, inside), 1, kicked.size - 1) - 1]
    later = kicked[np.clip(np.searchsorted(kicked, inside), 0, kicked.size - 1)]
    paired = np.where(np.abs(later - inside) < np.abs(nearest - inside), later, nearest)
    if np.any(np.abs(paired - inside) > period / 4):
        raise ValueError("a ring crossing of the kicked run has no partner within a quarter period")
    return float(-2 * np.pi * np.mean(paired - inside) / period)


def impulse_sensitivity(kicks, charges, reference, quiet, kicked):
    """Kick positions in the cycle (0 to 1 from the kicked node's rising crossing) and the phase step per charge (rad/C).

    reference holds the kicked node's rising crossings in the quiet run; quiet and kicked hold every ring crossing
    of the two runs. The common phase is read from half a period to one period after each kick, when the ring has
    taken up the kick but the next has not yet come."""
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    reference = np.sort(np.asarray(reference, dtype=float))
    quiet = np.sort(np.asarray(quiet, dtype=float))
    kicked = np.sort(np.asarray(kicked, dtype=float))
    if kicks.size < 2 or kicks.size != charges.size or np.any(np.diff(kicks) <= 0) or np.any(charges == 0):
        raise ValueError("kick times must increase and each kick needs a non-zero charge")
    if reference.size < 3 or quiet.size < 3 or kicked.size < 3:
        raise ValueError("too few ring crossings")
    if not all(np.all(np.isfinite(array)) for array in (kicks, charges, reference, quiet, kicked)):
        raise ValueError("NaN or infinite value in the kick record")
    period = float(np.median(np.diff(reference)))
    if reference[0] > kicks[0] - period or reference[-1] < kicks[-1]:
        raise ValueError("the quiet run does not cover the kicks")
    if np.any(np.diff(kicks) < period):
        raise ValueError("kicks are closer than one period")
    shifts = [common_shift(quiet, kicked, kicks[0] - period / 2, kicks[0], period)]
    shifts += [common_shift(quiet, kicked, kick + period / 2, kick + period, period) for kick in kicks]
    steps = np.diff(shifts)
    before = reference[np.searchsorted(reference, kicks, side="right") - 1]
    positions = ((kicks - before) / period) % 1.0
    ordered = np.sort(positions)
    gap = max(np.max(np.diff(ordered), initial=0.0), ordered[0] + 1 - ordered[-1])
    if gap > 3 / kicks.size:
        raise ValueError(f"the kicks leave {gap:.2f} of the cycle unvisited")
    return positions, steps / charges, period


def cycle_mean(positions, values):
    """Mean over one cycle of a quantity known at scattered positions, joined linearly and wrapped."""
    positions = np.asarray(positions, dtype=float)
    values = np.asarray(values, dtype=float)
    if positions.size < 2 or positions.shape != values.shape[:1]:
        raise ValueError("cycle_mean needs matching positions and values")
    if np.any(positions < 0) or np.any(positions >= 1):
        raise ValueError("positions must lie in [0, 1)")
    order = np.argsort(positions)
    x = np.append(positions[order], positions[order][0] + 1)
    y = np.concatenate([values[order], values[order][:1]])
    return np.trapezoid(y, x, axis=0)


def gamma_figures(positions, sensitivity, qmax):
    """Gamma rms and dc of the normalised ISF, with qmax the node's charge swing."""
    gamma = np.asarray(sensitivity) * qmax
    return math.sqrt(cycle_mean(positions, gamma ** 2)), cycle_mean(positions, gamma)


# PHASE NOISE AND JITTER

def ring_phase_noise(frequency, positions, sensitivity, white, flicker, nodes=STEPS):
    """Single-sided phase noise (rad^2/Hz) of the free ring from the noise current into its nodes.

    white holds the white current density (A^2/Hz) at each position. flicker has one row a position and one
    column a device, each a function of frequency (A^2/Hz, shape positions x devices x frequencies). Every node
    is alike, shifted in phase, so one node's figure is taken nodes times."""
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_part = cycle_mean(positions, sensitivity ** 2 * np.asarray(white, dtype=float))
    amplitude = np.sqrt(np.clip(np.asarray(flicker, dtype=float), 0, None))
    dc = cycle_mean(positions, sensitivity[:, None, None] * amplitude)
    flicker_part = np.sum(dc ** 2, axis=0)
    return nodes * (white_part + flicker_part) / (2 * np.pi * frequency) ** 2


def frequency_noise_phase(frequency, frequency_density):
    """Phase noise (rad^2/Hz) of an oscillator from the density of its frequency (Hz^2/Hz)."""
    return np.asarray(frequency_density, dtype=float) / np.asarray(frequency, dtype=float) ** 2


def closed_loop(values, frequency):
    """H(f) = G / (1 + G) of the fitted linear loop."""
    gain = np.array([model.open_loop_gain(values, one) for one in np.asarray(frequency, dtype=float)])
    return gain / (1 + gain)


def jitter_ps(frequency, phase_density, f0, band=BAND):
    """rms jitter in ps from single-sided phase noise (rad^2/Hz) integrated over the band."""
    frequency = np.asarray(frequency, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_density.shape or frequency.size < 2:
        raise ValueError("frequency and phase noise must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_density))):
        raise ValueError("NaN or infinite value in the phase noise")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_density < 0):
        raise ValueError("frequency must increase and the phase noise must not be negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the phase noise does not cover {band[0]:g} to {band[1]:g} Hz")
    grid = np.geomspace(band[0], band[1], 2001)
    logs = np.log(np.clip(phase_density, 1e-300, None))
    density = np.exp(np.interp(np.log(grid), np.log(frequency), logs))
    return math.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f0) * 1e12


def sampled_edge_phase(frequency, sigma, rate, f0):
    """Phase noise (rad^2/Hz) at f0 of independent edge errors of sigma seconds at rate edges a second."""
    return np.full(np.shape(frequency), (2 * np.pi * f0) ** 2 * 2 * sigma ** 2 / rate)


def single_sideband_dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


# NOISE DECKS

def read_table(path, columns):
    """A wrdata file of one scale and the named vectors; a missing, short or garbled file raises."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    if len(rows) < 3 or [name.lower() for name in rows[0][1:]] != [name.lower() for name in columns]:
        raise ValueError(f"{path}: header or rows do not match {len(columns)} vectors")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != len(columns) + 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: ragged or non-finite rows")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(columns)}


def devices(netlist, cell, nodes=None):
    """Noise vector stems of a leaf cell's devices in the run's netlist, optionally only those with a terminal on one of nodes."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(fields)
    found = []
    for fields in lines:
        if not fields or fields[0][0].upper() not in "NR":
            continue
        terminals = fields[1:5] if fields[0][0].upper() == "N" else fields[1:3]
        if nodes is None or any(terminal.upper() in nodes for terminal in terminals):
            found.append(fields[0].lower())
    if not found:
        raise ValueError(f"no noisy device found in {cell} of {netlist}")
    return found


def vector(instance, name):
    return f"onoise_{name[0]}.{instance}.{name}"


def noise_command(output, source):
    return f"noise {output} {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"


def quiet_resistors(lines):
    """Bench source resistors made noiseless, since they stand for logic drivers and not for the blocks."""
    return [line + " noisy=0" if re.match(r"(?i)^r\S*_src\s", line) else line for line in lines]


def ring_noise_deck(setting, states, vring):
    """The ring alone with every node held at its voltage from the quiet run, once for each state.

    Each node is held through a noiseless 1 Ohm resistor, so the noise current into node KICK_NODE is the noise
    voltage across its resistor."""
    kicked = f"N[{KICK_NODE}]"
    stems = devices(setting.netlist, "ring", {kicked})
    nodes = " ".join(f"n{step}" for step in reversed(range(STEPS)))
    body = [f"xring vring_hold 0 0 {nodes} ring", f"vvring vring_hold 0 dc {vring:.6f} ac 1"]
    for step in range(STEPS):
        body += [f"vn{step} h{step} 0 dc {states[0][step]:.6f}", f"rn{step} h{step} n{step} {SENSE_OHMS:g} noisy=0"]
    columns = ["onoise_spectrum"] + [vector("xring", stem) + "_1overf" for stem in stems]
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        lines += [f"alter vn{step} dc={state[step]:.6f}" for step in range(STEPS)]
        lines += [noise_command(f"v(n{KICK_NODE},h{KICK_NODE})", "vvring"), f"setplot noise{2 * index + 1}",
                  f"wrdata ring_noise_{index}.txt {' '.join(columns)}"]
    lines += ["echo bench done", ".endc"]
    return deck.write(setting, "ring_noise", body + lines), columns


def vring_body(setting, code, vctrl, ring_ohms):
    lines = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias", "ncp ibcp ibcp vdd vdd pmos_slvt nfin=4 l=42n",
             "xvtoi vdd 0 vctrl ibvi isum vring vtoi", "xdac 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac",
             f"rring vring 0 {ring_ohms:.3f} noisy=0", "cw_isum isum 0 {cwire}", "cw_vring vring 0 {cwire}", "cw_vmid vmid 0 {cwire}",
             f"vvctrl_src vctrl_src 0 dc {vctrl:.6f} ac 1", "rvctrl_src vctrl_src vctrl 10"]
    lines += band_inputs(setting, [(0, code)]) + static_logic(setting, {"pd": 0, "cal": 0})
    return quiet_resistors(lines)


VRING_BLOCKS = {"vtoi": ("xvtoi", "vtoi"), "dac": ("xdac", "band_dac"), "bias": ("xbias", "bias")}


def vring_noise_deck(setting, code, vctrl, ring_ohms):
    """Bias, vtoi and the band DAC into the ring's load: Kvi from a small VCTRL sweep, then the VRING noise."""
    body = vring_body(setting, code, vctrl, ring_ohms) + resting(setting, bias="xbias.")
    state = solve(setting, "vring_noise", body, [], None)
    columns = ["onoise_spectrum"] + [vector(instance, stem) for instance, cell in VRING_BLOCKS.values() for stem in devices(setting.netlist, cell)]
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vvctrl_src {vctrl - KVI_STEP:.6f} {vctrl + KVI_STEP:.6f} {KVI_STEP:.6f}", "wrdata kvi.txt v(vring)",
             noise_command("v(vring)", "vvctrl_src"), "setplot noise1", f"wrdata vring_noise.txt {' '.join(columns)}",
             "echo bench done", ".endc"]
    return deck.write(setting, "vring_noise", body + state + lines), columns


def pump_noise_deck(setting, code, vctrl, ring_ohms, trim):
    """The pump with UP and DN both on, as in the reset overlap, into VCTRL held through a noiseless 1 Ohm.

    Its point is sought from the VRING deck's first, which shares bias, vtoi and DAC: at ss Newton found none from
    nothing with the bias core held."""
    levels = {"pd": 0, "en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0} | {f"t{bit}": (trim >> bit) & 1 for bit in range(4)}
    body = ["vvdd vdd 0 {vdd}", "xbias vdd 0 pd ibcp ibdac ibcal ibvi vmid bias", "xcpump vdd 0 up upb dn dnb t3 t2 t1 t0 ibcp en vctrl cpump",
            "xvtoi vdd 0 vctrl_hold ibvi isum vring vtoi", "xdac 0 b5 b4 b3 b2 b1 b0 cal ibdac ibcal isum band_dac",
            f"rring vring 0 {ring_ohms:.3f}", f"vvctrl vctrl_hold 0 dc {vctrl:.6f} ac 1", f"rsense vctrl_hold vctrl {SENSE_OHMS:g} noisy=0",
            "cw_ibcp ibcp 0 {cwire}", "cw_vmid vmid 0 {cwire}", "cw_isum isum 0 {cwire}"]
    body += band_inputs(setting, [(0, code)]) + static_logic(setting, levels | {"cal": 0})
    body = quiet_resistors(body) + resting(setting, bias="xbias.")
    state = solve(setting, "pump_noise", body, [], near="vring_noise")
    lines = [".control", "set wr_singlescale", "set wr_vecnames", noise_command("v(vctrl,vctrl_hold)", "vvctrl"), "setplot noise1",
             "wrdata pump_noise.txt onoise_spectrum", "echo bench done", ".endc"]
    return deck.write(setting, "pump_noise", body + state + lines)


# EDGE ESTIMATES
# Stages that are not simulated for noise are taken at kT/C on their load over their edge rate: about 1.5 fF
# and 0.6 V in 12 ps for a small stage. The stage counts are estimates from the netlists.
STAGE_CAP = 1.5e-15
STAGE_SLEW = 0.6 / 12e-12
REFERENCE_STAGES = 7  # refbuf 4, pfd 3
FEEDBACK_STAGES = 20  # tap buffer 4, mux 4, div16 12
OUTPUT_STAGES = 6  # tap buffer 4, outbuf 2


def edge_sigma(temperature, stages, slow_slew=None):
    """rms time error of one edge through a chain of stages, the first at slow_slew if it is given."""
    kt = BOLTZMANN * (temperature + 273.15)
    variance = stages * kt / STAGE_CAP / STAGE_SLEW ** 2
    if slow_slew is not None:
        variance += kt / STAGE_CAP * (1 / slow_slew ** 2 - 1 / STAGE_SLEW ** 2)
    return math.sqrt(variance)


def corner_temperature(header):
    found = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    if not found:
        raise ValueError("the corner header sets no temperature")
    return float(found[1])


# RANDOM JITTER

def filter_impedance(values, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]
    return (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2)), c1 / (c1 + c2 + s * r1 * c1 * c2)


def kvco_at(values, vctrl):
    return values["k1"] + 2 * values["k2"] * (vctrl - values["v0"])


def ring_crossings(data, levels):
    """Rising and falling crossings of every ring node at its level, the rising ones of node step at index 2 step."""
    sequences = []
    for step in range(STEPS):
        for edge in (+1, -1):
            sequences.append(measure.crossings(data["time"], data[ring_node(step)], levels[step], edge))
    return sequences


def free_ring(quiet, period, end=FIRST_KICK):
    """The free ring of a quiet run that ends at end: its period, node levels, crossings and means.

    The last FREE_PERIODS lock periods give the levels and the period, pooled over every node's rising and
    falling crossings, and the stretch before them gives the period again. Past end the ring is taken as
    periodic, so the two must agree within SETTLED. VRING and the ring current are averaged over whole periods of
    the kicked node."""
    time = quiet["time"]
    if time[-1] < end * (1 - 1e-9):
        raise ValueError(f"the quiet run ends at {time[-1] * 1e9:.4f} ns, before {end * 1e9:.4f} ns")
    start = end - FREE_PERIODS * period
    levels = [swing_level(time, quiet[ring_node(step)], start) for step in range(STEPS)]
    sequences = ring_crossings(quiet, levels)
    free = mean_period(sequences, start, end)
    before = mean_period(sequences, start - FREE_PERIODS * period, start)
    if abs(free - before) > SETTLED * free:
        raise ValueError(f"the free ring has not settled before the first kick: its period moved {(free - before) * 1e15:.1f} fs"
                         f" from {(start - FREE_PERIODS * period) * 1e9:.3f} to {end * 1e9:.3f} ns")
    rising = sequences[2 * KICK_NODE]
    whole = rising[(rising >= start) & (rising <= end)]
    if whole.size < 2:
        raise ValueError(f"node {KICK_NODE} gives {whole.size} rising crossings from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    inside = (time >= whole[0]) & (time <= whole[-1])
    return {"period": free, "levels": levels, "sequences": sequences, "end": end,
            "vring": measure.time_mean(time, quiet["vring"], inside), "current": measure.time_mean(time, quiet["vsense#branch"], inside)}


def free_state(quiet, free, at):
    """Ring node voltages of the free ring at a time past the quiet run, from its last period before the end."""
    back = at - free["period"] * np.floor((at - free["end"] + free["period"]) / free["period"])
    return [float(np.interp(back, quiet["time"], quiet[ring_node(step)])) for step in range(STEPS)]


def isf_run(setting, code, vctrl, period, near=None):
    """The quiet run up to the first kick, then the kicked run with its kicks spaced from the period that it shows.

    The ring in this deck drives inverters in place of the mux, so it runs a little off the lock frequency, and
    kicks spaced from the lock period alone drift through the cycle unevenly. Up to the first kick the two runs
    are the same deck, and past it the quiet ring's crossings are continued by whole free periods from its last
    ones, so the quiet run stops at the first kick.

    near names a solved deck of the same bench with bias, vtoi and DAC at the same band and VCTRL, whose nodes
    are tried first: at ss Newton found no point from nothing for one lock voltage and did from the ripple run's."""
    body = ring_core(setting, code, vctrl) + resting(setting, bias="xbias.")
    state = solve(setting, "isf", body + kick_source([]), ["oscillator.sp"], near, CORE_PLACES if near else None)
    deck.run(setting, isf_deck(setting, "isf_quiet", body, state, [], FIRST_KICK))
    quiet = isf_waves(setting, "isf_quiet", FIRST_KICK)
    free = free_ring(quiet, period)
    kicks = kick_times(free["period"])
    stop = isf_stop(free["period"])
    deck.run(setting, isf_deck(setting, "isf_kicked", body, state, kicks, stop))
    kicked = np.sort(np.concatenate(ring_crossings(isf_waves(setting, "isf_kicked", stop), free["levels"])))
    sequences = [continued(sequence, free["period"], stop) for sequence in free["sequences"]]
    every = np.sort(np.concatenate(sequences))
    positions, sensitivity, measured = impulse_sensitivity(kicks, kick_charges(), sequences[2 * KICK_NODE], every, kicked)
    states = [free_state(quiet, free, kick) for kick in kicks]
    return {"positions": positions, "sensitivity": sensitivity, "period": measured, "states": states,
            "vring": free["vring"], "current": free["current"]}


def noise_runs(setting, code, vctrl, isf, trim):
    ring_ohms = isf["vring"] / isf["current"]
    ring_path, ring_columns = ring_noise_deck(setting, isf["states"], isf["vring"])
    vring_path, vring_columns = vring_noise_deck(setting, code, vctrl, ring_ohms)
    pump_path = pump_noise_deck(setting, code, vctrl, ring_ohms, trim)
    deck.run_all(setting, [ring_path, vring_path, pump_path], workers=2)

    white, flicker = [], []
    for index in range(len(isf["states"])):
        frequency, table = read_table(setting.folder / f"ring_noise_{index}.txt", ring_columns)
        total = table["onoise_spectrum"] ** 2 / SENSE_OHMS ** 2
        devices_flicker = np.array([table[column] ** 2 for column in ring_columns[1:]]) / SENSE_OHMS ** 2
        white.append(max(total[-1] - devices_flicker[:, -1].sum(), 0.0))
        flicker.append(devices_flicker - devices_flicker[:, -1:])
    kvi_table = read_table(setting.folder / "kvi.txt", ["v(vring)"])
    volts, vring = kvi_table[0], kvi_table[1]["v(vring)"]
    kvi = float(np.polyfit(volts, vring / ring_ohms, 1)[0])
    vring_frequency, table = read_table(setting.folder / "vring_noise.txt", vring_columns)
    if not np.allclose(vring_frequency, frequency):
        raise ValueError("the noise runs do not share one frequency grid")
    blocks = {}
    for block, (instance, cell) in VRING_BLOCKS.items():
        blocks[block] = sum(table[vector(instance, stem)] ** 2 for stem in devices(setting.netlist, cell)) / ring_ohms ** 2
    _, pump = read_table(setting.folder / "pump_noise.txt", ["onoise_spectrum"])
    return {"frequency": frequency, "white": np.array(white), "flicker": np.array(flicker), "kvi": kvi, "ring_ohms": ring_ohms,
            "vring_blocks": blocks, "pump": pump["onoise_spectrum"] ** 2 / SENSE_OHMS ** 2}


def phase_noise_by_source(setting, values, isf, noise, vctrl):
    """Closed-loop single-sided phase noise (rad^2/Hz) at the output for every source, on the .noise grid."""
    frequency = noise["frequency"]
    f0 = values["ndiv"] * values["fref"]
    closed = closed_loop(values, frequency)
    high_pass, low_pass = np.abs(1 - closed) ** 2, np.abs(closed) ** 2
    kvco = kvco_at(values, vctrl)
    slope = kvco / noise["kvi"]  # Hz per ampere of VRING current
    impedance, divider = filter_impedance(values, frequency)
    temperature = corner_temperature(setting.header)
    duty = values["treset"] * values["fref"]
    resistor = 4 * BOLTZMANN * (temperature + 273.15) * values["r1"]
    control = kvco ** 2 * (np.abs(impedance) ** 2 * noise["pump"] * duty + np.abs(divider) ** 2 * resistor)
    sources = {"ring": ring_phase_noise(frequency, isf["positions"], isf["sensitivity"], noise["white"], noise["flicker"]) * high_pass}
    for block, density in noise["vring_blocks"].items():
        sources[f"vring_{block}"] = frequency_noise_phase(frequency, slope ** 2 * density) * high_pass
    sources["pump_r1"] = frequency_noise_phase(frequency, control) * high_pass
    reference = edge_sigma(temperature, REFERENCE_STAGES, setting.vdd / deck.REF_EDGE)
    sources["reference_pfd"] = sampled_edge_phase(frequency, reference, values["fref"], f0) * low_pass
    sources["mux_divider"] = sampled_edge_phase(frequency, edge_sigma(temperature, FEEDBACK_STAGES), values["fref"], f0) * low_pass
    sources["output_buffers"] = sampled_edge_phase(frequency, edge_sigma(temperature, OUTPUT_STAGES), f0, f0)
    return frequency, sources


SOURCES = {
    "ring": "ring devices: .noise at the kick positions and the ISF from the kicked transient",
    "vring_vtoi": "VRING current noise of vtoi: .noise into the ring's load, through Kvco / Kvi",
    "vring_dac": "VRING current noise of the band DAC: .noise into the ring's load, through Kvco / Kvi",
    "vring_bias": "VRING current noise of the bias through vtoi and the DAC: .noise, through Kvco / Kvi",
    "pump_r1": "pump noise with UP and DN on for the reset overlap, and R1, into VCTRL through the loop filter",
    "reference_pfd": "refbuf and pfd edges at kT/C on each stage, the first at the reference edge rate",
    "mux_divider": "tap buffer, mux and div16 edges at kT/C on each stage",
    "output_buffers": "tap buffer and outbuf edges at kT/C on each stage, not shaped by the loop",
}


def budget(setting, loop_values, lock_state, trim=5, near=None):
    """Figures as random_jitter gives them, and the phase noise of every source on the .noise grid."""
    values = model.merged(dict(loop_values) | {"header": setting.header})
    code, vctrl = int(lock_state["band"]), float(lock_state["vctrl"])
    isf = isf_run(setting, code, vctrl, 1 / (values["ndiv"] * values["fref"]), near)
    noise = noise_runs(setting, code, vctrl, isf, trim)
    frequency, sources = phase_noise_by_source(setting, values, isf, noise, vctrl)
    f0 = values["ndiv"] * values["fref"]
    figures = [(f"random_jitter_{name}_ps", jitter_ps(frequency, density, f0), f"{SOURCES[name]}; {ESTIMATE}")
               for name, density in sources.items()]
    total = math.sqrt(sum(value ** 2 for _, value, _ in figures))
    qmax = isf["current"] * isf["period"] / STEPS
    gamma_rms, gamma_dc = gamma_figures(isf["positions"], isf["sensitivity"], qmax)
    everything = sum(sources.values())
    at_1mhz = float(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(everything))))
    figures = [("random_jitter_ps", total, f"sources summed in quadrature; {ESTIMATE}")] + figures
    figures += [("isf_gamma_rms", gamma_rms, f"{KICKS} kicks, qmax = VRING current / (21 f)"),
                ("isf_gamma_dc", gamma_dc, f"{KICKS} kicks, qmax = VRING current / (21 f)"),
                ("isf_ring_ghz", 1e-9 / isf["period"], "quiet ISF run"),
                ("kvi_us", noise["kvi"] * 1e6, "vtoi into the ring's load, VCTRL +-5 mV"),
                ("phase_noise_1mhz_dbc", float(single_sideband_dbc(at_1mhz)), f"closed loop, every source; {ESTIMATE}")]
    return total, figures, frequency, sources


def random_jitter(setting, loop_values, lock_state, trim=5, near=None):
    """Random jitter with spread off, 100 kHz to 100 MHz, in ps: the total and the figures by source.

    loop_values are the fitted model values (banspread.model names); lock_state gives the band code ("band")
    and the lock voltage ("vctrl") at this corner. near names a solved deck whose bias, vtoi and DAC nodes are
    the ISF deck's first guess."""
    total, figures, _, _ = budget(setting, loop_values, lock_state, trim, near)
    return total, figures


# FIGURE

def plot(frequency, sources, title, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for name, density in sources.items():
        axes.semilogx(frequency, single_sideband_dbc(density), label=name)
    axes.semilogx(frequency, single_sideband_dbc(sum(sources.values())), "k", linewidth=2, label="total")
    axes.axvspan(*BAND, color="0.9", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V at the lock voltage")
    parser.add_argument("--iup", type=float, required=True)
    parser.add_argument("--idn", type=float, required=True)
    parser.add_argument("--treset", type=float, required=True)
    parser.add_argument("--plot", help="write the phase noise by source to this file")
    args = parser.parse_args()
    setting = deck.Setting.from_environment(args.corner, deck.ROOT / "build" / "run" / "noise" / args.corner)
    values = {"k1": args.kvco, "v0": args.vctrl, "iup": args.iup, "idn": args.idn, "treset": args.treset,
              "r1": model.NOMINAL["r1"] * setting.params["rscale"], "c1": model.NOMINAL["c1"] * setting.params["cscale"],
              "c2": model.NOMINAL["c2"] * setting.params["cscale"]}
    total, figures, frequency, sources = budget(setting, values, {"band": args.band, "vctrl": args.vctrl})
    figures.append(("cpu_minutes", deck.cpu_minutes(), f"noise budget at {setting.corner}, every ngspice run and the script"))
    report(figures)
    if args.plot:
        title = (f"Phase noise by source, {args.corner}, band {args.band}, VCTRL {args.vctrl:g} V, {total:.1f} ps rms (shaded band)\n"
                 "estimate from .noise and the ISF on the schematic (banspread.noise)")
        plot(frequency, sources, title, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
