import argparse
import cmath
import math
import re
from pathlib import Path

from .corners import ROOT, header
from .run import ngspice

BLOCKS = ROOT / "spice" / "model_blocks.sp"
OSDI = ROOT / "build" / "osdi" / "oscillator.osdi"
RUNS = ROOT / "build" / "run" / "model"

NOMINAL = {
    # tuning curve
    "f0": 4.0e9,                                        # f = f0 + k1 dV + k2 dV^2 + kvdd dVDD
    "k1": 800e6,
    "k2": 0.0,
    "v0": 0.35,
    "kvdd": 0.0,
    "vdd0": 0.7,
    "lag": 0.0,                                         # VCTRL to ring frequency, first-order, through vtoi and VRING
    # mux and divider
    "ndiv": 16,
    "sel": 0,
    "delay": 0.0,
    "tedge": 18e-12,
    # pfd and pump
    "treset": 40e-12,
    "tclk": 10e-12,
    "tpump": 10e-12,
    "iup": 49.5e-6,
    "idn": 49.5e-6,
    # filter
    "r1": 10e3,
    "c1": 20e-12,
    "c2": 0.84e-12,
    # run
    "fref": 250e6,
    "first": 1e-9,                                      # first REF rising edge
    "vctrl": None,                                      # preset, None for the lock voltage
    "error": 0.0,                                       # FB edge after REF edge at the start
    "step": 0.0,                                        # REF phase step, positive moves REF later
    "step_cycle": 4,                                    # first REF edge that is moved
    "cycles": 10,
    "header": None,
}

SETTLE = {"error": 50e-12, "cycles": 375}
STEP = {"error": 0.0, "step": 20e-12, "step_cycle": 4, "cycles": 10}
SETTLE_WINDOW = 20                                      # reference cycles in the wander figure
SETTLE_BAND = 1e-12                                     # error bound for the settling time


class ModelOutputError(RuntimeError):
    pass


# PARAMETERS
def merged(params=None, nominal=None, **defaults):
    nominal = NOMINAL if nominal is None else nominal
    values = dict(nominal)
    values.update(defaults)
    values.update(params or {})
    unknown = set(values) - set(nominal)
    if unknown:
        raise KeyError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    if values["header"] is None:
        values["header"] = header("tt")
    return values


def header_value(text, name):
    """A .param value from the corner header, or from a file that it includes."""
    sources = [text]
    for include in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
        path = Path(include)
        if path.is_file() and path.suffix not in (".pm", ".lib"):
            sources.append(path.read_text())
    for source in sources:
        for line in re.findall(r"(?im)^\.param\s+(.*)$", source):
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line):
                if key.lower() == name:
                    return float(value.strip("{}'\""))
    raise ValueError(f"the corner header does not define {name}")


def frequency(values, vctrl, vdd):
    dv = vctrl - values["v0"]
    return values["f0"] + values["k1"] * dv + values["k2"] * dv * dv + values["kvdd"] * (vdd - values["vdd0"])


def lock_voltage(values, vdd):
    """VCTRL at which the fitted curve gives ndiv x fref."""
    target = values["ndiv"] * values["fref"]
    offset = values["f0"] + values["kvdd"] * (vdd - values["vdd0"]) - target
    k1, k2 = values["k1"], values["k2"]
    if k2 == 0:
        return values["v0"] - offset / k1
    root = math.sqrt(k1 * k1 - 4 * k2 * offset)
    return values["v0"] + min((-k1 + root) / (2 * k2), (-k1 - root) / (2 * k2), key=abs)


# DECKS
def number(value):
    return f"{value:.12g}"


def lag_lines(values, vctrl, node="vctrl"):
    """A first-order lag from the filter's node to the ring's control input, buffered so that it leaves the filter
    unloaded; the ring's input node, and the lines."""
    if values["lag"] <= 0:
        return node, []
    lines = [f"Elag {node}_lag_in 0 {node} 0 1", f"Rlag {node}_lag_in {node}_lag 1k", f"Clag {node}_lag 0 {number(values['lag'] / 1e3)}",
             f".ic v({node}_lag)={number(vctrl)}"]
    return f"{node}_lag", lines


def ring_line(values, phase0, name="Xring", nodes="vctrl vdd 0 ckmux fb"):
    keys = ("f0", "k1", "k2", "v0", "kvdd", "vdd0", "ndiv", "sel", "delay", "tedge")
    settings = " ".join(f"{key}={number(values[key])}" for key in keys)
    return f"{name} {nodes} model_ring {settings} phase0={number(phase0)}"


def ring_phase(values, vctrl, vdd, edge):
    """Initial oscillator phase that puts the first FB rising edge at time edge."""
    cycles = -frequency(values, vctrl, vdd) * edge - values["sel"] / 21 + values["delay"] * values["f0"]
    return math.fmod(cycles, values["ndiv"])


