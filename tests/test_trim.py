import math

import pytest

from saar_sense.trim import (
    DEFAULT_NOISE, MIDDLE, STEP_PCT, TrimError, error_pct, gain_from, nearest_code, trim_code)

# the reference, as in the channel
ZERO_OUTPUT = 0.9
NOISE = 1e-6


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
    assert DEFAULT_NOISE == pytest.approx(8.944e-6, rel=1e-3)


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
    law = linear_law(19.2)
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
    ([0.95, 0.95 + 40e-6], GOOD_V25, "spread"),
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
