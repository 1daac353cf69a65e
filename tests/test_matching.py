import math
import re
import sys

import numpy as np
import pytest

from banspread import blocks, deck, matching
from banspread.deck import code_bits

VOLTS = np.round(np.arange(0.0, 0.7001, 0.01), 6)

NETLIST = """** sch_path: bias.sch
.subckt bias VDD VSS PD
*.PININFO VDD:B VSS:B PD:I
NN1 a b VSS VSS nmos_slvt nfin=16 l=84n
NP1 VDD c a VDD pmos_slvt
+ nfin=4 l=21n
Rb a VSS {17.4k*rscale}
.ends
.subckt ring VRING VSS
NR1 VRING x VSS VSS nmos_slvt nfin=2 l=21n
.ends
.subckt cpump VDD VSS
NSRC SP PAMP VDD VDD pmos_lvt nfin=1 l=42n
.ends
"""


def draws_of(text):
    """delvtrand values by device, read back from the written netlist."""
    found, device = {}, None
    for line in text.splitlines():
        if line.startswith("N"):
            device = line.split()[0]
        match = re.fullmatch(r"\+ delvtrand=(\S+)", line)
        if match:
            found[device] = float(match[1])
    return found


# MISMATCH

def test_every_transistor_of_the_named_cells_gets_its_draw():
    text, draws = matching.mismatched(NETLIST, ("bias", "cpump"), 3)
    assert set(draws) == {"bias.NN1", "bias.NP1", "cpump.NSRC"}
    written = draws_of(text)
    assert set(written) == {"NN1", "NP1", "NSRC"}
    assert written["NP1"] == pytest.approx(draws["bias.NP1"], rel=1e-6)
    lines = text.splitlines()
    assert lines[lines.index("+ nfin=4 l=21n") + 1].startswith("+ delvtrand=")
    assert "NR1 VRING x VSS VSS nmos_slvt nfin=2 l=21n" in lines and lines[lines.index("NR1 VRING x VSS VSS nmos_slvt nfin=2 l=21n") + 1] == ".ends"


def test_draws_are_fixed_by_the_seed():
    first = matching.mismatched(NETLIST, ("bias", "cpump"), 3)[1]
    again = matching.mismatched(NETLIST, ("bias", "cpump"), 3)[1]
    other = matching.mismatched(NETLIST, ("bias", "cpump"), 4)[1]
    assert first == again and all(first[device] != other[device] for device in first)


def test_draws_stay_with_their_devices_when_the_netlist_changes():
    bias, rest = NETLIST.split(".subckt ring")
    reordered = ".subckt ring" + rest + bias.replace("Rb a VSS", "NN2 a b VSS VSS nmos_slvt nfin=64 l=84n\nRb a VSS")
    first = matching.mismatched(NETLIST, ("bias", "cpump"), 3)[1]
    moved = matching.mismatched(reordered, ("cpump", "bias"), 3)[1]
    assert set(moved) == set(first) | {"bias.NN2"}
    assert all(moved[device] == first[device] for device in first)


def test_sigma_falls_as_the_square_root_of_the_fins():
    devices = [f"NA{index} d g VSS VSS nmos_slvt nfin=1 l=21n" for index in range(3000)]
    devices += [f"NB{index} d g VSS VSS nmos_slvt nfin=16 l=21n" for index in range(3000)]
    text = ".subckt vtoi VDD VSS\n" + "\n".join(devices) + "\n.ends\n"
    draws = matching.mismatched(text, ("vtoi",), 1)[1]
    one = np.array([value for name, value in draws.items() if name.startswith("vtoi.NA")])
    sixteen = np.array([value for name, value in draws.items() if name.startswith("vtoi.NB")])
    assert one.std() == pytest.approx(25e-3, rel=0.05)
    assert sixteen.std() == pytest.approx(25e-3 / 4, rel=0.05)
    assert abs(one.mean()) < 2e-3


