from pathlib import Path

import pytest

from saar_sense.fingers import merge, number

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    merged = devices(merge(CASE.read_text()))
    first = merged[0]
    assert first[:6] == ["X0", "out", "inp", "tail", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    sizes = dict(item.split("=") for item in first[6:])
    assert float(sizes["w"]) == 10
    assert float(sizes["ad"]) == 3.75 and float(sizes["as"]) == 3.75
    assert float(sizes["pd"]) == 16.5 and sizes["l"] == "1"


def test_other_length_gate_and_resistors_stay_apart():
    merged = devices(merge(CASE.read_text()))
    assert [device[0] for device in merged] == ["X0", "X2", "X3", "X4"]
    assert dict(item.split("=") for item in merged[1][6:])["ad"] == "1250"
    assert merged[3] == ["X4", "out", "vss", "vss", "vss", "sky130_fd_pr__res_high_po_0p35", "l=37.5"]
    assert "C0 out vss 1.5e-15" in merge(CASE.read_text())


def test_suffixes_and_garbled_values():
    assert number("1.75842k") == pytest.approx(1758.42)
    assert number("2.5") == 2.5
    assert number("3meg") == 3e6
    with pytest.raises(ValueError):
        number("2.5x")
    with pytest.raises(ValueError):
        merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
