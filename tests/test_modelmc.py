import numpy as np
import pytest

from saar_sense.modelmc import (GAIN_NETWORK, ModelError, gain_per_code, kit_mismatch, parse_batch,
                                resistance_between, strip_resistance, strips, trim_sample)

KIT = {"rsheet": 300.0, "rhead_ps": 300.0, "body_pelgrom": 0.03, "head_pelgrom": 0.07, "rbody_dw": 0.0}


def test_series_and_parallel():
    edges = [("a", "b", 100.0), ("b", "c", 200.0), ("a", "c", 300.0), ("x", "y", 5.0)]
    assert resistance_between(edges, "a", "c") == pytest.approx(150.0)
    assert resistance_between(edges, "c", "a") == pytest.approx(150.0)
    with pytest.raises(ModelError):
        resistance_between(edges, "a", "x")


def test_strip_draws_move_body_and_head_by_their_sigma():
    nominal = strip_resistance(2.85, 100.0, KIT)
    body = strip_resistance(2.85, 100.0, KIT, body_draw=1.0) - nominal
    head = strip_resistance(2.85, 100.0, KIT, head_draw=-1.0) - nominal
    assert body == pytest.approx(300.0 * 100.247 / 2.85 * 0.03 / np.sqrt(285.0))
    assert head == pytest.approx(-300.0 / 3.0058 * 0.07 / np.sqrt(3.375 * 7))


def test_nominal_codes_span_the_trim_range():
    gains = gain_per_code(strips(GAIN_NETWORK.read_text()), kit_mismatch())
    assert gains[0] == pytest.approx(19.4, rel=1e-3)
    assert gains[31] == pytest.approx(20.6, rel=1e-3)
    assert np.all(np.diff(gains) > 0.0018 * 20) and np.all(np.diff(gains) < 0.0021 * 20)


def test_one_strip_drawn_high_moves_its_leg_only():
    strip_list = strips(GAIN_NETWORK.read_text())
    nominal = gain_per_code(strip_list, kit_mismatch())
    high_r2 = gain_per_code(strip_list, kit_mismatch(), {"xr2a_1_1": (3.0, 0.0)})
    high_r1 = gain_per_code(strip_list, kit_mismatch(), {"xr1a_1": (3.0, 0.0)})
    assert np.all(high_r2 > nominal) and np.all(high_r1 < nominal)


def test_no_strip_fails():
    with pytest.raises(ModelError):
        strips("* nothing here\n")


def batch_log(count, skip=None):
    lines = []
    for code in range(32):
        for name, volts in (("low", 0.99), ("high", 1.39)):
            lines.append(f"code {code} input {name}")
            lines += [f"v(out{number}) = {volts + number * 1e-3:.6e}" for number in range(count) if (code, number) != skip]
    return "\n".join(lines) + "\n"


def test_batch_log_read_and_a_missing_output_fails():
    found = parse_batch(batch_log(2), 2)
    assert found[(1, 16)] == {"low": pytest.approx(0.991), "high": pytest.approx(1.391)}
    with pytest.raises(ModelError):
        parse_batch(batch_log(2, skip=(7, 1)), 2)
    with pytest.raises(ModelError):
        parse_batch("", 2)


def outputs(gain_at_16):
    return {code: {"low": 0.9 + 0.005 * gain_at_16 * (1 + (code - 16) * 0.001935),
                   "high": 0.9 + 0.025 * gain_at_16 * (1 + (code - 16) * 0.001935)} for code in range(32)}


def test_trim_of_a_part_within_and_beyond_the_span():
    code, residual, status = trim_sample(outputs(20.2), 1e-9, np.random.default_rng(1))
    assert code == 11 and abs(residual) < 0.1 and status == "within"
    code, residual, status = trim_sample(outputs(19.6), 1e-9, np.random.default_rng(1))
    assert code == 27 and status == "within"
    code, residual, status = trim_sample(outputs(21.5), 1e-9, np.random.default_rng(1))
    assert code is None and status.startswith("refused")
