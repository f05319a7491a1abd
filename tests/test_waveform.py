from pathlib import Path

import numpy as np
import pytest

from saar_sense.waveform import WaveformError, column, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file_by_name():
    data = read_wrdata(CASES / "wrdata_good.txt")

    assert list(data["time"]) == [0.0, 1e-6, 2e-6, 3e-6]
    assert data["i(Vdd)"] is data["i(vdd)"]
    assert column(data, "I(VDD)") is data["i(Vdd)"]

    # the repeated breakpoint at 2 us keeps its last row
    assert data["v(out)"][2] == 0.925
    assert data["i(vdd)"][2] == -1.25e-4


def test_ac_file_gives_complex_column():
    data = read_wrdata(CASES / "wrdata_ac.txt")

    assert data["v(out)"].dtype.kind == "c"
    assert data["v(out)"][0] == pytest.approx(0.999900205 - 0.00998926766j)
    assert data["vdb(out)"][2] == pytest.approx(-0.0431300547)


def test_dc_sweep_may_run_down():
    data = read_wrdata(CASES / "wrdata_dc_down.txt")

    assert list(data["v-sweep"]) == [0.1, 0.0, -0.1]


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_no_header.txt",
    "wrdata_header_only.txt",
    "wrdata_one_row.txt",
    "wrdata_repeat_only.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
    "wrdata_inf.txt",
    "wrdata_text.txt",
    "wrdata_time_back.txt",
])
def test_garbled_file_is_refused(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_error_names_the_line():
    with pytest.raises(WaveformError, match=r"wrdata_short_row.txt:3:"):
        read_wrdata(CASES / "wrdata_short_row.txt")
    with pytest.raises(WaveformError, match=r"wrdata_time_back.txt:4: time goes back"):
        read_wrdata(CASES / "wrdata_time_back.txt")


def test_duplicate_column_is_refused(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(out) V(OUT)\n 0 1 2\n 1 3 4\n")

    with pytest.raises(WaveformError, match="appears twice"):
        read_wrdata(path)


def test_missing_column_is_named():
    data = {"time": np.zeros(2), "v(out)": np.ones(2)}

    with pytest.raises(WaveformError, match=r"v\(ref\)"):
        column(data, "v(ref)")
