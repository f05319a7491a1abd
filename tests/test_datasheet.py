import os
from pathlib import Path

import pytest

from saar_sense.datasheet import (
    DatasheetError, Row, check_stamp_age, closed_loops, corner_cell, main, parse_folder, parse_limit, parse_where, read_closed_loop,
    read_mc_samples, read_mc_summary, read_pins, read_post, read_stamp, read_table, results, worst)

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt_1v80_27", "ss_1v62_105", "ss_1v62_0", "ff_1v98_0", "ff_1v62_105"]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# run record

def test_stamp_known_answer():
    assert read_stamp(CASES / "saar_sense.run") == {"commit": "732f1c1", "date": "2026-12-24 07:31 UTC", "cores": 8}


def test_stamp_of_a_dirty_tree(tmp_path):
    stamp = write(tmp_path / "run", "commit = 6d08849-dirty\ndate = 2026-12-24 08:44 UTC\ncores = 2\n")
    assert read_stamp(stamp)["commit"] == "6d08849-dirty"


@pytest.mark.parametrize("text", [
    "",
    "commit = 732f1c1\ndate = 2026-12-24 07:31 UTC\n",
    "commit = 732f1c1\ndate = 2026-12-24 07:31 UTC\ncores = eight\n",
    "commit = 732f1c1\ndate = 2026-12-24 07:31 UTC\ncores = 0\n",
    "commit = HEAD\ndate = 2026-12-24 07:31 UTC\ncores = 8\n",
    "commit = 732f1c1\ndate = yesterday\ncores = 8\n",
    "commit = 732f1c1\ncommit = 732f1c1\ndate = 2026-12-24 07:31 UTC\ncores = 8\n",
    "commit = 732f1c1\ndate = 2026-12-24 07:31 UTC\ncores = 8\nkit = nokit\n",
    "732f1c1 2026-12-24 8\n",
])
def test_garbled_stamp_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_stamp(write(tmp_path / "run", text))


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        read_stamp(tmp_path / "saar_sense.run")


def test_stamp_older_than_its_run_fails(tmp_path):
    stamp = write(tmp_path / "saar_sense.run", "commit = 732f1c1\ndate = 2026-12-24 07:31 UTC\ncores = 8\n")
    table = write(tmp_path / "saar_sense" / "spec" / "table.md", HEADER)
    os.utime(table, (1000, 1000))
    os.utime(stamp, (2000, 2000))
    check_stamp_age(stamp, tmp_path / "saar_sense")
    os.utime(stamp, (500, 500))
    with pytest.raises(DatasheetError, match="names another run"):
        check_stamp_age(stamp, tmp_path / "saar_sense")
    table.unlink()
    with pytest.raises(DatasheetError, match="missing"):
        check_stamp_age(stamp, tmp_path / "saar_sense")


# signoff table and figures

@pytest.mark.parametrize("text, limits", [
    ("at least -100, at most 100", (-100.0, 100.0)),
    ("at most 0.3", (None, 0.3)),
    ("at least 40", (40.0, None)),
])
def test_limit_known_answer(text, limits):
    assert parse_limit(text) == limits


@pytest.mark.parametrize("text", ["", "below 3", "at most", "at least 1 at most 2", "0.3"])
def test_garbled_limit_fails(text):
    with pytest.raises(DatasheetError):
        parse_limit(text)


@pytest.mark.parametrize("values, low, high, expected", [
    ([-78.95, 57.26], -100, 100, -78.95),
    ([57.26, -78.95], -100, 100, -78.95),
    ([0.09, 0.31], None, 0.5, 0.31),
    ([0.31, 0.09], None, 0.5, 0.31),
    ([46.4, 53.9], 40, None, 46.4),
    ([53.9, 46.4], 40, None, 46.4),
    ([104.7, 74.8], None, 60, 104.7),
    ([20.6, 19.3], 19.4, 20.6, 19.3),
])
def test_worst_is_nearest_to_or_furthest_beyond_the_limit(values, low, high, expected):
    assert worst(values, low, high) == expected


@pytest.mark.parametrize("text, expected", [
    ("ff_1v98_0 vcm=0.3 sample 12", ("ff_1v98_0", {"vcm": "0.3"}, "12")),
    ("ss_1v62_105 vcm=0.0, 3sigma of 30 samples", ("ss_1v62_105", {"vcm": "0.0"}, None)),
    ("ff_1v62_105 force=-0.015 vcm=0.0", ("ff_1v62_105", {"force": "-0.015", "vcm": "0.0"}, None)),
    ("tt_1v80_27", ("tt_1v80_27", {}, None)),
])
def test_place_known_answer(text, expected):
    assert parse_where(text, CORNERS) == expected


