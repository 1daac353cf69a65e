import pytest

from banspread import record

ROWS = {"band_low_ghz": {"figure": "blocks.band_low_ghz", "max": 3.6, "unit": "GHz"},
        "band_high_ghz": {"figure": "blocks.band_high_ghz", "min": 4.4, "unit": "GHz"},
        "bandwidth_mhz": {"figure": "blocks.bandwidth_mhz", "min": 2.6, "max": 5.4, "unit": "MHz"},
        "lock_time_us": {"figure": "blocks.lock_time_us", "max": 10, "stretch": True, "unit": "us"}}


def test_figures_are_parsed():
    text = "band_low_ghz = 2.80283  (schematic, blocks bench at tt)\nband_code = 12  (band nearest 3.99 GHz (at VMID))\n"
    assert record.parse_figures(text) == [("band_low_ghz", 2.80283, "schematic, blocks bench at tt"),
                                          ("band_code", 12.0, "band nearest 3.99 GHz (at VMID)")]


@pytest.mark.parametrize("text", ["band_low_ghz 2.8  (no equals sign)\n", "band_low_ghz = fast  (word)\n", "Traceback (most recent call last):\n"])
def test_garbled_line_fails(text):
    with pytest.raises(record.RecordError):
        record.parse_figures(text)


@pytest.mark.parametrize("figure, value, expected", [("band_low_ghz", 3.2, "met"), ("band_low_ghz", 4.05, "not met"),
                                                     ("band_high_ghz", 4.5, "met"), ("band_high_ghz", 4.3, "not met"),
                                                     ("bandwidth_mhz", 2.5, "not met"), ("bandwidth_mhz", 5.5, "not met"),
                                                     ("bandwidth_mhz", 4.0, "met"), ("lock_time_us", 12.0, "not met (stretch)"),
                                                     ("band_code", 12, "no row")])
def test_status_against_the_row(figure, value, expected):
    assert record.status(value, ROWS.get(figure)) == expected


def test_limit_text():
    assert record.limit_text(ROWS["bandwidth_mhz"]) == "at least 2.6 and at most 5.4 MHz"
    assert record.limit_text(None) == ""


def test_blocks_rows_follow_the_include(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "band_low"\nfigure = "blocks.band_low_ghz"\nmax = 3.6\n'
                                          '[[spec]]\nname = "ref_spur"\nfigure = "loop.ref_spur_dbc"\nmax = -35\n')
    (tmp_path / "project.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "x"\nfigure = "blocks.band_high_ghz"\nmin = 4.4\n')
    rows = record.blocks_rows([tmp_path / "project.toml"])
    assert set(rows) == {"band_low_ghz", "band_high_ghz"}


def test_failed_run_keeps_its_figures_and_lists_what_is_missing():
    entry = record.result("ss_hot", 1, "band_low_ghz = 4.77  (schematic)\n", "warning\nring gave 1 edges\n", ROWS)
    assert entry["figures"] == [("band_low_ghz", 4.77, "schematic", "not met", "at most 3.6 GHz")]
    assert entry["failures"] == ["the bench exited with 1: ring gave 1 edges"]
    assert set(entry["missing"]) == {"band_high_ghz", "bandwidth_mhz", "lock_time_us"}


def test_unparsed_output_is_a_failure():
    entry = record.result("ss_hot", 0, "band_low_ghz = 3.2  (schematic)\nTraceback\n", "", ROWS)
    assert entry["figures"] == [] and entry["failures"][0].startswith("unparsed line")


def test_render_lists_figures_and_failures():
    entries = [record.result("tt_low_rc", 0, "band_low_ghz = 4.05  (schematic)\n", "", ROWS),
               record.result("ss_hot", 1, "", "no operating point for blocks_ripple\n", ROWS)]
    text = record.render(entries, "abc1234")
    assert "tt_low_rc: tt devices, 25 C, 0.7 V, R x0.8, C x0.8" in text
    assert "   * - band_low_ghz\n     - 4.05\n     - not met\n     - at most 3.6 GHz\n     - schematic" in text
    assert "- the bench exited with 1: no operating point for blocks_ripple" in text
    assert "commit abc1234)" in text
    assert "and 2 crossings side by side" in text
    assert "and 4 crossings side by side" in record.render(entries, "abc1234", 4)
