"""Corner headers and the ngspice start-up file for hand-run benches."""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "banspread.limits.toml"


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def header(name):
    """The same lines that signoff puts in $SIGNOFF_HEADER, for a run outside signoff."""
    return corner_header(corners()[name])


def corner_header(corner):
    """Header lines for a corner given as process, temp, vdd and params, named or not."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    lines = [f".include {kit}/7nm_{corner['process'].upper()}.pm", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def temperature_range():
    """Coldest and hottest temperature of the locked corners."""
    temperatures = [corner["temp"] for corner in corners().values()]
    return min(temperatures), max(temperatures)


def supply_range():
    """Lowest and highest supply of the locked corners."""
    supplies = [corner["vdd"] for corner in corners().values()]
    return min(supplies), max(supplies)


def spiceinit(osdi=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {kit}"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--osdi", nargs="*", default=[])
    args = parser.parse_args()
    (args.folder / "corner").mkdir(parents=True, exist_ok=True)
    for name in corners():
        (args.folder / "corner" / f"{name}.inc").write_text(header(name))
    (args.folder / "spiceinit").mkdir(parents=True, exist_ok=True)
    (args.folder / "spiceinit" / ".spiceinit").write_text(spiceinit([str(Path(path).resolve()) for path in args.osdi if Path(path).exists()]))


if __name__ == "__main__":
    main()
