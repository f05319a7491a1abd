"""Production trim over a mismatch population of the behavioural model.

Each sample draws the kit's res_high_po mismatch for every drawn strip of the
gain network and a residual offset, gives the model the resistor ratio of
every code that results, reads the model's outputs at +5 mV and +25 mV at
27 C and 1.8 V, adds reading noise from the model's noise density over the
1 ms average, and runs trim_code on the noisy readings.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .fsmbench import read_parameters
from .trim import (CODES, HIGH_INPUT, LOW_INPUT, READING_SECONDS, TARGET_GAIN, TRIMMED_ERROR_PCT, TrimError,
                   reading_noise, trim_code)

ROOT = Path(__file__).resolve().parent.parent
GAIN_NETWORK = ROOT / "spice" / "gain_network.spice"
MODEL_SOURCE = ROOT / "model" / "saar_sense.va"
PARAMETERS = ROOT / "model" / "parameters_tt_1v80_27.txt"
KIT_RESISTOR = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice"

# closed trim switch at tt and 0.19 V, as the segment lengths assume
SWITCH_ON_OHM = 7.2

# residual offset spread: chop row at tt_1v80_27, 0 V, 30 samples, signoff run at 63e6678
# (three sigma -68.9 to 47.2 uV about the mean)
OFFSET_MEAN = -10.85e-6
OFFSET_SIGMA = 19.34e-6

BATCH = 50
STRIP = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)\s*$", re.M)
KIT_NUMBER = r"\s*=\s*([-+0-9.eE]+)"


class ModelError(RuntimeError):
    pass


def kit_mismatch(pdk_root=None):
    """Pelgrom constants and sheet resistances of res_high_po, read from the kit's model."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / "sky130A"
    text = (root / KIT_RESISTOR).read_text()
    found = {}
    for name in ("rsheet", "rhead_ps", "body_pelgrom", "head_pelgrom", "rbody_dw"):
        match = re.search(r"\+\s*" + name + KIT_NUMBER, text)
        if not match:
            raise ModelError(f"{name} not found in the kit's res_high_po model")
        found[name] = float(match.group(1))
    return found


def strips(netlist_text):
    """(name, node, node, w, l) of every res_high_po strip of the gain network."""
    found = [(name, a, b, float(w), float(l)) for name, a, b, w, l in STRIP.findall(netlist_text)]
    if not found:
        raise ModelError("no res_high_po strip found in the gain network")
    return found


def strip_resistance(w, l, kit, body_draw=0.0, head_draw=0.0):
    """Body and head of one strip, each with its own relative mismatch draw in sigmas."""
    weff = w + kit["rbody_dw"]
    contacts = max(math.floor(0.5 + (w - 0.33) / 0.36), 1)
    body_sigma = kit["body_pelgrom"] / math.sqrt(w * l)
    head_sigma = kit["head_pelgrom"] / math.sqrt((w + 0.525) * contacts)
    body = kit["rsheet"] * (l + 0.247) / weff * (1 + body_sigma * body_draw)
    head = kit["rhead_ps"] / (weff + 0.1558) * (1 + head_sigma * head_draw)
    return body + head


def resistance_between(edges, start, end):
    """Resistance between two nodes of a network of (node, node, ohm) edges."""
    reached = {start}
    while True:
        grown = reached | {node for a, b, _ in edges if a in reached or b in reached for node in (a, b)}
        if grown == reached:
            break
        reached = grown
    if end not in reached:
        raise ModelError(f"{start} and {end} are not connected")
    edges = [edge for edge in edges if edge[0] in reached]
    nodes = sorted(reached)
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in edges:
        conductance = 1.0 / ohm
        for x, y in ((a, b), (b, a)):
            matrix[index[x], index[x]] += conductance
            matrix[index[x], index[y]] -= conductance
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    keep = [index[node] for node in nodes if node != end]
    voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[start])]


def leg_edges(resistors, code, leg):
    """Edges of one leg at one code: strips plus a closed switch across every segment whose bit is low."""
    edges = list(resistors)
    for bit in range(5):
        if not code >> bit & 1:
            low = "inm" if leg == "a" and bit == 0 else "inp" if bit == 0 else f"tap_{leg}{bit}"
            edges.append((low, f"tap_{leg}{bit + 1}", SWITCH_ON_OHM))
    return edges


