#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "felspar_sinc3"
PLATFORM = "sky130hd"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def need(path):
    if not path.is_file():
        sys.exit(f"error: missing {path}")
    return path


def single(pattern, text, source):
    values = re.findall(pattern, text, re.MULTILINE | re.DOTALL)
    if len(values) != 1:
        sys.exit(f"error: {source}: {len(values)} matches of {pattern!r}")
    return values[0]


def run(command, folder, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.stdout.write(log.read_text(errors="replace")[-4000:])
        sys.exit(f"error: {command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def route_violations(reports, logs):
    # the router's last count, checked against its final report
    log = need(logs / "5_2_route.log").read_text(errors="replace")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        sys.exit("error: the detailed-route log gives no violation count")
    report = need(reports / "5_route_drc.rpt").read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        sys.exit(f"error: the route log ends on {counts[-1]} violations, its report lists {listed}")
    return listed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not options.out:
        sys.exit("error: no run folder, give --out or SIGNOFF_DIR")
    folder = Path(options.out).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"error: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    # yosys's abc hangs on a long TMPDIR
    environment = dict(os.environ, FELSPAR_ROOT=str(ROOT), WORK_HOME=str(work), TMPDIR="/tmp",
                       NUM_CORES="2", TERM=os.environ.get("TERM", "dumb"))

    start = time.monotonic()
    run(["make", "-f", str(need(flow_home / "Makefile")),
         f"DESIGN_CONFIG={need(FLOW / 'config.mk')}"], work, folder / "flow.log", environment)
    wall = time.monotonic() - start

    tail = f"{PLATFORM}/{DESIGN}/base"
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    violations = route_violations(reports, logs)

    # each corner in its own session, on the routed design and its extracted parasitics
    setup = {}
    hold = {}
    for corner, lib in CORNER_LIBS.items():
        timing = dict(environment, TIMING_LIB=str(need(library / lib)),
                      TIMING_ODB=str(need(results / "6_final.odb")),
                      TIMING_SPEF=str(need(results / "6_final.spef")),
                      TIMING_SDC=str(need(FLOW / f"{DESIGN}.sdc")))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(need(FLOW / "sta.tcl"))],
                   work, folder / f"sta_{corner}.log", timing)
        setup[corner] = float(single(r"^setup_slack_ns = (-?[\d.]+(?:e-?\d+)?)$", text, corner))
        hold[corner] = float(single(r"^hold_slack_ns = (-?[\d.]+(?:e-?\d+)?)$", text, corner))
        problems = single(r"^check_setup begin\n(.*?)^check_setup end$", text, corner)
        if problems.strip():
            sys.exit(f"error: check_setup at the {corner} corner:\n{problems}")

    # cell count and area of the finished design
    report = need(logs / "6_report.log").read_text(errors="replace")
    area = float(single(r"^Design area ([\d.]+) um\^2", report, "6_report.log"))
    netlist = need(results / "6_final.v").read_text(errors="replace")
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", netlist, re.MULTILINE))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
