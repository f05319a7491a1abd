import numpy as np
import pytest

from saar_sense import trimbench
from saar_sense.measure import MeasureError
from saar_sense.trim import MIDDLE, STEP_PCT, trim_code
from saar_sense.trimbench import (CORNER_STEP_LEVEL, PRODUCTION_STEP_LEVEL, Bench, read_levels, sequence, stimulus,
                                  timeline)
from saar_sense.waveform import WaveformError

VDD = 1.8


def law(middle_gain):
    return lambda code: middle_gain * (1 + (code - MIDDLE) * STEP_PCT / 100)


def output(code, level_input, gain=law(20.2)):
    return 0.9 + gain(code) * level_input


def waveform(levels, times, tau=2e-6, shift=0.0):
    # one point every 10 ns, each level an exponential step from the last, with a chopping square of 1 mV
    t = np.round(np.arange(0, times[-1] + 5e-9, 10e-9), 12)
    out = np.empty_like(t)
    applied = np.full_like(t, levels[0][1])
    bits = np.array([np.full_like(t, VDD * ((levels[0][0] >> bit) & 1)) for bit in range(5)])
    previous = output(*levels[0])
    for (code, level_input), step, end in zip(levels, times, times[1:]):
        inside = (t >= step) & (t <= end)
        final = output(code, level_input)
        out[inside] = final + (previous - final) * np.exp(-(t[inside] - step) / tau)
        moved = inside & (t >= step + shift)
        applied[moved] = level_input
        for bit in range(5):
            bits[bit, moved] = VDD * ((code >> bit) & 1)
        previous = final
    out += 1e-3 * np.where(np.round(t / 10e-9).astype(int) % 50 < 25, 1.0, -1.0)
    data = {"time": t, "v(out)": out, "v(sense_p)": applied, "v(sense_n)": np.zeros_like(t)}
    data.update({f"v(g{bit})": bits[bit] for bit in range(5)})
    return data


def test_levels_step_the_input_once():
    levels = sequence([9, 10, 11])

    assert levels == [(9, 0.005), (10, 0.005), (11, 0.005), (11, 0.025), (10, 0.025), (9, 0.025)]
    assert np.allclose(timeline(levels, PRODUCTION_STEP_LEVEL), np.array([0, 42, 84, 126, 186, 228, 270]) * 1e-6)
    assert np.allclose(timeline(sequence([16]), CORNER_STEP_LEVEL), np.array([0, 42, 122]) * 1e-6)


def test_stimulus_sets_each_bit_and_the_input():
    levels = sequence([5, 6])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)
    lines = stimulus(levels, times, VDD).splitlines()

    values = {line.split()[1]: [float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]
              for line in lines if line.startswith("alter")}
    # codes 5 and 6 are 00101 and 00110
    assert values["@vg0[pwl]"][1::2] == [VDD, VDD, 0, 0, 0, 0, VDD, VDD]
    assert values["@vg1[pwl]"][1::2] == [0, 0, VDD, VDD, VDD, VDD, 0, 0]
    assert values["@vg2[pwl]"][1::2] == [VDD] * 8
    assert values["@vinput[pwl]"][1::2] == [0.005] * 4 + [0.025] * 4
    assert values["@vinput[pwl]"][0::2] == pytest.approx([0, 42e-6, 42.1e-6, 84e-6, 84.1e-6, 144e-6, 144.1e-6, 186e-6])
    assert lines[-1] == "tran 1n 0.000186 0 20n"


def test_settled_levels_give_each_code_its_readings():
    levels = sequence([15, 16, 17])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)

    readings, latest = read_levels(waveform(levels, times), levels, times, VDD)

    assert sorted(readings) == [15, 16, 17]
    for code, (v5, v25) in readings.items():
        assert v5 == [pytest.approx(output(code, 0.005), abs=1e-7)]
        assert v25 == [pytest.approx(output(code, 0.025), abs=1e-7)]
    assert latest == pytest.approx(20e-6, abs=1e-12)


