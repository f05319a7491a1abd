"""Prints the figures of one `signoff sim` run, each tagged with the netlist that made it."""

import csv
import re
import sys
from pathlib import Path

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


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m saar_sense.report RUN_FOLDER")
    for row, where, value, unit, netlist in figures(arguments[0]):
        print(f"{row:30s} {value:12.6g} {unit:8s} {where:32s} {netlist}")


if __name__ == "__main__":
    main(sys.argv[1:])
