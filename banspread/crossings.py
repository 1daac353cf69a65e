import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, deck
from .bench import report
from .blocks import BenchError
from .corners import ROOT, corner_header, corners, temperature_range
from .deck import pwl
from .logic import trim_constant

# Each crossing is a locked corner with its temperature, supply or passives taken from another corner.
CROSSINGS = {
    "ss_hot": {"base": "ss", "temp": "ff"},
    "ff_cold": {"base": "ff", "temp": "ss"},
    "ff_hot_low_vdd": {"base": "ff", "vdd": "ss"},
    "ss_cold_low_rc": {"base": "ss", "passives": "ff"},
    "ff_hot_high_rc": {"base": "ff", "passives": "ss"},
    "tt_low_rc": {"base": "tt", "passives": "ff"},
    "tt_high_rc": {"base": "tt", "passives": "ss"},
}
PASSIVES = ("rscale", "cscale")

HIGH_CODES = [63, 31, 8]  # at the top of the window; the probe gives code 0 at the bottom
# Read over its last 0.2 ns, each code of a 0.8 ns hold came within 0.27 uA of its level at the end of the blocks
# bench's 1.5 ns hold, at tt and at ss, where the code step is 78 and 53 uA.
CODE_HOLD = 0.8e-9
CODE_SETTLED = 0.2e-9
WORKERS = 2

# TAP BUFFER FLOOR
FLOOR_HZ = blocks.LOW_BAND_HZ
FLOOR_STEP = 10e-3
FLOOR_CYCLES = 3  # input cycles at each VRING level, the first one left to settle
FLOOR_POINTS = 16  # PWL points an input cycle
FLOOR_LOWEST = 0.1  # of VDD
FULL_SWING = 0.1  # the output must come within this share of VDD of each rail
FLOOR_OHMS = 200
FLOOR_TIME_STEP = 2e-12  # at 5 ps the run stopped with a time step too small at VRING at tt and ff, with or without 100 fF on it

# WORST OVER THE CROSSINGS
WORST = {"band_low_ghz": max, "band_high_ghz": min, "band_overlap_pct": min, "spread_headroom_mhz": min,
         "trim_margin_pct": min, "band_drift_pct": max, "vtoi_margin_mv": min, "buffer_margin_mv": min}


def crossing(name):
    """process, temp, vdd and params of a crossing, from the locked corners."""
    locked = corners()
    entry = CROSSINGS[name]
    base = locked[entry["base"]]
    result = {"process": base["process"], "temp": base["temp"], "vdd": base["vdd"], "params": dict(base["params"])}
    if "temp" in entry:
        result["temp"] = locked[entry["temp"]]["temp"]
    if "vdd" in entry:
        result["vdd"] = locked[entry["vdd"]]["vdd"]
    if "passives" in entry:
        result["params"] |= {key: locked[entry["passives"]]["params"][key] for key in PASSIVES}
    return result


def crossing_setting(name, folder):
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "build" / "netlist" / "cells.spice"))
    return deck.Setting.from_header(name, corner_header(crossing(name)), netlist, folder)


def run(setting, path):
    """One deck to its end; a DC deck runs through deck.run_dc, which tries KLU where the default solver stops.
    At ff_cold the pump deck of the middle trim code found no operating point with the default solver (transient
    op, time step too small) and did with KLU."""
    return (deck.run_dc if deck.is_dc(path) else deck.run)(setting, path)


# TAP BUFFER FLOOR
# The floor is the lowest VRING at which one tap buffer, fed a ring-swing sine (0 to VRING at 3.6 GHz) and loaded
# by outbuf into 20 fF, still swings its output to within 10 % of VDD of both rails. VRING steps down from VDD
# every few cycles in one transient, and the floor is the last level of the unbroken run of full-swing levels.

def floor_levels(vdd):
    return np.round(np.arange(vdd, FLOOR_LOWEST * vdd, -FLOOR_STEP), 6)


def floor_schedule(vdd):
    """(level, start, end) of each VRING level; each starts at a trough of the input."""
    length = FLOOR_CYCLES / FLOOR_HZ
    return [(level, index * length, (index + 1) * length) for index, level in enumerate(floor_levels(vdd))]


