import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import ROOT, header as corner_header
from .measure import read_wrdata

SPICE = ROOT / "spice"
LOGIC_EDGE = 20e-12  # logic and hold drivers
LOGIC_OHMS = 1000
REF_EDGE = 100e-12  # the reference arrives slow and is squared by refbuf
REF_OHMS = 200


def bench_folder(default):
    """The run folder that signoff gives a bench, with or without a corner, else default."""
    return Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else Path(default)


@dataclass
class Setting:
    """Where a bench runs: its corner header, the leaf netlists and its own folder."""

    corner: str
    header: str
    netlist: Path
    folder: Path
    vdd: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, corner=None, folder=None):
        """Inside signoff the corner comes from $SIGNOFF_HEADER; outside, from build/corner."""
        if "SIGNOFF_HEADER" in os.environ:
            text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = os.environ.get("SIGNOFF_CORNER", "tt")
        else:
            corner = corner or "tt"
            text = corner_header(corner)
            netlist = ROOT / "build" / "netlist" / "cells.spice"
            folder = folder or ROOT / "build" / "run" / "bench" / corner
        return cls.from_header(corner, text, netlist, folder)

    @classmethod
    def from_header(cls, corner, text, netlist, folder):
        params = {name.lower(): float(value) for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
        if "vdd" not in params:
            raise ValueError("the corner header sets no vdd")
        folder.mkdir(parents=True, exist_ok=True)
        return cls(corner, text, netlist, folder, params["vdd"], params)

    def temperature(self):
        match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", self.header)
        if match is None:
            raise ValueError(f"the header of {self.corner} sets no temperature")
        return float(match[1])

    def at_temperature(self, temp, corner, folder):
        """The same process, supply and passives at another temperature, in a folder of its own."""
        return self.at_condition(temp, self.vdd, corner, folder)

    def at_condition(self, temp, vdd, corner, folder):
        """The same process and passives at another temperature and supply, in a folder of its own."""
        self.temperature()
        text = re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", self.header)
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*[-+0-9.eE]+\s*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise ValueError(f"the header of {self.corner} sets vdd {count} times")
        return Setting.from_header(corner, text, self.netlist, folder)


def pwl(points):
    """A PWL value list from (time, volts) pairs, times made strictly increasing."""
    text, last = [], -1.0
    for time, volts in points:
        time = max(time, last + 1e-15)
        text.append(f"{time:.6e} {volts:.6g}")
        last = time
    return "pwl(" + " ".join(text) + ")"


def logic_levels(changes, vdd, start):
    """(time, volts) for a logic signal starting at start (0 or 1) and flipping to each level at each time."""
    points, level = [(0.0, start * vdd)], start
    for time, new in changes:
        if new != level:
            points += [(time - LOGIC_EDGE / 2, level * vdd), (time + LOGIC_EDGE / 2, new * vdd)]
            level = new
    return points


def logic_input(node, vdd, start, changes=()):
    """A logic input fed through a real source impedance with real edges."""
    return [f"v{node}_src {node}_src 0 {pwl(logic_levels(changes, vdd, start))}", f"r{node}_src {node}_src {node} {LOGIC_OHMS}"]


def reference_input(node, rising, vdd, high=2e-9, guide=None):
    """The 250 MHz reference: rising edges crossing mid-supply at the given times, falling high later.

    guide, spacings in seconds for rising and falling edges, adds points on the same waveform around every edge (see
    guide_points)."""
    points = [(0.0, 0.0)]
    for time in rising:
        points += [(time - REF_EDGE / 2, 0.0), (time + REF_EDGE / 2, vdd), (time + high - REF_EDGE / 2, vdd), (time + high + REF_EDGE / 2, 0.0)]
    if guide is not None:
        windows = [(time, GUIDE_RISE, guide[0]) for time in rising] + [(time + high, GUIDE_FALL, guide[1]) for time in rising]
        points = guide_points(points, windows)
    return [f"v{node}_src {node}_src 0 {pwl(points)}", f"r{node}_src {node}_src {node} {REF_OHMS}"]


# Every PWL point is a breakpoint, after which ngspice restarts with a step a tenth of the distance to the next.
# Points a few picoseconds apart from 50 ps before an edge to the end of its window keep the step short while
# refbuf, the pfd and the pump switch, and leave it free to grow between edges. Grown into an edge, the step made
# refbuf's first stage fail to converge at any step (time step too small at 10 ps and above).
GUIDE_RISE = (-50e-12, 200e-12)  # REF edge, refbuf, FB near lock, both pump pulses and the reset
GUIDE_FALL = (-50e-12, 100e-12)


def guide_points(points, windows):
    """The same piecewise-linear waveform with extra points inside each window (centre, (before, after), spacing)."""
    times = np.array([time for time, _ in points])
    levels = np.array([volts for _, volts in points])
    extra = [np.arange(centre + before, centre + after, spacing) for centre, (before, after), spacing in windows]
    merged = np.unique(np.concatenate([times] + extra))
    merged = merged[merged >= 0]
    keep = np.concatenate([[True], np.diff(merged) > 1e-15])
    merged = merged[keep]
    return list(zip(merged.tolist(), np.interp(merged, times, levels).tolist()))


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def write(setting, name, body, includes=()):
    """A deck with the corner header, the leaf cells and the upper levels that it names."""
    # A 100 GOhm shunt on every node lets Newton find the operating point directly. With 1 TOhm the open loop at ff
    # failed twice before it converged, at about 45 s of CPU a try, and the beta multiplier went to NaN at some
    # VCTRL levels. It draws 7 pA at most.
    lines = [f"* banspread {name} at {setting.corner}", setting.header.strip(), ".option rshunt=1e11", f".include {setting.netlist}"]
    lines += [f".include {include if Path(include).is_absolute() else SPICE / include}" for include in includes]
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines + list(body) + [".end"]) + "\n")
    return path


