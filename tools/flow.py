#!/usr/bin/env python3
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
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "iqcal.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "iqcal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained path as 1e30
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


# REPORT PARSERS
def worst_slack(text: str, side: str) -> float:
    """The one 'worst slack max|min' figure of an OpenSTA report, in ns."""
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {side}: {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"worst slack {side} is {found[0]}, so no path was timed")
    return value


def worst_over_corners(reports: dict) -> tuple:
    """Worst setup and hold slack over the corners' OpenSTA reports."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report for corner {', '.join(missing)}")
    setup = min(worst_slack(reports[corner], "max") for corner in CORNERS)
    hold = min(worst_slack(reports[corner], "min") for corner in CORNERS)
    return setup, hold


def last_count(pattern: str, text: str, what: str) -> int:
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"the routing log gives no {what}")
    return int(found[-1])


def drc_violations(report: str, log: str) -> int:
    """Detailed-routing violations: the DRC report's entries, checked against the log's count."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log,
                        "detailed-routing violation count")
    if entries != logged:
        raise FlowError(f"DRC report holds {entries} violations, the log counts {logged}")
    return entries


def antenna_violations(report: str, log: str) -> int:
    """Nets that break the antenna rule at the final check, from the log's count."""
    nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log,
                      "antenna violation count")
    if (nets == 0) != (report.strip() == ""):
        raise FlowError(f"the antenna report does not match the log's {nets} violating nets")
    return nets


def existing(path: Path) -> Path:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path: Path) -> str:
    return existing(path).read_text(errors="replace")


# FLOW
def run_logged(command: list, log: Path, env: dict = None) -> None:
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("\n".join(tail + [f"{command[0]} failed with status {status}, log {log}"]))


def flow_variable(make: list, name: str) -> list:
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.*)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow does not give {name}")
    return found[0].split()


def main() -> int:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    start = time.monotonic()

    run_logged(make + ["finish"], run / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_log = read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    violations = (drc_violations(read(reports / "5_route_drc.rpt"), route_log)
                  + antenna_violations(read(reports / "drt_antennas.log"), route_log))

    # Each corner is timed in its own session, with only that corner's Liberty loaded.
    timing = {}
    for corner in CORNERS:
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise FlowError(f"expected one Liberty file at the {corner} corner, got {libraries}")
        env = dict(os.environ, STA_LIBERTY=libraries[0], STA_NETLIST=str(existing(results / "6_final.v")),
                   STA_SPEF=str(existing(results / "6_final.spef")), STA_SDC=str(SDC),
                   STA_DESIGN=DESIGN)
        log = run / f"sta_{corner}.log"
        run_logged(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)], log, env)
        timing[corner] = read(log)
        print(f"corner {corner}: setup slack {worst_slack(timing[corner], 'max'):.4f} ns, "
              f"hold slack {worst_slack(timing[corner], 'min'):.4f} ns")
    setup, hold = worst_over_corners(timing)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {time.monotonic() - start:.0f} s of wall time and "
          f"{used.ru_utime + used.ru_stime:.0f} s of CPU time")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
