import math

import numpy as np
import pytest

from saar_sense.measure import (
    MeasureError, NotSettled, f3db, gain_at, interval_mean, linear_range, peak_to_peak,
    first_settled_mean, period_mean, settled_mean, settling_time, sine_fit, step_settling, tone_gains, windows_agree,
    worst)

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


# first settled level

LEVEL_TIME = np.linspace(0, 60e-6, 6001)


def tail_mean(level, amplitude, tau, start, stop):
    return level + amplitude * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_settled_mean_of_a_tail(sign):
    amplitude, tau = sign * 2e-3, 3e-6
    y = 0.9 + amplitude * np.exp(-LEVEL_TIME / tau) + chopped(LEVEL_TIME, 0.1, -0.1)

    level, read = first_settled_mean(LEVEL_TIME, y, 1e-6, 50e-6, PERIOD, 4, 1.7e-6)

    # windows from 18 us differ by 2.02 uV and from 19 us by 1.44 uV
    assert read == pytest.approx(23e-6, abs=1e-12)
    assert level == pytest.approx(tail_mean(0.9, amplitude, tau, 23e-6, 27e-6), abs=1e-9)
    assert level == pytest.approx(period_mean(LEVEL_TIME, y, 23e-6, PERIOD, 4), abs=1e-12)


def test_first_settled_mean_refuses_a_slow_drift():
    amplitude, tau = 2e-3, 40e-6
    y = 0.9 + amplitude * np.exp(-LEVEL_TIME / tau)

    with pytest.raises(NotSettled) as caught:
        first_settled_mean(LEVEL_TIME, y, 1e-6, 50e-6, PERIOD, 4, 2e-6)
    assert caught.value.first == pytest.approx(tail_mean(0.9, amplitude, tau, 42e-6, 46e-6), abs=1e-9)
    assert caught.value.second == pytest.approx(tail_mean(0.9, amplitude, tau, 46e-6, 50e-6), abs=1e-9)


def test_first_settled_mean_refuses_a_ramp():
    y = 0.9 + 1.0 * LEVEL_TIME + chopped(LEVEL_TIME, 0.1, -0.1)

    with pytest.raises(NotSettled):
        first_settled_mean(LEVEL_TIME, y, 0.0, 60e-6, PERIOD, 10, 5e-6)


def test_first_settled_mean_waits_out_a_bump():
    # a triangle over the first 8 us gives two early windows of equal mean
    bump = 1e-3 * np.clip(1 - np.abs(LEVEL_TIME - 4e-6) / 4e-6, 0, None)
    y = 0.9 + bump

    early, early_read = first_settled_mean(LEVEL_TIME, y, 0.0, 40e-6, PERIOD, 4, 1e-6)
    level, read = first_settled_mean(LEVEL_TIME, y, 8e-6, 40e-6, PERIOD, 4, 1e-6)

    assert early == pytest.approx(0.9 + 0.5e-3, abs=1e-9)
    assert early_read == pytest.approx(4e-6, abs=1e-12)
    assert level == pytest.approx(0.9, abs=1e-12)
    assert read == pytest.approx(12e-6, abs=1e-12)