@pytest.mark.parametrize("text", ["nokit_1v80_27 vcm=0.0", "tt_1v80_27 vcm=low", "tt_1v80_27 sample", ""])
def test_garbled_place_fails(text):
    with pytest.raises(DatasheetError):
        parse_where(text, CORNERS)


@pytest.mark.parametrize("name, expected", [
    ("ff_1v98_0_vcm_0.3_sample_12", ("ff_1v98_0", {"vcm": "0.3"}, "12")),
    ("ff_1v62_105_force_-0.015_vcm_0.0", ("ff_1v62_105", {"force": "-0.015", "vcm": "0.0"}, None)),
    ("tt_1v80_27_vcm_0.0_vdd_1.62", ("tt_1v80_27", {"vcm": "0.0", "vdd": "1.62"}, None)),
    ("ss_1v62_0", ("ss_1v62_0", {}, None)),
])
def test_folder_known_answer(name, expected):
    assert parse_folder(name, CORNERS) == expected


@pytest.mark.parametrize("name", ["nokit_1v80_27", "tt_1v80_27_vcm", "tt_1v80_27_vcm_0.0_extra", "tt_1v80_270"])
def test_garbled_folder_fails(name):
    with pytest.raises(DatasheetError):
        parse_folder(name, CORNERS)


def test_table_known_answer(tmp_path):
    table = write(tmp_path / "table.md", HEADER
                  + "| offset row | at least -100, at most 100 | -78.9 | uV | ss | -78.9 | 57.2 | met on the schematic |\n"
                  + "| noise row | at most 60 | 104.7 | nV/rtHz | ff | 74.8 | 104.7 | missed on the schematic (stretch) |\n"
                  + "| model row | at most 15 |  | % |  |  |  | not measured |\n")
    rows = read_table(table)
    assert [(row.low, row.high, row.status, row.stretch) for row in rows.values()] == [
        (-100, 100, "met", False), (None, 60, "missed", True), (None, 15, "not measured", False)]


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit | Worst |\n|---|---|---|\n| a | at most 1 | 0.5 |\n",
    HEADER + "| a | at most 1 | 0.5 | V | tt | 0.5 | 0.5 |\n",
    HEADER + "| a | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | fine |\n",
    HEADER + "| a | at most one | 0.5 | V | tt | 0.5 | 0.5 | met |\n",
    HEADER + "| a | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n" * 2,
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_table(write(tmp_path / "table.md", text))


SPECS = [
    {"name": "offset", "figure": "chop.offset_uv", "about": "offset row", "corners": CORNERS[:2]},
    {"name": "bandwidth", "figure": "bandwidth.f3db_khz", "about": "bandwidth row"},
    {"name": "model_bandwidth", "figure": "model.bw_error_pct", "about": "model row"},
]
TABLE = (HEADER + "| offset row | at least -100, at most 100 | -80 | uV | ss | -80 | 60 | met on the schematic |\n"
         + "| bandwidth row | at least 50 | 45 | kHz | ss | 45 | 90 | missed on the schematic |\n"
         + "| model row | at most 15 |  | % |  |  |  | not measured |\n")
VALUES = ("row,where,value,unit,netlist\n"
          + 'offset,"tt_1v80_27 vcm=0.0, 3sigma of 30 samples",-70,uV,schematic\n'
          + 'offset,"tt_1v80_27 vcm=0.0, 3sigma of 30 samples",75,uV,schematic\n'
          + 'offset,"ss_1v62_105 vcm=0.0, 3sigma of 30 samples",-80,uV,schematic\n'
          + 'offset,"ss_1v62_105 vcm=0.0, 3sigma of 30 samples",60,uV,schematic\n'
          + "".join(f"bandwidth,{corner} vcm=0.0,{90 - 10 * index},kHz,schematic\n"
                    + f"bandwidth,{corner} vcm=0.3,{100 - 10 * index},kHz,schematic\n"
                    for index, corner in enumerate(CORNERS[::-1])))


