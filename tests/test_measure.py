import math

import numpy as np
import pytest

from saar_sense.measure import (
    MeasureError, NotSettled, f3db, gain_at, interval_mean, linear_range, peak_to_peak,
    period_mean, settled_mean, settling_time, sine_fit, windows_agree, worst)

PERIOD = 1e-6


def chopped(t, high=1.0, low=0.8):
    # one sample per 10 ns, high for the first half of every period
    phase = np.round(t / 1e-8).astype(int) % 100
    return np.where(phase < 50, high, low)


def test_interval_mean_interpolates_endpoints():
    t = np.array([0.0, 0.5, 1.0])
    y = np.abs(t - 0.5)

    assert interval_mean(t, y, 0.25, 1.0) == pytest.approx(0.15625 / 0.75, abs=1e-15)


def test_period_mean_of_chopped_square():
    t = np.linspace(0, 10e-6, 1001)
    y = chopped(t)
    start = 2.503e-6

    assert period_mean(t, y, start, PERIOD, 3) == pytest.approx(0.9, abs=1e-12)

    # a window one sample or half a period long must show up
    one_sample = interval_mean(t, y, start, start + 3 * PERIOD + 1e-8)
    half_period = interval_mean(t, y, start, start + 3.5 * PERIOD)
    assert abs(one_sample - 0.9) > 3e-4
    assert abs(half_period - 0.9) > 1e-2


def test_peak_to_peak_inside_window():
    t = np.arange(5.0)
    y = np.array([0.0, 2.0, -1.0, 0.0, 3.0])

    assert peak_to_peak(t, y, 0.0, 3.0) == pytest.approx(3.0)
    assert peak_to_peak(t, y, 1.0, 3.75) == pytest.approx(2.25 + 1.0)


@pytest.mark.parametrize("first, second", [(1.0, 1.0 + 1e-6), (1.0 + 1e-6, 1.0)])
def test_windows_agree_either_order(first, second):
    assert windows_agree(first, second, 2e-6)
    assert not windows_agree(first, second + 3e-6 * np.sign(second - first), 2e-6)


def test_settled_mean_rule():
    tau = 2e-6
    t = np.linspace(0, 40e-6, 4001)
    y = 0.9 + 50e-6 * np.exp(-t / tau) + chopped(t, 0.1, -0.1)

    def settle_mean(start, stop):
        return 0.9 + 50e-6 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)

    with pytest.raises(NotSettled) as caught:
        settled_mean(t, y, 2e-6, PERIOD, 2, 2e-6)
    assert caught.value.first == pytest.approx(settle_mean(2e-6, 4e-6), abs=1e-9)
    assert caught.value.second == pytest.approx(settle_mean(4e-6, 6e-6), abs=1e-9)
    assert caught.value.first - caught.value.second > 2e-6

    settled = settled_mean(t, y, 30e-6, PERIOD, 2, 2e-6)
    assert settled == period_mean(t, y, 32e-6, PERIOD, 2)
    assert settled == pytest.approx(0.9, abs=1e-9)

    # the second window must end inside the data
    with pytest.raises(MeasureError):
        settled_mean(t, y, 37e-6, PERIOD, 2, 2e-6)


def sampled_sine(phase, frequency=10e3, amplitude=0.05):
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 1.2e-3], generator.uniform(0, 1.2e-3, 12000))))
    drift = 300.0 * (t - 100e-6)
    return t, 0.9 + drift + amplitude * np.sin(2 * math.pi * frequency * t + phase)


def test_sine_fit_amplitude_phase_offset():
    t, y = sampled_sine(0.7)

    amplitude, phase, offset = sine_fit(t, y, 10e3, 100e-6, 1.1e-3)

    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-4)
    assert offset == pytest.approx(0.9, abs=1e-5)


def test_sine_fit_phase_sign():
    quarter = math.pi / 2
    _, delayed, _ = sine_fit(*sampled_sine(-quarter), 10e3, 100e-6, 1.1e-3)
    _, advanced, _ = sine_fit(*sampled_sine(quarter), 10e3, 100e-6, 1.1e-3)

    assert delayed == pytest.approx(-quarter, abs=1e-4)
    assert advanced == pytest.approx(quarter, abs=1e-4)


def test_sine_fit_needs_whole_periods():
    t, y = sampled_sine(0.0)

    sine_fit(t, y, 10e3, 100e-6, 100e-6 + 10.005e-4)
    with pytest.raises(MeasureError):
        sine_fit(t, y, 10e3, 100e-6, 100e-6 + 10.5e-4)
    with pytest.raises(MeasureError):
        sine_fit(t, y, 10e3, 100e-6, 100e-6 + 0.5e-4)


def test_gain_at_transient():
    t = np.linspace(0, 1e-3, 20001)
    angle = 2 * math.pi * 10e3 * t
    x = 0.01 * np.sin(angle)
    y = 0.9 + 0.2 * np.sin(angle - math.pi / 6)

    gain = gain_at(t, x, y, 10e3, 0.0, 1e-3)

    assert abs(gain) == pytest.approx(20.0, rel=1e-4)
    assert np.angle(gain) == pytest.approx(-math.pi / 6, abs=1e-4)


