import tomllib
from pathlib import Path

from . import model
from .corners import ROOT
from .run import ngspice

COSIM = ROOT / "build" / "rtl" / "logic_cosim.mod"
RUNS = ROOT / "build" / "run" / "system"
CASES = ROOT / "tests" / "cases" / "logic"

BAND_BITS = 6
TRIM_BITS = 4
TRIM_OFFSET = 9                                         # fixed pump units, Icp = (9 + T) x 5 uA
SHIFT_BITS = 24
BRIDGED = 16                                            # low bits of the mux phase that reach the ring
UNIT_HZ = 44.8e6                                        # one DAC unit; its 16-unit step puts T at 6 with the RTL's K

NOMINAL = dict(model.NOMINAL) | {
    # tuning slope and pump at trim0, as the blocks bench gave them at tt
    "k1": 645e6,
    "iup": 60e-6,
    "idn": 60e-6,
    # band DAC and calibration cell, x = (VCTRL - v0) + vunit (code + calunits cal - code0)
    "vunit": UNIT_HZ / 645e6,
    "code0": 26,
    "calunits": 16,                                     # the CAL cell's step in DAC units at tt and 25 C
    "vmin": -1e3,                                       # VCTRL range that the ring follows
    "vmax": 1e3,
    # start-up, preset and pump trim
    "tstart": 300e-9,                                   # bias start-up after PD falls (RC)
    "vmid": 0.35,
    "rswitch": 2e3,
    "trim0": 5,                                         # code at which iup and idn are given
}

TRACE_COLUMNS = ["cycle", "time_ns", "rst_n", "pd", "hold", "preset", "en", "band", "cal", "trim", "sel", "rstb",
                 "locked", "status", "pslverr", "shift"]
WRITE = 1
RESET = 2


class SystemOutputError(RuntimeError):
    pass


# PARAMETERS AND LAW
def merged(params=None):
    return model.merged(params, NOMINAL)


def frequency(values, vctrl, code, cal=0, vdd=None):
    """Ring frequency by the oscillator's law, at band code and with the calibration cell on or off."""
    vdd = values["vdd0"] if vdd is None else vdd
    clamped = min(max(vctrl, values["vmin"]), values["vmax"])
    x = clamped - values["v0"] + values["vunit"] * (code + values["calunits"] * cal - values["code0"])
    return values["f0"] + values["k1"] * x + values["k2"] * x * x + values["kvdd"] * (vdd - values["vdd0"])


def lock_voltage(values, code, vdd=None):
    """VCTRL at which band code gives ndiv x fref, ignoring the clamp."""
    shifted = dict(values, v0=values["v0"] - values["vunit"] * (code - values["code0"]), vmin=-1e3, vmax=1e3)
    return model.lock_voltage(shifted, values["vdd0"] if vdd is None else vdd)


# CASES
def load_case(path):
    """A case file: cycles, and optional writes, resets, ring supply steps and parameters."""
    path = Path(path)
    case = tomllib.loads(path.read_text())
    case.setdefault("name", path.stem)
    return case


def case_lines(case):
    """The wrapper's case.txt: 'cycle kind address data', in cycle order."""
    events = [(int(cycle), WRITE, int(address), int(data)) for cycle, address, data in case.get("writes", [])]
    events += [(int(cycle), RESET, 0, int(length)) for cycle, length in case.get("resets", [])]
    for cycle, kind, address, data in events:
        if cycle < 0 or not 0 <= address < 256 or not 0 <= data < 2 ** 32:
            raise ValueError(f"case {case.get('name')}: event {cycle, kind, address, data} out of range")
    return "".join(f"{cycle} {kind} {address:x} {data:x}\n" for cycle, kind, address, data in sorted(events))


def supply_source(values, case, vdd):
    """The ring's own supply, stepped by the case's (time, offset) ramps from the common VDD."""
    points = [(0.0, 0.0)]
    for time, offset, ramp in case.get("ring_supply", []):
        points += [(float(time), points[-1][1]), (float(time) + float(ramp), float(offset))]
    text = " ".join(f"{model.number(time)} {model.number(vdd + offset)}" for time, offset in points)
    return f"Vring vring 0 pwl({text})"