CPU_LOCK = threading.Lock()
CPU_SECONDS = {}  # ngspice CPU time of this process's own runs, by deck name


def cpu_minutes():
    """CPU time of this process and every ngspice run it has waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)) / 60


# CPU BUDGET
# CPU minutes a corner for each bench, so that every bench and fault of the specification fits 360 CPU minutes
# and 60 minutes of wall time on 8 cores: 359.5 with the logic, layout and supply faults rerunning their benches.
# Benches that are not built yet hold their lines too. The blocks bench runs three lag decks at tt, where both
# ends of the temperature range differ from the corner's own, and two at ss and ff, so its line is set a corner.
# A crossing of the ranges, which the crossings record runs the blocks bench at, takes the largest.
BUDGET_MINUTES = {"phases": 12, "codes": 6, "loop": 26, "blocks": {"tt": 26, "ss": 20, "ff": 20}, "crossings": 29,
                  "logic": 3, "reset": 0.5, "dnl": 19, "supply": 4, "flow": 8, "matching": {"tt": 12, "ss": 9, "ff": 8}}


def budget_line(bench, corner):
    """CPU minutes that the bench may take at corner."""
    if bench not in BUDGET_MINUTES:
        raise KeyError(f"no CPU budget line for the {bench} bench")
    line = BUDGET_MINUTES[bench]
    if not isinstance(line, dict):
        return float(line)
    if corner is None:
        raise KeyError(f"the {bench} bench has its budget lines a corner, and no corner was given")
    # a crossing of the ranges takes the largest line
    return float(line.get(corner, max(line.values())))


def cpu_figures(bench, corner):
    """The bench's CPU minutes so far and its budget line, as figures."""
    line = budget_line(bench, corner)
    where = f"this bench at {corner}" if corner else "this bench"
    return [("cpu_minutes", cpu_minutes(), f"{where}, every ngspice run and the script"),
            ("cpu_budget_minutes", line, f"budget line of the {bench} bench a corner")]


KLU = ".option klu"


class Abandoned(RuntimeError):
    """A run ended because another run of its batch failed."""


