import numpy as np
import pytest

from saar_sense import figures
from saar_sense.measure import NotSettled
from saar_sense.waveform import WaveformError

TIME = np.linspace(0, 74e-6, 74 * 200 + 1)


def chop_data(quiet, edge, quarter, ripple=0.0):
    error = np.where(TIME < 34.1e-6, quiet, np.where(TIME < 54.1e-6, quiet + edge, quiet + quarter))
    out = 0.9 + 20 * error + ripple / 2 * np.sign(np.sin(2 * np.pi * TIME / 500e-9))
    return {"time": TIME, "v(out)": out, "v(vref)": np.full_like(TIME, 0.9)}


@pytest.mark.parametrize("quiet, edge, quarter, offset", [
    (10e-6, -30e-6, 5e-6, 40e-6),
    (10e-6, 5e-6, -30e-6, 40e-6),
    (-10e-6, 5e-6, -30e-6, -40e-6),
    (-10e-6, -30e-6, 5e-6, -40e-6),
])
def test_chop_adds_the_larger_shift_towards_the_quiet_offset(quiet, edge, quarter, offset):
    result = figures.chop(chop_data(quiet, edge, quarter))

    assert result["offset_uv"] == pytest.approx(offset * 1e6, abs=1e-3)
    assert result["offset_quiet_uv"] == pytest.approx(quiet * 1e6, abs=1e-3)
    assert result["shift_edge_uv"] == pytest.approx(edge * 1e6, abs=1e-3)


def test_chop_ripple_is_peak_to_peak_in_millivolts():
    result = figures.chop(chop_data(0.0, 0.0, 0.0, ripple=0.4e-3))

    assert result["ripple_mvpp"] == pytest.approx(0.4, rel=1e-6)


def test_chop_refuses_an_unsettled_window():
    data = chop_data(0.0, 0.0, 0.0)
    data["v(out)"] = data["v(out)"] + 20 * 5e-6 * (TIME > 30e-6) * (TIME < 32e-6)

    with pytest.raises(NotSettled):
        figures.chop(data)


def test_chop_needs_its_columns():
    data = chop_data(0.0, 0.0, 0.0)
    del data["v(vref)"]

    with pytest.raises(WaveformError):
        figures.chop(data)


def forced_data(offset, split, step=0.0):
    time = TIME[TIME <= 34e-6]
    error = offset + step * (time < 31e-6)
    ripple = np.sin(2 * np.pi * time / 500e-9)
    return {"time": time, "v(out)": 0.9 + 20 * error + 1e-4 * ripple, "v(vref)": np.full_like(time, 0.9),
            "v(int_outp)": 0.5 + split / 2 + 0.01 * ripple, "v(int_outn)": 0.5 - split / 2 - 0.01 * ripple}


def test_forced_offset_reads_the_offset_and_the_integrator_split():
    result = figures.forced_offset(forced_data(9.5e-6, 0.26))

    assert result["offset_uv"] == pytest.approx(9.5, abs=1e-3)
    assert result["integrator_split_v"] == pytest.approx(0.26, rel=1e-6)


def test_forced_offset_refuses_an_unsettled_window():
    with pytest.raises(NotSettled):
        figures.forced_offset(forced_data(9.5e-6, 0.26, step=5e-6))


def test_supply_current_is_positive_from_the_source():
    data = {"time": TIME, "i(vsup)": np.full_like(TIME, -165e-6)}

    assert figures.supply(data)["idd_ua"] == pytest.approx(165.0)