@pytest.mark.parametrize("text, cells", [
    (NETLIST, ("bias", "vtoi")),
    (".subckt vtoi A B\nRa A B 1k\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nNA A B 0 0 nmos_slvt l=21n\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nNA A B 0 0 nmos_slvt nfin={fins} l=21n\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nNA A B 0 0 nmos_slvt nfin=4 l=21n delvtrand=0.01\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nNA A B 0 0 nmos_slvt nfin=4 l=21n\nxunit A B unit\n.ends\n", ("vtoi",)),
    (".subckt unit A B\nNU A B 0 0 nmos_slvt nfin=4 l=21n\n.ends\n.subckt vtoi A B\nxunit A B unit m=2\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nNA A B 0 0 nmos_slvt nfin=4 l=21n\n.ends\n.subckt vtoi A B\n.ends\n", ("vtoi",)),
    (".subckt vtoi A B\nMA A B 0 0 nmos nfin=4\n.ends\n", ("vtoi",)),
])
def test_a_device_left_without_its_draw_fails(text, cells):
    with pytest.raises(blocks.BenchError):
        matching.mismatched(text, cells, 1)


HIERARCHY = """.subckt unit D G S
NU D G S S nmos_slvt nfin=4 l=84n
.ends
.subckt bias VDD VSS
Xa ga ga VSS unit
Xb gb ga VSS unit
NP VDD ga ga VDD pmos_slvt nfin=16 l=84n
.ends
.subckt phase_mux A B
X0 A B B unit
.ends
"""


def test_each_placed_child_gets_draws_of_its_own():
    text, draws = matching.mismatched(HIERARCHY, ("bias",), 5)
    assert set(draws) == {"bias.Xa.NU", "bias.Xb.NU", "bias.NP"}
    assert draws["bias.Xa.NU"] != draws["bias.Xb.NU"]
    lines = text.splitlines()
    assert "Xa ga ga VSS unit_bias_xa" in lines and "Xb gb ga VSS unit_bias_xb" in lines and "X0 A B B unit" in lines
    copy = lines.index(".subckt unit_bias_xa D G S")
    assert lines[copy + 1] == "NU D G S S nmos_slvt nfin=4 l=84n" and lines[copy + 2] == f"+ delvtrand={draws['bias.Xa.NU']:.6e}"
    original = lines.index(".subckt unit D G S")
    assert lines[original + 2] == ".ends"


def test_seed_netlist_is_written_in_its_own_folder(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(".subckt ring", ".subckt band_dac VSS\nND a b VSS VSS nmos_slvt nfin=8 l=21n\n.ends\n"
                                       ".subckt vtoi VDD\nNV a b VSS VSS nmos_slvt nfin=8 l=21n\n.ends\n.subckt ring"))
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", netlist, tmp_path)
    seeded = matching.seed_setting(setting, 2, tmp_path / "seed2")
    assert seeded.folder == tmp_path / "seed2" and seeded.netlist == (tmp_path / "seed2" / "cells.spice").resolve()
    assert len(draws_of(seeded.netlist.read_text())) == 5 and netlist.read_text().count("delvtrand") == 0
    assert len((tmp_path / "seed2" / "delvtrand.txt").read_text().splitlines()) == 5


# CODE SWEEP

def level_at(expression, code, vdd=0.7):
    python = expression.replace("{vdd}", repr(vdd)).replace("v(code)", repr(float(code))).replace("floor", "math.floor")
    return eval(python, {"math": math})


def bit_levels(code):
    """B[5:0] of the copy tagged a at a sweep value, from the deck's own source lines."""
    levels = {}
    for line in matching.code_sources("a"):
        match = re.fullmatch(r"bb(\d)a b\da_src 0 v=(.*)", line)
        if match:
            levels[int(match[1])] = level_at(match[2], code)
    return [levels[bit] for bit in reversed(range(6))]


@pytest.mark.parametrize("code", [0, 1, 2, 5, 31, 32, 42, 62, 63])
def test_code_sources_give_the_bits_of_each_whole_code(code):
    assert bit_levels(code) == pytest.approx([0.7 * bit for bit in code_bits(code, 6)])
    assert bit_levels(code - 1e-9 if code else code) == pytest.approx([0.7 * bit for bit in code_bits(code, 6)], abs=1e-6)


def test_code_sources_move_linearly_between_codes():
    halfway = bit_levels(31.5)
    assert halfway == pytest.approx([0.35] * 6)
    assert bit_levels(4.25) == pytest.approx([0, 0, 0, 0.7, 0, 0.175])


def test_code_sources_go_through_the_logic_resistance():
    lines = matching.code_sources("b")
    assert f"rb5b_src b5b_src b5b {deck.LOGIC_OHMS}" in lines and len(lines) == 12


