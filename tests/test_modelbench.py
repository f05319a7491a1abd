import numpy as np
import pytest

from saar_sense import figures, modelbench
from saar_sense.measure import MeasureError

CASES = modelbench.ROOT / "tests" / "cases"


def test_body_drops_leaf_cells_and_keeps_the_levels_above():
    text = modelbench.body(CASES / "model_deck.sp")

    assert "model deck reading test" not in text
    assert f'.include "{modelbench.ROOT / "spice" / "opamp.spice"}"' in text
    assert f'.include "{modelbench.ROOT / "benches" / "channel.spice"}"' in text
    assert "main_stage" not in text
    assert ".end" not in text.split()
    assert "r1 a 0 1k" in text


def test_body_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        modelbench.body(tmp_path / "absent.sp")


def tone_data(offset, gain=20.0):
    t = np.linspace(0, 120e-6, 120 * 200 + 1)
    differential = sum(0.5e-3 * np.sin(2 * np.pi * tone * t) for tone in figures.TONES)
    vref = np.full_like(t, 0.89996)
    out = vref + gain * (differential + offset)
    return {"time": t, "v(out)": out, "v(vref)": vref, "v(sense_p)": differential / 2, "v(sense_n)": -differential / 2}


@pytest.mark.parametrize("offset", [3e-6, -3e-6, 40e-6])
def test_residual_offset_is_referred_to_the_input(offset):
    assert modelbench.residual_offset(tone_data(offset), 20.0) == pytest.approx(offset, abs=1e-9)


def test_residual_offset_uses_the_given_gain():
    assert modelbench.residual_offset(tone_data(10e-6, gain=10.0), 10.0) == pytest.approx(10e-6, abs=1e-9)
    assert modelbench.residual_offset(tone_data(10e-6, gain=10.0), 20.0) == pytest.approx(5e-6, abs=1e-9)


def test_residual_offset_refuses_a_short_run():
    data = {key: value[:1000] for key, value in tone_data(0.0).items()}

    with pytest.raises(MeasureError):
        modelbench.residual_offset(data, 20.0)


def test_parameters_file_has_one_name_and_value_a_line(tmp_path):
    path = tmp_path / "parameters.txt"

    modelbench.write_parameters(path, "tt_1v80_27", {"r1": 1e4, "ratio_0": 19.4}, {"tau_s": 1.8e-6})

    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["r1 10000", "ratio_0 19.4", "tau_s 1.8e-06"]
    assert "tt_1v80_27" in path.read_text().splitlines()[0]


def test_csv_has_its_header_and_rows(tmp_path):
    path = tmp_path / "response.csv"

    modelbench.write_csv(path, [1e3, 2e3], [20.0, 19.5])

    assert path.read_text().splitlines() == ["frequency_hz,gain_vv", "1000,20", "2000,19.5"]


def test_model_card_names_every_parameter():
    card = modelbench.model_card({"r1": 1e4, "rsc": 2.385e5})

    assert card == ".model saar_sense_model saar_sense r1=10000 rsc=238500"


def test_bench_reads_the_figures_that_a_deck_echoes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param scale=2\n")
    bench = modelbench.Bench(tmp_path, header, header, 1.8, 0.0)

    _, found = bench.run("echo", "r1 a 0 1k\nv1 a 0 {scale}\n.control\nop\nlet x = v(a)\necho \"level = $&x\"\n.endc",
                         wanted=["level"])

    assert found["level"] == pytest.approx(2.0)


def test_bench_fails_when_a_figure_is_missing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    bench = modelbench.Bench(tmp_path, header, header, 1.8, 0.0)

    with pytest.raises(modelbench.BenchError, match="level"):
        bench.run("silent", "r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc", wanted=["level"])


def test_bench_fails_when_ngspice_reports_an_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    bench = modelbench.Bench(tmp_path, header, header, 1.8, 0.0)

    with pytest.raises(modelbench.BenchError, match="ngspice failed"):
        bench.run("broken", "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nowhere)\n.endc")


def test_bench_exits_without_the_signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit) as stop:
        modelbench.main()
    assert stop.value.code != 0
