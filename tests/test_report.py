import pytest

from saar_sense.report import drawn_cells, figures, limits, worst_lines

VALUES = "row,where,value,unit,netlist\nbandwidth,ss_1v62_105 vcm=0.0,55.04,kHz,schematic\n"


def run_folder(tmp_path, netlist_header):
    corner = tmp_path / "spec" / "bandwidth" / "ss_1v62_105_vcm_0.0"
    corner.mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (corner / "cells.spice").write_text(netlist_header + ".subckt bias vdd vss\n.ends bias\n")
    return tmp_path


def test_extracted_path_is_named(tmp_path):
    folder = run_folder(tmp_path, "* aux_path, extracted by Magic\n.subckt aux_path vdd vss\n.ends aux_path\n")
    assert drawn_cells(folder) == ["aux_path"]
    assert figures(folder) == [("bandwidth", "ss_1v62_105 vcm=0.0", 55.04, "kHz", "schematic, aux_path extracted")]


def test_all_schematic_stays_schematic(tmp_path):
    folder = run_folder(tmp_path, "* aux_path schematic, extracted by Magic only later\n")
    assert drawn_cells(folder) == []
    assert figures(folder)[0][4] == "schematic"


def test_layout_row_is_extracted(tmp_path):
    folder = run_folder(tmp_path, "")
    (folder / "spec" / "values.csv").write_text(VALUES.replace("schematic\n", "layout\n"))
    assert figures(folder)[0][4] == "extracted"


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        figures(tmp_path)


RIPPLE = [("ripple", "tt_1v80_27 vcm=0.0 sample 1", 0.05, "mV", "schematic"),
          ("ripple", "tt_1v80_27 vcm=0.0 sample 2", 0.14, "mV", "schematic"),
          ("ripple", "tt_1v80_27 vcm=0.3 sample 1", 0.09, "mV", "schematic")]


def test_worst_sample_is_kept_with_its_number():
    bounds = {"ripple": (None, 2.0)}
    for rows in (RIPPLE, RIPPLE[::-1]):
        lines = sorted(worst_lines(rows, bounds))
        assert lines == [("ripple", "tt_1v80_27 vcm=0.0", 0.14, "mV", "schematic", "worst of 2: sample 2"),
                         ("ripple", "tt_1v80_27 vcm=0.3", 0.09, "mV", "schematic", "worst of 1: sample 1")]


def test_worst_follows_the_limits():
    rows = [("offset", "tt_1v80_27 vcm=0.0, 3sigma of 30 samples", -68.9, "uV", "schematic"),
            ("offset", "tt_1v80_27 vcm=0.0, 3sigma of 30 samples", 47.2, "uV", "schematic")]
    for order in (rows, rows[::-1]):
        assert worst_lines(order, {"offset": (-100, 100)})[0][2] == -68.9
    bandwidth = [("bandwidth", "ss_1v62_105", 107.7, "kHz", "schematic"), ("bandwidth", "ss_1v62_105", 58.9, "kHz", "schematic")]
    for order in (bandwidth, bandwidth[::-1]):
        line = worst_lines(order, {"bandwidth": (50, None)})[0]
        assert line[2] == 58.9 and line[5] == "worst of 2 figures"


def test_row_without_limits_fails():
    with pytest.raises(ValueError):
        worst_lines(RIPPLE, {"offset": (-100, 100)})


def test_limits_read_the_locked_rows():
    bounds = limits()
    assert bounds["ripple"] == (None, 2.0)
    assert bounds["bandwidth"] == (50, None)
    assert bounds["correction_range"] == (-100, 100)


def test_joined_extraction_stands_for_the_cells_drawn_inside_it(tmp_path):
    header = ("* chopper, extracted by Magic\n.subckt chopper vdd vss\n.ends chopper\n"
              "* aux_ota, extracted by Magic\n.subckt aux_ota vdd vss\n.ends aux_ota\n"
              "* aux_path, extracted by the project\n.subckt aux_path vdd vss\n.ends aux_path\n")
    folder = run_folder(tmp_path, header)
    assert drawn_cells(folder) == ["aux_path"]
    assert figures(folder)[0][4] == "schematic, aux_path extracted"


def test_leaf_cells_alone_are_named(tmp_path):
    folder = run_folder(tmp_path, "* chopper, extracted by Magic\n* aux_ota, extracted by Magic\n")
    assert drawn_cells(folder) == ["aux_ota", "chopper"]
