import pytest

from banspread import model, system

HEADER = " ".join(system.TRACE_COLUMNS) + "\n"
ROW = "{cycle} {time:.4f} 1 0 0 0 1 25 0 5 0 1 1 5190208 0 -3\n"


def trace_text(count=3):
    return HEADER + "".join(ROW.format(cycle=cycle, time=1 + 4 * cycle) for cycle in range(count))


# LAW
def test_single_band_law_matches_the_fitted_oscillator():
    values = system.merged({"vunit": 0.0, "k2": -3e8})
    for vctrl in (0.25, 0.35, 0.45):
        assert system.frequency(values, vctrl, 40, 1) == model.frequency(values, vctrl, values["vdd0"])


def test_band_and_calibration_steps():
    values = system.merged()
    step = system.frequency(values, 0.35, 27) - system.frequency(values, 0.35, 26)
    assert step == pytest.approx(system.UNIT_HZ, rel=1e-9)
    assert system.frequency(values, 0.35, 26) == pytest.approx(values["f0"])
    calibrated = system.frequency(values, 0.35, 26, 1) - system.frequency(values, 0.35, 26)
    assert calibrated == pytest.approx(16 * step, rel=1e-9)


def test_lock_voltage_gives_the_locked_frequency():
    values = system.merged({"k2": -5e8})
    for code in (20, 25, 31):
        vctrl = system.lock_voltage(values, code)
        assert system.frequency(values, vctrl, code) == pytest.approx(values["ndiv"] * values["fref"], rel=1e-12)
    assert system.lock_voltage(values, 25) > system.lock_voltage(values, 26)


def test_clamp_limits_the_reach_of_vctrl():
    values = system.merged({"vmax": 0.36})
    assert system.frequency(values, 0.5, 26) == system.frequency(values, 0.36, 26)


def test_unknown_parameter_is_refused():
    with pytest.raises(KeyError):
        system.merged({"vunits": 0.01})


# CASE FILE
def test_case_lines_in_cycle_order():
    case = {"writes": [[900, 0x04, 0x3F1559], [4, 0x10, 0x640087]], "resets": [[400, 3]]}
    assert system.case_lines(case) == "4 1 10 640087\n400 2 0 3\n900 1 4 3f1559\n"


def test_case_line_out_of_range_is_refused():
    with pytest.raises(ValueError):
        system.case_lines({"writes": [[4, 0x100, 1]]})


def test_ring_supply_steps_from_vdd():
    source = system.supply_source({}, {"ring_supply": [[1e-6, -0.05, 1e-7]]}, 0.7)
    assert source == "Vring vring 0 pwl(0 0.7 1e-06 0.7 1.1e-06 0.65)"


# TRACE
def test_trace_is_read_by_column(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text())
    trace = system.read_trace(path)
    assert trace["cycle"] == [0, 1, 2]
    assert trace["band"] == [25] * 3
    assert trace["status"][0] == 0x5190208
    assert trace["shift"][0] == -3
    assert trace["time_ns"][2] == pytest.approx(9.0)


def test_status_fields():
    fields = system.status_fields(0x5190208)
    assert fields == {"state": 8, "locked": 0, "cal_status": 2, "band_chosen": 25, "trim_chosen": 5}
    assert system.status_fields(0x10)["locked"] == 1


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    trace_text().replace(" 25 ", " x "),
    trace_text().replace("5190208", "zz"),
    trace_text()[:-4] + "\n",
    HEADER + ROW.format(cycle=0, time=1) + ROW.format(cycle=2, time=9),
    trace_text().replace("cycle time_ns", "cycle time"),
    "error no case.txt\n",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(system.SystemOutputError):
        system.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(system.SystemOutputError):
        system.read_trace(tmp_path / "trace.txt")