def floor_deck(setting):
    schedule = floor_schedule(setting.vdd)
    edge = 0.5 / (FLOOR_HZ * FLOOR_POINTS)
    supply, signal = [], []
    for level, start, end in schedule:
        supply += [(start + edge / 2, level), (end - edge / 2, level)]
        for time in np.linspace(start, end, FLOOR_CYCLES * FLOOR_POINTS + 1)[:-1]:
            signal.append((time, level / 2 * (1 - np.cos(2 * np.pi * FLOOR_HZ * (time - start)))))
    signal.append((schedule[-1][2], 0.0))
    supply[0] = (0.0, supply[0][1])
    body = ["vvdd vdd 0 {vdd}", f"vvring_src vring_src 0 {pwl(supply)}", "rvring_src vring_src vring 10",
            f"vin_src in_src 0 {pwl(signal)}", f"rin_src in_src in {FLOOR_OHMS}",
            "xtap vdd 0 vring in out tapbuf", "cw_out out 0 {cwire}", "xout vdd 0 out clkout outbuf", "cclkout clkout 0 20f"]
    saved = ["v(out)", "v(vring)"]
    stop = schedule[-1][2]
    return deck.write(setting, "crossings_floor", body + deck.control(stop, FLOOR_TIME_STEP, saved, "crossings_floor.txt")), saved, stop


def buffer_floor(time, output, vring, vdd, schedule):
    """Mean VRING of the lowest level down to which every level from the top gives a full-swing output.

    The first input cycle of each level is left out."""
    time, output, vring = (np.asarray(values, dtype=float) for values in (time, output, vring))
    floor = None
    for level, start, end in schedule:
        inside = (time >= start + (end - start) / FLOOR_CYCLES) & (time <= end)
        if inside.sum() < 2 * FLOOR_POINTS:
            raise BenchError(f"VRING level {level:.3f} V holds {inside.sum()} time points")
        if output[inside].min() > FULL_SWING * vdd or output[inside].max() < (1 - FULL_SWING) * vdd:
            break
        floor = float(vring[inside].mean())
    else:
        raise BenchError(f"the tap buffer swings fully down to VRING {schedule[-1][0]:.3f} V, the end of the sweep")
    if floor is None:
        raise BenchError(f"the tap buffer gives no full-swing output even at VRING {schedule[0][0]:.3f} V")
    return floor


# BAND SEARCH
# The structure's band runs first. Where its run puts another band nearer the target, as the search would find, that
# band runs instead, once. At four of the seven crossings the structure's band ran 25 to 63 MHz faster than the
# structure read at VMID, and a lower band was the nearer.

def search_band(setting, bands, code):
    """The band that the search ends on, from the structure's band code, and its finished CAL deck."""
    cal_deck = blocks.band_cal_deck(setting, bands, code)
    run(setting, cal_deck[0])
    nearest = blocks.run_band(bands, code, blocks.ring_run(setting, *cal_deck)[0][0])
    if nearest == code:
        return code, cal_deck
    cal_deck = blocks.band_cal_deck(setting, bands, nearest)
    run(setting, cal_deck[0])
    return nearest, cal_deck


# BAND DRIFT
# BAND and T stay frozen after calibration while the die moves across the temperature range. The band's frequency
# with VCTRL preset to VMID at the crossing's own temperature is the first segment of its CAL deck, which runs the
# drift deck's schedule at the same count.

def band_drift(setting, code, count):
    """End temperature and frequency of band code at VMID at each end of the range that the crossing can reach, by side."""
    temp = setting.temperature()
    moved_hz = {}
    for end in blocks.drift_ends(temp, *temperature_range()):
        side = "cold" if end < temp else "hot"
        moved = setting.at_temperature(end, f"{setting.corner} at {end:g} C", setting.folder / f"drift_{side}")
        path = blocks.drift_deck(moved, "blocks_drift", code, count)
        windows = blocks.ring_schedule([code], count)[1]
        run(moved, path)
        moved_hz[side] = (end, blocks.ring_run(moved, path, windows)[0][0])
    return moved_hz


# ONE CROSSING