def write_sweep(path, codes, step=matching.CODE_STEP):
    values = np.arange(codes[0], codes[-1] + step / 2, step)
    rows = [f"{value:.8e} {1e-3 + 1e-5 * value:.8e} {2e-3 + 1e-5 * value:.8e} 3.45e-01" for value in values]
    path.write_text("v-sweep i(vmetera) i(vmeterb) v(vctrla)\n" + "\n".join(rows) + "\n")


def test_code_table_reads_the_whole_codes(tmp_path):
    write_sweep(tmp_path / "matching_codes.txt", [0, 63])
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    off, on, vmid = matching.code_table(setting)
    assert off.size == on.size == blocks.CODES
    assert off[10] == pytest.approx(1e-3 + 1e-4) and on[63] == pytest.approx(2e-3 + 63e-5) and vmid == pytest.approx(0.345)


def test_code_table_of_three_codes(tmp_path):
    write_sweep(tmp_path / "matching_codes.txt", [20, 22])
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    off, _, _ = matching.code_table(setting, first=20, last=22)
    assert off == pytest.approx([1.2e-3, 1.21e-3, 1.22e-3])


@pytest.mark.parametrize("codes", [[0, 62], [1, 63]])
def test_code_table_short_of_a_code_fails(tmp_path, codes):
    write_sweep(tmp_path / "matching_codes.txt", codes)
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(blocks.BenchError):
        matching.code_table(setting)


def test_missing_or_garbled_code_table_fails(tmp_path):
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(blocks.BenchError):
        matching.code_table(setting)
    (tmp_path / "matching_codes.txt").write_text("v-sweep a b c\n0 1e-3 2e-3 0.3\n0.1 nan 2e-3 0.3\n")
    with pytest.raises(blocks.BenchError):
        matching.code_table(setting)


# RING AND DRIFT

def quadratic_law():
    currents = np.array([1.5e-3, 8e-3, 5e-3, 3e-3])
    frequencies = 2e9 + 6e11 * currents - 1e13 * currents ** 2
    return frequencies, currents, 0.2 + 40.0 * currents


def test_ring_frequency_and_line_from_its_points():
    law = quadratic_law()
    assert matching.ring_hz(law, 4e-3) == pytest.approx(2e9 + 2.4e9 - 0.16e9)
    assert matching.ring_line(law) == pytest.approx((0.2, 40.0))


def linear_law(hz_per_amp):
    currents = np.array([2e-3, 3e-3, 4e-3, 5e-3])
    return hz_per_amp * currents, currents, np.zeros(4)


def test_drift_to_each_end_keeps_size_and_sign():
    laws = {None: linear_law(1e12), -40: linear_law(1e12), 125: linear_law(0.9e12)}
    drift = matching.drift_figures({25.0: 4e-3, -40: 3.8e-3, 125: 4.2e-3}, laws, 25.0)
    assert drift[-40] == pytest.approx(-5.0) and drift[125] == pytest.approx(100 * (0.9 * 4.2 / 4.0 - 1))


def test_drift_deck_sweeps_from_the_corner_out_to_each_end(monkeypatch, tmp_path):
    monkeypatch.setattr(matching.blocks.bench, "resting", lambda setting, bias: [f".ic v({bias}pgate)=0.4"])
    setting = deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    lines = {None: (0.29, 28.0), 125: (0.25, 30.0), -40: (0.33, 26.0)}
    text = matching.drift_deck(setting, lines, 37).read_text().splitlines()
    assert "dc temp 25 -40 -5" in text and "dc temp 25 125 5" in text
    assert "wrdata matching_drift_-40.txt i(vmetera)" in text and "wrdata matching_drift_125.txt i(vmetera)" in text
    assert "bloada loada 0 v=pwl(temper, -40, 0.33, 25, 0.29, 125, 0.25)+pwl(temper, -40, 26, 25, 28, 125, 30)*i(vmetera)" in text
    assert "vcode code 0 37" in text and ".nodeset v(xbiasa.pgate)=0.4" in text
    assert not any(line.startswith(("rloada ", "voffseta ", ".ic ")) for line in text)


def write_temperatures(path, start, stop, step=5.0):
    temps = np.arange(start, stop + step / 2 * np.sign(stop - start), step * np.sign(stop - start))
    path.write_text("temp-sweep i(vmetera)\n" + "\n".join(f"{temp:.8e} {3e-3 + 1e-6 * temp:.8e}" for temp in temps) + "\n")


