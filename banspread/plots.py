import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import bench, measure  # noqa: E402
from .corners import ROOT  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def finish(figure, axes, out, xlabel, ylabel, title, legend=False):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    if legend:
        axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def tuning_curve(folder, out):
    stop = bench.HOLD_RELEASE + bench.START_SETTLE + bench.COUNT_WINDOW
    frequencies = []
    for volts in bench.TUNING_VOLTS:
        data = measure.read_wrdata(folder / f"{bench.tuning_name(volts)}.txt", ["v(clkout)", "v(xclockgen.vring)"])
        frequencies.append(bench.counted_frequency(data["time"], data["v(clkout)"], stop - bench.COUNT_WINDOW, stop))
    frequencies = np.array(frequencies)
    curve = measure.fit_curve(np.array(bench.TUNING_VOLTS), frequencies, 2)
    grid = np.linspace(curve.low, curve.high, 100)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(bench.TUNING_VOLTS, frequencies / 1e9, "o", label="transistor run")
    axes.plot(grid, [measure.evaluate(curve, volts) / 1e9 for volts in grid], "-", label="fit")
    finish(figure, axes, out, "VCTRL (V)", "frequency (GHz)", "Band nearest 3.99 GHz, tt, schematic", legend=True)


def settling(folder, out, vdd):
    data = measure.read_wrdata(folder / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1)
    errors = measure.phase_error_ps(ref, measure.crossings(data["time"], data["v(fb)"], vdd / 2, +1))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(ref[:len(errors)] * 1e6, errors, "-")
    finish(figure, axes, out, "time (us)", "FB - REF (ps)", "Settling run, tt (behavioural oscillator)")


def step_response(folder, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for name, label in (("closed", "no step"), ("step", "+20 ps REF step")):
        data = measure.read_wrdata(folder / f"{name}.txt", ["v(ref)", "v(fb)", "v(ckmux)", "v(clkout)", "v(vctrl)", "i(vvdd)"]
                                   + [f"v({bit})" for bit in bench.SELECT])
        axes.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3, label=label)
    finish(figure, axes, out, "time (ns)", "VCTRL (mV)", "Transistor run, tt, schematic", legend=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run" / "loop" / "tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    FIGURES.mkdir(parents=True, exist_ok=True)
    tuning_curve(args.folder, FIGURES / "tuning_curve.png")
    settling(args.folder, FIGURES / "settling.png", args.vdd)
    if (args.folder / "step.txt").exists():
        step_response(args.folder, FIGURES / "step_vctrl.png")
    else:
        print(f"{args.folder} holds no transistor step run, so step_vctrl.png is not drawn")


if __name__ == "__main__":
    main()
