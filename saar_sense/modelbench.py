"""Parameters of the behavioural model from block benches, then the closed-loop bandwidth of the model and of the transistors.

Run by signoff as a command bench at each corner.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import figures
from .measure import MeasureError, f3db, period_mean
from .modelfit import (chopping_efficiency, fit_open_loop, noise_fit, output_resistance, slope, strip_capacitance,
                       switched_resistance)
from .waveform import WaveformError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "saar_sense.osdi"
CODES = range(32)
LEVELS = ("opamp", "saar_sense")
CHOPPING = 2e6
PERIOD = 1 / CHOPPING

# aux_switched: +step for ten periods, then -step; eight periods fitted in each
STEP = 2e-3
PLUS_WINDOW = (2 * PERIOD, 10 * PERIOD)
MINUS_WINDOW = (12 * PERIOD, 20 * PERIOD)
NOISE_SPOT = 1e3

# fixed: the supply term is flat above 1 Hz, and the bias pin sinks 10 uA at 0.6 V
FIXED = {"fps": 1.0, "rbias": 60e3}

# load of the open-loop bench: 20 kohm, 20 pF and the feedback network
LOAD_RESISTANCE = 20e3
LOAD_CAPACITANCE = 20e-12
NETWORK_RESISTANCE = 204e3
ROUT_FREQUENCY = 1e6
NETWORK_FREQUENCY = 100e3

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
ERROR = re.compile(r"(?m)^\s*(Error|error:)|simulation interrupted|model issue|unknown parameter", re.I)


class BenchError(RuntimeError):
    pass


def load_impedance(frequencies):
    return 1 / (1 / LOAD_RESISTANCE + 1 / NETWORK_RESISTANCE + 2j * math.pi * np.asarray(frequencies) * LOAD_CAPACITANCE)


def body(path):
    """A deck without its title and .end, its relative includes made absolute.

    Includes of leaf cells are dropped, because SIGNOFF_NETLIST holds them, the
    drawn ones as extracted.
    """
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".include"):
            target = (path.parent / line.split(None, 1)[1].strip().strip('"')).resolve()
            if target.parent == ROOT / "spice" and target.stem not in LEVELS:
                continue
            line = f'.include "{target}"'
        lines.append(line)
    return "\n".join(lines)


class Bench:
    def __init__(self, folder, header, netlist, vdd, vcm):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vcm = vcm

    def run(self, name, text, netlist=True, wanted=()):
        """Run one deck in the folder and return its log and the figures that it echoed."""
        includes = [f'.include "{self.header}"'] + ([f'.include "{self.netlist}"'] if netlist else [])
        deck = "\n".join([f"* model bench {name}", *includes, text, f".param vdd={self.vdd} vcm={self.vcm}", ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or ERROR.search(log):
            raise BenchError(f"ngspice failed in {name}; see {path.with_suffix('.log')}")
        found = {}
        for key, value in FIGURE.findall(log):
            try:
                found[key] = float(value)
            except ValueError:
                raise BenchError(f"{name}: {key} = {value} is not a number; see {path.with_suffix('.log')}") from None
        missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
        if missing:
            raise BenchError(f"{name} did not print {', '.join(missing)}; see {path.with_suffix('.log')}")
        return log, found

    def data(self, name):
        return read_wrdata(self.folder / name)


def open_loop_parameters(bench):
    bench.run("open_loop", body(BLOCKS / "open_loop.sp"))
    measured = bench.data("open_loop.dat")
    frequencies = column(measured, "frequency").real
    gain = column(measured, "gain")
    current = column(measured, "input_current")
    voltage = column(measured, "input_voltage")

    output = bench.data("output.dat")
    output_frequencies = column(output, "frequency").real
    rout = output_resistance(output_frequencies, column(output, "impedance"), load_impedance(output_frequencies), ROUT_FREQUENCY)

    fitted, rms = fit_open_loop(frequencies, gain, load_impedance(frequencies), rout)
    spot = int(np.argmin(np.abs(frequencies - ROUT_FREQUENCY)))
    cin = abs((current[spot] / voltage[spot]).imag) / (2 * math.pi * frequencies[spot])
    loop = {"a0": fitted["a0"], "fp1": fitted["fp1"], "fp2": fitted["fp2"], "fn": fitted["fn"],
            "fx": fitted["fn"] * (1 + fitted["kx"]), "rout": rout, "cin": cin}
    return loop, rms


def gate_parameters(bench):
    _, found = bench.run("aux_gate", body(BLOCKS / "aux_gate.sp"), wanted=["gate_f"])
    return {"rsc": switched_resistance(CHOPPING, found["gate_f"])}, found["gate_f"]


def switched_parameters(bench):
    """Chopping efficiency of the aux path, and R_sc from the mean input current as a cross-check."""
    bench.run("aux_switched", body(BLOCKS / "aux_switched.sp") + f"\n.param step={STEP}")
    slopes = {}
    for name in ("aux_switched.dat", "aux_static.dat"):
        data = bench.data(name)
        t, integrator = column(data, "time"), column(data, "integrator")
        slopes[name] = [slope(t, integrator, *window) for window in (PLUS_WINDOW, MINUS_WINDOW)]
    eta = chopping_efficiency(slopes["aux_switched.dat"], slopes["aux_static.dat"], STEP)

    data = bench.data("aux_switched.dat")
    t, current = column(data, "time"), column(data, "differential")
    plus = period_mean(t, current, PLUS_WINDOW[0], PERIOD, 8)
    minus = period_mean(t, current, MINUS_WINDOW[0], PERIOD, 8)
    if plus - minus <= 0:
        raise BenchError("aux_switched: the chopped input draws no current against the step")
    return eta, 2 * STEP / (plus - minus)


def ratio_parameters(bench):
    wanted = ["r1_ohm", "network_phase_100k"] + [f"ratio_{code}" for code in CODES]
    _, found = bench.run("gain_ratio", body(BLOCKS / "gain_ratio.sp"), wanted=wanted)
    strips = strip_capacitance(found["network_phase_100k"], NETWORK_FREQUENCY, found["r1_ohm"], found["ratio_16"])
    return {"r1": found["r1_ohm"], **{f"ratio_{code}": found[f"ratio_{code}"] for code in CODES}, "cr": strips}


def static_parameters(bench):
    _, found = bench.run("channel_static", body(BLOCKS / "channel_static.sp"), wanted=["signal_gain", "supply_gain"])
    noise = bench.data("noise.dat")
    en, corner = noise_fit(column(noise, "frequency").real, np.abs(column(noise, "density")))
    if found["signal_gain"] <= 0:
        raise BenchError("channel_static: no signal gain at 20 kHz")
    return {"psr": found["supply_gain"] / found["signal_gain"], "en": en, "fnoise": corner}


def transistor_bandwidth(bench):
    """The bandwidth deck with chopping on, also writing vref, and its figures."""
    text = body(ROOT / "benches" / "bandwidth.sp")
    text, count = re.subn(r"(?m)^(wrdata bandwidth\.dat .*)$", r"\1 v(vref)", text)
    if count != 1:
        raise BenchError("benches/bandwidth.sp has no single wrdata line for bandwidth.dat")
    bench.run("bandwidth", text)
    data = bench.data("bandwidth.dat")
    result = figures.bandwidth(data)

    gains = [result[f"gain_{int(tone / 1e3)}k"] for tone in figures.TONES]
    return result["f3db_khz"] * 1e3, gains, residual_offset(data, gains[0])


def residual_offset(data, gain):
    """Input-referred offset from the means over the tone window, which holds whole periods of every tone."""
    t = column(data, "time")
    window = figures.TONE_STOP - figures.TONE_START
    differential = column(data, "v(sense_p)") - column(data, "v(sense_n)")
    level = period_mean(t, column(data, "v(out)") - column(data, "v(vref)"), figures.TONE_START, window, 1)
    return level / gain - period_mean(t, differential, figures.TONE_START, window, 1)


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model saar_sense_model saar_sense {values}"


MODEL_DECK = """\
.subckt saar_sense vdd vss sense_p sense_n vref out ibias clk g0 g1 g2 g3 g4
nchannel vdd vss sense_p sense_n vref out ibias clk g0 g1 g2 g3 g4 saar_sense_model
.ends saar_sense
{card}
.include "{channel}"

