#!/usr/bin/env python3
"""Take the trim decoder through the stock OpenROAD flow on ihp-sg13g2 and time the routed result.

Prints route_violations and the worst setup and hold slack at the slow and fast corners.
Run from anywhere: python3 scripts/flow.py [--work DIR] [--jobs N]
"""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGE = "ihp-sg13g2/trim_decoder/base"
OUTPUTS = 64
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

KIT_LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def route_violations(metrics_path, report_path):
    """Violations left by detailed routing, from its metrics and its DRC report."""
    if not metrics_path.is_file():
        raise FlowError(f"missing {metrics_path}")
    if not report_path.is_file():
        raise FlowError(f"missing {report_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path}: no count of routing violations")
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def read_slacks(text):
    """Worst setup and hold slack from one corner's OpenSTA log."""
    timed = re.findall(r"^timed_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(timed) != 1:
        raise FlowError("count of timed outputs not printed")
    if int(timed[0]) != OUTPUTS:
        raise FlowError(f"only {timed[0]} of {OUTPUTS} outputs are timed")

    slacks = {}
    for check, kind in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"worst {kind} slack printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack {values[0]!r} is not a number") from None
        if not abs(value) < 1e6:
            raise FlowError(f"worst {kind} slack {values[0]} is not a timed path")
        slacks[kind] = value
    return slacks


def run_flow(work, jobs):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={jobs}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "make.log").read_text().splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'make.log'}")


def run_sta(work, corner, liberty):
    results = work / "results" / STAGE
    environment = dict(os.environ,
                       LIBERTY=str(liberty),
                       NETLIST=str(results / "6_final.v"),
                       SPEF=str(results / "6_final.spef"),
                       SDC=str(SDC))
    for name in ("NETLIST", "SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    log = work / f"sta_{corner}.log"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            cwd=work, capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA exited with {result.returncode} at the {corner} corner, see {log}")
    if re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA reported an error at the {corner} corner, see {log}")
    return read_slacks(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    arguments = parser.parse_args()

    work = arguments.work.resolve()
    inside_project = work == ROOT or ROOT in work.parents
    if inside_project and (ROOT / "build") not in work.parents:
        print(f"flow: work folder {work} must lie under build/", file=sys.stderr)
        return 1

    # only the flow's own folders are cleared, never the work folder itself
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    try:
        run_flow(work, arguments.jobs)
        violations = route_violations(work / "logs" / STAGE / "5_2_route.json",
                                      work / "reports" / STAGE / "5_route_drc.rpt")
        slacks = {corner: run_sta(work, corner, liberty) for corner, liberty in CORNERS.items()}
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {time.monotonic() - start:.0f} s, "
          f"{usage.ru_utime + usage.ru_stime:.0f} CPU-s, in {work}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