def run_folder(tmp_path, table=TABLE, values=VALUES):
    write(tmp_path / "spec" / "table.md", table)
    write(tmp_path / "spec" / "values.csv", values)
    write(tmp_path / "spec" / "bandwidth" / "tt_1v80_27_vcm_0.0" / "cells.spice",
          "* The cells of bench bandwidth\n* aux_path, extracted by the project\n* aux_path\n")
    return tmp_path


def test_results_known_answer(tmp_path):
    offset, bandwidth, model = results(run_folder(tmp_path), [{"name": name} for name in CORNERS], SPECS)
    assert offset.worst == {"tt_1v80_27": 75, "ss_1v62_105": -80}
    assert bandwidth.worst == {"ff_1v62_105": 90, "ff_1v98_0": 80, "ss_1v62_0": 70, "ss_1v62_105": 60, "tt_1v80_27": 50}
    assert (offset.tag, model.tag, model.worst) == ("schematic, aux_path extracted", "model", {})
    assert [corner_cell(offset, corner) for corner in CORNERS] == ["75 met", "-80 met", "not run", "not run", "not run"]


def test_corner_cell_marks_a_missed_figure():
    row = Row("bandwidth", "closed-loop bandwidth", "kHz", 50, None, "missed", False, "schematic", CORNERS,
              worst={corner: 45 + index for index, corner in enumerate(CORNERS)})
    assert [corner_cell(row, corner) for corner in CORNERS] == ["45 missed", "46 missed", "47 missed", "48 missed",
                                                                "49 missed"]


@pytest.mark.parametrize("table, values", [
    (TABLE, VALUES.replace("bandwidth,ff_1v62_105 vcm=0.0,90,kHz,schematic\n", "").replace(
        "bandwidth,ff_1v62_105 vcm=0.3,100,kHz,schematic\n", "")),
    (TABLE, VALUES + "noise,tt_1v80_27,77,nV/rtHz,schematic\n"),
    (TABLE, VALUES + "model_bandwidth,tt_1v80_27,3,%,schematic\n"),
    (TABLE, VALUES.replace("tt_1v80_27 vcm=0.3", "nokit_1v80_27 vcm=0.3")),
    (TABLE, VALUES.replace(",-70,", ",abc,")),
    (TABLE, VALUES.replace(",-70,uV,", ",-70,mV,")),
    (TABLE.replace("| bandwidth row", "| renamed row"), VALUES),
    (TABLE + "| extra row | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n", VALUES),
    (TABLE, "row,where,value,unit,netlist\n"),
])
def test_run_that_does_not_match_its_configuration_fails(tmp_path, table, values):
    with pytest.raises(DatasheetError):
        results(run_folder(tmp_path, table, values), [{"name": name} for name in CORNERS], SPECS)


def test_run_without_values_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        results(folder, [{"name": name} for name in CORNERS], SPECS)


def test_post_known_answer(tmp_path):
    post = write(tmp_path / "post.log", "offset_uv = -21.8969662\nripple_mvpp = 0.05381876\n")
    assert read_post(post) == {"offset_uv": -21.8969662, "ripple_mvpp": 0.05381876}


@pytest.mark.parametrize("text", ["", "chop: not settled: windows differ by 5 uV\n", "offset_uv = nan\n",
                                  "offset_uv = \n", "offset_uv -21.9\n"])
def test_garbled_post_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_post(write(tmp_path / "post.log", text))


# model

def test_mc_summary_known_answer():
    summary = read_mc_summary(CASES / "model_mc" / "model_mc_summary.txt")
    assert {name: summary[name] for name in ("samples", "seed", "within_pct", "refused", "commit")} == {
        "samples": 8, "seed": 7, "within_pct": 87.5, "refused": 1, "commit": "732f1c1"}
    assert len(summary["comments"]) == 2


SUMMARY = "# make model-mc\nsamples = 8\nseed = 7\nwithin_pct = 87.5\nrefused = 1\ncommit = 732f1c1\n"


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("# make model-mc\n", ""),
    SUMMARY.replace("seed = 7\n", ""),
    SUMMARY.replace("samples = 8", "samples = eight"),
    SUMMARY.replace("within_pct = 87.5", "within_pct = 187.5"),
    SUMMARY.replace("refused = 1", "refused = 9"),
    SUMMARY.replace("commit = 732f1c1", "commit = main"),
    SUMMARY + "samples = 9\n",
    SUMMARY + "a line without a value\n",
    SUMMARY + "# a comment below the values\n",
])
def test_garbled_mc_summary_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_mc_summary(write(tmp_path / "model_mc_summary.txt", text))