def test_a_slow_step_is_read_where_it_settles():
    # windows from 30.5 us after the input step differ by 20.4 uV and from 31 us by 17.7 uV
    levels = sequence([15, 16, 17])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)

    readings, latest = read_levels(waveform(levels, times, tau=3.5e-6), levels, times, VDD)

    assert latest == pytest.approx(31e-6, abs=1e-12)
    assert readings[17][1] == [pytest.approx(output(17, 0.025), abs=2e-6)]
    assert readings[15][0] == [pytest.approx(output(15, 0.005), abs=1e-7)]


def test_a_level_that_has_not_settled_fails():
    levels = sequence([15, 16, 17])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)

    with pytest.raises(MeasureError, match="code 17 at 25 mV has not settled by 186.0 us"):
        read_levels(waveform(levels, times, tau=5e-6), levels, times, VDD)


def test_the_corner_level_is_longer():
    levels = sequence([16])
    production = timeline(levels, PRODUCTION_STEP_LEVEL)
    corner = timeline(levels, CORNER_STEP_LEVEL)

    with pytest.raises(MeasureError, match="not settled"):
        read_levels(waveform(levels, production, tau=5e-6), levels, production, VDD)
    readings, _ = read_levels(waveform(levels, corner, tau=5e-6), levels, corner, VDD)

    # windows that agree within 20 uV leave at most 3.1 uV of a 5 us tail in the later one
    assert readings[16][1] == [pytest.approx(output(16, 0.025), abs=3.2e-6)]


def test_a_level_off_its_timeline_fails():
    levels = sequence([15, 16])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)

    with pytest.raises(MeasureError, match="at the input|GAIN"):
        read_levels(waveform(levels, times, shift=35e-6), levels, times, VDD)


@pytest.mark.parametrize("garble", [
    lambda data: data.pop("v(g3)"),
    lambda data: data.pop("v(out)"),
    lambda data: data.update({key: value[:-3000] for key, value in data.items()}),
    lambda data: data["v(out)"].__setitem__(5000, np.nan),
])
def test_garbled_waveform_fails(garble):
    levels = sequence([15, 16])
    times = timeline(levels, PRODUCTION_STEP_LEVEL)
    data = waveform(levels, times)
    garble(data)

    with pytest.raises((MeasureError, WaveformError)):
        read_levels(data, levels, times, VDD)


class RecordingBench(Bench):
    def __init__(self, gain):
        super().__init__(folder=None)
        self.gain = gain
        self.batches = []

    def reading(self, codes, production, vcm=0.0):
        self.batches.append(codes)
        return {code: ([output(code, 0.005, self.gain)], [output(code, 0.025, self.gain)]) for code in codes}


@pytest.mark.parametrize("middle_gain, batches", [
    (20 * 1.011, [[16], [9, 10, 11]]),
    (20.0, [[16], [15, 17]]),
    (20 * 0.9981, [[16], [17, 18]]),
    (20 * 0.9961, [[16], [17, 18, 19]]),
    (20 * 0.972, [[16], [30, 31]]),
])
def test_production_reads_the_neighbours_in_one_run(middle_gain, batches):
    gain = law(middle_gain)
    bench = RecordingBench(gain)

    result = trim_code(bench.production_reader(), noise=trimbench.SIMULATION_NOISE)
    direct = trim_code(lambda code: ([output(code, 0.005, gain)], [output(code, 0.025, gain)]),
                       noise=trimbench.SIMULATION_NOISE)

    assert bench.batches == batches
    assert result.code == direct.code
    assert result.readings == direct.readings


def test_a_level_that_has_not_settled_fails_the_row(monkeypatch, tmp_path, capsys):
    def unsettled(self, codes, production, vcm=0.0):
        raise MeasureError("code 16 at 5 mV has not settled by 40.0 us")

    monkeypatch.setattr(Bench, "reading", unsettled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="trim reading failed: code 16 at 5 mV has not settled") as stop:
        trimbench.main()

    assert stop.value.code != 0
    assert "error_pct" not in capsys.readouterr().out
