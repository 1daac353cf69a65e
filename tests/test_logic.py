import pytest

from banspread import logic, model, system

FREF = 250e6


def locked_result(vctrl=None, code=25, cycles=300, missing=None, late=0.0, excess_rate=0.0):
    """A run locked on band code: REF and FB edges every 4 ns, VCTRL flat, the excess phase a ramp."""
    values = system.merged()
    vctrl = system.lock_voltage(values, code) if vctrl is None else vctrl
    ref = [1e-9 + index / FREF for index in range(cycles)]
    fb = [edge + late for index, edge in enumerate(ref) if index != missing]
    time = [0.0] + ref + [ref[-1] + 1e-9]
    trace = {column: [0] * cycles for column in system.TRACE_COLUMNS}
    trace.update(cycle=list(range(cycles)), locked=[1] * cycles, band=[code] * cycles, trim=[5] * cycles)
    return {
        "values": values,
        "time": time,
        "vctrl": [vctrl] * len(time),
        "excess": [excess_rate * at for at in time],
        "ref_edges": ref,
        "fb_edges": fb,
        "trace": trace,
    }


# LOCK CHECK
def test_lock_at_the_law_voltage_passes():
    checks = logic.Checks()
    logic.check_lock(checks, locked_result(), {}, 25)
    assert checks.misses == []


@pytest.mark.parametrize("change", [
    {"vctrl": system.lock_voltage(system.merged(), 25) + 5e-3},
    {"vctrl": system.lock_voltage(system.merged(), 24)},
    {"missing": 250},
    {"late": 80e-12},
])
def test_lock_check_catches(change):
    checks = logic.Checks()
    logic.check_lock(checks, locked_result(**change), {}, 25)
    assert len(checks.misses) == 1


def test_lock_check_needs_locked_at_the_end():
    result = locked_result()
    result["trace"]["locked"][-1] = 0
    checks = logic.Checks()
    logic.check_lock(checks, result, {}, 25)
    assert checks.misses == ["not locked at the end"]


# WAVE READERS
@pytest.mark.parametrize("rate", [2e6, -3e6])
def test_ring_frequency_from_excess_slope(rate):
    result = locked_result(excess_rate=rate)
    assert logic.ring_frequency(result, 10, 110) == pytest.approx(result["values"]["f0"] + rate, rel=1e-12)


def test_value_at_interpolates():
    result = {"time": [0.0, 1.0, 3.0], "vctrl": [0.0, 1.0, 5.0]}
    assert logic.value_at(result, "vctrl", 2.0) == pytest.approx(3.0)
    assert logic.value_at(result, "vctrl", 0.25) == pytest.approx(0.25)


# RULES FROM THE MODEL
def test_trim_constant_is_read_from_the_rtl(tmp_path):
    assert logic.trim_constant() == 1201
    source = tmp_path / "gain_trim.sv"
    source.write_text("module gain_trim #(\n    parameter int K           = 77\n) ();\nendmodule\n")
    assert logic.trim_constant(source) == 77


def test_trim_offset_matches_the_rtl():
    assert logic.rtl_parameter("OFFSET") == system.TRIM_OFFSET == 9


@pytest.mark.parametrize("text", ["module gain_trim; endmodule\n", "parameter int K = 5\nparameter int K = 6\n",
                                  "parameter int K = five\n"])
def test_trim_constant_missing_or_garbled_fails(tmp_path, text):
    source = tmp_path / "gain_trim.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        logic.trim_constant(source)


def test_trim_constant_holds_the_loop_at_four_megahertz():
    # (9 + T) x 5 uA x Kvco = K / S x 5 uA x Kvco with S / Kvco of the nominal model
    values = system.merged()
    counts = logic.step_counts(values, 25)
    icp = logic.trim_constant() / counts * 5e-6
    loop = {key: values[key] for key in ("k1", "r1", "c1", "c2", "ndiv", "fref")} | {"iup": icp, "idn": icp}
    assert model.linear(loop)["unity_mhz"] == pytest.approx(4.0, rel=0.01)


def test_nominal_trim_is_four():
    values = system.merged()
    assert logic.step_counts(values, 25) == pytest.approx(16 * system.UNIT_HZ * 512 / 4e9, rel=1e-9)
    outcomes = logic.trim_outcomes(values, {}, 25)
    assert (4, False) in outcomes
    assert all(2 <= trim <= 6 and not flagged for trim, flagged in outcomes)


