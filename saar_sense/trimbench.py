"""Production trim on the transistors, then the gain at the corner with the code that it found.

Run by signoff as a command bench. The production step runs at 27 C, 1.8 V and
0 V common mode at the corner's own process; the corner step uses the
corner's supply, temperature and the row's common mode.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .figures import FIRST_WAIT, PERIOD, SETTLE_PERIODS, settled_level
from .measure import MeasureError, NotSettled, period_mean
from .trim import HIGH_INPUT, LOW_INPUT, MIDDLE, TrimError, candidates, error_pct, gain_from, trim_code
from .waveform import WaveformError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_reading.sp"
BITS = 5

# the simulation is noiseless, so repeats agree to the solver's tolerance
SIMULATION_NOISE = 20e-6

# level lengths
# a code step moves OUT by 1 mV at most, so it settles, like the first level of
# a run, within the first pair of windows; an input step leaves a tail that is
# longer at the corner than at 27 C and 1.8 V
WINDOW = SETTLE_PERIODS * PERIOD
QUIET_LEVEL = FIRST_WAIT + 2 * WINDOW + 4 * PERIOD
PRODUCTION_STEP_LEVEL = FIRST_WAIT + 4 * WINDOW
CORNER_STEP_LEVEL = FIRST_WAIT + 6 * WINDOW
EDGE = 100e-9

BIT_TOLERANCE = 0.1


def sequence(codes):
    """(code, input) of each level: every code at +5 mV in rising order, then at +25 mV in falling order.

    The input changes once, and each other step is a code step at a fixed input.
    """
    return [(code, LOW_INPUT) for code in codes] + [(code, HIGH_INPUT) for code in reversed(codes)]


def timeline(levels, step_level):
    """Times at which each level begins, and the end of the last one."""
    times = [0.0]
    for index, (_, level_input) in enumerate(levels):
        quiet = index == 0 or level_input == levels[index - 1][1]
        times.append(times[-1] + (QUIET_LEVEL if quiet else step_level))
    return times


def stimulus(levels, times, vdd):
    """Control lines that turn vinput and the GAIN sources into pwl over the levels, and run the transient."""
    points = {"vinput": [], **{f"vg{bit}": [] for bit in range(BITS)}}
    for index, (code, level_input) in enumerate(levels):
        begin = times[index] + (EDGE if index else 0.0)
        for time in (begin, times[index + 1]):
            points["vinput"] += [time, level_input]
            for bit in range(BITS):
                points[f"vg{bit}"] += [time, vdd * ((code >> bit) & 1)]
    lines = [f"alter @{source}[pwl] = [ {' '.join(f'{value:.9g}' for value in values)} ]"
             for source, values in points.items()]
    return "\n".join(lines + [f"tran 1n {times[-1]:.9g} 0 20n", ""])


def read_levels(data, levels, times, vdd):
    """Output of each level once settled, as {code: ([v5], [v25])}, and the latest settling after a step.

    Each level is searched from FIRST_WAIT after its step. A level that has not
    settled by its end, or whose input or code is not the one asked for, raises
    MeasureError.
    """
    t, out = column(data, "time"), column(data, "v(out)")
    differential = column(data, "v(sense_p)") - column(data, "v(sense_n)")
    bits = [column(data, f"v(g{bit})") for bit in range(BITS)]
    found = {}
    latest = 0.0
    for (code, level_input), step, end in zip(levels, times, times[1:]):
        label = f"code {code} at {level_input * 1e3:g} mV"
        try:
            value, _, read, after = settled_level(t, out, differential, step, end, level_input, label)
        except NotSettled as error:
            raise MeasureError(f"{label} has not settled by {end * 1e6:.1f} us: {error}") from None

        for bit, trace in enumerate(bits):
            level = period_mean(t, trace, read, PERIOD, SETTLE_PERIODS)
            if abs(level - vdd * ((code >> bit) & 1)) > BIT_TOLERANCE:
                raise MeasureError(f"{label} reads {level:.3f} V on GAIN[{bit}]")

        found.setdefault(code, {})[level_input] = value
        latest = max(latest, after)
    readings = {code: ([pair[LOW_INPUT]], [pair[HIGH_INPUT]]) for code, pair in found.items()}
    return readings, latest


def deck_body():
    """The reading deck without its title, .end and the includes that the header and netlist replace."""
    lines = DECK.read_text().splitlines()[1:]
    kept = [line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(line.replace("../spice/", f"{ROOT}/spice/").replace("channel.spice", f"{ROOT}/benches/channel.spice")
                     if line.startswith(".include") else line for line in kept)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.latest = 0.0

    def reading(self, codes, production, vcm=0.0):
        """Readings at each code, from one ngspice run that steps through them."""
        stage = "production" if production else "corner"
        name = f"{stage}_code{'_'.join(str(code) for code in codes)}"
        levels = sequence(codes)
        times = timeline(levels, PRODUCTION_STEP_LEVEL if production else CORNER_STEP_LEVEL)
        conditions = [f".param code={codes[0]} vcm={vcm} input={levels[0][1]}"]
        if production:
            conditions += [".temp 27"]

        # the reading deck sets vdd=1.8 after the header, and the later .param wins, so the corner's supply is set again last
        supply = 1.8 if production else float(os.environ["SIGNOFF_VDD"])
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "levels.spice").write_text(stimulus(levels, times, supply))
        deck = "\n".join([f"* trim reading {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                          f'.include "{os.environ["SIGNOFF_NETLIST"]}"', deck_body(),
                          *conditions, f".param vdd={supply}", ".end", ""])
        (run / "reading.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "reading.sp"], cwd=run, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (run / "reading.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", log):
            raise RuntimeError(f"ngspice failed at codes {codes}; see {run / 'reading.log'}")
        if production and "TEMP = 27.0" not in log:
            raise RuntimeError(f"the production run did not run at 27 C; see {run / 'reading.log'}")
        pin = re.search(r"(?m)^vdd\s+([-+0-9.eE]+)\s*$", log)
        if not pin or abs(float(pin.group(1)) - supply) > 0.01:
            raise RuntimeError(f"VDD at the pin is not {supply} V; see {run / 'reading.log'}")

        readings, latest = read_levels(read_wrdata(run / "reading.dat"), levels, times, supply)
        self.latest = max(self.latest, latest)
        return readings

    def production_reader(self):
        """read(code) for trim_code, at 27 C and 1.8 V."""
        readings = {}

        def read(code):
            if code not in readings:
                batch = [code]
                if MIDDLE in readings:
                    # trim_code reads the neighbours next, so they share one run
                    neighbours = candidates(gain_from(*readings[MIDDLE], noise=SIMULATION_NOISE))
                    if code in neighbours:
                        batch = [other for other in neighbours if other not in readings]
                readings.update(self.reading(batch, production=True))
            return readings[code]

        return read


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0"))
    bench = Bench(folder)
    try:
        result = trim_code(bench.production_reader(), noise=SIMULATION_NOISE)
        v5, v25 = bench.reading([result.code], production=False, vcm=vcm)[result.code]
        error = error_pct(v5, v25, noise=SIMULATION_NOISE)
    except TrimError as error:
        sys.exit(f"trim refused the part: {error}")
    except (MeasureError, WaveformError, RuntimeError) as error:
        sys.exit(f"trim reading failed: {error}")
    print(f"code = {result.code}")
    print(f"gain_trimmed = {result.gain:.7g}")
    print(f"residual_pct = {abs(result.residual_pct):.6g}")
    print(f"error_pct = {abs(error):.6g}")
    print(f"settled_us = {bench.latest * 1e6:.6g}")


if __name__ == "__main__":
    main()
