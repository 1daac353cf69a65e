import argparse
import dataclasses
import math
import re
import sys
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, corners, deck
from .bench import report
from .blocks import CODES, BenchError
from .deck import logic_input
from .logic import trim_constant

SEEDS = list(range(1, 11))
SIGMA_ONE_FIN = 25e-3  # delvtrand of a one-fin device (V); sigma falls as the square root of the fins
MATCHED = ("bias", "vtoi", "band_dac", "cpump")
WORKERS = 2
HIGH_CODES = [63, 31, 8]  # at the top of the window; the probe gives code 0 at the bottom


# MISMATCH

def statements(lines):
    """The netlist's statements, each the list of its lines with their continuation lines."""
    grouped = []
    for line in lines:
        if line.lstrip().startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def joined(statement):
    return " ".join([statement[0]] + [line.lstrip()[1:] for line in statement[1:]])


def subcircuits(grouped):
    """The body statements of every subcircuit, by lower-case name."""
    found, name = {}, None
    for statement in grouped:
        words = joined(statement).split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            name = words[1].lower()
            if name in found:
                raise BenchError(f"the netlist defines {name} twice")
            found[name] = {"header": statement, "body": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name]["body"].append(statement)
    return found


class Draws:
    """Draws of delvtrand for the transistors of one seed, and the subcircuit copies that hold the draws of each
    placed instance of a child cell.

    Each device draws from a generator seeded by the seed and its own path, so that its draw does not move with the
    order of the netlist or with devices added or removed elsewhere (signoff writes the cells in another order)."""

    def __init__(self, seed, sigma, definitions):
        self.seed = seed
        self.sigma = sigma
        self.definitions = definitions
        self.values = {}
        self.copies = []

    def body(self, name, path):
        """The body of subcircuit name with a draw on every transistor, placed at path."""
        result = []
        for statement in self.definitions[name]["body"]:
            text = joined(statement)
            words = text.split()
            head = words[0].lower() if words else ""
            where = f"{path}.{words[0]}" if words else path
            if head[:1] == "n":
                result += statement + [f"+ delvtrand={self.draw(where, text):.6e}"]
            elif head[:1] == "x":
                result.append(self.placed(words, where))
            elif head[:1] == "m":
                raise BenchError(f"{where} is no kit transistor and would get no mismatch")
            else:
                result += statement
        return result

    def draw(self, where, text):
        if re.search(r"(?i)\bdelvtrand\s*=", text):
            raise BenchError(f"{where} already has a delvtrand")
        fins = re.search(r"(?i)\bnfin\s*=\s*([0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)(?=\s|$)", text)
        if fins is None or not float(fins[1]) >= 1:
            raise BenchError(f"{where} has no plain nfin: {text.strip()}")
        generator = np.random.default_rng([self.seed, zlib.crc32(where.lower().encode())])
        value = float(generator.normal(0.0, self.sigma / math.sqrt(float(fins[1]))))
        self.values[where] = value
        return value

    def placed(self, words, where):
        """An instance line that places a copy of its child cell with draws of its own."""
        index = max(position for position, word in enumerate(words) if "=" not in word)
        child = words[index].lower()
        if index == 0 or child not in self.definitions:
            raise BenchError(f"{where} places {words[index]}, which the netlist does not define")
        if any(re.fullmatch(r"(?i)m=.*", word) for word in words):
            raise BenchError(f"{where} has an m=, which would share one draw among its copies")
        copy = f"{child}_{where.replace('.', '_').lower()}"
        header = joined(self.definitions[child]["header"]).split()
        self.copies += [" ".join([header[0], copy] + header[2:])] + self.body(child, where) + [".ends"]
        return " ".join(words[:index] + [copy] + words[index + 1:])


