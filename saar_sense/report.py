"""Prints the figures of one `signoff sim` run, each tagged with the netlist that made it.

Sampled rows print one line a row, common mode and corner: the worst sample
against the row's limits, with its number.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

SAMPLE = re.compile(r"^(.*) sample (\d+)$")
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "saar_sense.toml"
# signoff heads a Magic extraction "extracted by Magic" and a netlist given by the project "extracted by the project"
EXTRACTED = re.compile(r"^\* (\w+), extracted by (?:Magic|the project)$", re.M)
SCHEMATICS = Path(__file__).resolve().parent.parent / "spice"


def drawn_cells(folder):
    """Cells whose extracted netlist the run simulated, read from the header of each netlist it used.

    A bench can carry the extraction of a cell that is drawn inside another extracted cell. The
    extraction of the outer cell stands for it, so only the outer cell is named.
    """
    found = set()
    for netlist in Path(folder).glob("spec/**/cells.spice"):
        found.update(EXTRACTED.findall(netlist.read_text()))
    inner = set()
    for cell in found:
        schematic = SCHEMATICS / f"{cell}.spice"
        if schematic.exists():
            inner.update(line.split()[-1] for line in schematic.read_text().splitlines()
                         if line[:1] in "xX" and len(line.split()) > 1)
    return sorted(found - inner)


def figures(folder):
    """(row, where, value, unit, netlist) of each figure in the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path} holds no figure")
    drawn = drawn_cells(folder)
    mixed = "schematic, " + " and ".join(drawn) + " extracted" if drawn else "schematic"
    return [(row["row"], row["where"], float(row["value"]), row["unit"],
             "extracted" if row["netlist"] == "layout" else mixed if row["netlist"] == "schematic" else row["netlist"])
            for row in rows]


def limits(config=CONFIG):
    """{row: (min, max)} of every [[spec]] in a configuration and the files it includes."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found.update(limits(Path(config).parent.parent / include))
    for spec in data.get("spec", []):
        found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def margin(value, bounds):
    low, high = bounds
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ValueError("a row with neither min nor max")
    return min(sides)


def worst_lines(rows, bounds):
    """One (row, where, value, unit, netlist, note) a row and condition, the sample with the least margin kept."""
    groups = {}
    for row, where, value, unit, netlist in rows:
        if row not in bounds:
            raise ValueError(f"row {row} has no limits in the configuration")
        match = SAMPLE.match(where)
        condition, sample = (match.group(1), int(match.group(2))) if match else (where, None)
        groups.setdefault((row, condition), []).append((value, sample, unit, netlist))

    lines = []
    for (row, condition), entries in groups.items():
        value, sample, unit, netlist = min(entries, key=lambda entry: margin(entry[0], bounds[row]))
        note = f"worst of {len(entries)}: sample {sample}" if sample is not None else \
            f"worst of {len(entries)} figures" if len(entries) > 1 else ""
        lines.append((row, condition, value, unit, netlist, note))
    return lines


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m saar_sense.report RUN_FOLDER")
    for row, where, value, unit, netlist, note in worst_lines(figures(arguments[0]), limits()):
        print(f"{row:30s} {value:12.6g} {unit:8s} {where:32s} {netlist:34s} {note}".rstrip())


if __name__ == "__main__":
    main(sys.argv[1:])
