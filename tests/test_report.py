import pytest

from saar_sense.report import drawn_cells, figures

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