* supply through 1 ohm, static clock
vsup vsup 0 {{vdd}}
rsup vsup vdd 1
isense 0 rail_p dc 0 ac 1
vclock clk_source 0 0

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* closed-loop response
ac dec 50 1k 1meg
let gain_vv = mag(v(out)/(v(sense_p) - v(sense_n)))
wrdata closed_loop_model.dat gain_vv

* tones of the transistor bench
{tones}

* dc gain at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  dc isense -2.5 2.5 5
  let gain = (v(out)[1] - v(out)[0])/((v(sense_p)[1] - v(sense_n)[1]) - (v(sense_p)[0] - v(sense_n)[0]))
  echo "gain_code_$code = $&gain"
end
.endc
"""


def model_closed_loop(bench, parameters):
    tones = "\n".join(f"ac lin 1 {tone:g} {tone:g}\nlet tone = mag(v(out)/(v(sense_p) - v(sense_n)))\n"
                      f'echo "tone_{index} = $&tone"' for index, tone in enumerate(figures.TONES))
    text = MODEL_DECK.format(card=model_card(parameters), channel=ROOT / "benches" / "channel.spice", osdi=OSDI, tones=tones)
    wanted = [f"tone_{index}" for index in range(len(figures.TONES))] + [f"gain_code_{code}" for code in CODES]
    _, found = bench.run("model", text, netlist=False, wanted=wanted)
    gains = [found[f"tone_{index}"] for index in range(len(figures.TONES))]
    bandwidth = f3db(np.array(figures.TONES), np.array(gains), gains[0])
    response = bench.data("closed_loop_model.dat")
    return bandwidth, gains, {code: found[f"gain_code_{code}"] for code in CODES}, response


def write_csv(path, frequencies, gains):
    rows = ["frequency_hz,gain_vv"] + [f"{frequency:.9g},{gain:.9g}" for frequency, gain in zip(frequencies, gains)]
    path.write_text("\n".join(rows) + "\n")


def write_parameters(path, corner, parameters, derived):
    lines = [f"# behavioural model parameters at {corner}, SI units", "# model card"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    lines += ["# closed loop of the model and figures of the fit"]
    lines += [f"{name} {value:.9g}" for name, value in derived.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; run it through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vcm = float(os.environ.get("SIGNOFF_VCM", "0"))
    if not OSDI.is_file():
        sys.exit(f"model bench: {OSDI} is missing; run make model")
    bench = Bench(folder, header, netlist, vdd, vcm)

    try:
        loop, rms = open_loop_parameters(bench)
        gate, gate_f = gate_parameters(bench)
        eta, rsc_chopped = switched_parameters(bench)
        ratios = ratio_parameters(bench)
        static = static_parameters(bench)
        transistors, transistor_gains, offset = transistor_bandwidth(bench)

        parameters = {"r1": ratios.pop("r1"), **ratios, **gate, "cin": loop.pop("cin"), **loop, "eta": eta, "vos": offset, **static, **FIXED}
        model, model_gains, code_gains, response = model_closed_loop(bench, parameters)
    except (BenchError, MeasureError, WaveformError, OSError) as error:
        sys.exit(f"model bench: {error}")

    error_pct = abs(model - transistors) / transistors * 100
    noise_1k = parameters["en"] * math.sqrt(1 + parameters["fnoise"] / NOISE_SPOT)
    derived = {**{f"gain_code_{code}": gain for code, gain in code_gains.items()},
               "offset_v": offset, "tau_s": 1 / (2 * math.pi * model), "noise_v_rthz": noise_1k,
               "gbw_hz": parameters["a0"] * parameters["fp1"], "gate_capacitance_f": gate_f, "rsc_chopped_ohm": rsc_chopped,
               "f3db_model_hz": model, "f3db_transistors_hz": transistors, "open_loop_fit_rms": rms}
    write_parameters(folder / "parameters.txt", corner, parameters, derived)
    write_csv(folder / "closed_loop_model.csv", column(response, "frequency").real, np.abs(column(response, "gain_vv")))
    write_csv(folder / "closed_loop_transistors.csv", figures.TONES, transistor_gains)

    printed = {"bw_error_pct": error_pct, "f3db_model_khz": model / 1e3, "f3db_transistors_khz": transistors / 1e3,
               "gbw_mhz": derived["gbw_hz"] / 1e6, "fx_khz": parameters["fx"] / 1e3, "fx_chopped_khz": eta * parameters["fx"] / 1e3,
               "fn_khz": parameters["fn"] / 1e3, "eta": eta,
               "fp2_mhz": parameters["fp2"] / 1e6, "rout_ohm": parameters["rout"], "rsc_kohm": parameters["rsc"] / 1e3, "rsc_chopped_kohm": rsc_chopped / 1e3,
               "cgate_ff": gate_f * 1e15, "ratio_code16": parameters["ratio_16"], "gain_code16": code_gains[16],
               "psrr_db": -20 * math.log10(parameters["psr"]), "offset_uv": offset * 1e6, "noise_nv": noise_1k * 1e9,
               "noise_corner_khz": parameters["fnoise"] / 1e3, "fit_rms": rms}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