# RUN
def test_open_loop_ring_follows_the_band_law():
    """The ring counted by the search at band 32 with VCTRL preset, against the law."""
    case = {"name": "open_band", "cycles": 250, "writes": [[4, 0x10, 0x00640087]]}
    result = system.run(case=case, name="test_open_band")
    values = result["values"]
    trace = result["trace"]
    assert trace["band"][200] == 32 and trace["preset"][200] == 1 and trace["en"][200] == 0
    start, end = result["ref_edges"][160], result["ref_edges"][240]
    edges = [edge for edge in result["fb_edges"] if start <= edge <= end]
    measured = (len(edges) - 1) / (edges[-1] - edges[0]) * values["ndiv"]
    assert measured == pytest.approx(system.frequency(values, values["vmid"], 32), rel=2e-4)


def test_run_without_a_case_is_refused():
    with pytest.raises(ValueError):
        system.run()


# SOURCES ON THE LOGIC LEVELS
def summed(lines, node, levels):
    """The voltage that G sources from levels drive into a 1 Ohm resistor at node, with any fixed current."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields[0].startswith("G") and fields[2] == node:
            total += float(fields[5]) * levels[fields[3]]
        elif fields[0].startswith("I") and fields[2] == node:
            total += float(fields[3])
        elif fields[0].startswith("R") and fields[1] == node:
            assert float(fields[3]) == 1
    return total


def factor(line):
    return float(line.rsplit("*", 1)[1])


def test_shift_reads_twos_complement_steps():
    lines = system.shift_lines(0.7)
    bits = lambda value: {f"s{bit}": 0.7 * ((value >> bit) & 1) for bit in range(system.SHIFT_BITS)}
    assert summed(lines, "shift", bits(13)) == pytest.approx(13)
    assert summed(lines, "shift", bits(2 ** 24 - 3)) == pytest.approx(-3)
    assert summed(lines, "shift", bits(2 ** 24 - 2 ** 14)) == pytest.approx(-(2 ** 14))


def test_pump_is_nine_plus_trim_units_gated_by_enable():
    values = system.merged({"iup": 60e-6, "idn": 45e-6, "trim0": 5})
    lines = system.pump_lines(values, 0.7)
    named = {line.split()[0]: line for line in lines}
    levels = {"t3": 0.7, "t2": 0.0, "t1": 0.0, "t0": 0.7}
    units = summed(lines, "units", levels)
    assert units == pytest.approx(18)
    active = units * 0.7 * factor(named["Bactive"])  # EN high
    assert active * 0.7 * factor(named["Bup"]) == pytest.approx(60e-6 / 14 * 18)
    assert active * 0.7 * factor(named["Bdn"]) == pytest.approx(45e-6 / 14 * 18)
    assert named["Bup"].split()[1:3] == ["vdd", "vctrl"] and named["Bdn"].split()[1:3] == ["vctrl", "0"]
    assert named["Bactive"].startswith("Bactive active 0 V=v(units)*v(en)*")


def test_mux_phase_past_the_bridged_bits_fails(tmp_path, monkeypatch):
    period = 4e-9
    rows = [f"{index} {1 + 4 * index:.4f} 1 0 0 0 1 25 0 5 0 1 1 0 0 {-(2 ** 15) if index == 2 else 0}\n" for index in range(3)]
    times = [index * 0.25e-9 for index in range(50)]
    waves = "time v(ref) v(fb) v(vctrl) v(excess)\n" + "".join(
        f"{time:.6e} {0.7 if time >= 1e-9 and (time - 1e-9) % period < period / 2 else 0.0} 0 0.35 0\n" for time in times)

    def simulated(deck, folder, timeout):
        (folder / "trace.txt").write_text(HEADER + "".join(rows))
        (folder / "system.txt").write_text(waves)
        return ""

    built = tmp_path / "built"
    built.write_text("")
    monkeypatch.setattr(system, "ngspice", simulated)
    monkeypatch.setattr(system.model, "OSDI", built)
    monkeypatch.setattr(system, "COSIM", built)
    with pytest.raises(system.SystemOutputError, match="16 bits"):
        system.run(case={"cycles": 3}, folder=tmp_path / "run")
