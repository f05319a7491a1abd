"""The trim state machine through the kit's OpenROAD flow, with its routing and timing figures.

Run by signoff as a command bench with no corners. The flow works in a folder
outside the project and the kit, TRIM_FLOW_WORK or a new one under the system's
temporary folder. A new folder is removed after a run that gave every figure,
once its logs are copied to SIGNOFF_DIR.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "flow.sh"
RESULTS = Path("results") / "sky130hd" / "trim_fsm" / "base"
LOGS = Path("logs") / "sky130hd" / "trim_fsm" / "base"
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def drc_violations(route_log):
    """Violations left by the last iteration of the detailed router."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed routing log has no count of violations")
    return int(counts[-1])


def antenna_violations(route_log):
    """Antenna violations of the last check_antennas after routing, nets or pins, whichever is more."""
    nets = re.findall(r"Found (\d+) net violations", route_log)
    pins = re.findall(r"Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise FlowError("the detailed routing log has no count of antenna net and pin violations")
    return max(int(nets[-1]), int(pins[-1]))


def unrouted_nets(log):
    counts = re.findall(r"^unrouted_nets = (\d+)$", log, re.M)
    if len(counts) != 1:
        raise FlowError("the count of unrouted nets is missing")
    return int(counts[0])


def worst_slack(sta_log):
    """Worst of setup and hold slack in ns from one corner's OpenSTA log."""
    if re.search(r"^Error", sta_log, re.M):
        raise FlowError("OpenSTA reported an error")
    setup = re.findall(rf"^worst slack max {NUMBER}$", sta_log, re.M)
    hold = re.findall(rf"^worst slack min {NUMBER}$", sta_log, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError("OpenSTA's log lacks one worst setup or hold slack")
    return min(float(setup[0]), float(hold[0]))


def figures(work):
    """violations, slack_slow_ns and slack_fast_ns from a finished flow folder."""
    work = Path(work)
    route_log = _read(work / LOGS / "5_2_route.log")
    violations = drc_violations(route_log) + antenna_violations(route_log) + unrouted_nets(_read(work / "unrouted.log"))
    return {
        "violations": violations,
        "slack_slow_ns": worst_slack(_read(work / "sta_slow.log")),
        "slack_fast_ns": worst_slack(_read(work / "sta_fast.log")),
    }


def keep_logs(work, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in [work / "flow.log", work / LOGS / "5_2_route.log", work / "unrouted.log",
                 work / "sta_slow.log", work / "sta_fast.log"]:
        if path.is_file():
            shutil.copy(path, folder / path.name)


def main():
    given = os.environ.get("TRIM_FLOW_WORK")
    work = Path(given or tempfile.mkdtemp(prefix="saar_sense_trim_flow_"))
    print(f"flow folder {work}")
    began = time.monotonic()
    done = subprocess.run(["bash", str(SCRIPT), work], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"trim_flow: {SCRIPT.name} failed\n{done.stdout}{done.stderr}")
    try:
        found = figures(work)
    except FlowError as problem:
        sys.exit(f"trim_flow: {problem} in {work}")
    keep_logs(work, Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_flow")))
    if not given:
        shutil.rmtree(work)
    print(f"flow took {(time.monotonic() - began) / 60:.1f} minutes")
    print(f"violations = {found['violations']}")
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    main()