def measure_crossing(setting, figures, trim_k):
    """Appends the figures of one crossing to figures as they are measured, so that a later failure keeps them."""
    name = setting.corner
    structure = f"schematic, crossings bench at {name}: DC currents of the DAC and vtoi, ring f(I) from its transient runs"
    add = lambda figure, value, source: figures.append((figure, value, source))

    # pump and control window
    middle = blocks.TRIM_CODES // 2
    run(setting, blocks.pump_deck(setting, [middle], "blocks_pump"))
    pumps = blocks.pump_tables(setting, [middle])
    low, high = blocks.control_window(*pumps[middle])

    # tap buffer floor
    floor_path, floor_saved, floor_stop = floor_deck(setting)
    run(setting, floor_path)
    data = deck.waves(setting, floor_path.stem, floor_saved, floor_stop)
    floor = buffer_floor(data["time"], data["v(out)"], data["v(vring)"], setting.vdd, floor_schedule(setting.vdd))

    # ring frequency against its current
    probe, probe_windows = blocks.probe_deck(setting, "blocks_ring_probe", low)
    run(setting, probe)
    points = [blocks.probe_point(setting, "blocks_ring_probe", low, probe, probe_windows)]
    points += blocks.ring_runs(setting, [("blocks_ring_high", high, HIGH_CODES)], points[0][0])[0]
    frequencies, currents, vrings = (np.array(values) for values in zip(*points))
    slope, offset = np.polyfit(currents, vrings, 1)

    # DAC and vtoi currents with the ring's line as load
    codes_path, codes_saved, codes_stop = blocks.code_deck(setting, (offset, slope), CODE_HOLD)
    run(setting, codes_path)
    dac_off, dac_on, vmid = blocks.dac_tables(setting, codes_saved, codes_stop, CODE_HOLD, CODE_SETTLED)
    run(setting, blocks.vtoi_deck(setting, (offset, slope), max(low - 2 * blocks.VCTRL_STEP, 0.0),
                                       min(high + 2 * blocks.VCTRL_STEP, setting.vdd)))
    bands = blocks.Bands(dac_on, dac_off, vmid, *blocks.vtoi_curve(setting), currents, frequencies)

    # band and CAL step from the ring runs
    structure_code = blocks.chosen_band(bands)
    code, cal_deck = search_band(setting, bands, structure_code)
    (preset, _, _), (cal, _, _) = blocks.ring_run(setting, *cal_deck)
    counts = blocks.cal_counts(preset, cal)
    trim = blocks.trim_code(counts, trim_k)
    if trim != middle:
        run(setting, blocks.pump_deck(setting, [trim], "blocks_pump_trim"))
        pumps |= blocks.pump_tables(setting, [trim])
    low, high = blocks.control_window(*pumps[trim])
    edges = blocks.band_figures(bands, low, high)
    add("band_low_ghz", edges["band_low_ghz"], structure + f", window at T = {trim}")
    add("band_high_ghz", edges["band_high_ghz"], structure + f", window at T = {trim}")
    add("band_overlap_pct", edges["band_overlap_pct"], structure + f", bands {edges['overlap_code']} and {edges['overlap_code'] + 1}")
    least, greatest = blocks.trim_range(trim_k)
    runs = f"schematic, ring runs of the crossings bench at {name}"
    add("band_code", code, f"band nearest 3.99 GHz at VMID, from the structure's band {structure_code} moved by the error of its ring run")
    add("preset_transient_ghz", preset / 1e9, runs + f", band {code} with VCTRL preset to VMID")
    add("cal_step_structure_counts", blocks.cal_step_counts(bands, code), structure + f", band {code}, over {blocks.TRIM_CYCLES} reference cycles")
    add("cal_step_counts", counts, runs + f", band {code} with VCTRL preset to VMID, CAL on less off over {blocks.TRIM_CYCLES} reference cycles")
    add("trim_margin_pct", blocks.trim_margin_pct(counts, trim_k),
        f"CAL step of band {code} inside the trim's {least:.1f} to {greatest:.1f} counts (K = {trim_k}), " + runs)

    # drift of the chosen band to the other ends of the temperature range
    drift = {}
    for side, (end, moved_hz) in band_drift(setting, code, blocks.band_count(bands.frequency(code, bands.vmid))).items():
        drift[side] = blocks.drift_pct(preset, moved_hz)
        add(f"band_drift_{side}_pct", drift[side], runs + f", band {code} with VCTRL preset to VMID: {moved_hz / 1e9:.4f} GHz at {end:g} C"
            f" against {preset / 1e9:.4f} GHz at {setting.temperature():g} C")
    charged = blocks.charged_drift(drift)
    add("band_drift_pct", 100 * charged, "the larger drift either way, charged to spread_headroom_mhz")

    # headroom of the chosen band from its ring runs at the window ends
    ends = blocks.band_end_decks(setting, bands, code, low, high)
    for path, _ in ends.values():
        run(setting, path)
    points = blocks.band_points(setting, {"cal": cal_deck} | ends)
    headroom = blocks.run_headroom(points, blocks.band_step(bands, code), drift)
    add("spread_headroom_mhz", headroom / 1e6, runs + f", band {code}: {points['bottom'] / 1e9:.4f} and {points['top'] / 1e9:.4f} GHz"
        f" at VCTRL {low:.4f} and {high:.4f} V, {preset / 1e9:.4f} GHz at VMID, {100 * charged:.2f} % drift charged")
    add("spread_headroom_structure_mhz", blocks.spread_headroom(bands.frequency(code, bands.vmid), bands.frequency(code, low), bands.frequency(code, high),
                                                                blocks.band_step(bands, code), charged) / 1e6, structure + f", band {code}, the same drift charged")

    # VRING at both ends of the band plan
    high_code, high_vctrl, _ = blocks.high_band(bands, low, high)
    run(setting, blocks.compliance_deck(setting, high_code, high_vctrl))
    table = blocks.read_table(setting.folder / "compliance.txt", 2)
    compliance = blocks.compliance_volts(table[:, 2], table[:, 1])
    vring_high = blocks.vring_at(frequencies, vrings, blocks.HIGH_BAND_HZ)
    vring_low = blocks.vring_at(frequencies, vrings, blocks.LOW_BAND_HZ)
    line = f"schematic, line through the ring runs of the crossings bench at {name}"
    add("vring_at_4p4_ghz_v", vring_high, line)
    add("vtoi_compliance_v", compliance, f"schematic, DC sweep of a forced VRING at {name}, band {high_code} at VCTRL {high_vctrl:.3f} V")
    add("vtoi_margin_mv", (compliance - vring_high) * 1e3, "vtoi's compliance less the VRING that 4.4 GHz needs, " + line)
    add("vring_at_3p6_ghz_v", vring_low, line)
    add("buffer_floor_v", floor, f"schematic, transient of one tap buffer at {name}, ring-swing input at {FLOOR_HZ / 1e9:g} GHz")
    add("buffer_margin_mv", (vring_low - floor) * 1e3, "VRING at 3.6 GHz less the tap buffers' floor, " + line)


