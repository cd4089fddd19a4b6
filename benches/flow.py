# ==============================================================================
# flow.py   routed ORFS run of wake_sequencer and its figures
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "logic" / "flow" / "run.sh"
SDC = ROOT / "logic" / "flow" / "constraint.sdc"

FLOW_MINUTES = 25
STA_MINUTES = 5
SETTINGS = ("CORNERS", "RESULTS_DIR", "LOG_DIR")
DRC_METRIC = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)

# The flow's own final report gives one slack over both corners, with a single
# extraction. Each corner is therefore timed again in its own OpenSTA session,
# on 6_final.odb and 6_final.spef with that corner's Liberty and the committed
# SDC, which holds the 5 % derate.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(metrics_path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{metrics_path} has no valid {DRC_METRIC}")
    return value


def worst_slacks(log_path):
    """Setup and hold slack in ns from one corner's OpenSTA log."""
    found = {}
    for kind, text in SLACK.findall(read_text(log_path)):
        if kind in found:
            raise FlowError(f"{log_path} gives the {kind} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{log_path}: {kind} slack '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{log_path}: {kind} slack is {text}, so no path was timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{log_path} has no worst {kind} slack")
    return found["max"], found["min"]


def worst_corner(slacks):
    """Worst setup and worst hold over a mapping of corner to (setup, hold)."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def make_settings(text, names):
    """Values of the print-NAME targets in the output of make."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log_path, minutes):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log_path}") from None
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log_path}\n"
                        + "\n".join(tail))


def query(work, names):
    log_path = work / "settings.log"
    run(["bash", str(RUN), str(work)] + [f"print-{name}" for name in names], log_path, 2)
    return make_settings(read_text(log_path), names)


def corner_sta(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    log_path = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=" ".join(liberty), odb=results / "6_final.odb",
                                        sdc=SDC, spef=results / "6_final.spef"))
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on the path")
    run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log_path,
        STA_MINUTES)
    return worst_slacks(log_path)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()

    # Fresh run
    # Earlier results are removed first to avoid reading a stale 6_final.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["bash", str(RUN), str(work)], work / "flow.log", FLOW_MINUTES)

    # Final results
    settings = query(work, SETTINGS)
    results = Path(settings["RESULTS_DIR"])
    logs = Path(settings["LOG_DIR"])
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        path = results / name
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"{path} is missing or empty")
    read_text(logs / "6_report.log")
    violations = route_violations(logs / "5_2_route.json")

    # Corner timing
    corners = settings["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow times corners {corners}, not slow and fast")
    libraries = query(work, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    slacks = {}
    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        slacks[corner] = corner_sta(work, corner, liberty, results)
    setup, hold = worst_corner(slacks)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