def mismatched(text, cells, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with a delvtrand on every transistor of the named cells, and the draws by device path.

    Each draw is normal with sigma / sqrt(nfin), fixed by the seed and the device's path. A child
    cell placed inside a named cell is copied for each placement, so that every placed transistor has a draw of its
    own. A named cell that is missing or holds no transistor, a device without a plain nfin or with a delvtrand of
    its own, and a built-in MOSFET all fail, since any of them would leave devices without their draw."""
    grouped = statements(text.splitlines())
    definitions = subcircuits(grouped)
    wanted = [cell.lower() for cell in cells]
    draws = Draws(seed, sigma, definitions)
    missing = [cell for cell in wanted if cell not in definitions]
    if missing:
        raise BenchError(f"the netlist holds no subcircuit {', '.join(missing)}")
    bodies = {}
    for cell in wanted:
        before = len(draws.values)
        bodies[cell] = draws.body(cell, cell)
        if len(draws.values) == before:
            raise BenchError(f"the netlist holds no transistor of {cell}")
    result, inside = [], None
    for statement in grouped:
        words = joined(statement).split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            result += statement + (bodies[inside] if inside in bodies else [])
        elif head == ".ends":
            inside = None
            result += statement
        elif inside not in bodies:
            result += statement
    return "\n".join(result + draws.copies) + "\n", draws.values


def seed_setting(setting, seed, folder):
    """The corner's setting on a netlist of its own with this seed's draws, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    text, draws = mismatched(setting.netlist.read_text(), MATCHED, seed)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    (folder / "delvtrand.txt").write_text("".join(f"{device} {value:.6e}\n" for device, value in draws.items()))
    return dataclasses.replace(setting, netlist=netlist.resolve(), folder=folder)


# RING

def ring_law(setting, low, high):
    """Frequency, current and VRING of the ring on its own bias at code 0 at the bottom of the window and at three
    codes at its top."""
    probe, windows = blocks.probe_deck(setting, "blocks_ring_probe", low)
    deck.run(setting, probe)
    points = [blocks.probe_point(setting, "blocks_ring_probe", low, probe, windows)]
    points += blocks.ring_runs(setting, [("blocks_ring_high", high, HIGH_CODES)], points[0][0])[0]
    return tuple(np.array(values) for values in zip(*points))


def ring_line(law):
    """VRING = offset + slope x current through the ring's points, the load of the DC decks."""
    _, currents, vrings = law
    slope, offset = np.polyfit(currents, vrings, 1)
    return float(offset), float(slope)


def ring_hz(law, current):
    """The ring's frequency at a current, from the quadratic through its points that Bands fits too."""
    frequencies, currents, _ = law
    order = np.argsort(currents)
    return float(np.polynomial.polynomial.polyval(current, np.polynomial.polynomial.polyfit(currents[order], frequencies[order], 2)))


# DC DECKS

# Whole-code steps sent every DC point to gmin stepping. At tt a quarter-code step did the same at some codes of a
# seed at -40 C and failed at one, where a tenth ran through with Newton alone.
CODE_STEP = 0.1


def bit_level(bit, code):
    """Bit of an integer code as an expression: floor(n / 2^k) less twice floor(n / 2^(k+1)), n taken half a code up."""
    return f"(floor(({code}+0.5)/{2 ** bit})-2*floor(({code}+0.5)/{2 ** (bit + 1)}))"


def code_sources(tag):
    """B[5:0] of one copy from the swept code source, each through the logic's source resistance.

    Between two codes every bit that differs moves linearly from its old level to its new one, so that Newton can
    follow the DAC from one code to the next in steps of CODE_STEP."""
    lines = []
    for bit in range(6):
        whole, part = "floor(v(code))", "(v(code)-floor(v(code)))"
        level = f"{bit_level(bit, whole)}*(1-{part})+{bit_level(bit, whole + '+1')}*{part}"
        lines += [f"bb{bit}{tag} b{bit}{tag}_src 0 v={{vdd}}*({level})", f"rb{bit}{tag}_src b{bit}{tag}_src b{bit}{tag} {deck.LOGIC_OHMS}"]
    return lines


def code_deck(setting, line, name="matching_codes", first=0, last=CODES - 1):
    """Ring current at the codes from first to last with VCTRL preset to VMID by the filter's switch, CAL off and on,
    as one DC sweep."""
    body = blocks.shared_logic(setting) + logic_input("preset", setting.vdd, 1) + [f"vcode code 0 {first}"]
    for tag, cal in (("a", 0), ("b", 1)):
        body += blocks.copy_lines(setting, tag, line, f"vctrl{tag}", cal) + code_sources(tag)
        body += [f"xlfilter{tag} vctrl{tag} 0 vmid{tag} preset lfilter"]
    body = [line.replace(".ic", ".nodeset", 1) for line in body]
    # the sweep ends half a step beyond the last code, since the sum of the steps can pass it by a rounding
    sweeps = [((), "vcode", first, last + CODE_STEP / 2, CODE_STEP, f"{name}.txt", ["i(vmetera)", "i(vmeterb)", "v(vctrla)"])]
    return deck.write(setting, name, body + blocks.dc_control(sweeps))


def code_table(setting, name="matching_codes", first=0, last=CODES - 1):
    """Ring current by code with CAL off and on, and VMID, read at the whole codes of a finished code deck."""
    table = blocks.read_table(setting.folder / f"{name}.txt", 3)
    whole = table[np.abs(table[:, 0] - np.round(table[:, 0])) < 1e-6]
    codes = np.arange(first, last + 1)
    if whole.shape[0] != codes.size or not np.allclose(whole[:, 0], codes, atol=1e-6):
        raise BenchError(f"{name}: the sweep holds {whole.shape[0]} whole codes, not codes {first} to {last}")
    return whole[:, 1], whole[:, 2], float(whole[:, 3].mean())


TEMPERATURE_STEP = 5.0  # C


def drift_deck(setting, lines, code, name="matching_drift"):
    """The ring current of band code with VCTRL preset to VMID and CAL off, as DC sweeps of the temperature from the
    corner's own out to each far end of the range.

    lines holds the ring's line by temperature, the corner's own under None, and the load follows them piecewise
    linearly. Newton then carries the point found at the corner's temperature out to each end, since at ff a DC run
    started at -40 C found no point (gmin and source stepping and the transient op all failed)."""
    temp = setting.temperature()
    points = sorted([(temp, lines[None])] + [(end, line) for end, line in lines.items() if end is not None])
    law = lambda index: "pwl(temper, " + ", ".join(f"{end:g}, {line[index]:.6g}" for end, line in points) + ")"
    body = blocks.shared_logic(setting) + logic_input("preset", setting.vdd, 1) + [f"vcode code 0 {code}"]
    body += [line for line in blocks.copy_lines(setting, "a", lines[None], "vctrla", 0) if not line.startswith(("rloada ", "voffseta "))]
    body += [f"bloada loada 0 v={law(0)}+{law(1)}*i(vmetera)"] + code_sources("a") + ["xlfiltera vctrla 0 vmida preset lfilter"]
    body = [line.replace(".ic", ".nodeset", 1) for line in body]
    ends = [end for end in lines if end is not None]
    sweeps = [((), "temp", temp, end, math.copysign(TEMPERATURE_STEP, end - temp), f"{name}_{end:g}.txt", ["i(vmetera)"]) for end in ends]
    return deck.write(setting, name, body + blocks.dc_control(sweeps))


def drift_currents(setting, ends, name="matching_drift"):
    """The ring current at the corner's temperature and at each far end, from a finished drift deck."""
    temp = setting.temperature()
    currents = {}
    for end in ends:
        table = blocks.read_table(setting.folder / f"{name}_{end:g}.txt", 1)
        for where in (temp, end):
            rows = table[np.abs(table[:, 0] - where) < 1e-6]
            if rows.shape[0] != 1:
                raise BenchError(f"{name}_{end:g}: the temperature sweep holds {rows.shape[0]} points at {where:g} C")
            currents.setdefault(where, float(rows[0, 1]))
    return currents


# FIGURES OF ONE SEED

def drift_figures(currents, laws, temp):
    """The drift of a band from the corner's temperature temp to each far end, in %, from its ring current and the
    ring's points at each temperature (the corner's own points under None)."""
    calibrated = ring_hz(laws[None], currents[temp])
    return {end: blocks.drift_pct(calibrated, ring_hz(law, currents[end])) for end, law in laws.items() if end is not None}


def pump_mismatch_pct(sweep, vctrl):
    """Up less down current over their mean at vctrl, in %."""
    volts, up, down = sweep
    up, down = float(np.interp(vctrl, volts, up)), float(np.interp(vctrl, volts, down))
    if not up + down > 0:
        raise BenchError(f"the pump gives no current at {vctrl:.3f} V")
    return 200 * (up - down) / (up + down)


def plan_figures(bands, code, window, drift, sweep, filter_nominal, rscale, cscale):
    """Band range, overlap, headroom and the loop after the trim of one seed's band plan.

    window is the pump's control window at the chosen T, drift the drift by end in %, and sweep the pump's VCTRL, up
    and down currents at that T."""
    low, high = window
    edges = blocks.band_figures(bands, low, high)
    preset = bands.frequency(code, bands.vmid)
    headroom = blocks.spread_headroom(preset, bands.frequency(code, low), bands.frequency(code, high), blocks.band_step(bands, code),
                                      blocks.charged_drift(drift))
    vlock, locked = blocks.operating_vctrl(bands, code, low, high)
    kvco = bands.slope(code, vlock)
    volts, up, down = sweep
    iup, idn = float(np.interp(vlock, volts, up)), float(np.interp(vlock, volts, down))
    # the seeds' loops leave out the ring's lag behind VCTRL, since this bench runs no lag deck
    loop = blocks.loop_figures(kvco, iup, idn, filter_nominal, rscale, cscale, 0.0)
    figures = {"window_low_v": low, "window_high_v": high, "band_low_ghz": edges["band_low_ghz"], "band0_top_ghz": bands.frequency(0, high) / 1e9,
               "band_high_ghz": edges["band_high_ghz"], "band_overlap_pct": edges["band_overlap_pct"], "overlap_code": edges["overlap_code"],
               "spread_headroom_mhz": headroom / 1e6, "vctrl_lock_v": vlock, "locked": locked, "kvco_mhz_per_v": kvco / 1e6,
               "icp_up_ua": iup * 1e6, "icp_down_ua": idn * 1e6}
    if locked:
        return figures | {"bandwidth_mhz": loop["unity_mhz"], "phase_margin_deg": loop["phase_margin_sampled_deg"]}
    # As in the blocks bench, a band that does not reach the lock frequency leaves the loop rows unprinted, so that
    # they fail as not measured, and the same figures at the window edge are shown.
    return figures | {"bandwidth_at_window_edge_mhz": loop["unity_mhz"], "phase_margin_at_window_edge_deg": loop["phase_margin_sampled_deg"],
                      "outcome": f"band {code} does not reach {blocks.LOCK_HZ / 1e9:.1f} GHz inside the window at the chosen T"}


# WORST OVER THE SEEDS

def lowest(found):
    return min(found, key=found.get)


def highest(found):
    return max(found, key=found.get)


def largest(found):
    return max(found, key=lambda seed: abs(found[seed]))


WORST = [("band_low_ghz", "band_low_ghz", highest), ("band0_top_ghz", "band0_top_ghz", highest), ("band_high_ghz", "band_high_ghz", lowest),
         ("band_overlap_pct", "band_overlap_pct", lowest), ("trim_margin_pct", "trim_margin_pct", lowest),
         ("band_drift_pct", "band_drift_pct", largest), ("spread_headroom_mhz", "spread_headroom_mhz", lowest),
         ("bandwidth_low_mhz", "bandwidth_mhz", lowest), ("bandwidth_high_mhz", "bandwidth_mhz", highest),
         ("phase_margin_deg", "phase_margin_deg", lowest)]


def worst_over_seeds(results, seeds):
    """The worst of each figure over the seeds, with the seed that gave it, and what is missing.

    A figure that a seed did not give has no worst, and the missing list says so."""
    worst, missing = {}, []
    for name, figure, pick in WORST:
        found = {seed: results.get(seed, {}).get(figure) for seed in seeds}
        absent = [seed for seed, value in found.items() if value is None or not math.isfinite(value)]
        if absent or not found:
            missing.append(f"no {name}, since seeds {', '.join(map(str, absent))} gave no {figure}" if absent else f"no {name}, since no seed ran")
            continue
        chosen = pick(found)
        worst[name] = (found[chosen], chosen)
    return worst, missing


# THE BENCH

def measure_seed(seed, lines, laws, trim_k, filter_nominal, figures):
    """The figures of one seed, added to figures as they are measured, so that a later failure keeps them.

    The seed's DAC table and vtoi curve give its band plan and the T that its count chooses, its chosen band is
    carried to each far end of the temperature range, and its pump is swept at that T. lines and laws hold the
    ring's line and points by temperature, the corner's own under None."""
    line, law = lines[None], laws[None]
    deck.run_dc(seed, code_deck(seed, line))
    dac_off, dac_on, vmid = code_table(seed)
    deck.run_dc(seed, blocks.vtoi_deck(seed, line, 0.0, seed.vdd))
    bands = blocks.Bands(dac_on, dac_off, vmid, *blocks.vtoi_curve(seed), law[1], law[0])
    code = blocks.chosen_band(bands)
    counts = blocks.cal_step_counts(bands, code)
    figures |= {"band_code": code, "preset_ghz": bands.frequency(code, vmid) / 1e9, "cal_step_counts": counts,
                "trim_margin_pct": blocks.trim_margin_pct(counts, trim_k), "ibdac_ua": float(np.mean(np.diff(dac_off))) * 1e6, "vmid_v": vmid}

    # the chosen band at the far ends
    deck.run_dc(seed, drift_deck(seed, lines, code))
    drift = drift_figures(drift_currents(seed, [end for end in laws if end is not None]), laws, seed.temperature())
    worst_end = max(drift, key=lambda end: abs(drift[end]))
    figures |= {"band_drift_pct": drift[worst_end], "drift_end": worst_end}

    # pump at the chosen T
    trim = blocks.trim_code(counts, trim_k)
    figures["gain_trim_code"] = trim
    deck.run_dc(seed, blocks.pump_deck(seed, [trim], "matching_pump"))
    sweep = blocks.pump_tables(seed, [trim])[trim]
    figures["pump_mismatch_pct"] = pump_mismatch_pct(sweep, vmid)
    try:
        window = blocks.control_window(*sweep)
    except ValueError as error:
        # an outcome of the design, not of the bench: the figures that need the window stay unprinted
        figures["outcome"] = f"the pump at T = {trim} gives no control window: {error}"
        return
    rscale, cscale = seed.params.get("rscale", 1.0), seed.params.get("cscale", 1.0)
    figures |= plan_figures(bands, code, window, drift, sweep, filter_nominal, rscale, cscale)


def side_of(end):
    coldest, _ = corners.temperature_range()
    return "cold" if end == coldest else "hot"


def measure_matching(setting, seeds=SEEDS):
    """Figures of the nominal die (seed None) and of every seed, and the reason each failed seed stopped."""
    folder = setting.folder
    trim_k = trim_constant()
    filter_nominal = blocks.filter_values(setting.netlist)

    # ring points at the corner and at the far ends
    middle = blocks.TRIM_CODES // 2
    deck.run(setting, blocks.pump_deck(setting, [middle], "blocks_pump"))
    low, high = blocks.control_window(*blocks.pump_tables(setting, [middle])[middle])
    coldest, hottest = corners.temperature_range()
    ends = blocks.drift_ends(setting.temperature(), coldest, hottest)
    places = {None: setting} | {end: setting.at_temperature(end, f"{setting.corner} at {end:g} C", folder / f"ring_{side_of(end)}") for end in ends}
    with ThreadPoolExecutor(WORKERS) as pool:
        laws = dict(zip(places, pool.map(lambda place: ring_law(place, low, high), places.values())))
    lines = {end: ring_line(law) for end, law in laws.items()}

    # DC runs of each seed
    results = {seed: {} for seed in [None] + list(seeds)}
    failures, lock = {}, threading.Lock()

    def one(seed):
        figures = results[seed]
        try:
            name = "nominal" if seed is None else f"seed{seed}"
            if seed is None:
                own = dataclasses.replace(setting, folder=folder / name)
                own.folder.mkdir(parents=True, exist_ok=True)
            else:
                own = seed_setting(setting, seed, folder / name)
            measure_seed(own, lines, laws, trim_k, filter_nominal, figures)
        except Exception as error:
            with lock:
                failures[seed] = f"{type(error).__name__}: {error}"

    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(one, [None] + list(seeds)))
    return results, failures