@pytest.mark.parametrize("call", [
    lambda t, y: first_settled_mean(t, np.where(t > 30e-6, np.nan, y), 1e-6, 50e-6, PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(np.concatenate((t[:3000], t[3000:] - 1e-6)), y, 1e-6, 50e-6, PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(t[:2000], y[:2000], 1e-6, 50e-6, PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 70e-6, PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 8.5e-6, PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 50e-6, PERIOD, 0, 1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 50e-6, -PERIOD, 4, 1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 50e-6, PERIOD, 4, -1e-6),
    lambda t, y: first_settled_mean(t, y, 1e-6, 50e-6, PERIOD, 4, float("nan")),
    lambda t, y: first_settled_mean(t, y[:-1], 1e-6, 50e-6, PERIOD, 4, 1e-6),
])
def test_first_settled_mean_refuses_garbled_input(call):
    with pytest.raises(MeasureError):
        call(LEVEL_TIME, np.full_like(LEVEL_TIME, 0.9))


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



# a hold of 60 us after a step at 10 us, read as the settling bench reads it
STEP_TIME = np.round(np.arange(0, 70e-6 + 5e-9, 10e-9), 12)


def stepped(parts, step=10e-6, before=-0.1, size=1.0):
    # parts: (share of the step, time constant) of each exponential of the response
    elapsed = np.clip(STEP_TIME - step, 0, None)
    return before + size * (1 - sum(share * np.exp(-elapsed / tau) for share, tau in parts))


def settle(y, before=-0.1):
    return step_settling(STEP_TIME, y, 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, before)


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_step_settling_of_an_exponential(size):
    elapsed, final = settle(stepped([(1.0, 2e-6)], size=size))

    assert elapsed == pytest.approx(2e-6 * math.log(1000), rel=1e-4)
    assert final == pytest.approx(-0.1 + size, abs=1e-9)


def test_step_settling_reads_a_slow_tail_late():
    # 90 % of the step in 0.5 us, 10 % along a tail of 6 us: the tail sets the time
    elapsed, final = settle(stepped([(0.9, 0.5e-6), (0.1, 6e-6)]))

    # the final level, read over the last 10 us, still lies a little short of the tail's end
    band = 1e-3 * (final + 0.1)
    assert elapsed == pytest.approx(6e-6 * math.log(0.1 / (band + 0.9 - final)), rel=1e-4)
    assert elapsed == pytest.approx(6e-6 * math.log(100), rel=5e-3)
    assert elapsed > 5 * 0.5e-6 * math.log(900)


def test_step_settling_refuses_a_level_still_moving():
    with pytest.raises(NotSettled):
        settle(stepped([(1.0, 40e-6)]))


def test_step_settling_refuses_a_ring_that_never_settles():
    # 2 mV at 100 kHz: whole windows agree, but the output never enters the band
    y = stepped([(1.0, 0.2e-6)]) + 2e-3 * np.sin(2 * np.pi * 100e3 * STEP_TIME)

    with pytest.raises(NotSettled, match="outside the band"):
        settle(y)


@pytest.mark.parametrize("call", [
    lambda t, y: step_settling(t, np.where(t > 30e-6, np.nan, y), 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t[::-1], y, 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t[:3000], y[:3000], 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t, y[:-1], 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t, y, 60e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t, y, 10e-6, 70e-6, -1e-3, 0.5e-6, 20, 100e-6, -0.1),
    lambda t, y: step_settling(t, y, 10e-6, 70e-6, 1e-3, 0.5e-6, 0, 100e-6, -0.1),
    lambda t, y: step_settling(t, y, 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, 0.9),
    lambda t, y: step_settling(t, y, 10e-6, 70e-6, 1e-3, 0.5e-6, 20, 100e-6, float("nan")),
])
def test_step_settling_refuses_garbled_input(call):
    with pytest.raises(MeasureError):
        call(STEP_TIME, stepped([(1.0, 2e-6)]))


SWEEP = np.linspace(-0.1, 0.1, 201)

# coarse points 5 mV apart, and points 10 uV apart around the knees, as the range bench leaves them
COARSE = np.arange(-0.06, 0.0501, 0.005)
FINE = (np.arange(-10, 10) + 0.5) * 10e-6
POINTS = np.concatenate((COARSE, -0.025 + FINE, 0.04 + FINE))
SHUFFLE = np.random.default_rng(3).permutation(len(POINTS))


def kneed(x, sign=1.0):
    # the error reaches 1 mV at x = -25 mV (0.4 V of line) and at x = +40 mV (1.7 V of line)
    bend = 40 * np.maximum(-0.02 - x, 0) ** 2 - 10 * np.maximum(x - 0.03, 0) ** 2
    return 0.9 + sign * (20 * x + bend)


def test_linear_range_clipped_line():
    y = np.clip(0.9 + 10 * SWEEP, 0.45, 1.6)

    low, high = linear_range(SWEEP, y, 5e-3, (-0.02, 0.02), 2e-3)

    assert low == pytest.approx(0.45, abs=1e-9)
    assert high == pytest.approx(1.6, abs=1e-9)
    assert linear_range(SWEEP[::-1], y[::-1], 5e-3, (-0.02, 0.02), 2e-3) == pytest.approx((low, high))


def test_linear_range_reads_both_knees_in_any_order():
    y = kneed(POINTS)

    low, high = linear_range(POINTS, y, 1e-3, (-0.01, 0.01), 25e-6)

    assert low == pytest.approx(0.401, abs=1e-6)
    assert high == pytest.approx(1.699, abs=1e-6)
    shuffled = linear_range(POINTS[SHUFFLE], y[SHUFFLE], 1e-3, (-0.01, 0.01), 25e-6)
    assert shuffled == pytest.approx((low, high), abs=1e-12)


def test_linear_range_inverting_line():
    low, high = linear_range(POINTS, kneed(POINTS, -1.0), 1e-3, (-0.01, 0.01), 25e-6)

    assert low == pytest.approx(1.399, abs=1e-6)
    assert high == pytest.approx(0.101, abs=1e-6)


def test_linear_range_refuses_a_coarse_bracket():
    with pytest.raises(MeasureError, match="apart"):
        linear_range(COARSE, kneed(COARSE), 1e-3, (-0.01, 0.01), 25e-6)


@pytest.mark.parametrize("x, y", [
    (SWEEP, 0.9 + 10 * SWEEP + 50 * SWEEP ** 2),
    (SWEEP, 0.9 + 10 * SWEEP),
    (np.append(POINTS, POINTS[0]), np.append(kneed(POINTS), kneed(POINTS[:1]))),
    (POINTS, kneed(POINTS)[:-1]),
    (POINTS, np.where(POINTS == 0.04 + FINE[3], np.nan, kneed(POINTS))),
    (POINTS, kneed(POINTS).astype(str).tolist()[:-1] + ["open"]),
])
def test_linear_range_refuses(x, y):
    with pytest.raises(MeasureError):
        linear_range(x, y, 1e-3, (-0.01, 0.01), 25e-6)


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


def multitone(gains, extra=0.0, drift=0.0):
    t = np.linspace(0, 100e-6, 20001)
    tones = (10e3, 100e3, 300e3)
    x = sum(0.5e-3 * np.sin(2 * np.pi * f * t) for f in tones)
    y = 0.9 + drift * t / 100e-6 + sum(0.5e-3 * abs(g) * np.sin(2 * np.pi * f * t + np.angle(g)) for f, g in zip(tones, gains))
    # an even-order product between the tones, a harmonic of the window that is no tone
    y = y + extra * np.cos(2 * np.pi * 200e3 * t)
    return t, x, y, tones


@pytest.mark.parametrize("gains", [(20.0, 19.0 * np.exp(-0.3j), 10.0 * np.exp(-1.2j)),
                                   (10.0, 19.0, 20.0 * np.exp(0.5j))])
def test_tone_gains_known_answer(gains):
    t, x, y, tones = multitone(gains, extra=2e-3, drift=1e-4)

    found = tone_gains(t, x, y, tones, 0, 100e-6, 400e3)

    assert found == pytest.approx(list(gains), abs=1e-5)


def test_tone_gains_refuses_a_tone_off_the_window():
    t, x, y, _ = multitone((20.0, 19.0, 10.0))

    with pytest.raises(MeasureError, match="whole number"):
        tone_gains(t, x, y, (15e3,), 0, 100e-6, 400e3)
    with pytest.raises(MeasureError, match="highest harmonic"):
        tone_gains(t, x, y, (10e3, 300e3), 0, 100e-6, 200e3)


def test_tone_gains_refuses_garbled_input():
    t, x, y, tones = multitone((20.0, 19.0, 10.0))
    y[500] = np.nan

    with pytest.raises(MeasureError):
        tone_gains(t, x, y, tones, 0, 100e-6, 400e3)
