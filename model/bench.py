#!/usr/bin/env python3
"""Command benches of the real-number model: model (SNDR and g1 gain) and agreement (x1 against transistors)."""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
import fit  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402

AMPLITUDE = 0.5
# DC transfer from the fitted loop at these inputs, full scale
DC_LEVEL = 0.5

# The noise-free loop with a coherent tone falls into one periodic orbit, and its in-band noise moves
# by up to 2 dB when a parameter is rounded to six digits, so the g1 gain takes the mean noise power
# of records whose inputs differ by these offsets (full scale, at most -83 dBFS and outside the band)
G1_OFFSETS = [k * 1e-5 for k in range(8)]
TONE_BIN = 103
POINTS = 65536
WARMUP = 1024

# one record's SNDR moves by about 0.7 dB with its noise seed, so the figure is that of the mean
# signal and mean noise power of these seeds
SEEDS = range(1, 9)

# agreement: reset, warm-up and measured clocks of the transistor run, sine period in clocks
AGREEMENT_RESETS = 8
AGREEMENT_WARMUP = 16
AGREEMENT_CLOCKS = 160
AGREEMENT_CYCLE = 40


class BenchError(Exception):
    pass


def verilog_real(value):
    text = repr(float(value))
    if not math.isfinite(float(value)):
        raise BenchError(f"parameter value {value} is not finite")
    return text