def test_mc_samples_known_answer():
    summary = read_mc_summary(CASES / "model_mc" / "model_mc_summary.txt")
    samples = read_mc_samples(CASES / "model_mc" / "model_mc_samples.csv", summary)
    assert samples[2] == (15, -0.082, "within")
    assert samples[7] == (None, None, "refused")


@pytest.mark.parametrize("old, new", [
    ("sample,code,residual_pct,status", "sample,code,residual,status"),
    ("8,12,0.067,within\n", ""),
    ("8,12,0.067,within", "8,12,0.067,within\n9,12,0.067,within"),
    ("8,12,0.067,within", "7,12,0.067,within"),
    ("7,,,refused", "7,,,within"),
    ("7,,,refused", "7,16,0.412,refused"),
    ("8,12,0.067,within", "8,12,0.067,ok"),
    ("8,12,0.067,within", "8,,,within"),
    ("8,12,0.067,within", "8,32,0.067,within"),
    ("8,12,0.067,within", "8,12,,within"),
    ("8,12,0.067,within", "8,12,0.067"),
    ("8,12,0.067,within", "8,12,inf,within"),
])
def test_garbled_mc_samples_fail(tmp_path, old, new):
    summary = read_mc_summary(CASES / "model_mc" / "model_mc_summary.txt")
    text = (CASES / "model_mc" / "model_mc_samples.csv").read_text()
    assert old in text
    with pytest.raises(DatasheetError):
        read_mc_samples(write(tmp_path / "model_mc_samples.csv", text.replace(old, new)), summary)


def test_missing_mc_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="model_mc_summary.txt"):
        read_mc_summary(tmp_path / "model_mc_summary.txt")


def test_closed_loop_known_answer():
    frequency, gain = read_closed_loop(CASES / "model" / "tt_1v80_27" / "closed_loop_transistors.csv")
    assert (frequency[0], gain[0]) == (1000, pytest.approx(19.9987, abs=1e-4))
    assert frequency[-1] == 1e6 and gain[-1] == pytest.approx(20 / (1 + (1e6 / 89e3) ** 2) ** 0.5, rel=1e-5)


def test_closed_loops_of_each_corner():
    responses = closed_loops(CASES / "model", CORNERS)
    assert sorted(responses) == ["ss_1v62_105", "tt_1v80_27"]
    corner, model, transistors = responses["ss_1v62_105"]
    assert corner == "ss_1v62_105" and model[1][-1] < transistors[1][-1]


@pytest.mark.parametrize("text", [
    "",
    "frequency,gain\n1000,20\n2000,19\n",
    "frequency_hz,gain_vv\n1000,20\n",
    "frequency_hz,gain_vv\n1000,20\n500,19\n",
    "frequency_hz,gain_vv\n1000,20\n2000,-19\n",
    "frequency_hz,gain_vv\n1000,20\n2000,nan\n",
    "frequency_hz,gain_vv\n1000,20\n2000\n",
    "frequency_hz,gain_vv\n1000,20\n2000,19,1\n",
])
def test_garbled_closed_loop_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_closed_loop(write(tmp_path / "closed_loop_model.csv", text))


def test_model_bench_without_folders_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no folder of the model bench"):
        closed_loops(tmp_path / "spec" / "model", CORNERS)
    write(tmp_path / "spec" / "model" / "tt_1v80_27" / "closed_loop_model.csv", "frequency_hz,gain_vv\n1,20\n2,20\n")
    with pytest.raises(DatasheetError, match="closed_loop_transistors.csv"):
        closed_loops(tmp_path / "spec" / "model", CORNERS)


# document

def test_pins_are_those_of_the_readme():
    pins = read_pins()
    assert pins.splitlines()[0] == "| pin | direction | level | function |"
    assert any(line.startswith("| GAIN[4:0] |") for line in pins.splitlines())


def test_readme_without_pins_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no pin table"):
        read_pins(write(tmp_path / "README.md", "# saar-sense\n\n## Use\n\ntext\n"))


def test_missing_run_record_stops_the_datasheet(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--stamp", str(tmp_path / "saar_sense.run"), "--out", str(tmp_path / "doc")])
    assert "saar_sense.run: cannot read" in str(stop.value)
    assert not (tmp_path / "doc").exists()