SHOWN = [("band_code", "band nearest 3.99 GHz at VMID"), ("gain_trim_code", "T that the counted CAL step maps to"),
         ("cal_step_counts", f"CAL step over {blocks.TRIM_CYCLES} reference cycles, unrounded"),
         ("trim_margin_pct", "CAL step inside the trim's range, in % of the nearer end"),
         ("pump_mismatch_pct", "pump's up less down current over their mean at VMID and the chosen T"),
         ("window_low_v", "pump's control window at the chosen T"), ("window_high_v", "pump's control window at the chosen T"),
         ("band_low_ghz", "window at the chosen T"), ("band0_top_ghz", "band 0 at the top of the window at the chosen T"),
         ("band_high_ghz", "window at the chosen T"),
         ("band_overlap_pct", "window at the chosen T"), ("band_drift_pct", "chosen band at VMID, the larger drift to an end of the range"),
         ("spread_headroom_mhz", "chosen band, its own drift charged"), ("kvco_mhz_per_v", "slope of the band plan at the lock point"),
         ("icp_up_ua", "pump at the chosen T and the lock point"), ("icp_down_ua", "pump at the chosen T and the lock point"),
         ("bandwidth_mhz", "linear loop at the chosen T"), ("phase_margin_deg", "linear loop at the chosen T, half a reference period of sampling delay"),
         ("bandwidth_at_window_edge_mhz", "linear loop at the chosen T at the window edge nearer 4.0 GHz"),
         ("phase_margin_at_window_edge_deg", "linear loop at the chosen T at the window edge nearer 4.0 GHz, with sampling delay"),
         ("ibdac_ua", "mean DAC step in ring current")]