def test_drift_currents_at_the_corner_and_each_end(tmp_path):
    setting = deck.Setting.from_header("tt", ".temp 25\n.param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    write_temperatures(tmp_path / "matching_drift_-40.txt", 25, -40)
    write_temperatures(tmp_path / "matching_drift_125.txt", 25, 125)
    currents = matching.drift_currents(setting, [-40, 125])
    assert currents == pytest.approx({25.0: 3.025e-3, -40: 2.96e-3, 125: 3.125e-3})


def test_drift_sweep_short_of_its_end_fails(tmp_path):
    setting = deck.Setting.from_header("ss", ".temp -40\n.param vdd=0.665\n", tmp_path / "cells.spice", tmp_path)
    write_temperatures(tmp_path / "matching_drift_125.txt", -40, 60)
    with pytest.raises(blocks.BenchError):
        matching.drift_currents(setting, [125])
    with pytest.raises(blocks.BenchError):
        matching.drift_currents(setting, [25])


DC_DECK = "* banspread blocks_vtoi at ss\nvsweep a 0 0.3\n.control\ndc vsweep 0 0.6 0.01\necho bench done\n.endc\n.end\n"


def test_solver_goes_just_ahead_of_the_control_block():
    lines = deck.with_solver(DC_DECK).splitlines()
    assert lines[lines.index(".control") - 1] == ".option klu" and lines.count(".option klu") == 1
    with pytest.raises(ValueError):
        deck.with_solver(DC_DECK.replace(".control\n", ""))


def test_stopped_dc_deck_is_run_again_with_klu(monkeypatch, tmp_path):
    setting = deck.Setting.from_header("ss", ".temp -40\n.param vdd=0.665\n", tmp_path / "cells.spice", tmp_path)
    path = tmp_path / "blocks_vtoi.sp"
    path.write_text(DC_DECK)
    tried = []

    def run(_, deck_path, abandon=None):
        tried.append(deck_path)
        if ".option klu" not in deck_path.read_text():
            raise RuntimeError("ngspice did not finish: Error: Transient op failed, timestep too small")
        return "bench done"

    monkeypatch.setattr(deck, "run", run)
    assert deck.run_dc(setting, path) == "bench done"
    assert [one.name for one in tried] == ["blocks_vtoi.sp", "blocks_vtoi_klu.sp"]


def test_dc_deck_that_stops_with_klu_too_fails(monkeypatch, tmp_path):
    setting = deck.Setting.from_header("ss", ".temp -40\n.param vdd=0.665\n", tmp_path / "cells.spice", tmp_path)
    path = tmp_path / "blocks_vtoi.sp"
    path.write_text(DC_DECK)

    def run(_, deck_path, abandon=None):
        raise RuntimeError(f"ngspice did not finish {deck_path.name}")

    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(RuntimeError, match="blocks_vtoi.sp.*with KLU.*blocks_vtoi_klu.sp"):
        deck.run_dc(setting, path)


# ONE SEED'S BAND PLAN

def linear_bands():
    """A DAC of 4 uA steps from 250 uA, vtoi at 80 uA/V, f = 1e13 x I, VMID 0.35 V."""
    off = 250e-6 + 4e-6 * np.arange(blocks.CODES)
    currents = np.linspace(50e-6, 600e-6, 6)
    return blocks.Bands(off + 64e-6, off, 0.35, VOLTS, 80e-6 * VOLTS, currents, 1e13 * currents)


def flat_pump(up=60e-6, down=40e-6):
    return VOLTS, np.full(VOLTS.size, up), np.full(VOLTS.size, down)


FILTER = {"r1": 1e4, "c1": 1e-6, "c2": 1e-18}  # a zero far below and no pole: the loop gain is Icp R1 Kvco / (N 2 pi f)


def test_plan_figures_of_a_known_band_plan():
    bands = linear_bands()
    code = blocks.chosen_band(bands)
    assert code == 37
    plan = matching.plan_figures(bands, code, (0.1, 0.6), {-40: 0.5}, flat_pump(), FILTER, 1.0, 1.0)
    assert plan["band_low_ghz"] == pytest.approx(2.3) and plan["band_high_ghz"] == pytest.approx(5.22)
    assert plan["band0_top_ghz"] == pytest.approx(2.7)
    assert plan["band_overlap_pct"] == pytest.approx(90.0)
    assert plan["vctrl_lock_v"] == pytest.approx(0.375, abs=1e-3) and plan["locked"]
    assert plan["kvco_mhz_per_v"] == pytest.approx(800.0)
    # 200 MHz of range below the preset point, less half a band step, the spread, two count steps and 0.5 % drift
    assert plan["spread_headroom_mhz"] == pytest.approx(200 - (20 + 20 + 31.25 + 0.005 * 3980), abs=1e-6)
    assert plan["icp_up_ua"] == pytest.approx(60.0) and plan["icp_down_ua"] == pytest.approx(40.0)
    unity = 50e-6 * 1e4 * 800e6 / (2 * math.pi * 16) / 1e6
    assert plan["bandwidth_mhz"] == pytest.approx(unity, rel=1e-3)
    assert plan["phase_margin_deg"] == pytest.approx(90 - 180 * unity / 250, abs=0.1)


def test_plan_figures_follow_the_passives_and_the_larger_drift():
    bands = linear_bands()
    plan = matching.plan_figures(bands, 37, (0.1, 0.6), {-40: 0.5}, flat_pump(), FILTER, 2.0, 1.0)
    wider = matching.plan_figures(bands, 37, (0.1, 0.6), {-40: -1.5, 125: 0.5}, flat_pump(), FILTER, 1.0, 1.0)
    unity = 50e-6 * 1e4 * 800e6 / (2 * math.pi * 16) / 1e6
    assert plan["bandwidth_mhz"] == pytest.approx(2 * unity, rel=1e-3)
    assert wider["spread_headroom_mhz"] == pytest.approx(200 - (20 + 20 + 31.25 + 0.015 * 3980), abs=1e-6)


@pytest.mark.parametrize("up, down, mismatch", [(66e-6, 54e-6, 20.0), (54e-6, 66e-6, -20.0)])
def test_pump_mismatch_keeps_size_and_sign(up, down, mismatch):
    volts = np.array([0.0, 0.35, 0.7])
    sweep = (volts, np.array([0.0, up, 2 * up]), np.array([0.0, down, 2 * down]))
    assert matching.pump_mismatch_pct(sweep, 0.35) == pytest.approx(mismatch)
    assert matching.pump_mismatch_pct(sweep, 0.175) == pytest.approx(mismatch)
    with pytest.raises(blocks.BenchError):
        matching.pump_mismatch_pct(sweep, 0.0)


def test_band_beyond_the_window_gives_its_loop_at_the_edge_only():
    plan = matching.plan_figures(linear_bands(), 37, (0.1, 0.36), {-40: 0.5}, flat_pump(), FILTER, 1.0, 1.0)
    assert not plan["locked"] and plan["vctrl_lock_v"] == pytest.approx(0.36)
    assert "bandwidth_mhz" not in plan and "phase_margin_deg" not in plan and "band 37" in plan["outcome"]
    unity = 50e-6 * 1e4 * 800e6 / (2 * math.pi * 16) / 1e6
    assert plan["bandwidth_at_window_edge_mhz"] == pytest.approx(unity, rel=1e-3)


# WORST OVER THE SEEDS

def seed(value, **changes):
    figures = {"band_low_ghz": 3.0, "band0_top_ghz": 3.4, "band_high_ghz": 5.0, "band_overlap_pct": 50.0, "trim_margin_pct": 30.0, "band_drift_pct": 1.0,
               "spread_headroom_mhz": 80.0, "bandwidth_mhz": 4.0, "phase_margin_deg": 62.0, "drift_end": -40, "locked": True}
    return figures | {name: value for name, value in changes.items()}


@pytest.mark.parametrize("figure, worse, better, name", [
    ("band_low_ghz", 3.7, 3.5, "band_low_ghz"), ("band0_top_ghz", 3.8, 3.4, "band0_top_ghz"), ("band_high_ghz", 4.3, 4.5, "band_high_ghz"),
    ("band_overlap_pct", -10.0, 20.0, "band_overlap_pct"), ("trim_margin_pct", 5.0, 25.0, "trim_margin_pct"),
    ("band_drift_pct", -3.0, 2.0, "band_drift_pct"), ("band_drift_pct", 3.0, -2.0, "band_drift_pct"),
    ("spread_headroom_mhz", -20.0, 10.0, "spread_headroom_mhz"), ("bandwidth_mhz", 2.5, 4.0, "bandwidth_low_mhz"),
    ("bandwidth_mhz", 5.6, 4.0, "bandwidth_high_mhz"), ("phase_margin_deg", 54.0, 60.0, "phase_margin_deg")])
def test_worst_seed_is_picked_in_either_order(figure, worse, better, name):
    for order in ((worse, better), (better, worse)):
        results = {1: seed(0, **{figure: order[0]}), 2: seed(0, **{figure: order[1]})}
        worst, missing = matching.worst_over_seeds(results, [1, 2])
        assert not missing
        assert worst[name] == (worse, 1 if order[0] == worse else 2)


def test_bandwidth_low_and_high_come_from_different_seeds():
    results = {1: seed(0, bandwidth_mhz=3.0), 2: seed(0, bandwidth_mhz=5.0), 3: seed(0, bandwidth_mhz=4.0)}
    worst, _ = matching.worst_over_seeds(results, [1, 2, 3])
    assert worst["bandwidth_low_mhz"] == (3.0, 1) and worst["bandwidth_high_mhz"] == (5.0, 2)


def test_a_seed_without_its_figures_leaves_no_worst():
    results = {1: seed(0), 2: {"band_low_ghz": 3.2}, 3: seed(0, trim_margin_pct=math.nan)}
    worst, missing = matching.worst_over_seeds(results, [1, 2, 3])
    assert worst["band_low_ghz"] == (3.2, 2)
    assert "trim_margin_pct" not in worst and "phase_margin_deg" not in worst
    assert any("trim_margin_pct" in line and "2, 3" in line for line in missing)
    worst, missing = matching.worst_over_seeds({1: seed(0)}, [1, 2])
    assert not worst and len(missing) == len(matching.WORST)


def test_printed_seed_count_leaves_out_a_seed_whose_runs_stopped():
    results = {None: {}, 1: seed(0), 2: seed(0), 3: {"band_low_ghz": 3.1}}
    del results[2]["phase_margin_deg"]
    figures, missing = matching.bench_lines("tt", results, [1, 2, 3], {3: "RuntimeError: stopped"})
    printed = {name: value for name, value, _ in figures}
    assert printed["seeds"] == 2 and "phase_margin_deg" not in printed and printed["band_low_ghz"] == 3.1
    assert printed["band_low_ghz_seed3"] == 3.1 and any("phase_margin_deg" in line for line in missing)


def run_main(monkeypatch, tmp_path, results, failures):
    setting = deck.Setting.from_header("tt", ".param vdd=0.7\n", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(deck.Setting, "from_environment", classmethod(lambda cls, corner=None, folder=None: setting))
    monkeypatch.setattr(matching, "measure_matching", lambda where, seeds: ({None: {}, **results}, failures))
    monkeypatch.setattr(sys, "argv", ["matching"])
    return matching.main()


def test_bench_with_every_seed_exits_zero(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, {index: seed(0) for index in matching.SEEDS}, {}) == 0
    printed = capsys.readouterr().out
    assert "seeds = 10" in printed and "\nphase_margin_deg = 62" in printed


def test_bench_with_a_stopped_seed_exits_non_zero(monkeypatch, tmp_path, capsys):
    results = {index: seed(0) for index in matching.SEEDS} | {4: {"band_low_ghz": 3.0}}
    assert run_main(monkeypatch, tmp_path, results, {4: "RuntimeError: stopped"}) == 1
    printed = capsys.readouterr()
    assert "seed 4: RuntimeError: stopped" in printed.err and "seeds = 9" in printed.out and "\nphase_margin_deg =" not in printed.out


def test_seed_without_a_window_leaves_its_rows_unprinted(monkeypatch, tmp_path, capsys):
    results = {index: seed(0) for index in matching.SEEDS}
    results[6] = {"trim_margin_pct": 20.0, "band_drift_pct": 2.0, "drift_end": 125, "outcome": "the pump at T = 15 gives no control window"}
    assert run_main(monkeypatch, tmp_path, results, {}) == 0
    printed = capsys.readouterr()
    assert "seed 6: the pump at T = 15 gives no control window" in printed.err
    assert "seeds = 10" in printed.out and "\ntrim_margin_pct = 20" in printed.out and "\nband_low_ghz =" not in printed.out