# DECK
# The pump, the preset switch, the ring's start and the mux phase are sums and products of the bridged
# logic levels, which are exactly 0 or VDD outside their 10 ps edges. Behavioural sources with level
# functions, and polynomial sources, took more than half of the run's CPU time.
def pump_lines(values, vdd):
    """Pump currents of (9 + T) units, gated by EN, and the preset switch to VMID."""
    number = model.number
    lines = ["Runits units 0 1", f"Iunits 0 units {TRIM_OFFSET}"]
    lines += [f"Gunits_{name} 0 units {name} 0 {number(2 ** bit / vdd)}" for name, bit in zip(bits("t", TRIM_BITS), reversed(range(TRIM_BITS)))]
    lines.append(f"Bactive active 0 V=v(units)*v(en)*{number(1 / vdd)}")
    for name, source, sink, current in (("up", "vdd", "vctrl", values["iup"]), ("dn", "vctrl", "0", values["idn"])):
        unit = current / (TRIM_OFFSET + values["trim0"])
        lines.append(f"B{name} {source} {sink} I=v(active)*v({name})*{number(unit / vdd)}")
    lines.append(f"Bpreset vctrl vmid I=(v(vctrl)-v(vmid))*v(preset)*{number(1 / (values['rswitch'] * vdd))}")
    return lines


def start_lines(values):
    """RUN follows PD and HOLD at once, and rises only tstart (RC) after PD falls."""
    return ["Epowered powered 0 vdd pd 1", f"Rlag powered biased {model.number(values['tstart'] / 1e-12)}", "Clag biased 0 1p",
            "Brun run 0 V=min(v(biased), min(v(powered), v(vdd)-v(hold)))"]


def shift_lines(vdd):
    """SHIFT in volts, one a step, from the low BRIDGED bits of the two's complement phase."""
    weights = [2 ** bit for bit in range(BRIDGED - 1)] + [-(2 ** (BRIDGED - 1))]
    return ["Rshift shift 0 1"] + [f"Gshift_s{bit} 0 shift s{bit} 0 {weight / vdd:.17g}" for bit, weight in enumerate(weights)]


def bits(name, count):
    return [f"{name}{index}" for index in reversed(range(count))]