def run(setting, deck, timeout=3600, abandon=None):
    """One single-threaded ngspice run in the bench folder. A run that stops early fails.

    A run whose batch has already failed is ended when abandon is set, since its figures could no longer count."""
    if abandon is not None and abandon.is_set():
        raise Abandoned(f"ngspice run {deck} not started because another run of its batch failed")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "spiceinit")
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=environment) as process:
        reader = ThreadPoolExecutor(1)
        output = reader.submit(process.stdout.read)
        started = time.monotonic()
        while True:
            # wait4 reaps the run with its own resource usage, which the bench reports run by run
            finished, status, usage = os.wait4(process.pid, os.WNOHANG)
            if finished:
                process.returncode = os.waitstatus_to_exitcode(status)
                break
            if abandon is not None and abandon.is_set():
                process.kill()
                raise Abandoned(f"ngspice run {deck} ended because another run of its batch failed")
            if time.monotonic() - started > timeout:
                process.kill()
                raise RuntimeError(f"ngspice run {deck} passed its {timeout} s")
            time.sleep(0.5)
        log = output.result()
        reader.shutdown()
    seconds = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU_SECONDS[deck.stem] = CPU_SECONDS.get(deck.stem, 0.0) + seconds
    deck.with_suffix(".log").write_text(log + f"cpu seconds {seconds:.1f}\n")
    trouble = re.search(r"(?im)^.*(\berror\b|timestep too small|aborted|no such vector).*$", log)
    if process.returncode != 0 or trouble or "bench done" not in log:
        raise RuntimeError(f"ngspice did not finish {deck}: {trouble[0].strip() if trouble else 'exit ' + str(process.returncode)}")
    return log


def is_dc(path):
    """Whether the deck's control block runs a DC sweep."""
    return re.search(r"(?m)^dc\s", path.read_text()) is not None


def with_solver(text, solver=KLU):
    """A deck's text with the solver option set just ahead of its .control block."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise ValueError("the deck holds no .control block")
    at = lines.index(".control")
    return "\n".join(lines[:at] + [solver] + lines[at:]) + "\n"


def run_dc(setting, path, abandon=None):
    """A DC deck, run again with the KLU solver when it stops.

    At ss the vtoi deck of a mismatch seed found no point at the first step of its first sweep with the default
    solver (gmin stepping, source stepping and the transient op all failed, trouble at node pd), another seed's drift
    deck none at -40 C, and the blocks bench's pump deck at T = 14 none at the top of its sweep (trouble at
    xbias.ptat_ngate). KLU found them from the same guess, and its vtoi currents came within 2 ppm of a sweep that
    the default solver had finished."""
    try:
        return run(setting, path, abandon=abandon)
    except Abandoned:
        raise
    except RuntimeError as error:
        again = path.with_name(f"{path.stem}_klu.sp")
        again.write_text(with_solver(path.read_text()))
        try:
            return run(setting, again, abandon=abandon)
        except RuntimeError as other:
            raise RuntimeError(f"{error}; with KLU: {other}") from other


def side_by_side(jobs, workers=2):
    """Jobs that each take their batch's abandon event, run side by side; the first failure ends the others and is raised."""
    abandon = threading.Event()

    def one(job):
        try:
            return job(abandon)
        except Exception:
            abandon.set()
            raise

    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
    failures = [future.exception() for future in futures if future.exception() is not None]
    first = next((error for error in failures if not isinstance(error, Abandoned)), None)
    if first is not None:
        raise first
    return [future.result() for future in futures]


def run_all(setting, decks, workers=2):
    """Runs side by side; the first failure ends the others and is raised."""
    return side_by_side([lambda abandon, deck=deck: run(setting, deck, abandon=abandon) for deck in decks], workers)


def control(stop, step, saved, data, nodes=None):
    """The .control block: one transient, the saved vectors written to data, and a closing mark.

    nodes names a file for the node voltages at the end of the run, from which another deck can continue. Times are
    written to 15 digits, since at 11 two points of a guide edge less than 1e-16 s apart in a microsecond run print
    alike and the record then fails for a time that does not increase."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"save {' '.join(saved)}", f"tran {step:.3g} {stop:.9g}",
            f"wrdata {data} {' '.join(saved)}"] + ([f"wrnodev {nodes}"] if nodes else []) + ["echo bench done", ".endc"]


def initial(nodes):
    """.ic lines that hold these node voltages while ngspice finds the operating point, released at time zero."""
    return [f".ic v({node})={volts:.6g}" for node, volts in nodes.items()]


def waves(setting, name, saved, stop=None):
    """The run's saved vectors; a run that ended before stop fails."""
    data = read_wrdata(setting.folder / f"{name}.txt", saved)
    if stop is not None and data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name} ended at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return data
