#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "sinc3"
RTL = ROOT / "rtl" / "felspar_sinc3.sv"


def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.stdout.write(log.read_text()[-4000:])
        sys.exit(f"error: {command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name, source):
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"error: {source} printed {len(values)} lines of {name}")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(ROOT / "model" / "felspar_mod.sv"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not options.out:
        sys.exit("error: no run folder, give --out or SIGNOFF_DIR")
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(options.model).resolve()
    for source in (model, RTL, BENCH / "sinc3_tb.sv", BENCH / "reset_tb.sv"):
        if not source.is_file():
            sys.exit(f"error: missing {source}")

    # model into the decimator, verilator
    run(["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1", "-Wno-fatal",
         "--timescale", "1ns/1ps", "--top-module", "sinc3_tb", "--Mdir", "sinc3_obj",
         "-o", "sinc3_sim", str(model), str(RTL), str(BENCH / "sinc3_tb.sv")],
        folder, "sinc3_build.log")
    text = run([str(folder / "sinc3_obj" / "sinc3_sim")], folder, "sinc3_sim.log")
    failures = figure(text, "failures", "the sinc3 bench")
    checked = figure(text, "checked_words", "the sinc3 bench")
    for line in text.splitlines():
        if line.startswith("fail at"):
            print(line)
    if checked <= 0:
        sys.exit("error: the sinc3 bench checked no word")

    # reset, icarus, on the rtl and on a quick synthesis to the typical cells
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    cell_models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    for source in [liberty] + cell_models:
        if not source.is_file():
            sys.exit(f"error: missing {source}")
    run(["yosys", "-q", "-l", "synth.log", "-p",
         f"read_verilog -sv {RTL}; synth -top felspar_sinc3 -flatten; "
         f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
         "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
         "write_verilog -noattr gates.v"], folder, "synth_run.log")
    netlists = {"rtl": [str(RTL)],
                "gates": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + [str(m) for m in cell_models]
                + [str(folder / "gates.v")]}
    unknowns = {}
    for view, sources in netlists.items():
        run(["iverilog", "-g2012", "-o", f"reset_{view}"] + sources + [str(BENCH / "reset_tb.sv")],
            folder, f"reset_{view}_build.log")
        text = run(["vvp", "-n", f"reset_{view}"], folder, f"reset_{view}_sim.log")
        unknowns[view] = figure(text, "reset_unknowns", f"the {view} reset test")
        clocks = figure(text, "reset_clocks", f"the {view} reset test")
        if clocks <= 0:
            sys.exit(f"error: the {view} reset test counted no clock")

    print(f"checked_words = {checked}")
    print(f"failures = {failures}")
    print(f"reset_clocks = {clocks}")
    print(f"reset_unknowns_rtl = {unknowns['rtl']}")
    print(f"reset_unknowns_gates = {unknowns['gates']}")
    print(f"reset_unknowns = {sum(unknowns.values())}")


if __name__ == "__main__":
    main()
