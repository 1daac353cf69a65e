import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/mash11.sv", "rtl/select_accum.sv", "rtl/spread_select.sv"]
BENCHES = ["tb_mash11", "tb_select_accum", "tb_spread_select"]
STAGE2_BUG = ROOT / "tests" / "cases" / "mash11_stage2_sign.patch"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, timeout=900):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def icarus(tree, bench, build):
    """Compiles and runs one bench against the design in tree; returns the finished process."""
    sources = [str(tree / name) for name in DESIGN] + [str(ROOT / "rtl" / "tb" / f"{bench}.sv")]
    image = build / f"{bench}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(image), *sources], build)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return run([tool("vvp"), "-n", str(image)], build)


def failures(log, check):
    found = re.search(rf"(?m)^check {check}: (\d+) failures", log)
    assert found, f"no line for check {check}"
    return int(found[1])


# ICARUS
@pytest.mark.parametrize("bench", BENCHES)
def test_icarus(bench, tmp_path):
    done = icarus(ROOT, bench, tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert re.search(rf"(?m)^{bench} PASS: \d+ checks$", log), log
    assert "FAIL" not in log, log


# VERILATOR
@pytest.mark.parametrize("bench", BENCHES)
def test_verilator(bench, tmp_path):
    sources = [str(ROOT / name) for name in DESIGN] + [str(ROOT / "rtl" / "tb" / f"{bench}.sv")]
    built = run([tool("verilator"), "--binary", "--timing", "--top-module", bench, "-Mdir", str(tmp_path), *sources], tmp_path)
    assert built.returncode == 0, built.stdout + built.stderr
    done = run([str(tmp_path / f"V{bench}")], tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert re.search(rf"(?m)^{bench} PASS: \d+ checks$", log), log


# PLANTED SECOND-STAGE SIGN ERROR
def test_stage2_sign_error_is_caught(tmp_path):
    assert "deliberate test bug" in STAGE2_BUG.read_text().splitlines()[0].lower()
    product = hashlib.sha256((ROOT / "rtl" / "mash11.sv").read_bytes()).hexdigest()

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = run([tool("patch"), "-p1", "-d", str(copy), "-i", str(STAGE2_BUG)], tmp_path)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (copy / "rtl" / "mash11.sv").read_bytes() != (ROOT / "rtl" / "mash11.sv").read_bytes()

    done = icarus(copy, "tb_mash11", tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode != 0, log
    assert re.search(r"(?m)tb_mash11 FAIL: \d+ failures", log), log
    assert failures(log, "second_sum") > 0
    assert failures(log, "range") == 0
    assert failures(log, "idle") == 0
    assert failures(log, "reset") == 0
    assert hashlib.sha256((ROOT / "rtl" / "mash11.sv").read_bytes()).hexdigest() == product


# NGSPICE COSIMULATION
def test_cosim_select_holds_with_spread_off(tmp_path):
    built = run([tool("make"), "-C", str(ROOT), "rtl", "corners"], ROOT)
    assert built.returncode == 0, built.stdout + built.stderr
    tool("ngspice")
    done = run([sys.executable, "-m", "banspread.run", "benches/cosim_tb.sp", "--folder", str(tmp_path)], ROOT)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    changes = re.search(r"(?m)^sel_changes = (\d+)", log)
    moves = re.search(r"(?m)^sel_moves_spread_on = (\d+)", log)
    assert changes and moves, log
    assert int(changes[1]) == 0
    assert int(moves[1]) > 0
