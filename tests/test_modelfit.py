import math

import numpy as np
import pytest

from saar_sense import modelfit
from saar_sense.measure import MeasureError

FREQUENCIES = np.logspace(-3, 9, 121)
TRUE = {"a0": 3.4e8, "fp1": 5.8e-3, "kx": 0.35, "fn": 34e3, "fp2": 24e6}


def load(frequencies):
    return 1 / (1 / 20e3 + 2j * math.pi * np.asarray(frequencies) * 20e-12)


def test_open_loop_fit_recovers_every_parameter():
    gain = modelfit.open_loop(TRUE, FREQUENCIES, load(FREQUENCIES), 650)

    fitted, rms = modelfit.fit_open_loop(FREQUENCIES, gain, load(FREQUENCIES), 650)

    assert rms < 1e-4
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("name", ["a0", "fp1", "kx", "fn", "fp2"])
def test_open_loop_fit_follows_a_doubled_parameter(name):
    doubled = {**TRUE, name: 2 * TRUE[name]}
    gain = modelfit.open_loop(doubled, FREQUENCIES)

    fitted, _ = modelfit.fit_open_loop(FREQUENCIES, gain)

    assert fitted[name] == pytest.approx(doubled[name], rel=1e-2)


def test_open_loop_fit_refuses_an_inverted_amplifier():
    gain = -modelfit.open_loop(TRUE, FREQUENCIES)

    with pytest.raises(MeasureError):
        modelfit.fit_open_loop(FREQUENCIES, gain)


def test_open_loop_fit_refuses_a_response_that_never_crosses_unity():
    gain = modelfit.open_loop(TRUE, FREQUENCIES[:60])

    with pytest.raises(MeasureError, match="below 1"):
        modelfit.fit_open_loop(FREQUENCIES[:60], gain)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "order"])
def test_open_loop_fit_refuses_garbled_input(garble):
    frequencies = FREQUENCIES.copy()
    gain = modelfit.open_loop(TRUE, frequencies)
    if garble == "nan":
        gain[40] = np.nan
    elif garble == "short":
        gain = gain[:-1]
    elif garble == "zero":
        gain[40] = 0
    else:
        frequencies = frequencies[::-1]

    with pytest.raises(MeasureError):
        modelfit.fit_open_loop(frequencies, gain)


def test_output_resistance_removes_the_load():
    frequencies = np.logspace(3, 8, 51)
    seen = 1 / (1 / 650 + 1 / load(frequencies))

    assert modelfit.output_resistance(frequencies, seen, load(frequencies), 1e6) == pytest.approx(650, rel=1e-6)


def test_output_resistance_refuses_a_frequency_outside_the_sweep():
    frequencies = np.logspace(3, 5, 21)

    with pytest.raises(MeasureError, match="outside"):
        modelfit.output_resistance(frequencies, np.full(21, 600 + 0j), load(frequencies), 1e6)


def test_switched_resistance_of_one_picofarad_at_two_megahertz():
    assert modelfit.switched_resistance(2e6, 1e-12) == pytest.approx(250e3)
    assert modelfit.switched_resistance(2e6, 2e-12) == pytest.approx(125e3)


@pytest.mark.parametrize("chopping, gate", [(0, 1e-12), (2e6, 0), (2e6, -1e-12), (2e6, None)])
def test_switched_resistance_refuses_bad_values(chopping, gate):
    with pytest.raises(MeasureError):
        modelfit.switched_resistance(chopping, gate)


@pytest.mark.parametrize("white, corner", [(60e-9, 1e3), (30e-9, 250), (100e-9, 0)])
def test_noise_fit_recovers_floor_and_corner(white, corner):
    frequencies = np.logspace(1, 5, 41)
    density = white * np.sqrt(1 + corner / frequencies)

    fitted_white, fitted_corner = modelfit.noise_fit(frequencies, density)

    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6, abs=1e-6)


def test_noise_fit_refuses_noise_that_rises_with_frequency():
    frequencies = np.logspace(1, 5, 41)

    with pytest.raises(MeasureError, match="1/f"):
        modelfit.noise_fit(frequencies, 1e-9 * np.sqrt(frequencies))


@pytest.mark.parametrize("density", [[1e-8, np.nan, 1e-8], [1e-8, 0, 1e-8], [1e-8, 1e-8]])
def test_noise_fit_refuses_garbled_input(density):
    with pytest.raises(MeasureError):
        modelfit.noise_fit(np.array([10.0, 100.0, 1000.0])[: len(density)], np.array(density))


def test_slope_of_a_line():
    t = np.linspace(0, 10e-6, 1001)
    y = 0.1 + 2e3 * t

    assert modelfit.slope(t, y, 1e-6, 5e-6) == pytest.approx(2e3, rel=1e-9)
    assert modelfit.slope(t, -y, 1e-6, 5e-6) == pytest.approx(-2e3, rel=1e-9)


def test_slope_refuses_a_window_outside_the_data():
    t = np.linspace(0, 10e-6, 101)

    with pytest.raises(MeasureError):
        modelfit.slope(t, t, 5e-6, 20e-6)


def test_chopping_efficiency_cancels_the_offset():
    assert modelfit.chopping_efficiency((9e3, -7e3), (11e3, -9e3), 2e-3) == pytest.approx(0.8)
    assert modelfit.chopping_efficiency((-7e3, 9e3), (-9e3, 11e3), 2e-3) == pytest.approx(0.8)
    assert modelfit.chopping_efficiency((4e3, -4e3), (10e3, -10e3), 2e-3) == pytest.approx(0.4)


def test_chopping_efficiency_refuses_an_inverted_chopped_path():
    with pytest.raises(MeasureError, match="static gain"):
        modelfit.chopping_efficiency((-8e3, 8e3), (10e3, -10e3), 2e-3)


@pytest.mark.parametrize("chopped, static, step", [((8e3, -8e3), (1e3, 1e3), 2e-3), ((8e3, -8e3), (2e3, -2e3), 2e-3),
                                                   ((8e3, -8e3), (10e3, -10e3), 0)])
def test_chopping_efficiency_refuses_bad_readings(chopped, static, step):
    with pytest.raises(MeasureError):
        modelfit.chopping_efficiency(chopped, static, step)


@pytest.mark.parametrize("per_ohm", [1e-17, 4e-17])
def test_strip_capacitance_returns_the_capacitance_that_gave_the_phase(per_ohm):
    phase = modelfit.network_phase(100e3, 10e3, 20.0, per_ohm)

    assert modelfit.strip_capacitance(phase, 100e3, 10e3, 20.0) == pytest.approx(per_ohm, rel=1e-9)


def test_strip_capacitance_of_a_known_lead():
    # 0.1 rad at 100 kHz over 200 kohm and 10 kohm, close to 4 tan(0.1) / (2 pi 1e5 (200e3^2 - 10e3^2)) = 1.6e-17 F per ohm
    per_ohm = modelfit.strip_capacitance(0.1, 100e3, 10e3, 20.0)
    omega = 2 * math.pi * 100e3
    assert math.atan(omega * per_ohm * 200e3 ** 2 / 4) - math.atan(omega * per_ohm * 10e3 ** 2 / 4) == pytest.approx(0.1, rel=1e-9)
    assert 1.59e-17 < per_ohm < 1.62e-17


@pytest.mark.parametrize("phase", [0.0, -0.05, 1.6, float("nan")])
def test_strip_capacitance_refuses_a_phase_it_cannot_give(phase):
    with pytest.raises(MeasureError):
        modelfit.strip_capacitance(phase, 100e3, 10e3, 20.0)