def gain_per_code(strip_list, kit, draws=None):
    """Differential gain of the resistor network at every code, ideal amplifier.

    draws maps a strip name to its (body, head) draw in sigmas. The input at
    sense_p sees (1 + R2a/R1a) R2b / (R1b + R2b), so a mismatch between the
    legs enters as it does on the tester.
    """
    draws = draws or {}
    resistors = [(a, b, strip_resistance(w, l, kit, *draws.get(name, (0.0, 0.0)))) for name, a, b, w, l in strip_list]
    gains = []
    for code in CODES:
        r1a = resistance_between(leg_edges(resistors, code, "a"), "sense_n", "inm")
        r2a = resistance_between(leg_edges(resistors, code, "a"), "inm", "out")
        r1b = resistance_between(leg_edges(resistors, code, "b"), "sense_p", "inp")
        r2b = resistance_between(leg_edges(resistors, code, "b"), "inp", "vref")
        gains.append((1 + r2a / r1a) * r2b / (r1b + r2b))
    return np.array(gains)


def model_parameter_names(source=MODEL_SOURCE):
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.M)
    if not names:
        raise ModelError(f"no parameter found in {source}")
    return names


def sample_deck(samples, osdi, fixed):
    """One deck that holds a model instance a sample and reads each at every code and both inputs."""
    lines = ["* model-mc batch", ".temp 27", ".option num_threads=1",
             "vdd vdd 0 1.8", "vvref vref_source 0 0.9", "rvref vref_source vref 10",
             "vsense_n sense_source_n 0 0", "vsense_p sense_source_p 0 0",
             "ibias vdd ibias 10u", "vclk clk 0 0"]
    lines += [f"vg{bit} g{bit} 0 0" for bit in range(5)]
    for number, (ratios, offset) in enumerate(samples):
        values = dict(fixed, vos=offset, **{f"ratio_{code}": ratio for code, ratio in enumerate(ratios)})
        card = " ".join(f"{name}={value:.10g}" for name, value in values.items())
        lines += [f".model model{number} saar_sense {card}",
                  f"rwire_p{number} sense_source_p sense_p{number} 2", f"rwire_n{number} sense_source_n sense_n{number} 2",
                  f"n{number} vdd 0 sense_p{number} sense_n{number} vref out{number} ibias clk g0 g1 g2 g3 g4 model{number}",
                  f"rload{number} out{number} 0 20k"]
    outputs = " ".join(f"v(out{number})" for number in range(len(samples)))
    lines += [".control", f"pre_osdi {osdi}"]
    for code in CODES:
        lines += [f"alter vg{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(5)]
        for name, volts in (("low", LOW_INPUT), ("high", HIGH_INPUT)):
            lines += [f"alter vsense_p dc = {volts}", "op", f"echo code {code} input {name}", f"print {outputs}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


PRINTED = re.compile(r"^v\(out(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
HEADING = re.compile(r"^code (\d+) input (low|high)\s*$", re.M)


def parse_batch(log, count):
    """{(sample, code): {'low': volts, 'high': volts}} from the batch log."""
    found = {}
    headings = list(HEADING.finditer(log))
    for position, heading in enumerate(headings):
        stop = headings[position + 1].start() if position + 1 < len(headings) else len(log)
        values = {int(number): float(volts) for number, volts in PRINTED.findall(log, heading.end(), stop)}
        if set(values) != set(range(count)):
            raise ModelError(f"code {heading.group(1)} input {heading.group(2)}: {len(values)} of {count} outputs printed")
        for number, volts in values.items():
            found.setdefault((number, int(heading.group(1))), {})[heading.group(2)] = volts
    if len(found) != count * len(CODES) or any(len(pair) != 2 for pair in found.values()):
        raise ModelError("the batch log lacks readings")
    return found


def run_batch(samples, osdi, fixed, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(sample_deck(samples, osdi, fixed))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise ModelError(f"ngspice failed on {deck}")
    return parse_batch(log, len(samples))


def population(count, seed, kit, strip_list):
    """(gains per code, offset) of every sample, from one seeded generator."""
    generator = np.random.default_rng(seed)
    nominal = gain_per_code(strip_list, kit)
    drawn = []
    for _ in range(count):
        draws = {name: tuple(generator.standard_normal(2)) for name, *_ in strip_list}
        offset = OFFSET_MEAN + OFFSET_SIGMA * generator.standard_normal()
        drawn.append((gain_per_code(strip_list, kit, draws) / nominal, offset))
    return drawn


def trim_sample(outputs, noise, generator):
    """(code, true residual %, status) of one sample's production trim on noisy readings."""
    def read(code):
        pair = outputs[code]
        return [pair["low"] + noise * generator.standard_normal()], [pair["high"] + noise * generator.standard_normal()]

    try:
        result = trim_code(read, noise=noise)
    except TrimError as error:
        return None, None, f"refused: {error}"
    pair = outputs[result.code]
    true = 100 * ((pair["high"] - pair["low"]) / (HIGH_INPUT - LOW_INPUT) / TARGET_GAIN - 1)
    return result.code, true, "within" if abs(true) <= TRIMMED_ERROR_PCT else "outside"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise ModelError("git cannot name the commit")
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m saar_sense.modelmc")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--osdi", default=str(ROOT / "build" / "saar_sense.osdi"))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_mc"))
    parser.add_argument("--out", default=str(ROOT / "model"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--source", default=str(MODEL_SOURCE))
    options = parser.parse_args(arguments)

    osdi = Path(options.osdi).resolve()
    if not osdi.is_file():
        sys.exit(f"{osdi} is missing: run make model first")
    parameters = read_parameters(options.parameters)
    names = model_parameter_names(options.source)
    fixed = {name: parameters[name] for name in names if not name.startswith("ratio_") and name != "vos" and name in parameters}
    missing = [name for name in names if name not in parameters and name != "vos"]
    if missing:
        sys.exit(f"{options.parameters} lacks model parameters: {', '.join(missing)}")
    noise = reading_noise(parameters["noise_v_rthz"], READING_SECONDS)

    kit = kit_mismatch()
    strip_list = strips(GAIN_NETWORK.read_text())
    drawn = population(options.samples, options.seed, kit, strip_list)
    samples = [(parameters_ratio * relative, offset) for relative, offset in drawn
               for parameters_ratio in [np.array([parameters[f"ratio_{code}"] for code in CODES])]]

    folder = Path(options.work)
    folder.mkdir(parents=True, exist_ok=True)
    batches = [samples[start:start + BATCH] for start in range(0, len(samples), BATCH)]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda item: run_batch(item[1], osdi, fixed, folder, f"batch{item[0]}"), enumerate(batches)))

    generator = np.random.default_rng(options.seed + 1)
    rows = []
    for batch, found in enumerate(results):
        for number in range(len(batches[batch])):
            outputs = {code: found[(number, code)] for code in CODES}
            rows.append((batch * BATCH + number + 1, *trim_sample(outputs, noise, generator)))

    within = sum(1 for row in rows if row[3] == "within")
    refused = sum(1 for row in rows if row[3].startswith("refused"))
    trimmed = [row[2] for row in rows if row[2] is not None]
    run = commit()
    header = [f"# generated by make model-mc (python3 -m saar_sense.modelmc --samples {options.samples} --seed {options.seed})",
              f"# at commit {run}, behavioural model with the parameters of {shown(options.parameters)}; do not edit"]
    summary = header + [f"samples = {len(rows)}", f"seed = {options.seed}", f"commit = {run}",
                        f"within_pct = {100 * within / len(rows):.2f}", f"refused = {refused}",
                        f"outside = {len(rows) - within - refused}",
                        f"reading_noise_uv = {noise * 1e6:.2f}",
                        f"worst_residual_pct = {max(trimmed, key=abs):+.4f}" if trimmed else "worst_residual_pct = none",
                        f"residual_sigma_pct = {np.std(trimmed):.4f}" if trimmed else "residual_sigma_pct = none"]
    out = Path(options.out)
    (out / "model_mc_summary.txt").write_text("\n".join(summary) + "\n")
    lines = header + ["sample,code,residual_pct,status"]
    lines += [f"{sample},{'' if code is None else code},{'' if residual is None else f'{residual:+.4f}'},"
              f"{status.split(':')[0]}" for sample, code, residual, status in rows]
    (out / "model_mc_samples.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(summary[2:]))
    for sample, code, residual, status in rows:
        if status.startswith("refused"):
            print(f"sample {sample} {status}")


if __name__ == "__main__":
    main()
