import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import bench, measure  # noqa: E402
from .corners import ROOT  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def tuning_curve(folder, out):
    data = measure.read_wrdata(folder / "tuning.txt", ["v(clkout)", "v(xclockgen.vring)", "i(vvdd)"])
    starts = [bench.HOLD_RELEASE + (k + 1) * bench.PLATEAU for k in range(len(bench.TUNING_VOLTS))]
    frequencies = bench.plateau_frequencies(data["time"], data["v(clkout)"], starts, bench.PLATEAU)
    curve = measure.fit_curve(np.array(bench.TUNING_VOLTS), frequencies, 2)
    grid = np.linspace(curve.low, curve.high, 100)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(bench.TUNING_VOLTS, frequencies / 1e9, "o", label="transistor run")
    axes.plot(grid, [measure.evaluate(curve, volts) / 1e9 for volts in grid], "-", label="fit")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Band nearest 3.99 GHz, tt, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def settling(folder, out, vdd):
    data = measure.read_wrdata(folder / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, +1)
    errors = measure.phase_error_ps(ref, measure.crossings(data["time"], data["v(fb)"], vdd / 2, +1))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(ref[:len(errors)] * 1e6, errors, "-")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB - REF (ps)")
    axes.set_title("Settling run, tt (behavioural oscillator)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def step_response(folder, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for name, label in (("closed", "no step"), ("step", "+20 ps REF step")):
        data = measure.read_wrdata(folder / f"{name}.txt", ["v(ref)", "v(fb)", "v(ckmux)", "v(clkout)", "v(vctrl)", "i(vvdd)"]
                                   + [f"v({bit})" for bit in bench.SELECT])
        axes.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3, label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("VCTRL (mV)")
    axes.set_title("Transistor run, tt")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "run" / "bench" / "tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    FIGURES.mkdir(parents=True, exist_ok=True)
    tuning_curve(args.folder, FIGURES / "tuning_curve.png")
    settling(args.folder, FIGURES / "settling.png", args.vdd)
    step_response(args.folder, FIGURES / "step_vctrl.png")


if __name__ == "__main__":
    main()
