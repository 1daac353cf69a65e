import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import ROOT, corner_header
from .crossings import CROSSINGS, crossing

FIGURE = re.compile(r"^(\w+) = (\S+)  \((.*)\)$")
WORKERS = 2
CONFIGURATION = ROOT / "signoff" / "banspread.toml"


class RecordError(RuntimeError):
    """A bench output that the record cannot read."""


def parse_figures(text):
    """(name, value, source) of every line a bench printed; any other line fails."""
    figures = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if match is None:
            raise RecordError(f"unparsed line: {line}")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"figure {match[1]} has no number: {line}") from None
        figures.append((match[1], value, match[3]))
    return figures


def blocks_rows(paths=(CONFIGURATION,)):
    """The spec rows on blocks bench figures, by figure name, from the configuration and the files it includes."""
    rows, pending = {}, list(paths)
    while pending:
        path = Path(pending.pop())
        text = tomllib.loads(path.read_text())
        if "include" in text:
            pending += [ROOT / include for include in ([text["include"]] if isinstance(text["include"], str) else text["include"])]
        for row in text.get("spec", []):
            if row["figure"].startswith("blocks."):
                rows[row["figure"].split(".", 1)[1]] = row
    return rows


def status(value, row):
    """met, not met or stretch against a row's limits, or no row."""
    if row is None:
        return "no row"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if met else "not met"
    return f"{word} (stretch)" if row.get("stretch") else word


def limit_text(row):
    if row is None:
        return ""
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def run_blocks(name, folder):
    """The whole blocks bench at one crossing in its own folder, as signoff runs it at a corner."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.inc"
    header.write_text(corner_header(crossing(name)))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "build" / "netlist" / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SPICE_USERINIT_DIR=str(ROOT / "build" / "spiceinit"))
    done = subprocess.run([sys.executable, "-m", "banspread.blocks"], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "blocks.out").write_text(done.stdout)
    (folder / "blocks.err").write_text(done.stderr)
    return done.returncode, done.stdout, done.stderr


def result(name, returncode, stdout, stderr, rows):
    """Figures with their status, and the failures of one crossing's run."""
    failures = []
    try:
        figures = parse_figures(stdout)
    except RecordError as error:
        figures, failures = [], [str(error)]
    if returncode != 0:
        lines = [line for line in stderr.splitlines() if line.strip()]
        failures.append(f"the bench exited with {returncode}: " + (lines[-1] if lines else "no message"))
    printed = {figure for figure, _, _ in figures}
    missing = [figure for figure in rows if figure not in printed]
    return {"name": name, "figures": [(figure, value, source, status(value, rows.get(figure)), limit_text(rows.get(figure)))
                                      for figure, value, source in figures],
            "missing": missing, "failures": failures}


def table(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def render(results, commit, workers=WORKERS):
    lines = ["Blocks bench at the crossings", "=============================", "",
             "The whole blocks bench was run on the schematic at the crossings of the corner ranges below, each with a",
             f"header written for it in place of signoff's and {workers} crossings side by side (``make crossings-record`` at",
             f"commit {commit}). Each figure is judged against the blocks bench's rows, which are locked at the three",
             "corners only, so a row not met here is a finding and not a sign-off failure.", ""]
    for entry in results:
        corner = crossing(entry["name"])
        title = f"{entry['name']}: {corner['process']} devices, {corner['temp']} C, {corner['vdd']} V, R x{corner['params']['rscale']:g}, C x{corner['params']['cscale']:g}"
        lines += [title, "-" * len(title), ""]
        if entry["failures"]:
            lines += ["The run failed:", ""] + [f"- {failure}" for failure in entry["failures"]] + [""]
        if entry["missing"]:
            lines += ["Rows with no figure (not measured): " + ", ".join(entry["missing"]) + ".", ""]
        if entry["figures"]:
            lines += table([(figure, f"{value:.6g}", state, limit, source) for figure, value, source, state, limit in entry["figures"]],
                           ("figure", "value", "status", "limit", "source"))
    return "\n".join(lines).rstrip() + "\n"


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError("git gives no commit for the record")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("names", nargs="*", help="crossings to run, every one by default: " + ", ".join(CROSSINGS))
    parser.add_argument("--workers", type=int, default=WORKERS, help="crossings run side by side, each on two cores")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    unknown = [name for name in args.names if name not in CROSSINGS]
    if unknown:
        parser.error(f"no crossing named {', '.join(unknown)}")
    names = args.names or list(CROSSINGS)
    rows = blocks_rows()
    folder = ROOT / "build" / "run" / "crossings_record"
    with ThreadPoolExecutor(args.workers) as pool:
        runs = list(pool.map(lambda name: run_blocks(name, folder / name), names))
    results = [result(name, *run, rows) for name, run in zip(names, runs)]
    args.output.write_text(render(results, commit_name(), args.workers))
    return 1 if any(entry["failures"] for entry in results) else 0


if __name__ == "__main__":
    sys.exit(main())
