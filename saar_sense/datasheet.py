"""Datasheet of the channel, from a whole signoff run and the model's mismatch record."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "saar_sense.toml"
RUN = ROOT / "build" / "signoff" / "saar_sense"
STAMP = ROOT / "build" / "signoff" / "saar_sense.run"
MODEL = ROOT / "model"
DOC = ROOT / "doc"
README = ROOT / "README.md"

GENERATOR = "python3 -m saar_sense.datasheet"

# short names of the rows
TITLES = {
    "offset": "offset, mean and three sigma",
    "gain_error_trimmed": "gain error after trim",
    "gain_error": "gain error at the corner",
    "ripple": "ripple, worst sample",
    "psrr": "supply rejection at 20 kHz",
    "bandwidth": "closed-loop bandwidth",
    "range_low": "linear range low end at 1.62 V",
    "range_high": "linear range high end at 1.62 V",
    "supply_current": "supply current",
    "transfer_typical": "gain at the middle code, typical",
    "transfer": "gain at the middle code",
    "loop_phase_margin": "channel loop phase margin",
    "aux_cmfb_phase_margin": "aux_ota common-mode loop phase margin",
    "integrator_cmfb_phase_margin": "ripple_integrator common-mode loop phase margin",
    "startup": "start-up settling to 1 mV",
    "settling": "settling of a 1 V output step to 0.1 %",
    "model_bandwidth": "model bandwidth against the transistors",
    "trim_fsm_bench": "trim state machine bench, failed checks",
    "trim_fsm_reset": "trim state machine, outputs unknown after reset",
    "trim_fsm_routing": "trim state machine, routing, DRC and antenna violations",
    "trim_fsm_slack_slow": "trim state machine, slack at the slow corner",
    "trim_fsm_slack_fast": "trim state machine, slack at the fast corner",
    "noise": "noise at 1 kHz, choppers static",
    "swing_high": "distance from VDD sourcing 1 mA",
    "swing_low": "distance from ground sinking 1 mA",
    "correction_range": "offset with 15 mV forced into the main path",
}

# benches whose figures are not simulated on the channel netlist
BENCH_TAGS = {"model": "model", "trim_fsm": "logic (Icarus)", "trim_flow": "logic (OpenROAD)"}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(?:(met|missed)(?: on the \w+)?|(not measured))(?: \((stretch)\))?$")
LIMIT = re.compile(r"^(?:at least (?P<low>-?[\d.]+))?(?:, )?(?:at most (?P<high>-?[\d.]+))?$")
WHERE = re.compile(r"^(?P<place>\S+(?: \w+=-?[\d.]+)*)(?:, (?P<statistic>\w+) of (?P<samples>\d+) samples| sample (?P<sample>\d+))?$")
SETTING = re.compile(r"^(\w+)=(-?[\d.]+)$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}(?:-dirty)?$")
RUN_DATE = re.compile(r"^\d{4}-\d{2}-\d{2} \d{2}:\d{2} UTC$")

SUMMARY_KEYS = ("samples", "seed", "within_pct", "refused", "commit")
SAMPLES_HEADER = ["sample", "code", "residual_pct", "status"]
CLOSED_LOOP_HEADER = ["frequency_hz", "gain_vv"]


class DatasheetError(Exception):
    pass


def fail(path, message):
    raise DatasheetError(f"{path}: {message}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None


# run record

def read_stamp(path):
    """Commit, date and core count of the signoff run, as make signoff records them."""
    record = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("commit", "date", "cores") or name in record:
            fail(f"{path}:{number}", f"unexpected line {line!r}")
        record[name] = value
    for name in ("commit", "date", "cores"):
        if name not in record:
            fail(path, f"no {name}")
    if not COMMIT.match(record["commit"]):
        fail(path, f"commit {record['commit']!r} is not a short commit")
    if not RUN_DATE.match(record["date"]):
        fail(path, f"date {record['date']!r} is not of the form 2026-12-24 07:31 UTC")
    if not record["cores"].isdigit() or int(record["cores"]) < 1:
        fail(path, f"cores {record['cores']!r} is not a count")
    record["cores"] = int(record["cores"])
    return record


def check_stamp_age(stamp, run):
    """The record is written after its run, so a table newer than the record belongs to another run."""
    table = Path(run) / "spec" / "table.md"
    if not table.exists():
        fail(table, "missing")
    if table.stat().st_mtime > Path(stamp).stat().st_mtime:
        fail(stamp, f"older than {table}, so it names another run; make signoff records the run it starts")


# configuration

def read_config(path=CONFIG):
    """Corners and specification rows of the configuration and the file it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
        included = tomllib.loads(read_text(path.parent.parent / config["include"])) if "include" in config else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = included.get("corner", []) + config.get("corner", [])
    specs = included.get("spec", []) + config.get("spec", [])
    if not corners or not specs:
        fail(path, "no corners or no specification rows")
    return corners, specs


