import math
import random
import re

import pytest

from saar_sense.trim import (
    DEFAULT_NOISE, MIDDLE, STEP_PCT, TrimError, error_pct, gain_from, nearest_code, reading_noise,
    trim_code)

# the reference, as in the channel
ZERO_OUTPUT = 0.9
NOISE = 1e-6

# tester noise of a 1 ms reading at 76.489 nV/rtHz and a noise gain of 21
TESTER_NOISE = 76.489e-9 * 21 / math.sqrt(2 * 1e-3)
OLD_NOISE = 0.4e-3 / math.sqrt(2000)


def reading(volts, order=1):
    return [volts - NOISE, volts, volts + NOISE][::order]


def pair(gain, order=1):
    return reading(ZERO_OUTPUT + gain * 0.005, order), reading(ZERO_OUTPUT + gain * 0.025, order)


class ChannelModel:
    def __init__(self, gain_of_code, order=1):
        self.gain_of_code = gain_of_code
        self.order = order
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return pair(self.gain_of_code(code), self.order)


def linear_law(middle_gain):
    return lambda code: middle_gain * (1 + (code - MIDDLE) * STEP_PCT / 100)


def test_gain_and_error_from_readings():
    assert gain_from(*pair(20.1)) == pytest.approx(20.1)
    assert error_pct(*pair(19.8)) == pytest.approx(-1.0)
    assert DEFAULT_NOISE == pytest.approx(35.92e-6, rel=1e-3)


