import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from banspread import reset

ROOT = Path(__file__).resolve().parent.parent
SELECT = ["rtl/mash11.sv", "rtl/select_accum.sv", "rtl/spread_select.sv"]
DESIGN = SELECT + ["rtl/regs.sv", "rtl/fb_counter.sv", "rtl/sequencer.sv", "rtl/band_search.sv", "rtl/gain_trim.sv",
                   "rtl/lock_detect.sv", "rtl/triangle.sv", "rtl/banspread_logic.sv"]
SELECT_BENCHES = ["tb_mash11", "tb_select_accum", "tb_spread_select"]
BENCHES = SELECT_BENCHES + ["tb_regs", "tb_fb_counter", "tb_lock_detect", "tb_triangle", "tb_band_search",
                            "tb_gain_trim", "tb_sequencer", "tb_banspread_logic"]
STAGE2_BUG = ROOT / "tests" / "cases" / "mash11_stage2_sign.patch"
LOCK_BUG = ROOT / "tests" / "faults" / "logic_window_difference.patch"
UNINITIALISED = ROOT / "tests" / "cases" / "reset_uninitialised.sv"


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
@pytest.mark.parametrize("bench", SELECT_BENCHES)
def test_verilator(bench, tmp_path):
    sources = [str(ROOT / name) for name in SELECT] + [str(ROOT / "rtl" / "tb" / f"{bench}.sv")]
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


# PLANTED LOCK DETECT FAULT
# The lock detector falls back to a per-window test, so a 1 % error is never flagged.
@pytest.mark.parametrize("bench", ["tb_lock_detect", "tb_banspread_logic"])
def test_window_difference_fault_is_caught(bench, tmp_path):
    assert "deliberate test bug" in LOCK_BUG.read_text().splitlines()[0].lower()
    product = (ROOT / "rtl" / "lock_detect.sv").read_bytes()

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = run([tool("patch"), "-p1", "-d", str(copy), "-i", str(LOCK_BUG)], tmp_path)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (copy / "rtl" / "lock_detect.sv").read_bytes() != product

    done = icarus(copy, bench, tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode != 0, log
    assert re.search(rf"(?m){bench} FAIL: \d+ failures", log), log
    assert "1 % error" in log, log
    assert (ROOT / "rtl" / "lock_detect.sv").read_bytes() == product


# SYNTHESIS
def synthesise(sources, top, folder):
    script = f"read_slang {' '.join(map(str, sources))} --top {top}; synth -top {top}; check -assert; " \
             "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_*; stat"
    return run([tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-p", script], folder, timeout=600)


def test_synthesis_has_no_latch_or_error(tmp_path):
    done = synthesise([ROOT / name for name in DESIGN], "banspread_logic", tmp_path)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert done.returncode == 0, done.stdout + done.stderr + log
    assert not re.search(r"(?im)^\s*(error|warning)\b", log), log
    cells = re.findall(r"(?m)^\s+(\d+) cells$", log)
    assert cells and int(cells[-1]) > 1000, log
    assert re.search(r"\$_DFF", log), log


def test_synthesis_check_fails_on_a_latch(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch (input logic gate, input logic d, output logic q);\n"
                     "  always_latch if (gate) q = d;\nendmodule\n")
    done = synthesise([latch], "latch", tmp_path)
    assert done.returncode != 0
    assert "selection is not empty" in done.stdout + done.stderr


# RESET TEST
def test_reset_count_of_the_logic_is_zero(tmp_path):
    done = run([sys.executable, "-m", "banspread.reset", "--folder", str(tmp_path)], ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"(?m)^unknown_outputs = 0$", done.stdout), done.stdout


def test_reset_counts_uninitialised_registers(tmp_path):
    done = run([sys.executable, "-m", "banspread.reset", "--source", str(UNINITIALISED), "--folder", str(tmp_path)], ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"(?m)^unknown_outputs = 5$", done.stdout), done.stdout


@pytest.mark.parametrize("source", ["missing.sv", "broken.sv"])
def test_reset_fails_without_a_design(source, tmp_path):
    path = tmp_path / source
    if source == "broken.sv":
        path.write_text("module banspread_logic (input logic ref_clk;\nendmodule\n")
    done = run([sys.executable, "-m", "banspread.reset", "--source", str(path), "--folder", str(tmp_path)], ROOT)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_reset_fails_when_the_run_fails(tmp_path):
    stuck = tmp_path / "stuck.sv"
    stuck.write_text(UNINITIALISED.read_text().replace("endmodule", "  initial #100 $fatal(1, \"stopped\");\nendmodule"))
    done = run([sys.executable, "-m", "banspread.reset", "--source", str(stuck), "--folder", str(tmp_path)], ROOT)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def sample_log(values, done=True):
    lines = [f"sample {index} {port} {bits}" for index, ports in values.items() for port, bits in ports.items()]
    return "\n".join(lines + ([reset.DONE] if done else [])) + "\n"


def known(**changes):
    ports = {port: "0" * width for port, width in reset.PORTS.items()}
    ports.update(changes)
    return ports


def test_unknown_bits_counts_each_bit_once():
    assert reset.unknown_bits(sample_log({0: known(), 1: known()})) == (0, 2)
    assert reset.unknown_bits(sample_log({0: known(sel="0x0z1"), 1: known()})) == (2, 2)
    # the same bit in two samples counts once, different bits add up, in either order
    assert reset.unknown_bits(sample_log({0: known(sel="x0000"), 1: known(sel="x0000")}))[0] == 1
    assert reset.unknown_bits(sample_log({0: known(sel="x0000"), 1: known(band="00000X")}))[0] == 2
    assert reset.unknown_bits(sample_log({0: known(band="00000X"), 1: known(sel="x0000")}))[0] == 2
    assert reset.unknown_bits(sample_log({0: known(prdata="x" * 32, locked="z")}))[0] == 33


@pytest.mark.parametrize("log", [
    "",
    sample_log({0: known()}, done=False),
    sample_log({0: {port: bits for port, bits in known().items() if port != "rstb"}}),
    sample_log({0: known(sel="0000")}),
    sample_log({0: known()}) + "sample 1 sel 0q000\n",
    sample_log({0: known()}) + "sample 0 wrong 0\n",
    sample_log({0: known()}) + "sample 0 sel 00000\n",
])
def test_unknown_bits_refuses_a_garbled_log(log):
    with pytest.raises(ValueError):
        reset.unknown_bits(log)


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