FREQUENCIES = np.logspace(0, 6, 61)


def one_pole(corner):
    return 20.0 / np.sqrt(1 + (FREQUENCIES / corner) ** 2)


@pytest.mark.parametrize("corner", [1234.0, 2468.0])
def test_f3db_one_pole(corner):
    assert f3db(FREQUENCIES, one_pole(corner), 20.0) == pytest.approx(corner, rel=5e-3)


def test_f3db_tells_a_factor_of_two():
    found = f3db(FREQUENCIES, one_pole(2468.0), 20.0)

    assert abs(found / 1234.0 - 1) > 0.5


def test_f3db_complex_response():
    response = 20.0 / (1 + 1j * FREQUENCIES / 1234.0)

    assert f3db(FREQUENCIES, response, 20.0) == pytest.approx(1234.0, rel=5e-3)


@pytest.mark.parametrize("frequencies, magnitudes, reference", [
    (FREQUENCIES, one_pole(1e7), 20.0),
    (FREQUENCIES, one_pole(1234.0), 40.0),
    (FREQUENCIES[::-1], one_pole(1234.0)[::-1], 20.0),
    (FREQUENCIES, 20 * np.log10(one_pole(1234.0) / 20.0), 1.0),
])
def test_f3db_refuses(frequencies, magnitudes, reference):
    with pytest.raises(MeasureError):
        f3db(frequencies, magnitudes, reference)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_exponential(sign):
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    y = 1.0 - sign * np.exp(-np.clip(t - 1e-6, 0, None) / tau)

    assert settling_time(t, y, 1.0, 1e-3, 1e-6) == pytest.approx(tau * math.log(1000), rel=1e-4)
    assert settling_time(t, y, 1.0, 1e-3, 0.0) == pytest.approx(1e-6 + tau * math.log(1000), rel=1e-4)


def test_settling_time_takes_last_crossing():
    t = np.arange(6.0)
    y = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0])

    assert settling_time(t, y, 1.0, 0.1, 0.0) == pytest.approx(3.8)
    assert settling_time(t, y, 1.0, 0.1, 2.5) == pytest.approx(1.3)
    assert settling_time(t, y, 1.0, 0.1, 3.9) == 0.0
    with pytest.raises(MeasureError):
        settling_time(t, y, 1.5, 0.1, 0.0)


SWEEP = np.linspace(-0.1, 0.1, 201)


def test_linear_range_clipped_line():
    y = np.clip(0.9 + 10 * SWEEP, 0.45, 1.6)

    low, high = linear_range(SWEEP, y, 5e-3, (-0.02, 0.02))

    assert low == pytest.approx(0.45, abs=1e-9)
    assert high == pytest.approx(1.6, abs=1e-9)
    assert linear_range(SWEEP[::-1], y[::-1], 5e-3, (-0.02, 0.02)) == pytest.approx((low, high))


def test_linear_range_inverting_line():
    y = np.clip(0.9 - 10 * SWEEP, 0.45, 1.6)

    low, high = linear_range(SWEEP, y, 5e-3, (-0.02, 0.02))

    assert low == pytest.approx(1.6, abs=1e-9)
    assert high == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("y", [0.9 + 10 * SWEEP + 50 * SWEEP ** 2, 0.9 + 10 * SWEEP])
def test_linear_range_refuses(y):
    with pytest.raises(MeasureError):
        linear_range(SWEEP, y, 5e-3, (-0.02, 0.02))


@pytest.mark.parametrize("values", [[0.1, -0.5, 0.3], [0.3, -0.5, 0.1], [-0.5, 0.3, 0.1]])
def test_worst_any_order(values):
    assert worst(values) == -0.5
    assert worst(values, key=lambda value: value) == 0.3


@pytest.mark.parametrize("call", [
    lambda t, y: interval_mean(t, np.where(t == 1.0, np.nan, y), 0.0, 2.0),
    lambda t, y: interval_mean(t, y, -1.0, 2.0),
    lambda t, y: interval_mean(t, y, 0.0, 5.0),
    lambda t, y: interval_mean(t, y, 2.0, 1.0),
    lambda t, y: interval_mean(t, y, 0.2, 0.8),
    lambda t, y: interval_mean(t[::-1], y, 0.0, 2.0),
    lambda t, y: interval_mean(t, y[:-1], 0.0, 2.0),
    lambda t, y: interval_mean(t, ["a", "b", "c", "d", "e"], 0.0, 2.0),
    lambda t, y: period_mean(t, y, 0.0, 0.0, 2),
    lambda t, y: period_mean(t, y, 0.0, -1.0, 2),
    lambda t, y: period_mean(t, y, 0.0, 1.0, 0),
    lambda t, y: period_mean(t, y, 0.0, 1.0, 1.5),
    lambda t, y: settled_mean(t, y, 0.0, 1.0, 1, float("nan")),
    lambda t, y: windows_agree(1.0, float("nan"), 1.0),
    lambda t, y: worst([]),
])
def test_bad_input_is_refused(call):
    t = np.arange(5.0)
    with pytest.raises(MeasureError):
        call(t, t ** 2)
