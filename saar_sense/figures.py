"""Figures of the channel benches, from the waveforms that their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, NotSettled, f3db, first_settled_mean, gain_at, held_settling,
                      linear_range, peak_to_peak, period_mean, settled_mean, step_settling, tone_gains)
from .waveform import column, read_wrdata

GAIN = 20.0
PERIOD = 500e-9

# chop timeline, as in benches/chop.sp
QUIET = 22e-6
EDGE_WINDOWS = 36e-6
QUARTER_WINDOWS = 50e-6
WINDOW_PERIODS = 4
AGREEMENT = 2e-6

# forced_offset windows, as in benches/forced_offset.sp
FORCED_START = 20e-6

# the first level of a run and every level after a step of input or code are read
# once two successive windows agree, searched from FIRST_WAIT after the step
FIRST_WAIT = 20e-6
SETTLE_PERIODS = 20
SETTLE_AGREEMENT = 20e-6

# transfer levels (step, end, input), as in benches/transfer.sp
LEVELS = {"zero": (0.0, 42e-6, 0.0), "low": (42e-6, 102e-6, -25e-3), "high": (102e-6, 162e-6, 25e-3)}
INPUT_TOLERANCE = 1e-3

# settling steps, as in benches/settling.sp
STEPS = (10e-6, 70e-6, 130e-6)
STEP_BAND = 1e-3
FINAL_PERIODS = 20
FINAL_AGREEMENT = 100e-6

PSRR_TONE = 20e3
PSRR_AMPLITUDE = 20e-3
PSRR_START = 20e-6

TONES = (10e3, 100e3, 150e3, 200e3, 250e3, 300e3, 400e3, 600e3)
TONE_START = 20e-6
TONE_STOP = 120e-6
TONE_HIGHEST = 1.3e6

# range points, as in benches/range.sp: eight halvings of a 5 mV bracket leave about 20 uV
RANGE_TOLERANCE = 1e-3
RANGE_MIDDLE = (-10e-3, 10e-3)
RANGE_RESOLUTION = 25e-6

RAMP_END = 10e-6
SETTLE_BAND = 1e-3


def chop(data):
    """Offset with the supply quiet and disturbed, and the ripple of the quiet window."""
    t = column(data, "time")
    error = (column(data, "v(out)") - column(data, "v(vref)")) / GAIN
    quiet = settled_mean(t, error, QUIET, PERIOD, WINDOW_PERIODS, AGREEMENT)
    edge = settled_mean(t, error, EDGE_WINDOWS, PERIOD, WINDOW_PERIODS, AGREEMENT)
    quarter = settled_mean(t, error, QUARTER_WINDOWS, PERIOD, WINDOW_PERIODS, AGREEMENT)

    # a disturbance half a period later shifts the offset the other way, so the
    # larger shift is taken in the direction that adds to the quiet offset
    shift = max(abs(edge - quiet), abs(quarter - quiet))
    offset = quiet + math.copysign(shift, quiet)
    ripple = peak_to_peak(t, column(data, "v(out)"), QUIET, QUIET + 2 * WINDOW_PERIODS * PERIOD)
    return {"offset_uv": offset * 1e6, "offset_quiet_uv": quiet * 1e6, "shift_edge_uv": (edge - quiet) * 1e6,
            "shift_quarter_uv": (quarter - quiet) * 1e6, "ripple_mvpp": ripple * 1e3}


def forced_offset(data):
    """Offset with a dc offset forced into the main path, and the integrator output split that cancels it."""
    t = column(data, "time")
    error = (column(data, "v(out)") - column(data, "v(vref)")) / GAIN
    offset = settled_mean(t, error, FORCED_START, PERIOD, WINDOW_PERIODS, AGREEMENT)
    split = column(data, "v(xdut.xop.int_outp)") - column(data, "v(xdut.xop.int_outn)")
    split_mean = period_mean(t, split, FORCED_START + WINDOW_PERIODS * PERIOD, PERIOD, WINDOW_PERIODS)
    return {"offset_uv": offset * 1e6, "integrator_split_v": split_mean}


def settled_level(t, out, differential, step, end, nominal, label):
    """Output of a level held from step to end, read once settled, and the input over the same window.

    Returns (output, input, start of the window read, time from the step to
    the first of the two windows that agree). NotSettled when the level has
    not settled by end, MeasureError when the input is not nominal.
    """
    value, read = first_settled_mean(t, out, step + FIRST_WAIT, end, PERIOD, SETTLE_PERIODS, SETTLE_AGREEMENT)
    applied = period_mean(t, differential, read, PERIOD, SETTLE_PERIODS)
    if abs(applied - nominal) > INPUT_TOLERANCE:
        raise MeasureError(f"{label} reads {applied * 1e3:.3f} mV at the input, not {nominal * 1e3:g} mV")
    return value, applied, read, read - SETTLE_PERIODS * PERIOD - step


def transfer(data):
    """Gain from the -25 mV and +25 mV levels, each read once it has settled."""
    t, out = column(data, "time"), column(data, "v(out)")
    differential = column(data, "v(sense_p)") - column(data, "v(sense_n)")
    level = {}
    settled = {}
    for name, (step, end, nominal) in LEVELS.items():
        value, applied, _, after = settled_level(t, out, differential, step, end, nominal, f"{name} level")
        level[name] = (value, applied)
        settled[f"{name}_settled_us"] = after * 1e6
    gain = (level["high"][0] - level["low"][0]) / (level["high"][1] - level["low"][1])
    return {"gain": gain, "out_zero_v": level["zero"][0], "out_low_v": level["low"][0], "out_high_v": level["high"][0],
            **settled}


def settling(data):
    """Time from each input step until the output stays within 0.1 % of the step of its final level, the worse of the two."""
    t, out = column(data, "time"), column(data, "v(out)")
    up, down, end = STEPS
    high = settled_mean(t, out, down - 2 * FINAL_PERIODS * PERIOD, PERIOD, FINAL_PERIODS, FINAL_AGREEMENT)
    low = settled_mean(t, out, end - 2 * FINAL_PERIODS * PERIOD, PERIOD, FINAL_PERIODS, FINAL_AGREEMENT)
    rise, _ = step_settling(t, out, up, down, STEP_BAND, PERIOD, FINAL_PERIODS, FINAL_AGREEMENT, low)
    fall, _ = step_settling(t, out, down, end, STEP_BAND, PERIOD, FINAL_PERIODS, FINAL_AGREEMENT, high)
    return {"settle_us": max(rise, fall) * 1e6, "rise_us": rise * 1e6, "fall_us": fall * 1e6,
            "out_high_v": high, "out_low_v": low}


def psrr(data):
    """Input-referred rejection of the supply tone, fitted over whole periods of the tone."""
    t = column(data, "time")
    stop = PSRR_START + 2 / PSRR_TONE
    supply = abs(gain_at(t, column(data, "v(vdd_source)"), column(data, "v(out)"), PSRR_TONE, PSRR_START, stop))
    return {"psrr_db": -20 * math.log10(supply / GAIN), "supply_to_out_db": 20 * math.log10(supply)}


def bandwidth(data):
    """-3 dB point of the tones against the lowest, each fitted against the input."""
    t, out = column(data, "time"), column(data, "v(out)")
    differential = column(data, "v(sense_p)") - column(data, "v(sense_n)")
    gains = [abs(gain) for gain in tone_gains(t, differential, out, TONES, TONE_START, TONE_STOP, TONE_HIGHEST)]
    figures = {f"gain_{int(tone / 1e3)}k": gain for tone, gain in zip(TONES, gains)}
    figures["f3db_khz"] = f3db(np.array(TONES), np.array(gains), gains[0]) / 1e3
    return figures


def range_(data):
    """Ends of the output range where the error from the line through the middle reaches 1 mV."""
    differential = column(data, "sense_p") - column(data, "sense_n")
    low, high = linear_range(differential, column(data, "out"), RANGE_TOLERANCE, RANGE_MIDDLE, RANGE_RESOLUTION)
    return {"low_v": min(low, high), "high_v": max(low, high)}


def supply(data):
    """Mean current from the supply over whole chopping periods."""
    t = column(data, "time")
    current = -column(data, "i(vsup)")
    return {"idd_ua": period_mean(t, current, t[-1] - 20 * PERIOD, PERIOD, 20) * 1e6}


def startup(data):
    """Time from the end of the supply ramp until the output stays within 1 mV of its final value."""
    t, out = column(data, "time"), column(data, "v(out)")
    window = FINAL_PERIODS * PERIOD
    final = settled_mean(t, out, t[-1] - 2 * window, PERIOD, FINAL_PERIODS, FINAL_AGREEMENT)
    elapsed = held_settling(t, out, RAMP_END, t[-1], final, SETTLE_BAND, window)
    return {"settle_us": elapsed * 1e6, "final_v": final}


BENCHES = {"chop": chop, "forced_offset": forced_offset, "transfer": transfer, "settling": settling, "psrr": psrr, "bandwidth": bandwidth, "range": range_,
           "supply": supply, "startup": startup}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m saar_sense.figures {{{','.join(BENCHES)}}}")
    name = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / f"{name}.dat")
    try:
        figures = BENCHES[name](data)
    except NotSettled as error:
        # no figure is printed for a run that has not settled, and the row reports it as missing
        print(f"{name}: not settled: {error}")
        return
    for key, value in figures.items():
        print(f"{key} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
