"""Prints the figures of one `signoff sim` run, each tagged with the netlist that made it."""

import csv
import sys
from pathlib import Path


def figures(folder):
    """(row, where, value, unit, netlist) of each figure in the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path} holds no figure")
    return [(row["row"], row["where"], float(row["value"]), row["unit"],
             "extracted" if row["netlist"] == "layout" else row["netlist"]) for row in rows]


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m saar_sense.report RUN_FOLDER")
    for row, where, value, unit, netlist in figures(arguments[0]):
        print(f"{row:30s} {value:12.6g} {unit:8s} {where:32s} {netlist}")


if __name__ == "__main__":
    main(sys.argv[1:])