# signoff table

@dataclass
class TableRow:
    about: str
    low: float | None
    high: float | None
    unit: str
    status: str
    stretch: bool


def parse_limit(text):
    match = LIMIT.match(text)
    if not text or not match or (match["low"] is None and match["high"] is None):
        raise DatasheetError(f"limit {text!r} is not understood")
    return (None if match["low"] is None else float(match["low"]),
            None if match["high"] is None else float(match["high"]))


def read_table(path):
    """Rows of spec/table.md with their limits and status, by the description of each row."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        fail(path, "not a table with the columns " + ", ".join(TABLE_HEADER))
    rows = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            fail(f"{path}:{number}", f"{len(row)} columns, the header has {len(TABLE_HEADER)}")
        about, limit, _, unit, _, _, _, status = row
        match = STATUS.match(status)
        if not match:
            fail(f"{path}:{number}", f"status {status!r} is not understood")
        try:
            low, high = parse_limit(limit)
        except DatasheetError as error:
            fail(f"{path}:{number}", str(error))
        if about in rows:
            fail(f"{path}:{number}", f"row {about!r} appears twice")
        rows[about] = TableRow(about, low, high, unit, match[1] or match[2], bool(match[3]))
    return rows


# figures of the run

def parse_where(text, corners):
    """Corner, settings and sample of a place in values.csv, such as "ff_1v98_0 vcm=0.3 sample 12"."""
    match = WHERE.match(text)
    if not match:
        raise DatasheetError(f"place {text!r} is not understood")
    corner, *settings = match["place"].split()
    if corner not in corners:
        raise DatasheetError(f"place {text!r} names no corner of the configuration")
    return corner, dict(SETTING.match(setting).groups() for setting in settings), match["sample"]


def parse_folder(name, corners):
    """Corner, settings and sample of a bench folder, such as ff_1v98_0_vcm_0.3_sample_12."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            break
    else:
        raise DatasheetError(f"folder {name} names no corner of the configuration")
    sample = None
    found = re.fullmatch(r"(.*?)(?:_sample_(\d+))?", rest)
    rest, sample = found[1], found[2]
    pairs = re.findall(r"_([a-z]+)_(-?[\d.]+)", rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        raise DatasheetError(f"folder {name} is not understood")
    return corner, dict(pairs), sample


def margin(value, low, high):
    """Distance of value inside its limits, negative outside."""
    return min(math.inf if low is None else value - low, math.inf if high is None else high - value)


def worst(values, low, high):
    """The value nearest to, or furthest beyond, the limits."""
    if not values:
        raise DatasheetError("no value to pick the worst from")
    return min(values, key=lambda value: margin(value, low, high))


@dataclass
class Row:
    name: str
    title: str
    unit: str
    low: float | None
    high: float | None
    status: str
    stretch: bool
    tag: str
    corners: list
    worst: dict = field(default_factory=dict)
    values: list = field(default_factory=list)


def bench_tag(figure, tags):
    bench = figure.split(".")[0]
    if bench in BENCH_TAGS:
        return BENCH_TAGS[bench]
    if not tags:
        raise DatasheetError(f"no netlist is recorded for the figures of {figure}")
    return " and ".join(sorted(tags))


def results(run, corners, specs):
    """Each row of the specification with its limits, status, tag and worst figure at each corner."""
    run = Path(run)
    corner_names = [corner["name"] for corner in corners]
    table = read_table(run / "spec" / "table.md")
    try:
        figures = report.figures(run)
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{run / 'spec' / 'values.csv'}: {error}") from None

    by_row = {}
    for name, where, value, unit, tag in figures:
        if not math.isfinite(value):
            fail(run / "spec" / "values.csv", f"{name} at {where} is {value}")
        try:
            corner, settings, sample = parse_where(where, corner_names)
        except DatasheetError as error:
            fail(run / "spec" / "values.csv", str(error))
        by_row.setdefault(name, []).append((corner, value, unit, tag, settings, sample))

    rows = []
    for spec in specs:
        name = spec["name"]
        if spec["about"] not in table:
            fail(run / "spec" / "table.md", f"no row for {name} ({spec['about']})")
        if name not in TITLES:
            raise DatasheetError(f"row {name} has no short title in saar_sense/datasheet.py")
        entry = table.pop(spec["about"])
        figures_of_row = by_row.pop(name, [])
        units = {figure[2] for figure in figures_of_row}
        if units - {entry.unit}:
            fail(run / "spec" / "values.csv", f"{name} is in {', '.join(sorted(units))}, the table gives {entry.unit}")
        row = Row(name, TITLES[name], entry.unit, entry.low, entry.high, entry.status, entry.stretch,
                  bench_tag(spec["figure"], {figure[3] for figure in figures_of_row}) if figures_of_row
                  else bench_tag(spec["figure"], {"not measured"}),
                  spec.get("corners", corner_names),
                  values=[(corner, settings, sample, value) for corner, value, _, _, settings, sample in figures_of_row])
        if entry.status == "not measured":
            if figures_of_row:
                fail(run / "spec" / "values.csv", f"{name} has figures, the table gives it as not measured")
        else:
            for corner in row.corners:
                values = [figure[1] for figure in figures_of_row if figure[0] == corner]
                if not values:
                    fail(run / "spec" / "values.csv", f"{name} has no figure at {corner}")
                row.worst[corner] = worst(values, entry.low, entry.high)
        rows.append(row)
    if table:
        fail(run / "spec" / "table.md", "rows not in the configuration: " + "; ".join(table))
    if by_row:
        fail(run / "spec" / "values.csv", "rows not in the configuration: " + ", ".join(by_row))
    return rows


def read_post(path):
    """The key = value figures that a bench's post-processing printed."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            figures[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name or not math.isfinite(figures[name]):
            fail(f"{path}:{number}", f"unexpected line {line!r}")
    if not figures:
        fail(path, "no figure")
    return figures


def sample_figures(run, bench, key, corners):
    """A figure of each mismatch sample, by corner and common mode, from the post-processing of each run."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        fail(folder, "no such folder")
    found = {}
    for sample_folder in sorted(folder.iterdir()):
        corner, settings, sample = parse_folder(sample_folder.name, corners)
        if sample is None:
            fail(sample_folder, "not a mismatch sample")
        figures = read_post(sample_folder / "post.log")
        if key not in figures:
            fail(sample_folder / "post.log", f"no {key}")
        found.setdefault((corner, settings.get("vcm")), []).append(figures[key])
    if not found:
        fail(folder, "no sample")
    return found


# model

def read_mc_summary(path):
    """The name = value lines of the model's mismatch summary, below its comment lines."""
    lines = read_text(path).splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if not comments:
        fail(path, "no comment lines naming the generator and run")
    summary = {}
    for number, line in enumerate(lines, start=len(comments) + 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not re.fullmatch(r"\w+", name) or not value:
            fail(f"{path}:{number}", f"unexpected line {line!r}")
        if name in summary:
            fail(f"{path}:{number}", f"{name} appears twice")
        summary[name] = value
    for name in SUMMARY_KEYS:
        if name not in summary:
            fail(path, f"no {name}")
    try:
        for name in ("samples", "seed", "refused"):
            summary[name] = int(summary[name])
        summary["within_pct"] = float(summary["within_pct"])
    except ValueError as error:
        fail(path, str(error))
    if summary["samples"] < 1 or not 0 <= summary["refused"] <= summary["samples"]:
        fail(path, f"{summary['samples']} samples with {summary['refused']} refused")
    if not 0 <= summary["within_pct"] <= 100:
        fail(path, f"within_pct {summary['within_pct']} is not a percentage")
    if not COMMIT.match(summary["commit"]):
        fail(path, f"commit {summary['commit']!r} is not a short commit")
    summary["comments"] = comments
    return summary


def read_mc_samples(path, summary):
    """Code, residual and status of each mismatch sample, checked against the summary."""
    lines = [line for line in read_text(path).splitlines() if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != SAMPLES_HEADER:
        fail(path, "header is not " + ",".join(SAMPLES_HEADER))
    samples = {}
    for number, row in enumerate(table[1:], start=2):
        try:
            sample, code, residual, status = row
            sample = int(sample)
            if status == "refused" and code == residual == "":
                code = residual = None
            else:
                code, residual = int(code), float(residual)
        except ValueError:
            fail(f"{path}", f"data line {number - 1} {','.join(row)!r} is not understood")
        if status not in ("within", "outside", "refused") or (status == "refused") != (code is None) or code is not None and (
                not 0 <= code <= 31 or not math.isfinite(residual)):
            fail(f"{path}", f"data line {number - 1} {','.join(row)!r} is out of range")
        if sample in samples:
            fail(path, f"sample {sample} appears twice")
        samples[sample] = (code, residual, status)
    if len(samples) != summary["samples"]:
        fail(path, f"{len(samples)} samples, the summary gives {summary['samples']}")
    refused = sum(status == "refused" for _, _, status in samples.values())
    if refused != summary["refused"]:
        fail(path, f"{refused} refused, the summary gives {summary['refused']}")
    return samples


def read_closed_loop(path):
    """Frequency and gain magnitude of one closed-loop response."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != ",".join(CLOSED_LOOP_HEADER):
        fail(path, "header is not " + ",".join(CLOSED_LOOP_HEADER))
    frequency, gain = [], []
    for number, line in enumerate(lines[1:], start=2):
        try:
            f, g = (float(token) for token in line.split(","))
        except ValueError:
            fail(f"{path}:{number}", f"unexpected line {line!r}")
        if not (math.isfinite(f) and math.isfinite(g)) or f <= 0 or g <= 0:
            fail(f"{path}:{number}", f"frequency and gain must be positive, got {line!r}")
        if frequency and f <= frequency[-1]:
            fail(f"{path}:{number}", "frequency does not rise")
        frequency.append(f)
        gain.append(g)
    if len(frequency) < 2:
        fail(path, "fewer than 2 points")
    return frequency, gain


def closed_loops(folder, corners):
    """Model and transistor responses of each corner folder of the model bench."""
    folder = Path(folder)
    if not folder.is_dir():
        fail(folder, "no folder of the model bench")
    responses = {}
    for corner_folder in sorted(folder.iterdir()):
        corner, settings, _ = parse_folder(corner_folder.name, corners)
        responses[corner_folder.name] = (corner, read_closed_loop(corner_folder / "closed_loop_model.csv"),
                                         read_closed_loop(corner_folder / "closed_loop_transistors.csv"))
    if not responses:
        fail(folder, "no corner folder")
    return responses


# document

def read_pins(path=README):
    """The pin table of README.md, as written there."""
    text = read_text(path)
    match = re.search(r"^## Pins\n(.*?)(?=^## )", text, re.M | re.S)
    table = [line for line in (match[1] if match else "").splitlines() if line.startswith("|")]
    if len(table) < 3 or table[0] != "| pin | direction | level | function |":
        fail(path, "no pin table under Pins")
    return "\n".join(table)


def number(value, unit):
    digits = 5 if unit == "V/V" else 4
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.2e}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low, row.unit)} to {number(row.high, row.unit)}"
    return f"at least {number(row.low, row.unit)}" if row.high is None else f"at most {number(row.high, row.unit)}"


def corner_cell(row, corner):
    if corner not in row.corners:
        return "not run"
    if row.status == "not measured":
        return "not measured"
    value = row.worst[corner]
    return f"{number(value, row.unit)} {'met' if margin(value, row.low, row.high) >= 0 else 'missed'}"


def results_table(corners, rows):
    names = [corner["name"] for corner in corners]
    lines = ["| row | unit | limit | " + " | ".join(names) + " | status | netlist |",
             "|---" * (len(names) + 5) + "|"]
    for row in rows:
        status = row.status + (", stretch" if row.stretch else "")
        cells = [row.title, row.unit, limit_text(row)] + [corner_cell(row, name) for name in names] + [status, row.tag]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_table(corners):
    lines = ["| corner | process | VDD | temperature | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = sorted({corner.get("res", "typical"), corner.get("cap", "typical")})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C | "
                     f"{' and '.join(passives)} |")
    return "\n".join(lines)


def conditions_table(corners, specs):
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    modes = [vcm for spec in specs for vcm in spec.get("at", {}).get("vcm", [])]
    if not modes:
        raise DatasheetError("no common mode in the configuration")
    return "\n".join([
        "| condition | range |", "|---|---|",
        f"| supply VDD | {min(supplies):.2f} to {max(supplies):.2f} V |",
        f"| temperature | {min(temperatures)} to {max(temperatures)} C |",
        f"| input common mode | {min(modes):g} to {max(modes):g} V |",
        "| differential input | -25 to +25 mV |",
        "| reference VREF | 0.9 V |",
        "| load on OUT | 20 pF in parallel with 20 kohm to ground |",
        "| clock CLK | 2 MHz, duty 50 +- 0.5 % |",
        "| bias IBIAS | 10 uA sunk |",
    ])


@dataclass
class Inputs:
    run: Path
    stamp: Path
    model: Path
    closed_loop: Path
    out: Path


def build(inputs, figures_only=False):
    """Read every input, then write the plots and, unless figures_only, the datasheet."""
    from . import plots

    stamp = read_stamp(inputs.stamp)
    check_stamp_age(inputs.stamp, inputs.run)
    corners, specs = read_config()
    names = [corner["name"] for corner in corners]
    rows = results(inputs.run, corners, specs)
    channel_tags = {row.tag for row in rows if row.name in ("offset", "ripple", "psrr", "range_low", "startup")}
    if len(channel_tags) != 1:
        raise DatasheetError("the channel rows carry more than one netlist: " + "; ".join(sorted(channel_tags)))
    channel = channel_tags.pop()
    offsets = sample_figures(inputs.run, "chop", "offset_uv", names)
    if not figures_only:
        summary = read_mc_summary(inputs.model / "model_mc_summary.txt")
        samples = read_mc_samples(inputs.model / "model_mc_samples.csv", summary)
        responses = closed_loops(inputs.closed_loop, names)
        pins = read_pins()
    if not (DOC / "opamp.png").exists():
        fail(DOC / "opamp.png", "missing, make picture draws it")

    label = f"signoff run at {stamp['commit']}, {channel}"
    inputs.out.mkdir(parents=True, exist_ok=True)
    made = plots.channel(inputs.run, names, rows, offsets, inputs.out, label)
    if figures_only:
        return made
    made.update(plots.model(responses, names, inputs.out, f"model bench of the signoff run at {stamp['commit']}"))
    (inputs.out / "datasheet.md").write_text(
        document(inputs, stamp, corners, specs, rows, channel, summary, samples, pins, made))
    return made


def shown(path):
    """A path as given from the top of the project, where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def document(inputs, stamp, corners, specs, rows, channel, summary, samples, pins, made):
    commit = stamp["commit"]
    codes = sorted({code for code, _, _ in samples.values() if code is not None})
    where = {path: shown(path) for path in (inputs.run, inputs.model, inputs.closed_loop)}
    picture = Path(os.path.relpath(DOC / "opamp.png", inputs.out)).as_posix()

    def figure(key, caption, tag):
        return f"![{caption}]({made[key].name})\n\n{caption} (run {commit}, {tag}).\n"

    text = f"""<!-- generated by {GENERATOR} from the signoff run at {commit} ({where[inputs.run]}), the model's mismatch
record at {summary['commit']} ({where[inputs.model]}) and the model bench ({where[inputs.closed_loop]}); do not edit -->

# saar-sense datasheet

saar-sense is a SKY130 hard macro that senses the current of a core rail. It amplifies the voltage across the low-side sense resistor of the rail and drives the chip's telemetry ADC around the reference:

    OUT = VREF + G * (SENSE_P - SENSE_N),   G = 20 at the middle code

A difference amplifier of res_high_po resistors sets the gain around a chopper offset-stabilized operational amplifier. The chopped auxiliary path cancels the offset of the main path, so the offset stays within 100 uV while the logic around the macro switches the shared supply. A 5-bit word on GAIN[4:0] trims the gain over +-3 % in steps of about 0.19 %. The offset is never trimmed. The operational amplifier is drawn, and the gain network, the bias and the clock driver are schematics.

## Pins

{pins}

## Operating conditions

{conditions_table(corners, specs)}

## Electrical characteristics

Every figure below comes from `signoff run signoff/saar_sense.toml` at commit {commit} ({stamp['date']}, {stamp['cores']} cores). Channel figures are simulated in ngspice on the extraction of the drawn operational amplifier with the other blocks as schematics, and the netlist column gives this as "{channel}". Figures of the behavioural model are tagged model, and those of the trim state machine are tagged logic.

Each corner column gives the worst figure at that corner over both common modes and every mismatch sample, judged against the limit. The offset at a corner is the worse of mean minus and mean plus three sigma over the samples of each common mode. A row marked not run at a corner is held at fewer corners by its configuration. The status column gives the verdict of signoff on the whole row. Stretch rows gate nothing.

{results_table(corners, rows)}

{corner_table(corners)}

## Production trim

The gain is trimmed once at 27 C and 1.8 V by the production procedure, and the code found is kept over supply and temperature. On the behavioural model, {summary['within_pct']:g} % of {summary['samples']} mismatch samples end within 0.3 % of the target gain after the production trim, and the procedure refuses {summary['refused']} of them (`make model-mc` at commit {summary['commit']}, seed {summary['seed']}). The codes chosen span {codes[0]} to {codes[-1]}.

## Characteristic curves

{figure("range", "Output against differential input at 1.62 V and 0 V common mode, dc points of a coarse sweep and a bisection at each end, choppers static", channel)}
{figure("offset", "Offset of each mismatch sample, chopping on, supply disturbed, at each corner and common mode", channel)}
{figure("closed_loop", "Closed-loop gain against frequency, behavioural model and transistors", "model and " + channel)}
{figure("psrr", "Input-referred rejection of a 20 mV 20 kHz tone on VDD at each corner", channel)}
{figure("ripple", "Output ripple of the worst sample over the quiet window", channel)}
{figure("startup", "Output after a 10 us VDD ramp at each corner, clock from the end of the ramp", channel)}
{figure("settling", "Output after the input steps from -25 to +25 mV at 10 us and back at 70 us, 0 V common mode, at each corner", channel)}
## Drawn operational amplifier

The cell opamp holds the auxiliary path (both choppers, aux_ota and ripple_integrator, drawn as the cell aux_path) below the main path (main_stage, correction_stage and output_stage with CM1, CM2 and its twin), placed and wired. Its extraction stands for all of them in every channel bench.

![drawn operational amplifier]({picture})
"""
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the whole signoff run")
    parser.add_argument("--stamp", type=Path, default=STAMP, help="commit, date and cores of that run")
    parser.add_argument("--model", type=Path, default=MODEL, help="folder of the model's mismatch record")
    parser.add_argument("--closed-loop", type=Path, help="corner folders of the model bench, by default RUN/spec/model")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for datasheet.md and its plots")
    parser.add_argument("--figures-only", action="store_true", help="write the plots of the signoff run alone")
    options = parser.parse_args(arguments)
    inputs = Inputs(options.run, options.stamp, options.model,
                    options.closed_loop or options.run / "spec" / "model", options.out)
    try:
        made = build(inputs, options.figures_only)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    for path in sorted(made.values()):
        print(path)
    if not options.figures_only:
        print(inputs.out / "datasheet.md")


if __name__ == "__main__":
    # run the package's own copy of this module, so that the plots raise the DatasheetError caught here
    from saar_sense.datasheet import main as package_main
    package_main()
