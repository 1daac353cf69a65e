"""Runs a plain bench deck at a corner, outside signoff."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .corners import ROOT, header

CORNER_LINE = re.compile(r"(?im)^\.include\s+\S*build/corner/\w+\.inc\s*$")
CELLS_LINE = re.compile(r"(?im)^\.include\s+\S*build/netlist/cells\.spice\s*$")


def resolve(text, folder):
    """Relative .include paths made absolute, since the deck runs in another folder."""
    def absolute(match):
        path = match[2]
        return match[0] if os.path.isabs(path) else f"{match[1]}{(folder / path).resolve()}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def prepare(deck, corner_header, cells):
    """The deck's text with its corner and cell includes swapped for the given ones."""
    text = deck.read_text()
    if not CORNER_LINE.search(text) or not CELLS_LINE.search(text):
        raise SystemExit(f"{deck}: a bench includes build/corner/<corner>.inc and build/netlist/cells.spice")
    text = CORNER_LINE.sub(lambda _: corner_header.strip(), text, count=1)
    text = CELLS_LINE.sub(lambda _: f".include {cells}", text, count=1)
    return resolve(text, deck.resolve().parent)


def ngspice(deck, folder, timeout=3600):
    """Runs ngspice in batch mode in folder; returns the log text. A run that aborts or ends early fails."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "spiceinit"), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, env=environment, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    trouble = re.search(r"(?m)^.*(Error|error:|Timestep too small|aborted|singular matrix).*$", log)
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {deck}: {trouble[0] if trouble else 'exit ' + str(done.returncode)}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "run" / args.deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    text = prepare(args.deck, header(args.corner), ROOT / "build" / "netlist" / "cells.spice")
    deck = folder / args.deck.name
    deck.write_text(text)
    try:
        log = ngspice(deck, folder)
    except RuntimeError as error:
        sys.exit(str(error))
    print(log)


if __name__ == "__main__":
    main()
