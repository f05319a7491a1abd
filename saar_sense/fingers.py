import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def merge(text):
    """Joins the fingers of each transistor: parallel devices of one model, length, gate and body.

    Magic extracts every finger as its own device, which doubles the transistor
    count of the drawn path and its simulation time. Fingers that share drain
    and source (in either order), gate, body, model and length are one device
    of the summed width and junctions, as netgen merges them in LVS, so the
    mismatch draw of the merged device has the spread of the whole area.
    """
    merged = OrderedDict()
    lines = []
    for line in text.splitlines():
        found = DEVICE.match(line)
        if not found:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = dict(item.split("=", 1) for item in rest.split())
        if set(values) != set(SUMMED) | {"l"}:
            raise ValueError(f"unexpected parameters in: {line}")
        key = (model, values["l"], gate, body, frozenset((drain, source)))
        if key not in merged:
            merged[key] = [name, drain, gate, source, body, model, {k: 0.0 for k in SUMMED}]
            lines.append(key)
        for k in SUMMED:
            merged[key][6][k] += number(values[k])
    out = []
    for line in lines:
        if isinstance(line, tuple):
            name, drain, gate, source, body, model, sums = merged[line]
            sizes = " ".join(f"{k}={sums[k]:.6g}" for k in ("ad", "pd", "as", "ps", "w"))
            out.append(f"{name} {drain} {gate} {source} {body} {model} {sizes} l={line[1]}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))