def test_reading_noise_follows_density_and_time():
    assert reading_noise(55e-9, 1e-3) == pytest.approx(25.83e-6, rel=1e-3)
    assert reading_noise(55e-9, 4e-3) == pytest.approx(12.91e-6, rel=1e-3)
    assert reading_noise(55e-9, 1e-3, noise_gain=1) == pytest.approx(1.230e-6, rel=1e-3)
    assert DEFAULT_NOISE == pytest.approx(TESTER_NOISE, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_linear_law_lands_on_nearest_code(order):
    law = linear_law(20 * 1.011)
    tester = ChannelModel(law, order)

    result = trim_code(tester, noise=NOISE)

    best = min(range(32), key=lambda code: abs(law(code) - 20))
    assert result.code == best == 10
    assert result.gain == pytest.approx(law(10))
    assert result.residual_pct == pytest.approx(100 * (law(10) / 20 - 1))
    assert sorted(tester.codes) == [9, 10, 11, 16]
    assert sorted(result.readings) == [9, 10, 11, 16]


@pytest.mark.parametrize("middle_gain, predicted", [(20 * 1.011, 10), (20 * 0.989, 22)])
@pytest.mark.parametrize("step", [-1, 1])
@pytest.mark.parametrize("order", [1, -1])
def test_uneven_steps_pick_the_neighbour(middle_gain, predicted, step, order):
    gains = {MIDDLE: middle_gain, predicted: 19.97, predicted - step: 20.03 if step > 0 else 19.95,
             predicted + step: 19.995}

    result = trim_code(ChannelModel(gains.__getitem__, order), noise=NOISE)

    assert result.code == predicted + step
    assert result.gain == pytest.approx(19.995)


def test_prediction_at_middle_reads_it_once():
    tester = ChannelModel(linear_law(20.0))

    result = trim_code(tester, noise=NOISE)

    assert result.code == MIDDLE
    assert sorted(tester.codes) == [15, 16, 17]


def test_prediction_clamps_to_the_end_code():
    law = linear_law(19.39)
    tester = ChannelModel(law)

    result = trim_code(tester, noise=NOISE)

    assert result.code == 31
    assert sorted(tester.codes) == [16, 30, 31]
    assert result.residual_pct == pytest.approx(100 * (law(31) / 20 - 1))


@pytest.mark.parametrize("gains, code", [
    ({9: 19.99, 10: 19.98, 11: 20.01}, 9),
    ({11: 20.01, 10: 19.98, 9: 19.99}, 9),
    ({9: 20.02, 10: 19.985, 11: 19.99}, 11),
    ({11: 19.99, 9: 20.02, 10: 19.985}, 11),
    ({12: 20.0078125, 11: 19.9921875}, 11),
    ({11: 19.9921875, 12: 20.0078125}, 11),
])
def test_nearest_code_any_order(gains, code):
    assert nearest_code(gains) == code


GOOD_V5, GOOD_V25 = pair(20.0)


@pytest.mark.parametrize("v5, v25, cause", [
    (None, GOOD_V25, "missing"),
    (GOOD_V5, None, "missing"),
    ([], GOOD_V25, "empty"),
    (GOOD_V5, [], "empty"),
    ([float("nan")], GOOD_V25, "not finite"),
    (GOOD_V5, [math.inf], "not finite"),
    (["0.95"], GOOD_V25, "not a number"),
    ([0.95, None], GOOD_V25, "not a number"),
    ("0.95", GOOD_V25, "missing"),
    (0.95, GOOD_V25, "not a list"),
    (GOOD_V5, [1.55], "outside 0.2 to 1.5 V"),
    ([0.15], GOOD_V25, "outside 0.2 to 1.5 V"),
    (GOOD_V25, GOOD_V5, "not above"),
    (GOOD_V5, GOOD_V5, "not above"),
    ([0.95, 0.95 + 150e-6], GOOD_V25, "spread"),
    (reading(0.6), reading(0.6 + 0.020 * 17.5), "gain 17.5"),
    (reading(0.6), reading(0.6 + 0.020 * 22.5), "gain 22.5"),
])
def test_garbled_reading_is_refused(v5, v25, cause):
    with pytest.raises(TrimError, match=cause):
        gain_from(v5, v25)
    with pytest.raises(TrimError, match=f"code 16: .*{cause}"):
        trim_code(lambda code: (v5, v25))


@pytest.mark.parametrize("answer", [None, (), (GOOD_V5,), "bad"])
def test_missing_pair_is_refused(answer):
    with pytest.raises(TrimError):
        trim_code(lambda code: answer, noise=NOISE)


def test_refusal_at_a_neighbour_returns_no_code():
    law = linear_law(20 * 1.011)

    def read(code):
        return (GOOD_V5, None) if code == 11 else pair(law(code))

    with pytest.raises(TrimError, match="code 11"):
        trim_code(read, noise=NOISE)


def test_spread_limit_follows_noise():
    v5 = [1.0, 1.0 + 30e-6]

    assert gain_from(v5, pair(20.0)[1]) == pytest.approx(20.0, abs=1e-2)
    with pytest.raises(TrimError):
        gain_from(v5, pair(20.0)[1], noise=NOISE)


def test_spread_limit_at_the_expected_noise():
    v25 = pair(20.0)[1]

    assert gain_from([1.0, 1.0 + 3.9 * TESTER_NOISE], v25) == pytest.approx(20.0, abs=1e-2)
    with pytest.raises(TrimError, match="spread"):
        gain_from([1.0, 1.0 + 4.1 * TESTER_NOISE], v25)


# span ends

def law_through(code, gain):
    return linear_law(gain / (1 + (code - MIDDLE) * STEP_PCT / 100))


@pytest.mark.parametrize("end_code, error, codes_read", [
    (0, 0.29, [0, 1, 16]),
    (31, -0.29, [16, 30, 31]),
])
@pytest.mark.parametrize("order", [1, -1])
def test_part_just_inside_the_span_keeps_the_end_code(end_code, error, codes_read, order):
    tester = ChannelModel(law_through(end_code, 20 * (1 + error / 100)), order)

    result = trim_code(tester, noise=NOISE)

    assert result.code == end_code
    assert result.residual_pct == pytest.approx(error)
    assert sorted(tester.codes) == codes_read


@pytest.mark.parametrize("law, end_code", [
    (law_through(0, 20 * 1.0031), 0),
    (law_through(31, 20 * 0.9969), 31),
    (linear_law(21.5), 0),
    (linear_law(19.2), 31),
])
@pytest.mark.parametrize("order", [1, -1])
def test_part_beyond_the_span_is_refused(law, end_code, order):
    with pytest.raises(TrimError, match=f"code {end_code}: .*above 0.3 %"):
        trim_code(ChannelModel(law, order), noise=NOISE)


# noisy readings

class NoisyChannel:
    def __init__(self, law, offset, generator, repeats=2):
        self.law = law
        self.offset = offset
        self.generator = generator
        self.repeats = repeats

    def __call__(self, code):
        gain = self.law(code)
        return self.reading(gain * 0.005), self.reading(gain * 0.025)

    def reading(self, signal):
        volts = ZERO_OUTPUT + self.offset + signal
        return [volts + self.generator.gauss(0, TESTER_NOISE) for _ in range(self.repeats)]


def noisy_part(seed):
    generator = random.Random(seed)
    law = linear_law(20 * (1 + generator.uniform(-0.025, 0.025)))
    return law, NoisyChannel(law, generator.uniform(-100e-6, 100e-6), generator)


def refused_parts(noise, count=500):
    refused = 0
    for seed in range(7, 7 + count):
        law, tester = noisy_part(seed)
        try:
            result = trim_code(tester, noise=noise)
        except TrimError as error:
            assert "spread" in str(error)
            refused += 1
        else:
            assert abs(100 * (law(result.code) / 20 - 1)) <= STEP_PCT / 2 + 0.02
    return refused


def test_noisy_good_parts_pass():
    # eight readings of two repeats refuse about 3.7 % of parts, and over 70 % at half the noise
    assert refused_parts(DEFAULT_NOISE) <= 30


def test_old_noise_figure_refuses_most_good_parts():
    refused = refused_parts(DEFAULT_NOISE)
    refused_at_old_noise = refused_parts(OLD_NOISE)

    assert refused_at_old_noise >= 450
    assert refused_at_old_noise > 10 * refused


class GarbledChannel:
    def __init__(self, tester, call, side, kind):
        self.tester = tester
        self.call = call
        self.side = side
        self.kind = kind
        self.calls = 0
        self.code = None

    def __call__(self, code):
        readings = list(self.tester(code))
        if self.calls == self.call:
            readings[self.side] = self.garble(readings[self.side])
            self.code = code
        self.calls += 1
        return tuple(readings)

    def garble(self, repeats):
        first, *rest = repeats
        if self.kind == "missing":
            return None
        replacement = {"spread": first + 1e-3, "not finite": math.nan, "not a number": f"{first:.6f}"}
        return [replacement[self.kind], *rest]


@pytest.mark.parametrize("kind", ["spread", "not finite", "not a number", "missing"])
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("call", [0, 1])
def test_noisy_part_with_a_garbled_reading_is_refused(kind, side, call):
    garbled = 0
    for seed in range(7, 27):
        try:
            trim_code(noisy_part(seed)[1])
        except TrimError:
            continue

        tester = GarbledChannel(noisy_part(seed)[1], call, side, kind)
        with pytest.raises(TrimError) as refusal:
            trim_code(tester)
        assert (tester.code == MIDDLE) == (call == 0)
        assert re.search(f"code {tester.code}: .*{kind}", str(refusal.value))
        garbled += 1

    assert garbled >= 15