def seed_report(corner, name, figures):
    """The printed figures of one seed, or of the nominal die, as far as it came."""
    where = f"schematic DC runs of the matching bench at {corner}, {name}"
    lines = []
    for figure, about in SHOWN:
        if figure not in figures:
            continue
        note = about
        if figure == "band_drift_pct":
            note += f", to {figures['drift_end']:g} C"
        lines.append((f"{figure}_{name}", figures[figure], f"{where}; {note}"))
    return lines


def bench_lines(corner, results, seeds, failures):
    """Every seed's figures, the nominal die's first, the number of seeds whose runs all finished, and the worst
    over the seeds, with what is missing from it."""
    figures = seed_report(corner, "nominal", results.get(None, {}))
    for seed in seeds:
        figures += seed_report(corner, f"seed{seed}", results.get(seed, {}))
    worst, missing = worst_over_seeds(results, seeds)
    counted = sum(seed in results and seed not in failures for seed in seeds)
    figures.append(("seeds", counted, f"seeds of {SIGMA_ONE_FIN * 1e3:g} mV over sqrt(nfin) on every transistor of {', '.join(MATCHED)}"
                    " whose runs all finished; the ring's f(I) from nominal transient runs"))
    figures += [(name, value, f"worst of {len(seeds)} seeds at {corner}, at seed {seed}") for name, (value, seed) in worst.items()]
    return figures, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first this many seeds only")
    args = parser.parse_args()
    seeds = SEEDS[:args.seeds]
    setting = deck.Setting.from_environment(args.corner, deck.ROOT / "build" / "run" / "matching" / (args.corner or "tt"))
    results, failures = measure_matching(setting, seeds)
    figures, missing = bench_lines(setting.corner, results, seeds, failures)
    report(figures + deck.cpu_figures("matching", setting.corner))
    for seed in [None] + seeds:
        name = "nominal" if seed is None else f"seed {seed}"
        if "outcome" in results.get(seed, {}):
            print(f"{name}: {results[seed]['outcome']}", file=sys.stderr)
        if seed in failures:
            print(f"{name}: {failures[seed]}", file=sys.stderr)
    for line in missing:
        print(line, file=sys.stderr)
    # A seed whose band plan has no window or no lock point leaves its rows unprinted, so they fail as not measured,
    # while only a run that stopped fails the bench.
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