# WORST OVER THE CROSSINGS

def worst_figures(figures):
    """The worst of each figure over the crossings, left out where a crossing did not give it.

    figures holds (name, value, source) lists by crossing."""
    result = []
    for figure, pick in WORST.items():
        found = {crossing: value for crossing, entries in figures.items() for name, value, _ in entries if name == figure}
        if not found or len(found) != len(figures):
            continue
        worst = pick(found, key=found.get)
        result.append((figure, found[worst], f"worst of {len(found)} crossings, at {worst}"))
    return result


def measure_crossings(names, folder):
    """Figures of every crossing, two side by side, each in its own folder, and the reason each failed one stopped."""
    trim_k = trim_constant()
    figures = {name: [] for name in names}
    failures = {}
    lock = threading.Lock()

    def one(name):
        try:
            measure_crossing(crossing_setting(name, folder / name), figures[name], trim_k)
        except Exception as error:
            with lock:
                failures[name] = f"{type(error).__name__}: {error}"

    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(one, names))
    named = [(f"{figure}_{name}", value, source) for name in names for figure, value, source in figures[name]]
    return named + worst_figures(figures), failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", help="crossings to run, every one by default: " + ", ".join(CROSSINGS))
    args = parser.parse_args()
    unknown = [name for name in args.names if name not in CROSSINGS]
    if unknown:
        parser.error(f"no crossing named {', '.join(unknown)}")
    names = args.names or list(CROSSINGS)
    figures, failures = measure_crossings(names, deck.bench_folder(ROOT / "build" / "run" / "crossings"))
    report(figures + deck.cpu_figures("crossings", None))
    for name, error in failures.items():
        print(f"crossing {name}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
