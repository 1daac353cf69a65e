"""Reset test of the logic in Icarus: output bits left unknown after reset."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import bench, deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "rtl" / "tb" / "tb_reset.sv"
PORTS = {"prdata": 32, "pready": 1, "pslverr": 1, "pd": 1, "hold": 1, "preset": 1, "en": 1, "band": 6, "cal": 1,
         "trim": 4, "sel": 5, "rstb": 1, "locked": 1}
SAMPLE = re.compile(r"^sample (\d+) (\w+) ([01xzXZ]+)$")
DONE = "reset bench done"


def design_sources():
    """The logic's own RTL, without the wrappers that run it inside ngspice."""
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))


def unknown_bits(log):
    """Output bits that are x or z in any sample of the bench's log. Each sample must list every
    output at its full width, and the bench must have reached its end."""
    samples = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("sample"):
            continue
        found = SAMPLE.match(line)
        if not found:
            raise ValueError(f"unreadable sample line: {line!r}")
        index, port, bits = int(found[1]), found[2], found[3].lower()
        if port not in PORTS:
            raise ValueError(f"sample of an unknown output {port}")
        if len(bits) != PORTS[port]:
            raise ValueError(f"sample {index} of {port} has {len(bits)} bits, expected {PORTS[port]}")
        if port in samples.setdefault(index, {}):
            raise ValueError(f"sample {index} lists {port} twice")
        samples[index][port] = bits
    if not samples:
        raise ValueError("the bench printed no samples")
    if DONE not in log:
        raise ValueError("the bench did not reach its end")
    unknown = set()
    for index, values in samples.items():
        missing = set(PORTS) - set(values)
        if missing:
            raise ValueError(f"sample {index} lacks {', '.join(sorted(missing))}")
        for port, bits in values.items():
            unknown.update((port, position) for position, bit in enumerate(bits) if bit in "xz")
    return len(unknown), len(samples)


def simulate(sources, folder):
    """Compiles the bench around the given sources and runs it; returns the log. A failed compile or run raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise RuntimeError(f"no source {source}")
    image = folder / "tb_reset.vvp"
    paths = [str(Path(source).resolve()) for source in sources] + [str(BENCH)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *paths],
                              cwd=folder, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "tb_reset.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}:\n{log}")
    return log


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", type=Path, action="append", help="RTL in place of the logic's own")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(arguments)
    sources = args.source or design_sources()
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix="reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        count, _ = unknown_bits(simulate(sources, folder))
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    bench.report(deck.cpu_figures("reset", None))
    return 0


if __name__ == "__main__":
    sys.exit(main())