def stop_time(values):
    return values["first"] + (values["cycles"] - 0.5) / values["fref"]


def loop_deck(values, title):
    vdd = header_value(values["header"], "vdd")
    for name in ("rscale", "cscale"):
        header_value(values["header"], name)
    vctrl = lock_voltage(values, vdd) if values["vctrl"] is None else values["vctrl"]
    period = 1 / values["fref"]
    tstep = values["first"] + (values["step_cycle"] - 1) * period + 0.25 * period
    phase0 = ring_phase(values, vctrl, vdd, values["first"] + values["error"])
    control, lagging = lag_lines(values, vctrl)
    lines = [
        f"banspread behavioural loop, {title}",
        values["header"].strip(),
        f".include {BLOCKS}",
        "",
        "VDD vdd 0 {vdd}",
        f"Xreference vdd 0 ref model_reference fref={number(values['fref'])} first={number(values['first'])}"
        f" step={number(values['step'])} tstep={number(tstep)} tedge={number(values['tedge'])}",
        f"Xpfd vdd 0 ref fb up upb dn dnb model_pfd treset={number(values['treset'])}"
        f" tclk={number(values['tclk'])} tedge={number(values['tpump'])}",
        f"Xpump vdd 0 up dn vctrl model_cpump iup={number(values['iup'])} idn={number(values['idn'])}",
        f"Xfilter vctrl 0 model_lfilter r1={number(values['r1'])} c1={number(values['c1'])} c2={number(values['c2'])}",
        *lagging,
        ring_line(values, phase0, nodes=f"{control} vdd 0 ckmux fb"),
        f".ic v(vctrl)={number(vctrl)} v(xfilter.series)={number(vctrl)}",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran 1n {number(stop_time(values))}",
        "wrdata loop.txt v(ref) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vctrl


def open_deck(values, vctrl, title):
    vdd = header_value(values["header"], "vdd")
    phase0 = ring_phase(values, vctrl, vdd, values["first"])
    lines = [
        f"banspread behavioural oscillator, {title}",
        values["header"].strip(),
        f".include {BLOCKS}",
        "",
        "VDD vdd 0 {vdd}",
        f"Vctrl vctrl 0 {number(vctrl)}",
        ring_line(values, phase0),
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran 1n {number(stop_time(values))}",
        "wrdata loop.txt v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def simulate(text, name):
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is not built (openvaf models/oscillator.va)")
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "loop.txt"
    output.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    ngspice(deck, folder)
    return output


def read_waveforms(path, names, stop=None):
    """Columns of a wrdata file by name. A missing, short or unreadable file raises ModelOutputError."""
    path = Path(path)
    if not path.is_file():
        raise ModelOutputError(f"{path}: no ngspice output")
    rows = path.read_text().splitlines()
    if not rows:
        raise ModelOutputError(f"{path}: empty")
    columns = rows[0].split()
    wanted = ["time"] + [f"v({name})" for name in names]
    if columns != wanted:
        raise ModelOutputError(f"{path}: columns {columns}, expected {wanted}")
    data = {column: [] for column in columns}
    for line, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelOutputError(f"{path}:{line}: not a number in {row!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise ModelOutputError(f"{path}:{line}: garbled row {row!r}")
        for column, value in zip(columns, values):
            data[column].append(value)
    time = data["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ModelOutputError(f"{path}: time is missing or not increasing")
    if stop is not None and time[-1] < stop * (1 - 1e-9):
        raise ModelOutputError(f"{path}: run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return {name: data[f"v({name})"] for name in names} | {"time": time}


def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def phase_errors(reference, feedback):
    """FB edge time less REF edge time for every REF edge, using the nearest FB edge."""
    if not reference or not feedback:
        raise ModelOutputError("no REF or FB edges in the run")
    return [min(feedback, key=lambda edge: abs(edge - ref)) - ref for ref in reference]


def loop_run(values, name, title):
    text, vctrl = loop_deck(values, title)
    output = simulate(text, name)
    waves = read_waveforms(output, ["ref", "fb", "vctrl"], stop_time(values))
    threshold = header_value(values["header"], "vdd") / 2
    reference = rising_edges(waves["time"], waves["ref"], threshold)
    feedback = rising_edges(waves["time"], waves["fb"], threshold)
    if len(reference) != values["cycles"]:
        raise ModelOutputError(f"{output}: {len(reference)} REF edges, expected {values['cycles']}")
    return {
        "vctrl_start": vctrl,
        "ref_edges": reference,
        "fb_edges": feedback,
        "errors": phase_errors(reference, feedback),
        "vctrl_at_ref": [sample(waves["time"], waves["vctrl"], edge) for edge in reference],
    }


def sample(time, values, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    fraction = (at - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


# USES
def settle(params=None, name="settle"):
    values = merged(params, **SETTLE)
    result = loop_run(values, name, "settling")
    errors = result["errors"]
    tail = errors[-SETTLE_WINDOW:]
    outside = [index for index, error in enumerate(errors) if abs(error) > SETTLE_BAND]
    if not outside:
        settled = result["ref_edges"][0]
    elif outside[-1] + 1 < len(errors):
        settled = result["ref_edges"][outside[-1] + 1]
    else:
        settled = None
    result.update(
        start_error_ps=errors[0] * 1e12,
        wander_ps=(max(tail) - min(tail)) * 1e12,
        final_error_ps=tail[-1] * 1e12,
        settle_time_us=None if settled is None else settled * 1e6,
    )
    return result


def step(params=None, name="step"):
    values = merged(params, **STEP)
    result = loop_run(values, name, "reference phase step")
    period = 1 / values["fref"]
    fb = result["fb_edges"]
    origin = min(fb, key=lambda edge: abs(edge - result["ref_edges"][0]))
    shifts = [min(fb, key=lambda edge: abs(edge - ref)) - origin - index * period for index, ref in enumerate(result["ref_edges"])]
    result.update(
        fb_shift=shifts,
        correction_ps=(shifts[-1] - shifts[values["step_cycle"] - 1]) * 1e12,
        step_ps=values["step"] * 1e12,
    )
    return result


def open_loop(vctrl, params=None, name="open_loop"):
    """FB frequency at a fixed VCTRL, from the first to the last FB rising edge."""
    values = merged(params)
    output = simulate(open_deck(values, vctrl, f"VCTRL {vctrl:g} V"), name)
    waves = read_waveforms(output, ["fb"], stop_time(values))
    edges = rising_edges(waves["time"], waves["fb"], header_value(values["header"], "vdd") / 2)
    if len(edges) < 2:
        raise ModelOutputError(f"{output}: fewer than two FB edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# LINEAR LOOP
def open_loop_gain(values, f, sampling=False):
    """Icp Z(s) Kvco / (N s (1 + s lag)), with Kvco in Hz/V and phase in cycles."""
    s = 2j * math.pi * f
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))
    icp = (values["iup"] + values["idn"]) / 2
    gain = icp * impedance * values["k1"] / (values["ndiv"] * s * (1 + s * values["lag"]))
    if sampling:
        gain *= cmath.exp(-s / (2 * values["fref"]))
    return gain


def crossing(function, low, high, target):
    """Bisection on a log frequency axis for function(f) = target, function falling."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def linear(params=None):
    values = merged(params)
    unity = crossing(lambda f: abs(open_loop_gain(values, f)), 1e3, 1e10, 1.0)
    margin = 180 + math.degrees(cmath.phase(open_loop_gain(values, unity)))
    sampled = 180 + math.degrees(cmath.phase(open_loop_gain(values, unity, sampling=True)))

    def closed(f):
        gain = open_loop_gain(values, f)
        return abs(gain / (1 + gain))

    return {
        "unity_mhz": unity / 1e6,
        "phase_margin_deg": margin,
        "phase_margin_sampled_deg": sampled,
        "closed_3db_mhz": crossing(closed, unity / 10, 1e10, 1 / math.sqrt(2)) / 1e6,
        "zero_mhz": 1 / (2 * math.pi * values["r1"] * values["c1"]) / 1e6,
        "pole_mhz": (values["c1"] + values["c2"]) / (2 * math.pi * values["r1"] * values["c1"] * values["c2"]) / 1e6 if values["c2"] else math.inf,
    }


# FIGURES
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("use", choices=["linear", "settle", "step", "open"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vctrl", type=float, default=0.35)
    args = parser.parse_args()
    params = {"header": header(args.corner)}
    if args.use == "linear":
        figures = linear(params)
    elif args.use == "settle":
        result = settle(params, name=f"settle_{args.corner}")
        figures = {key: result[key] for key in ("start_error_ps", "wander_ps", "final_error_ps", "settle_time_us")}
        figures |= {f"error_{index}_ps": error * 1e12 for index, error in enumerate(result["errors"]) if index % 25 == 0}
    elif args.use == "step":
        result = step(params, name=f"step_{args.corner}")
        figures = {f"error_{index}_ps": error * 1e12 for index, error in enumerate(result["errors"])}
        figures |= {f"fb_shift_{index}_ps": shift * 1e12 for index, shift in enumerate(result["fb_shift"])}
        figures |= {"correction_ps": result["correction_ps"]}
    else:
        figures = {"fb_mhz": open_loop(args.vctrl, params, name=f"open_loop_{args.corner}") / 1e6}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
