"""The combiner through the stock OpenROAD flow on ihp-sg13g2, timed when routed at the slow and fast corners.

The folder to work in is the first argument, or $SIGNOFF_DIR, or else build/flow. The flow's own folders in it
are made afresh on every run.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "combiner.sdc"
STA = FLOW / "sta.tcl"
TOOLS = ["make", "yosys", "openroad", "klayout"]
SETTINGS = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


class FlowError(RuntimeError):
    pass


# reports

def worst_slack(text, kind):
    """The slack that report_worst_slack printed for kind (max or min), exactly once, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the timing log holds {len(found)} lines of worst slack {kind}, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise FlowError(f"worst slack {kind} {found[0]!r} is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is {found[0]}, so no path of that kind is constrained")
    return value


def route_violations(log, report):
    """Violations left by detailed routing, from its log and its DRC report, which must agree."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    left = int(counts[-1])
    listed = re.findall(r"^\s*violation type:", report, re.MULTILINE)
    if report.strip() and not listed:
        raise FlowError("the DRC report holds text but no violation")
    if len(listed) != left:
        raise FlowError(f"the routing log counts {left} violations and its DRC report lists {len(listed)}")
    return left


def unannotated(text):
    """Driver pins without parasitics in a report_parasitic_annotation listing, less outputs that drive no net."""
    floating = set(re.findall(r"^floating output (\S+)$", text, re.MULTILINE))
    whole = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if whole is None or partial is None:
        raise FlowError("the timing log has no parasitic annotation report")
    drivers = [line.strip().replace("\\", "") for line in whole.group(2).splitlines()]
    if len(drivers) != int(whole.group(1)):
        raise FlowError(f"{whole.group(1)} unannotated drivers are counted and {len(drivers)} listed")
    missing = [pin for pin in drivers if pin not in floating]
    return missing + [f"{partial.group(1)} partially annotated"] * (partial.group(1) != "0")


def unconstrained(text):
    """Warnings of check_setup, such as unclocked registers or ports without delays."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)


# runs

def run(command, folder, log, environment=None):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise FlowError(f"{command[0]} did not start: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} cannot be read: {error}") from error


def settings(make, folder):
    """The flow's folders and libraries as its Makefile sets them for this design."""
    text = run([*make, *(f"print-{name}" for name in SETTINGS)], folder, "settings.log")
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in SETTINGS if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow's Makefile does not give {', '.join(missing)}")
    return values


def flow(folder):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    absent = [tool for tool in TOOLS if shutil.which(tool) is None]
    if absent:
        raise FlowError(f"{', '.join(absent)} not on the path")
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / part, ignore_errors=True)

    make = ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            "NUM_CORES=1"]
    values = settings(make, folder)
    run([*make, "finish"], folder, "flow.log")

    reports = folder / "timing"
    reports.mkdir(exist_ok=True)
    environment = os.environ | {name: values[name] for name in SETTINGS} | {
        "COMBINER_SDC": str(SDC), "COMBINER_REPORTS": str(reports)}
    timing = run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA)], folder, "timing.log", environment)

    problems = unannotated(timing) + unconstrained(timing)
    if problems:
        raise FlowError(f"the routed design is not fully timed: {'; '.join(problems)}")
    routing = read(Path(values["LOG_DIR"]) / "5_2_route.log")
    drc = read(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt")
    return {
        "setup_slack_ns": worst_slack(timing, "max"),
        "hold_slack_ns": worst_slack(timing, "min"),
        "route_violations": route_violations(routing, drc),
    }


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: flow.py [FOLDER]")
    place = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    folder = Path(place).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        figures = flow(folder)
    except FlowError as error:
        print(f"flow failed: {error}")
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures |= {"wall_s": time.monotonic() - start, "cpu_s": used.ru_utime + used.ru_stime}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