def build(folder, parameters):
    """Verilates the model with these parameters in its own folder; returns the harness."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "--top-module", "felspar_mod", "-Wall",
               "--Mdir", "obj", "-o", "felspar_mod_tb",
               # the runtime library need not be fast, and -O0 halves the build
               "-MAKEFLAGS", "OPT_SLOW=-O0 OPT_FAST=-O1 OPT_GLOBAL=-O0",
               str(MODEL / "felspar_mod.sv"), str(MODEL / "felspar_mod_tb.cpp")]
    command += [f"-G{name}={verilog_real(value)}" for name, value in parameters.items()]
    with open(folder / "verilator.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    binary = folder / "obj" / "felspar_mod_tb"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator failed, see {folder / 'verilator.log'}")
    return binary


def run(binary, arguments):
    result = subprocess.run([str(binary)] + arguments, cwd=binary.parent.parent, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{binary} {' '.join(arguments)}: {result.stderr.strip() or 'failed'}")


def seeded_records(binary, folder, seeds=SEEDS, amplitude=AMPLITUDE, tone_bin=TONE_BIN):
    """The -6 dBFS record once for each noise seed."""
    records = []
    for seed in seeds:
        bits = Path(folder) / f"bits_seed{seed}.txt"
        run(binary, ["--amplitude", repr(float(amplitude)), "--bin", str(tone_bin), "--points", str(POINTS),
                     "--warmup", str(WARMUP), "--seed", str(seed), "--bits", str(bits)])
        records.append(spectrum.read_record(bits))
    return records


def print_parameters(parameters, report):
    for name, value in {**parameters, **report}.items():
        print(f"fit {name}: {value:.6g}")


def model_bench(work):
    mode = spice.mode_from_environment()
    # the drift run needs nothing from the fit, so it runs beside it
    drift_run = fit.start_drift(work / "fit", mode)
    try:
        return model_bench_beside(work, mode, drift_run)
    finally:
        drift_run.stop()


def model_bench_beside(work, mode, drift_run):
    parameters, report = fit.fit(mode, work / "fit")
    print_parameters(parameters, report)

    # clocked g1c against the drift of x1 under a held x2
    # a g1c of the wrong sign is printed and judged by the rows, not refused here
    g1c_bench = fit.finish_drift(drift_run, mode)
    if not math.isfinite(g1c_bench) or g1c_bench == 0:
        raise BenchError(f"the drift run gives g1c of {g1c_bench:.4g}")
    print(f"g1c_bench = {g1c_bench:.6g}")
    print(f"g1c_ratio = {report['g1c_clocked'] / g1c_bench:.5f}")

    # the loop as fitted over the noise seeds, then without noise at the fitted g1c and at g1c = 0
    quiet = {**parameters, "noise1": 0.0, "noise2": 0.0, "flicker1": 0.0, "flicker2": 0.0}
    variants = {"loop": parameters, "quiet": quiet, "quiet_no_g1": {**quiet, "g1c": 0.0}}
    records = {}
    for name, values in variants.items():
        binary = build(work / name, values)
        bits = work / name / "bits.txt"
        run(binary, ["--amplitude", str(AMPLITUDE), "--bin", str(TONE_BIN), "--points", str(POINTS),
                     "--warmup", str(WARMUP), "--bits", str(bits), "--x1", str(work / name / "x1.txt")])
        records[name] = spectrum.read_record(bits)
    seeded = seeded_records(work / "loop" / "obj" / "felspar_mod_tb", work / "loop")

    # quiet records with the small input offsets, for the g1 gain
    tone = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * np.arange(WARMUP + POINTS) / POINTS)
    offset_records = {}
    for name in ("quiet", "quiet_no_g1"):
        offset_records[name] = []
        for index, offset in enumerate(G1_OFFSETS):
            source = work / name / f"offset_{index}.txt"
            bits = work / name / f"offset_{index}_bits.txt"
            np.savetxt(source, tone + offset, fmt="%.12e")
            run(work / name / "obj" / "felspar_mod_tb", ["--input", str(source), "--points", str(POINTS),
                                                          "--warmup", str(WARMUP), "--bits", str(bits)])
            offset_records[name].append(spectrum.read_record(bits))

    # DC gain and offset of the fitted loop, for the datasheets' output word
    streams = []
    for sign in (1, -1):
        bits = work / "loop" / f"dc_{'plus' if sign > 0 else 'minus'}.txt"
        run(work / "loop" / "obj" / "felspar_mod_tb", ["--dc", str(sign * DC_LEVEL), "--points", str(POINTS),
                                                        "--warmup", str(WARMUP), "--bits", str(bits)])
        streams.append(spectrum.read_record(bits))
    dc_gain, dc_offset = spectrum.dc_transfer(streams[0], streams[1], DC_LEVEL)
    print(f"model dc gain {dc_gain:.5f}, offset {dc_offset * 1e3:.3f} mV of input at +/-{DC_LEVEL} of full scale")

    x1 = np.loadtxt(work / "loop" / "x1.txt")
    print(f"model peak |x1|: {np.max(np.abs(x1)):.4f} V")
    quiet_sndr = spectrum.sndr_db(records["quiet"], TONE_BIN)
    print(f"model sndr without noise: {quiet_sndr:.2f} dB")
    by_seed = [spectrum.sndr_db(values, TONE_BIN) for values in seeded]
    print("model sndr by seed: " + ", ".join(f"{seed} {figure:.2f}" for seed, figure in zip(SEEDS, by_seed)))
    worst = int(np.argmin(by_seed))
    sndr = spectrum.mean_sndr_db(seeded, TONE_BIN)
    with_g1 = spectrum.mean_inband_noise(offset_records["quiet"], TONE_BIN)
    without_g1 = spectrum.mean_inband_noise(offset_records["quiet_no_g1"], TONE_BIN)
    if with_g1 <= 0 or without_g1 <= 0:
        raise BenchError("no in-band noise in a record")
    single = spectrum.inband_noise(records["quiet_no_g1"], TONE_BIN) / spectrum.inband_noise(records["quiet"], TONE_BIN)
    print(f"model g1 gain of the single records without offset: {10 * math.log10(single):.3f} dB")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_worst_seed_db = {by_seed[worst]:.3f}")
    print(f"sndr_worst_seed = {SEEDS[worst]}")
    print(f"ota1_inband_noise_uv2 = {report['ota1_inband_input_noise_v2_estimate'] * 1e12:.3f}")
    print(f"sample_k3_abs = {abs(parameters['sample_k3']):.4g}")
    print(f"g1_gain_db = {10 * math.log10(without_g1 / with_g1):.3f}")


def budget_bench(work):
    """Mean SNDR of the ideal loop, of the fitted loop, and of the fitted loop with each of its terms
    removed in turn, for the table of where the margin goes."""
    mode = spice.mode_from_environment()
    parameters, report = fit.fit(mode, work / "fit")
    print_parameters(parameters, report)

    ktc1, white1 = report["ktc1_x1_v2"], report["ota1_white_x1_v2_estimate"]
    variants = {
        "ideal": {},
        "fitted": parameters,
        "no_ktc1": {**parameters, "noise1": math.sqrt(white1)},
        "no_ota1_white": {**parameters, "noise1": math.sqrt(ktc1)},
        "no_ota1_flicker": {**parameters, "flicker1": 0.0},
        "no_int2_noise": {**parameters, "noise2": 0.0, "flicker2": 0.0},
        "no_sampled_nonlinearity": {**parameters, "sample_k2": 0.0, "sample_k3": 0.0},
        "no_finite_gain": {**parameters, **{f"inv_gain1_{k}": 0.0 for k in (0, 2, 4, 6, 8)}, "inv_gain2": 0.0},
        "no_settling": {**parameters, "tau1": 0.0},
        "no_offsets": {**parameters, "offset1": 0.0, "offset2": 0.0, "offset_comp": 0.0},
    }
    figures = {}
    for name, values in variants.items():
        binary = build(work / name, values)
        records = seeded_records(binary, work / name)
        figures[name] = spectrum.mean_sndr_db(records, TONE_BIN)
        worst = min(spectrum.sndr_db(values, TONE_BIN) for values in records)
        print(f"budget {name}: mean sndr {figures[name]:.3f} dB, worst seed {worst:.3f} dB")
    for name, figure in figures.items():
        if name not in ("ideal", "fitted"):
            print(f"{name}_cost_db = {figure - figures['fitted']:.3f}")
    print(f"ideal_sndr_db = {figures['ideal']:.3f}")
    print(f"fitted_sndr_db = {figures['fitted']:.3f}")

    # the noise terms in closed form: input-referred power over the noise bins, and the decibels
    # that each would cost alone against the ideal loop's quantization noise
    fraction = (fit.LAST_NOISE_BIN - fit.FIRST_NOISE_BIN + 1) / (POINTS / 2)
    b1 = parameters["b1"]
    slow_gain = (parameters["cs1"] + parameters["g1c"] * parameters["ci1"]) / (parameters["ci1"] * b1)
    quantization = AMPLITUDE ** 2 / 2 / 10 ** (figures["ideal"] / 10)
    powers = {"ktc1": ktc1 / b1 ** 2 * fraction, "ota1_white": white1 / b1 ** 2 * fraction,
              "ota1_flicker": report["ota1_inband_flicker_v2_estimate"] * slow_gain ** 2}
    print(f"ideal loop's quantization noise {quantization:.4g} V2 over the noise bins")
    for name, power in powers.items():
        print(f"{name}: {power:.4g} V2 input-referred over the noise bins, "
              f"{10 * math.log10(1 + power / quantization):.3f} dB against the quantization noise alone")


def agreement_bench(work):
    mode = 1
    parameters, report = fit.fit(mode, work / "fit")
    print_parameters(parameters, report)

    # transistors
    period = fit.clock_period(mode)
    t0 = 10e-9
    clocks = AGREEMENT_RESETS + AGREEMENT_WARMUP + AGREEMENT_CLOCKS
    folder = work / "transistors"
    spice.run_deck("agreement.sp", folder, {
        "period": period, "t0": t0, "clocks": clocks, "resets": AGREEMENT_RESETS,
        "amplitude": AMPLITUDE, "cycle": AGREEMENT_CYCLE})
    record = spice.read_wrdata(folder / "agreement.dat", ["x1p", "x1n"])
    held_clocks = np.arange(AGREEMENT_RESETS + AGREEMENT_WARMUP + 1, clocks + 1)
    held_times = t0 + (held_clocks + 0.45) * period
    if held_times[-1] > record["time"][-1]:
        raise BenchError("the transistor run ends before its last held x1")
    x1_transistors = np.interp(held_times, record["time"], record["x1p"] - record["x1n"])

    # the model, with the input each clock samples at the end of its phase 1
    samples = np.arange(AGREEMENT_WARMUP + AGREEMENT_CLOCKS)
    u = AMPLITUDE * np.sin(2 * np.pi * (samples + 0.5) / AGREEMENT_CYCLE)
    model_folder = work / "model"
    binary = build(model_folder, parameters)
    np.savetxt(model_folder / "input.txt", u, fmt="%.9e")
    run(binary, ["--input", str(model_folder / "input.txt"), "--warmup", str(AGREEMENT_WARMUP),
                 "--points", str(AGREEMENT_CLOCKS), "--x1", str(model_folder / "x1.txt")])
    x1_model = np.loadtxt(model_folder / "x1.txt", ndmin=1)
    if x1_model.shape != x1_transistors.shape or not np.all(np.isfinite(x1_model)):
        raise BenchError(f"model wrote {x1_model.shape[0]} values of x1, {x1_transistors.shape[0]} expected")
    np.savetxt(work / "x1_held.txt", np.column_stack([held_clocks, x1_transistors, x1_model]), fmt="%.6e",
               header="clock x1_transistors x1_model")

    rms_transistors = float(np.sqrt(np.mean(x1_transistors ** 2)))
    rms_model = float(np.sqrt(np.mean(x1_model ** 2)))
    if rms_transistors <= 0:
        raise BenchError("the transistors' x1 is zero")
    matching = float(np.mean(np.sign(x1_model) == np.sign(x1_transistors)))
    print(f"x1 rms: transistors {rms_transistors:.5f} V, model {rms_model:.5f} V, same sign {matching:.3f}")
    print(f"rms_error_pct = {abs(rms_model - rms_transistors) / rms_transistors * 100:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement", "budget"])
    args = parser.parse_args(argv)
    try:
        env = spice.environment()
        work = Path(env["SIGNOFF_DIR"]) / args.bench
        benches = {"model": model_bench, "agreement": agreement_bench, "budget": budget_bench}
        benches[args.bench](work)
    except (BenchError, fit.FitError, spice.SimulationError, OSError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