def deck(values, case, title, step=1e-9):
    vdd = model.header_value(values["header"], "vdd")
    for name in ("rscale", "cscale"):
        model.header_value(values["header"], name)
    period = 1 / values["fref"]
    stop = values["first"] + (int(case["cycles"]) - 0.5) * period
    outputs = ["pd", "hold", "preset", "en"] + bits("b", BAND_BITS) + ["cal"] + bits("t", TRIM_BITS) + ["rstb", "locked"]
    outputs += bits("s", SHIFT_BITS)
    bridged = outputs[:outputs.index("rstb")] + bits("s", BRIDGED)
    ring = ("f0", "k1", "k2", "v0", "kvdd", "vdd0", "vunit", "code0", "calunits", "vmin", "vmax", "ndiv", "sel", "delay", "tedge")
    ring_settings = " ".join(f"{key}={model.number(values[key])}" for key in ring)
    number = model.number
    control, lagging = model.lag_lines(values, values["vmid"])
    lines = [
        f"banspread behavioural loop with the logic, {title}",
        values["header"].strip(),
        f".include {model.BLOCKS}",
        f".include {COSIM}",
        "",
        "* SUPPLIES AND REFERENCE",
        "VDD vdd 0 {vdd}",
        supply_source(values, case, vdd),
        f"Vmid vmid 0 {number(values['vmid'])}",
        f"Xreference vdd 0 ref model_reference fref={number(values['fref'])} first={number(values['first'])}"
        f" step=0 tstep=1 tedge={number(values['tedge'])}",
        "",
        "* DETECTOR, PUMP AND FILTER",
        f"Xpfd vdd 0 ref fb up upb dn dnb model_pfd treset={number(values['treset'])}"
        f" tclk={number(values['tclk'])} tedge={number(values['tpump'])}",
        *pump_lines(values, vdd),
        f"Xfilter vctrl 0 model_lfilter r1={number(values['r1'])} c1={number(values['c1'])} c2={number(values['c2'])}",
        "",
        "* OSCILLATOR",
        *start_lines(values),
        *lagging,
        f"Xring {control} vring 0 ckmux fb {' '.join(bits('b', BAND_BITS))} cal run shift excess model_band_ring"
        f" {ring_settings} phase0={number(0.75 * values['ndiv'])} marked=1 clocked=0",
        *shift_lines(vdd),
        "",
        "* LOGIC",
        "ainputs [ref fb] [ref_d fb_d] logic_adc",
        f"alogic [ref_d fb_d] [{' '.join(name + '_d' for name in outputs)}] logic_rtl",
        f"aoutputs [{' '.join(name + '_d' for name in bridged)}] [{' '.join(bridged)}] logic_dac",
        ".model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        ".model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11",
        f".ic v(vctrl)={number(values['vmid'])} v(xfilter.series)={number(values['vmid'])} v(biased)=0",
        "",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "save v(ref) v(fb) v(vctrl) v(excess)",
        f"tran 1n {number(stop)} 0 {number(step)}",
        "wrdata system.txt v(ref) v(fb) v(vctrl) v(excess)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# OUTPUT READERS
def read_trace(path):
    """The wrapper's cycle trace as lists by column. A missing, empty or garbled trace raises SystemOutputError."""
    path = Path(path)
    if not path.is_file():
        raise SystemOutputError(f"{path}: no trace from the logic")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != TRACE_COLUMNS:
        raise SystemOutputError(f"{path}: header {rows[0] if rows else 'missing'!r}")
    trace = {column: [] for column in TRACE_COLUMNS}
    for line, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise SystemOutputError(f"{path}:{line}: garbled row {row!r}")
        try:
            values = [int(field, 16) if column == "status" else (float(field) if column == "time_ns" else int(field))
                      for column, field in zip(TRACE_COLUMNS, fields)]
        except ValueError:
            raise SystemOutputError(f"{path}:{line}: unknown or unreadable value in {row!r}") from None
        for column, value in zip(TRACE_COLUMNS, values):
            trace[column].append(value)
    if len(trace["cycle"]) < 2 or trace["cycle"] != list(range(trace["cycle"][0], trace["cycle"][0] + len(trace["cycle"]))):
        raise SystemOutputError(f"{path}: cycles missing or out of order")
    return trace


def status_fields(word):
    return {"state": word & 0xF, "locked": (word >> 4) & 1, "cal_status": (word >> 8) & 0x7,
            "band_chosen": (word >> 16) & 0x3F, "trim_chosen": (word >> 24) & 0xF}


# RUN
def run(params=None, case=None, name="system", folder=None, timeout=1800, step=1e-9):
    """Runs the behavioural loop with the logic RTL in the loop and returns its waves.

    params: model parameters by name, those of banspread.model.NOMINAL and the band DAC, start-up,
    preset and trim parameters of NOMINAL here (vunit, code0, vmin, vmax, tstart, vmid, rswitch,
    trim0). An unknown name raises KeyError.
    case: a dict or the path of a TOML case file with cycles (reference cycles to run), writes
    ([cycle, address, data] APB3 writes), resets ([cycle, length] rst_n pulses) and ring_supply
    ([time s, offset V, ramp s] steps of the ring's own supply from VDD). A case's params table is
    applied under params.
    folder: the run folder, by default build/run/system/NAME. It holds the deck, the log, case.txt,
    trace.txt and system.txt.
    step: the largest time step (s).

    The returned dict holds:
      values: the merged parameters
      time, vctrl, excess: the analog waves at the simulator's time points (s, V, and the ring's
        phase beyond f0 t in oscillator cycles, for the output clock's spectrum)
      ref_edges, fb_edges: rising edges (s)
      trace: one entry a REF cycle by column (cycle, time_ns, rst_n, pd, hold, preset, en, band,
        cal, trim, sel, rstb, locked, status, pslverr, shift), sampled just before each REF rising
        edge. status is the STATUS register as last read over APB3, shift the unwrapped mux phase.
    A failed simulation or a missing or garbled output raises.
    """
    if case is None:
        raise ValueError("a case is needed")
    if not isinstance(case, dict):
        case = load_case(case)
    values = merged((case.get("params") or {}) | (params or {}))
    for path in (model.OSDI, COSIM):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built (make all)")
    folder = Path(folder) if folder else RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("system.txt", "trace.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "case.txt").write_text(case_lines(case))
    text, stop = deck(values, case, case.get("name", name), step)
    path = folder / f"{name}.sp"
    path.write_text(text)
    ngspice(path, folder, timeout=timeout)

    waves = model.read_waveforms(folder / "system.txt", ["ref", "fb", "vctrl", "excess"], stop)
    trace = read_trace(folder / "trace.txt")
    threshold = model.header_value(values["header"], "vdd") / 2
    reference = model.rising_edges(waves["time"], waves["ref"], threshold)
    if len(reference) != int(case["cycles"]):
        raise SystemOutputError(f"{folder}: {len(reference)} REF edges, expected {case['cycles']}")
    if len(trace["cycle"]) < int(case["cycles"]) - 1:
        raise SystemOutputError(f"{folder}: trace ends at cycle {trace['cycle'][-1]} of {case['cycles']}")
    if max(abs(shift) for shift in trace["shift"]) >= 2 ** (BRIDGED - 1):
        raise SystemOutputError(f"{folder}: the mux phase passes the {BRIDGED} bits that reach the ring")
    return {
        "values": values,
        "time": waves["time"],
        "vctrl": waves["vctrl"],
        "excess": waves["excess"],
        "ref_edges": reference,
        "fb_edges": model.rising_edges(waves["time"], waves["fb"], threshold),
        "trace": trace,
    }
