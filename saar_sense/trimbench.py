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

from .trim import TrimError, error_pct, trim_code

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_reading.sp"
MEASURE = re.compile(r"^(v5|v25)\s*=\s*(\S+)", re.M)

# the simulation is noiseless, so repeats agree to the solver's tolerance
SIMULATION_NOISE = 20e-6


def deck_body():
    """The reading deck without its title, .end and the includes that the header and netlist replace."""
    lines = DECK.read_text().splitlines()[1:]
    kept = [line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(line.replace("../spice/", f"{ROOT}/spice/").replace("channel.spice", f"{ROOT}/benches/channel.spice")
                     if line.startswith(".include") else line for line in kept)


def reading(code, folder, vdd=None, temp=None, vcm=0.0):
    """(v5, v25) in volts at one code, each from its own ngspice run."""
    name = f"code{code}" + ("_production" if vdd is not None else "_corner")
    conditions = [f".param code={code} vcm={vcm}"]
    if vdd is not None:
        conditions += [f".temp {temp}"]

    # the reading deck sets vdd=1.8 after the header, and the later .param wins, so the corner's supply is set again last
    supply = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    deck = "\n".join([f"* trim reading {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"', deck_body(),
                      *conditions, f".param vdd={supply}", ".end", ""])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = dict((key, float(value)) for key, value in MEASURE.findall(log) if re.fullmatch(r"[-+0-9.eE]+", value))
    if done.returncode != 0 or set(found) != {"v5", "v25"} or re.search(r"(?m)^\s*(Error|error:)", log):
        raise RuntimeError(f"ngspice failed at code {code}; see {path.with_suffix('.log')}")
    if vdd is not None and "TEMP = 27.0" not in log:
        raise RuntimeError(f"the production run did not run at 27 C; see {path.with_suffix('.log')}")
    pin = re.search(r"(?m)^vdd\s+([-+0-9.eE]+)\s*$", log)
    if not pin or abs(float(pin.group(1)) - supply) > 0.01:
        raise RuntimeError(f"VDD at the pin is not {supply} V; see {path.with_suffix('.log')}")
    return [found["v5"]], [found["v25"]]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0"))
    try:
        result = trim_code(lambda code: reading(code, folder, vdd=1.8, temp=27), noise=SIMULATION_NOISE)
        v5, v25 = reading(result.code, folder, vcm=vcm)
        error = error_pct(v5, v25, noise=SIMULATION_NOISE)
    except TrimError as error:
        sys.exit(f"trim refused the part: {error}")
    print(f"code = {result.code}")
    print(f"gain_trimmed = {result.gain:.7g}")
    print(f"residual_pct = {abs(result.residual_pct):.6g}")
    print(f"error_pct = {abs(error):.6g}")


if __name__ == "__main__":
    main()
