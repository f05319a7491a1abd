"""Self-checking bench of the trim state machine in Icarus, judged against trim_code.

Run by signoff as a command bench with no corners. It prints failures and
reset_unknowns, and exits non-zero when the simulation cannot run or its log
cannot be read.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .trim import DEFAULT_NOISE, MIDDLE, NOISE_GAIN, TrimError, trim_code

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "parameters_tt_1v80_27.txt"
SOURCES = [ROOT / "rtl" / "trim_fsm.sv", ROOT / "benches" / "trim_fsm" / "trim_fsm_tb.sv"]
SEED = 1

# one count of a sum of 2,048 samples of 1.8 V / 4,096
VOLTS_PER_COUNT = 1.8 / 2 ** 23
REQUIRED = [f"gain_code_{code}" for code in range(32)] + ["offset_v", "tau_s", "noise_v_rthz"]
EXPECTATIONS = {"ok", "error", "tie", "aborted"}


class BenchError(RuntimeError):
    pass


def read_parameters(path):
    """Model parameters as {name: value} from lines `name value`, with # comments."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: expected `name value`, found {line.strip()!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    if not values["tau_s"] > 0 or values["noise_v_rthz"] < 0:
        raise BenchError(f"{path}: tau_s must be positive and noise_v_rthz not negative")
    return values


def channel_lines(values):
    """The bench's channel file: 32 gains, offset, time constant and output noise density."""
    numbers = [values[f"gain_code_{code}"] for code in range(32)]
    numbers += [values["offset_v"], values["tau_s"], values["noise_v_rthz"] * NOISE_GAIN]
    return "".join(f"{number:.12g}\n" for number in numbers)


@dataclass
class Trim:
    index: int
    name: str
    expect: str
    readings: list = field(default_factory=list)
    result: tuple = None
    aborted: bool = False


@dataclass
class BenchLog:
    trims: list
    failures: list
    reset_unknowns: int


LINE = re.compile(r"bench (\w+)(?: (.*))?$")


def parse_log(text):
    """Trims, failed checks and the reset count from the bench's log."""
    trims = {}
    failures = []
    summary = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("bench "):
            continue
        match = LINE.fullmatch(line.rstrip())
        if not match:
            raise BenchError(f"log line {number}: cannot read {line!r}")
        kind, rest = match.group(1), (match.group(2) or "")
        words = rest.split()
        try:
            if kind == "trim":
                index, name, expect = int(words[0]), words[1], words[2]
                if len(words) != 3 or expect not in EXPECTATIONS or index in trims:
                    raise ValueError
                trims[index] = Trim(index, name, expect)
            elif kind == "reading":
                index, code, high, total = (int(word) for word in words)
                if len(words) != 4 or high not in (0, 1) or not 0 <= code <= 31 or total < 0:
                    raise ValueError
                trims[index].readings.append((code, high, total))
            elif kind == "result":
                index, gain, done, error = (int(word) for word in words)
                if len(words) != 4 or trims[index].result is not None:
                    raise ValueError
                trims[index].result = (gain, done, error)
            elif kind == "aborted":
                (index,) = (int(word) for word in words)
                trims[index].aborted = True
            elif kind == "fail":
                if not rest:
                    raise ValueError
                failures.append(rest)
            elif kind in ("reset_unknowns", "failures"):
                (summary[kind],) = (int(word) for word in words)
            elif kind == "end":
                ended = True
            elif kind == "error":
                raise BenchError(f"the bench stopped: {rest}")
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise BenchError(f"log line {number}: cannot read {line!r}") from None
    if not ended:
        raise BenchError("the log has no `bench end` line, so the simulation did not finish")
    if set(summary) != {"reset_unknowns", "failures"}:
        raise BenchError("the log lacks the reset_unknowns or failures line")
    if summary["failures"] != len(failures):
        raise BenchError(f"the bench counted {summary['failures']} failures and logged {len(failures)}")
    if not trims:
        raise BenchError("the log holds no trim")
    return BenchLog(list(trims.values()), failures, summary["reset_unknowns"])


def judge(trim):
    """Failed checks of one trim against trim_code on the same readings."""
    if trim.aborted:
        return []
    label = f"trim {trim.index} ({trim.name})"
    if trim.result is None:
        return [f"{label}: no result"]
    failures = []
    gain, done, error = trim.result
    if done != 1:
        failures.append(f"{label}: done is {done}")

    order = []
    means = {}
    for code, high, total in trim.readings:
        if high == 0 and code in means:
            failures.append(f"{label}: code {code} read twice")
        if high == 0:
            order.append(code)
            means[code] = [total * VOLTS_PER_COUNT, None]
        elif code not in means or means[code][1] is not None:
            failures.append(f"{label}: +25 mV reading at code {code} without its own +5 mV reading")
        else:
            means[code][1] = total * VOLTS_PER_COUNT
    if failures:
        return failures

    asked = []

    def read(code):
        asked.append(code)
        low, high = means.get(code, [None, None])
        return ([low] if low is not None else None), ([high] if high is not None else None)

    try:
        expected = trim_code(read, noise=DEFAULT_NOISE)
        outcome = f"code {expected.code}"
    except TrimError as refusal:
        expected = None
        outcome = f"refused ({refusal})"

    if asked != order:
        failures.append(f"{label}: the machine read codes {order}, trim_code {asked}")
    if expected is None and (error != 1 or gain != MIDDLE):
        failures.append(f"{label}: trim_code {outcome}, the machine ended with gain {gain} and error {error}")
    if expected is not None and (error != 0 or gain != expected.code):
        failures.append(f"{label}: trim_code {outcome}, the machine ended with gain {gain} and error {error}")

    if trim.expect == "error" and error != 1:
        failures.append(f"{label}: the part must be refused, and the machine kept code {gain}")
    if trim.expect in ("ok", "tie") and error != 0:
        failures.append(f"{label}: the part must trim, and the machine raised error")
    if trim.expect == "tie" and expected is not None:
        kept = expected.gains[expected.code]
        if not any(code > expected.code and value == kept for code, value in expected.gains.items()):
            failures.append(f"{label}: no higher code read the same difference, so the tie was not tested")
    return failures


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.txt").write_text(channel_lines(read_parameters(PARAMETERS)))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "trim_fsm_tb.vvp", *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", "trim_fsm_tb.vvp", f"+channel={folder.resolve() / 'channel.txt'}",
                                f"+seed={SEED}"], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "trim_fsm_tb.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}; see {folder / 'trim_fsm_tb.log'}")
    return parse_log(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_fsm"))
    try:
        bench = run(folder)
    except BenchError as problem:
        sys.exit(f"trim_fsm bench: {problem}")
    failures = list(bench.failures)
    for trim in bench.trims:
        failures += judge(trim)
    for failure in failures:
        print(f"failed: {failure}")
    judged = sum(1 for trim in bench.trims if not trim.aborted)
    print(f"trims judged against trim_code: {judged}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {bench.reset_unknowns}")


if __name__ == "__main__":
    main()
