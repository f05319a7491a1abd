import re
import sys
from collections import Counter, OrderedDict, defaultdict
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


def terminals(line):
    """Nets of an X line: the words between its name and its kit model."""
    words = line.split()
    for k, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            return words[1:k], word, words[k + 1:]
    raise ValueError(f"no kit model in: {line}")


def join_chains(text):
    """Joins series res_high_po strips into one strip of their summed length.

    A drawn resistor is a chain of strips whose inner nets touch nothing but
    the two strips beside them, and netgen joins such a chain in LVS. Each inner
    net is lumped into the two ends of its chain, its capacitance to every other
    net shared between them in proportion to its place along the chain, so every
    net keeps its capacitance. The heads of the inner strips are not kept.
    """
    lines = text.splitlines()
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise ValueError("expected one .subckt")
    ports = set(headers[0].split()[2:])
    strips, touches = {}, Counter()
    for line in lines:
        if not line.startswith("X"):
            continue
        nets, model, rest = terminals(line)
        touches.update(nets[:2] if "res_high_po" in model else nets)
        if "res_high_po" in model:
            values = dict(item.split("=", 1) for item in rest)
            if len(nets) != 3 or set(values) != {"l"}:
                raise ValueError(f"unexpected strip: {line}")
            strips[line.split()[0]] = (nets[0], nets[1], nets[2], model, number(values["l"]))
    ends_at = defaultdict(list)
    for name, (one, other, body, model, length) in strips.items():
        ends_at[one].append(name)
        ends_at[other].append(name)

    def inner(net):
        found = ends_at[net]
        return (net not in ports and touches[net] == 2 and len(found) == 2
                and strips[found[0]][2:4] == strips[found[1]][2:4])

    # walk each chain from one of its ends
    joined, weights, done = {}, {}, set()
    for name in strips:
        if name in done or (inner(strips[name][0]) and inner(strips[name][1])):
            continue
        start = strips[name][1] if inner(strips[name][0]) else strips[name][0]
        chain, net, position, places = [], start, 0.0, []
        current = name
        while True:
            one, other, body, model, length = strips[current]
            chain.append(current)
            done.add(current)
            net = other if one == net else one
            position += length
            if not inner(net):
                break
            places.append((net, position))
            current = next(item for item in ends_at[net] if item != current)
        if len(chain) > 1:
            joined[chain[0]] = (start, net, body, model, position, set(chain))
            for place_net, place in places:
                weights[place_net] = ((start, 1 - place / position), (net, place / position))
    if not joined:
        return text
    gone = set().union(*(entry[5] for entry in joined.values()))

    capacitance = OrderedDict()
    out = []
    for line in lines:
        if line.startswith("C"):
            words = line.split()
            if len(words) != 4:
                raise ValueError(f"unexpected capacitor: {line}")
            value = number(words[3])
            for one, first in weights.get(words[1], ((words[1], 1.0),)):
                for other, second in weights.get(words[2], ((words[2], 1.0),)):
                    if one != other:
                        key = tuple(sorted((one, other)))
                        capacitance[key] = capacitance.get(key, 0.0) + value * first * second
            continue
        name = line.split()[0] if line.startswith("X") else None
        if name in joined:
            start, end, body, model, length, _ = joined[name]
            out.append(f"{name} {start} {end} {body} {model} l={length:.6g}")
        elif name not in gone:
            out.append(line)
    caps = [f"C{k} {one} {other} {value:.6g}" for k, ((one, other), value) in enumerate(capacitance.items())]
    closing = max(k for k, line in enumerate(out) if line.lower().startswith(".ends"))
    return "\n".join(out[:closing] + caps + out[closing:]) + "\n"


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(join_chains(merge(source.read_text())))
