from pathlib import Path

import pytest

from saar_sense.fingers import join_chains, merge, number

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


CHAIN = Path(__file__).parent / "cases" / "extracted_chain.spice"


def capacitors(text):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_series_strips_become_one_strip_with_their_inner_capacitance_shared_by_place():
    joined = join_chains(CHAIN.read_text())
    assert ["X0", "a", "b", "vss", "sky130_fd_pr__res_high_po_0p35", "l=40"] in devices(joined)
    caps = capacitors(joined)
    # n1 lies a quarter of the way from a, n2 three quarters
    assert caps[("a", "gate")] == pytest.approx(1e-15 + 0.75 * 4e-15)
    assert caps[("b", "gate")] == pytest.approx(0.25 * 4e-15)
    assert caps[("a", "vss")] == pytest.approx(0.25 * 8e-15)
    assert caps[("b", "vss")] == pytest.approx(0.75 * 8e-15)
    # n1 to n2 and n1 to a: only the parts that join a to b are kept
    assert caps[("a", "b")] == pytest.approx(0.75 * 0.75 * 2e-15 + 0.25 * 0.25 * 2e-15 + 0.25 * 2e-15)
    assert not any(net.startswith("n1") or net.startswith("n2") for pair in caps for net in pair)


def test_strips_of_another_width_or_beside_a_device_stay_apart():
    names = [device[0] for device in devices(join_chains(CHAIN.read_text()))]
    assert names == ["X0", "X3", "X4", "X5", "X6", "X7"]


def test_a_netlist_without_a_chain_is_unchanged():
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("X4 "))
    assert join_chains(text) == text


def test_garbled_strips_and_capacitors_fail():
    with pytest.raises(ValueError):
        join_chains(CHAIN.read_text().replace("X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=20",
                                              "X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=20 w=2"))
    with pytest.raises(ValueError):
        join_chains(CHAIN.read_text().replace("C1 n2 vss 8e-15", "C1 n2 vss"))
    with pytest.raises(ValueError):
        join_chains(CHAIN.read_text().replace("l=20", "l=2x0"))