@pytest.mark.parametrize("scale, trim", [(0.25, 15), (3.0, 0)])
def test_trim_out_of_range_is_flagged_and_clamped(scale, trim):
    values = system.merged({"vunit": system.NOMINAL["vunit"] * scale})
    assert logic.trim_outcomes(values, {}, 25) == {(trim, True)}


def test_landing_bound_is_half_a_step_and_two_counts():
    values = system.merged()
    assert logic.landing_bound(values, {}, 25) == pytest.approx(system.UNIT_HZ / 2 + 2 * 4e9 / 256, rel=1e-9)
    fine = {"writes": [[4, logic.CAL_CONFIG, (100 << 16) | (9 << 4) | 7]]}
    assert logic.landing_bound(values, fine, 25) == pytest.approx(system.UNIT_HZ / 2 + 2 * 4e9 / 512, rel=1e-9)


def test_register_setting_before_a_cycle():
    case = {"writes": [[4, logic.CTRL, 7], [900, logic.CTRL, 3], [10, logic.OVERRIDE, 1]]}
    assert logic.setting(case, logic.CTRL, 1) == 3
    assert logic.setting(case, logic.CTRL, 1, cycle=500) == 7
    assert logic.setting(case, logic.CTRL, 1, cycle=4) == 1
    assert logic.windows({"writes": [[4, logic.CAL_CONFIG, (100 << 16) | (12 << 4) | 2]]}) == (4, 9)


# BENCH OUTPUT
def test_failed_run_counts_and_exits_non_zero(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise system.SystemOutputError("trace.txt: garbled row")

    monkeypatch.setattr(system, "run", broken)
    monkeypatch.setattr("sys.argv", ["logic", "fb_dead", "cold_start"])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code
    printed = capsys.readouterr().out
    assert "failures = 2" in printed and "cases = 2" in printed


def test_missed_check_counts_as_failure(monkeypatch, capsys):
    monkeypatch.setattr(system, "run", lambda **kwargs: locked_result())
    monkeypatch.setattr("sys.argv", ["logic", "fb_dead"])
    logic.main()
    printed = capsys.readouterr().out
    assert "case fb_dead: FAIL" in printed and "failures = 1" in printed


# SPREAD CHECK
def spread_result(phase=0, triangles=2.0, sign=1):
    """A locked run whose select follows an ideal triangle of the spread case's depth and ramp from cycle 805."""
    case = system.load_case(system.CASES / "spread.toml")
    ramp = logic.setting(case, logic.SPREAD_PERIOD, logic.PERIOD_RESET)
    depth = logic.setting(case, logic.SPREAD_DEPTH, logic.DEPTH_RESET) / logic.FRACTION
    result = locked_result(cycles=case["cycles"])
    offsets = []
    for cycle in range(case["cycles"]):
        moment = cycle - 805 + phase
        if 0 <= moment - phase < triangles * 2 * ramp:
            position = moment % (2 * ramp)
            offsets.append(-depth * (position / ramp if position < ramp else 2 - position / ramp))
        else:
            offsets.append(0.0)
    total, shift, excess = 0.0, [], [0.0, 0.0]
    for offset in offsets:
        shift.append(round(total))
        total += offset
    for offset in offsets[:-1]:
        excess.append(excess[-1] + sign * offset / logic.PHASES / 16 * result["values"]["f0"] / FREF)
    excess.append(excess[-1])
    result["trace"]["shift"] = shift
    result["excess"] = excess
    return result, case


def test_spread_from_the_top_passes():
    result, case = spread_result()
    checks = logic.case_spread(result, case)
    assert checks.misses == []
    deviation = float(checks.notes[0].split("deviation ")[1].split(" %")[0])
    assert 0.45 < deviation <= 0.5


@pytest.mark.parametrize("change, miss", [
    ({"phase": 100}, "at the start"),
    ({"triangles": 1.5}, "triangles of"),
    ({"sign": -1}, "peak deviation"),
])
def test_spread_check_catches(change, miss):
    result, case = spread_result(**change)
    checks = logic.case_spread(result, case)
    assert any(miss in text for text in checks.misses), checks.misses
