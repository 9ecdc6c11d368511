#!/usr/bin/env python3
"""Fits the parameters of model/felspar_mod.sv from block runs at the signoff corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = 64
POINTS = 65536
VREF = 1.0


class FitError(Exception):
    pass


def clock_period(mode):
    return 1 / 5.12e6 if mode else 1 / 1.28e6


# capacitors of the netlist that signoff simulates

def subcircuit_lines(netlist, name):
    lines = spice.subcircuit_body(netlist, name)
    if lines is None:
        raise FitError(f"{name} not found in {netlist}")
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise FitError(f"not a SPICE number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise FitError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]


def capacitors(netlist, cell):
    """MIM unit counts by (plate, plate, w, l), and plain capacitance between node pairs."""
    units, wiring = {}, {}
    for line in subcircuit_lines(netlist, cell):
        fields = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = {key: float(value) for key, value in (f.split("=") for f in fields[4:] if "=" in f)}
            key = (frozenset(fields[1:3]), size.get("w"), size.get("l"))
            units[key] = units.get(key, 0) + 1
        elif fields[0][0] in "cC" and len(fields) >= 4:
            pair = frozenset(fields[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + spice_number(fields[3])
    return units, wiring


def unit_count(units, a, b, size):
    count = units.get((frozenset((a, b)), float(size), float(size)), 0)
    if count == 0:
        raise FitError(f"no {size} um MIM units between {a} and {b}")
    return count


def node_wiring(wiring, node, exclude=(), inside=None):
    """Wiring capacitance on node, less that to the nets in exclude and to those whose names start
    with inside."""
    return sum(value for pair, value in wiring.items() if node in pair and not (pair & set(exclude))
               and not (inside and any(net.startswith(inside) for net in pair - {node})))


def integrator_capacitors(netlist, parent, array):
    """Units and wiring of an integrator, with the prefix of its array's inner nets. The extracted
    parent is flat and holds the wires between its cells; a schematic parent holds none, so the
    array is read alone."""
    if spice.is_flat(netlist, parent):
        return (*capacitors(netlist, parent), "xsc_")
    return (*capacitors(netlist, array), "")


# block runs

def level_pwl(levels, first_clock, period, centre, scale):
    """One level a clock, stepped in the middle of phase 2 of the clock before."""
    points = [(0.0, centre + scale * levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = (first_clock + k - 1 + 0.75) * period
            points.append((t, centre + scale * levels[k - 1]))
            points.append((t + 5e-9, centre + scale * levels[k]))
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def fit_otas(folder, mode):
    period = clock_period(mode)
    spice.run_deck("ota_op.sp", folder, {"mode": mode, "fstart": 1 / (period * POINTS)})
    rest = spice.printed_values(folder / "ota_op.log", ["cmc1", "cmc2", "c_unit10", "c_unit5"])
    spice.run_deck("ota_dc.sp", folder, {"mode": mode, "cmc1": rest["cmc1"], "cmc2": rest["cmc2"]})
    inputs = spice.printed_values(folder / "ota_dc.log", ["c_in1", "c_in2"])

    data = np.loadtxt(folder / "ota_dc.dat", skiprows=1, ndmin=2)
    targets = np.round(np.arange(-1.6, 1.6001, 0.08), 6)
    if data.shape != (2 * len(targets), 3) or not np.all(np.isfinite(data)):
        raise FitError(f"ota_dc.dat: unexpected shape {data.shape}")
    diff = data[:, 0].reshape(-1, 2)
    curves, transconductance = {}, {}
    for column, name in ((1, "ota1"), (2, "ota2")):
        current = data[:, column].reshape(-1, 2)
        slope = (current[:, 1] - current[:, 0]) / (diff[:, 1] - diff[:, 0])
        if np.any(slope == 0):
            raise FitError(f"{name}: no transconductance at some output")
        curves[name] = diff[:, 0] - current[:, 0] / slope
        transconductance[name] = float(abs(np.interp(0.0, targets, slope)))
    return rest, inputs, targets, curves, transconductance


def gain_curve(targets, error, name):
    """Offset, inverse gains at rest and at 0.68 V, clipping level and the inverse-gain polynomial."""
    incremental = np.abs(np.diff(targets) / np.diff(error))
    middle = (targets[1:] + targets[:-1]) / 2
    low_gain = np.abs(middle[incremental < 10])
    clip = float(low_gain.min()) if low_gain.size else float(targets.max())
    offset = float(np.interp(0.0, targets, error))

    inside = (np.abs(targets) <= clip) & (targets != 0)
    if inside.sum() < 6:
        raise FitError(f"{name}: clips at {clip:.2f} V, too few points to fit its gain")
    x = targets[inside]
    secant = (error[inside] - offset) / x
    powers = np.column_stack([np.ones_like(x), x ** 2, x ** 4, x ** 6, x ** 8])
    coefficients, *_ = np.linalg.lstsq(powers / secant[:, None], np.ones_like(x), rcond=None)
    if coefficients[0] <= 0:
        raise FitError(f"{name}: no positive inverse gain at rest")
    # incremental gain over the grid points 0.48 and 0.56 V at either end, around the x1 peak
    gain_swing = min(0.08 / abs(np.interp(sign * 0.56, targets, error) - np.interp(sign * 0.48, targets, error))
                     for sign in (-1, 1))
    half = np.array([-0.5, 0.5])
    inverse_gain_half = float(np.mean((np.interp(half, targets, error) - offset) / half))
    return {"offset": offset, "gain_rest": 1 / coefficients[0], "gain_swing": gain_swing, "clip": clip,
            "coefficients": coefficients, "inverse_gain_half": inverse_gain_half}


def fit_comparator(folder, mode):
    spice.run_deck("comp_threshold.sp", folder, {"mode": mode, "period": clock_period(mode)})
    values = spice.printed_values(folder / "comp_threshold.log", ["threshold_low", "threshold_high"])
    if values["threshold_low"] <= -0.063 or values["threshold_high"] >= 0.063:
        raise FitError("comparator threshold outside +/-64 mV")
    return (values["threshold_low"] + values["threshold_high"]) / 2


# first integrator, clocked: input levels, held x2 and a first-order loop on x1. Reset is held for
# 32 clocks. After 8 the output common mode at ff_hot still falls 12 mV, Ci1 carries most of that
# onto the summing nodes, and Cs1 restores them over some 20 clocks, which leaves an error in x1
# that the regression cannot hold. The 5 um fold sinks put about 15 pF of gate on cmc, and after 16
# clocks the output common mode at tt still moved 1.04 mV over the fitted clocks. The clocks right
# after release carry a common-mode transient in slow mode, so the fit starts SETTLING clocks later
RESETS = 32
SETTLING = 3
INPUT_LEVELS = [0.0] * SETTLING + [0.8] * 4 + [-0.8] * 4 + [0.0] * 4 + [0.4] * 4 + [-0.4] * 4 + [0.0]
X2_LEVELS = [0.0] * SETTLING + [0.5, -0.5, -0.5, 0.5] * 5 + [0.0]

# output and summing-node common modes, held each clock from the clock before the first fitted
# one, must stay this close to their last value
COMMON_MODE_DRIFT = 1e-3

# healthy corners leave 8 to 14 uV a clock unexplained; 30 uV leaves room for that spread, while
# the 8 mV summing-node transient at ff_hot gave 199 uV and a g1c 10% high
RESIDUAL_LIMIT = 30e-6

# g1c from the drift of x1 against a held x2 of +0.5, 0 and -0.5 V, clocks a level
DRIFT_CLOCKS = 5


def held_values(time, signal, clocks, period):
    """A signal late in the hold phase of each clock."""
    times = (np.asarray(clocks, dtype=float) + 0.45) * period
    if times.size == 0 or times[-1] > time[-1]:
        raise FitError("the run ends before its last held clock")
    return np.interp(times, time, signal)


def check_common_modes(record, period, first, last):
    """Largest departure of each common mode from its value at clock last, from clock first - 1 on."""
    drifts = {}
    for label, positive, negative in (("output", "x1p", "x1n"), ("summing-node", "sump", "sumn")):
        common = held_values(record["time"], (record[positive] + record[negative]) / 2,
                             np.arange(first - 1, last + 1), period)
        drifts[label] = float(np.max(np.abs(common - common[-1])))
        if drifts[label] > COMMON_MODE_DRIFT:
            raise FitError(f"the first integrator's {label} common mode moves {drifts[label] * 1e3:.2f} mV "
                           f"over the fitted clocks, more than {COMMON_MODE_DRIFT * 1e3:.1f} mV: "
                           "it has not settled after reset")
    return drifts


# the clocked run and the drift run are the fit's two long decks, each some 37 to 56 clocks of the
# whole first integrator; they run beside the OTA and comparator decks, each in a folder of its own
CLOCKED_FOLDER = "clocked"
DRIFT_FOLDER = "drift"


def start_clocked(folder, mode, vdd):
    period = clock_period(mode)
    sources = "\n".join([
        f"vinp inpsrc 0 {level_pwl(INPUT_LEVELS, RESETS, period, 0.5, 0.5 * VREF)}",
        f"vinn innsrc 0 {level_pwl(INPUT_LEVELS, RESETS, period, 0.5, -0.5 * VREF)}",
        f"vx2p x2psrc 0 {level_pwl(X2_LEVELS, RESETS, period, vdd / 2, 0.5)}",
        f"vx2n x2nsrc 0 {level_pwl(X2_LEVELS, RESETS, period, vdd / 2, -0.5)}",
    ])
    clocks = RESETS + len(INPUT_LEVELS)
    return spice.start_deck("int1_clocked.sp", Path(folder) / CLOCKED_FOLDER,
                            {"mode": mode, "tclk": period, "resets": RESETS, "clocks": clocks}, sources)


def read_clocked(run):
    folder = spice.finish_deck(run)
    return spice.read_wrdata(folder / "int1_clocked.dat",
                             ["x1p", "x1n", "x2p", "x2n", "inp", "inn", "d", "p1", "p2", "p1d", "csbot_p", "csbot_n",
                              "cstop_p", "cstop_n", "sump", "sumn"])


def fit_clocked(record, period, vdd):
    time = record["time"]
    x1 = record["x1p"] - record["x1n"]

    def held(k, signal):
        return float(np.interp((k + 0.45) * period, time, signal))

    first = RESETS + SETTLING
    last = RESETS + len(INPUT_LEVELS) - 1
    drifts = check_common_modes(record, period, first, last)
    clocks = np.arange(first, last)
    x1_held = np.array([held(k, x1) for k in range(first, last + 1)])
    step = np.diff(x1_held)
    v = np.array([1.0 if held(k, record["d"]) > vdd / 2 else -1.0 for k in clocks])
    x2 = np.array([held(k, record["x2p"] - record["x2n"]) for k in clocks])
    u = np.array([INPUT_LEVELS[k - RESETS] for k in clocks])
    levels = sorted(set(u))
    if 0.0 not in levels or len(set(v[u == 0.0])) < 2:
        raise FitError("clocked run: the loop on x1 did not toggle at zero input")

    # step = s(u) - a1 v - g1c x2 - leak x1, with s(u) free at each level. A slewed step falls short by
    # more than its share of a linear settling error, about 90 uV on the 0.3 V steps at ff_hot in fast
    # mode; the model carries that through its own slew rate and time constant, so a step |step| term
    # takes it out of a1 and g1c here
    design = np.column_stack([(u == level).astype(float) for level in levels]
                             + [-v, -x2, -x1_held[:-1], step * np.abs(step)])
    solution, _, rank, _ = np.linalg.lstsq(design, step, rcond=None)
    if rank < design.shape[1]:
        raise FitError("clocked run: the regression is singular")
    residual = float(np.sqrt(np.mean((design @ solution - step) ** 2)))
    sampled = dict(zip(levels, solution[:len(levels)]))
    a1, g1c, leak, _ = solution[len(levels):]
    if not residual <= RESIDUAL_LIMIT:
        raise FitError(f"clocked run: {residual * 1e6:.0f} uV a clock unexplained, above "
                       f"{RESIDUAL_LIMIT * 1e6:.0f} uV, so its g1c of {g1c:.4g} and the offset are not trusted")

    # sampled input against level: the voltage across cs1 after its top plates open, read as the delayed
    # phase 1 starts to fall. The loop's steps would give it too, but the bench reference's droop (2 pC a
    # clock into 10 Ohm and 100 nF) leaves some 20 uV of memory in them, which hides a second-order term.
    # The bottom plates alone must not be read at the edge of phase 1: both plates carry a transient of
    # about 1 mV there, driven through cs1 and the input gates by the top-plate switches' charge, which
    # gave a false third-order term near 1e-3
    p1d = record["p1d"]
    falling = np.flatnonzero((p1d[:-1] > 0.9 * vdd) & (p1d[1:] <= 0.9 * vdd))
    fall_times = time[falling] + (0.9 * vdd - p1d[falling]) / (p1d[falling + 1] - p1d[falling]) * (
        time[falling + 1] - time[falling])
    plates = (record["csbot_p"] - record["csbot_n"]) - (record["cstop_p"] - record["cstop_n"])
    sampled_input, level_of = [], []
    for k in clocks:
        near = fall_times[(fall_times > k * period) & (fall_times < (k + 1) * period)]
        if near.size != 1:
            raise FitError(f"clocked run: {near.size} falling edges of delayed phase 1 in clock {k}")
        if np.interp(near[0], time, record["p1"]) > 0.1 * vdd:
            raise FitError(f"clocked run: the top plates are still closed as the input gates open in clock {k}")
        sampled_input.append(float(np.interp(near[0], time, plates)) / VREF)
        level_of.append(INPUT_LEVELS[k - RESETS])
    level_of = np.array(level_of)
    terms = np.column_stack([np.ones_like(level_of), level_of, level_of ** 2, level_of ** 3])
    _, sample_gain, sample_k2, sample_k3 = np.linalg.lstsq(terms, np.array(sampled_input), rcond=None)[0]

    # settling from the largest step: wrong-way jump, slew rate and linear time constant
    largest = int(np.argmax(np.abs(step)))
    k = clocks[largest]
    p2 = record["p2"]
    window = (time > (k + 0.3) * period) & (time < (k + 1.2) * period)
    t_w, x_w, p_w = time[window], x1[window], p2[window]
    high = p_w > vdd / 2
    if not high.any() or high[0] or high[-1]:
        raise FitError("clocked run: no whole integrating phase around the largest step")
    rise = t_w[np.argmax(high)]
    fall = t_w[len(high) - 1 - np.argmax(high[::-1])]
    phase = (t_w >= rise) & (t_w <= fall)
    t_p, x_p = t_w[phase], x_w[phase]
    start, final = x1_held[largest], x_p[-1]
    delta = final - start
    direction = math.copysign(1.0, delta)
    wrong = max(0.0, float(np.max(-direction * (x_p - start))))
    jump = wrong / abs(delta)
    travel = abs(delta) + wrong
    gap = direction * (final - x_p)
    turn = int(np.argmax(-direction * (x_p - start)))
    after = slice(turn, None)
    t_a, gap_a = t_p[after], gap[after]
    slewing = (gap_a < 0.8 * travel) & (gap_a > 0.3 * travel)
    linear = (gap_a < 0.1 * travel) & (gap_a > 0.003 * travel)
    if slewing.sum() < 2 or linear.sum() < 3:
        raise FitError("clocked run: too few points on the largest step for slew rate and time constant")
    slew = float(-np.polyfit(t_a[slewing], gap_a[slewing], 1)[0])
    tau = float(-1 / np.polyfit(t_a[linear], np.log(gap_a[linear]), 1)[0])
    if not (slew > 0 and tau > 0):
        raise FitError(f"clocked run: slew rate {slew} and time constant {tau} are not positive")

    return {
        "a1": float(a1), "g1c": float(g1c), "leak": float(leak), "charge_offset": float(sampled[0.0]),
        "sample_gain": float(sample_gain), "sample_k2": float(sample_k2), "sample_k3": float(sample_k3),
        "residual": residual, "step": float(delta), "jump": jump, "slew": slew, "tau": tau,
        "t_integrate": float(fall - rise),
        "output_cm_drift": drifts["output"], "summing_cm_drift": drifts["summing-node"],
    }


# first integrator, g1c alone: u = -1 with d held at 0, so Cs1 moves no charge, and x1 drifts
# under the t network against a held x2

def start_drift(folder, mode):
    period = clock_period(mode)
    return spice.start_deck("g1c_drift.sp", Path(folder) / DRIFT_FOLDER,
                            {"mode": mode, "tclk": period, "resets": RESETS, "clocks": DRIFT_CLOCKS})


def drift_g1c(record, period, resets, clocks):
    """g1c from least-squares slopes of held x1 in the +0.5, 0 and -0.5 V segments of x2; the first
    segment starts at the first clock after reset, and each later one at the last of the one before."""
    check_common_modes(record, period, resets + 2, resets + 3 * clocks)
    time = record["time"]
    x1 = held_values(time, record["x1p"] - record["x1n"], resets + 1 + np.arange(3 * clocks), period)
    x2 = record["x2p"] - record["x2n"]
    slopes, levels = [], []
    for segment in range(3):
        start = segment * clocks - (segment > 0)
        points = clocks + (segment > 0)
        slopes.append(float(np.polyfit(np.arange(points), x1[start:start + points], 1)[0]))
        middle = resets + 1 + segment * clocks + clocks // 2
        levels.append(float(held_values(time, x2, [middle], period)[0]))
    if abs(levels[1]) > 0.05 or not 0.9 < levels[0] - levels[2] < 1.1:
        raise FitError(f"drift run: x2 segments at {', '.join(f'{v:.3f}' for v in levels)} V, "
                       "not +0.5, 0 and -0.5")
    return {"g1c": -(slopes[0] - slopes[2]) / (levels[0] - levels[2]), "slopes": slopes}


def finish_drift(run, mode):
    folder = spice.finish_deck(run)
    record = spice.read_wrdata(folder / "g1c_drift.dat", ["x1p", "x1n", "x2p", "x2n", "sump", "sumn"])
    return drift_g1c(record, clock_period(mode), RESETS, DRIFT_CLOCKS)["g1c"]


# noise

# the SNDR's noise bins of a record of POINTS clocks
FIRST_NOISE_BIN = 5
LAST_NOISE_BIN = POINTS // (2 * OSR)


def band_integral(frequency, power, low, high):
    """Integral of a power density from low to high, log-log interpolated between the points."""
    if low < frequency[0] or high > frequency[-1]:
        raise FitError(f"noise spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                       f"{low:.4g} to {high:.4g} Hz")
    grid = np.geomspace(low, high, 4000)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, floor))))
    return float(np.trapezoid(values, grid))


def ota_noise(path, period, tau):
    """Input-referred noise over the SNDR's noise bins, an estimate from .noise: the white floor above
    the band, the flicker excess over it as k/f with the same in-band power, and the white floor as
    a variance a clock over the noise bandwidth 1/(4 tau) of the settling OTA."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise FitError(f"{path}: no usable noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    low = FIRST_NOISE_BIN / (period * POINTS)
    band = LAST_NOISE_BIN / (period * POINTS)
    above = frequency >= band
    if not above.any():
        raise FitError(f"{path}: no point above the band edge of {band:.4g} Hz")
    white = float(np.min(density[above]))
    inband = band_integral(frequency, density ** 2, low, band)
    excess = band_integral(frequency, np.clip(density ** 2 - white ** 2, 0, None), low, band)
    return {"white": white, "inband": inband, "flicker_inband": excess,
            "flicker_k": excess / math.log(band / low), "white_per_clock": white ** 2 / (4 * tau)}


def white_output_noise(noise, sampling, parasitic, integrating):
    """White noise a clock at an integrator output. It goes through both the sampling and the
    parasitic charge, while the model moves the slow noise through the sampling charge alone."""
    return ((sampling + parasitic) ** 2 + parasitic ** 2) / integrating ** 2 * noise["white_per_clock"]


def fit(mode, folder):
    """Fits the model at the signoff corner; the clocked run goes on while the shorter decks run."""
    folder = Path(folder)
    clocked_run = start_clocked(folder, mode, float(spice.environment()["SIGNOFF_VDD"]))
    try:
        return fit_beside(mode, folder, clocked_run)
    finally:
        clocked_run.stop()


def fit_beside(mode, folder, clocked_run):
    env = spice.environment()
    vdd = float(env["SIGNOFF_VDD"])
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    period = clock_period(mode)

    # otas, capacitor units and comparator
    rest, inputs, targets, curves, transconductance = fit_otas(folder, mode)
    ota1 = gain_curve(targets, curves["ota1"], "ota1")
    ota2 = gain_curve(targets, curves["ota2"], "ota2")
    comparator_threshold = fit_comparator(folder, mode)

    # capacitors: units at this corner, counted in the netlist, with the extracted wiring; the
    # ota's own wiring is part of its measured input capacitance
    units1, wiring1, inner1 = integrator_capacitors(env["SIGNOFF_NETLIST"], "felspar_int1", "felspar_int1_sc")
    units2, wiring2, inner2 = integrator_capacitors(env["SIGNOFF_NETLIST"], "felspar_int2", "felspar_int2_sc")
    unit10, unit5 = rest["c_unit10"], rest["c_unit5"]
    cstop1, csbot1 = inner1 + "cstop_p", inner1 + "csbot_p"
    ci1 = unit_count(units1, "sump", "x1p", 10) * unit10 + wiring1.get(frozenset(("sump", "x1p")), 0.0)
    cs1 = unit_count(units1, cstop1, csbot1, 10) * unit10 + wiring1.get(frozenset((cstop1, csbot1)), 0.0)
    cp1 = inputs["c_in1"] + node_wiring(wiring1, "sump", exclude=("x1p",), inside="xota_")
    ci2 = unit_count(units2, "sump", "x2p", 5) * unit5
    cs2 = unit_count(units2, inner2 + "cstop_p", inner2 + "csbot_p", 5) * unit5
    cd2 = unit_count(units2, inner2 + "cdtop_p", inner2 + "cdbot_p", 5) * unit5
    cp2 = inputs["c_in2"] + node_wiring(wiring2, "sump", exclude=("x2p",), inside="xota_")

    # first integrator, clocked
    clocked = fit_clocked(read_clocked(clocked_run), period, vdd)

    # the model adds its own gain loss at rest to the measured coefficients, so take it out here
    g1c_measured = clocked["g1c"]
    loss = 1 + (1 + (cp1 + cs1 + g1c_measured * ci1) / ci1) / ota1["gain_rest"]
    a1 = clocked["a1"] * loss
    g1c = g1c_measured * loss
    offset1 = -clocked["charge_offset"] * ci1 / (cs1 + g1c * ci1)

    # noise a clock at each integrator output
    noise_ota1 = ota_noise(folder / "ota1_noise.dat", period, clocked["tau"])
    # second OTA's time constant in phase 2, 0.1 pF of comparator and t network on its output
    feedback2 = ci2 / (cs2 + cd2 + cp2 + ci2)
    load2 = 0.1e-12 + (cs2 + cd2 + cp2) * feedback2
    tau2 = load2 / (feedback2 * transconductance["ota2"])
    noise_ota2 = ota_noise(folder / "ota2_noise.dat", period, tau2)

    # kt/c of each sampling capacitor in both phases, differential
    ktc1 = 4 * BOLTZMANN * kelvin * (cs1 + g1c * ci1) / ci1 ** 2
    ota1_x1 = white_output_noise(noise_ota1, cs1 + g1c * ci1, cp1, ci1)
    ktc2 = 4 * BOLTZMANN * kelvin * (cs2 + cd2) / ci2 ** 2
    ota2_x2 = white_output_noise(noise_ota2, cs2 + cd2, cp2, ci2)

    coefficients1 = ota1["coefficients"]
    parameters = {
        "b1": a1, "a1": a1, "c1": cs2 / ci2, "a2": cd2 / ci2, "g1c": g1c,
        "ci1": ci1, "cs1": cs1, "cp1": cp1,
        "inv_gain1_0": coefficients1[0], "inv_gain1_2": coefficients1[1], "inv_gain1_4": coefficients1[2],
        "inv_gain1_6": coefficients1[3], "inv_gain1_8": coefficients1[4],
        "clip1": ota1["clip"], "offset1": offset1,
        "t_integrate": clocked["t_integrate"], "tau1": clocked["tau"], "slew1": clocked["slew"],
        "jump1": clocked["jump"],
        "sample_gain": clocked["sample_gain"], "sample_k2": clocked["sample_k2"], "sample_k3": clocked["sample_k3"],
        "ci2": ci2, "cp2": cp2, "inv_gain2": ota2["inverse_gain_half"],
        "clip2": ota2["clip"], "offset2": ota2["offset"],
        "offset_comp": -comparator_threshold,
        "noise1": math.sqrt(ktc1 + ota1_x1), "noise2": math.sqrt(ktc2 + ota2_x2),
        "flicker1": math.sqrt(noise_ota1["flicker_k"]), "flicker2": math.sqrt(noise_ota2["flicker_k"]),
    }
    report = {
        "cs1_over_ci1": cs1 / ci1, "g1c_clocked": g1c_measured, "a1_clocked": clocked["a1"],
        "leak_clocked": clocked["leak"], "clocked_residual_v": clocked["residual"],
        "output_cm_drift_v": clocked["output_cm_drift"], "summing_cm_drift_v": clocked["summing_cm_drift"],
        "settling_step_v": clocked["step"],
        "ota1_gain_rest_db": 20 * math.log10(ota1["gain_rest"]), "ota1_gain_swing_db": 20 * math.log10(ota1["gain_swing"]),
        "ota1_systematic_offset_v": ota1["offset"],
        "ota2_gain_rest_db": 20 * math.log10(ota2["gain_rest"]), "ota2_gain_swing_db": 20 * math.log10(ota2["gain_swing"]),
        "cs2": cs2, "cd2": cd2,
        "ktc1_x1_v2": ktc1, "ota1_white_x1_v2_estimate": ota1_x1,
        "ktc2_x2_v2": ktc2, "ota2_white_x2_v2_estimate": ota2_x2,
        "ota1_inband_input_noise_v2_estimate": noise_ota1["inband"],
        "ota1_inband_flicker_v2_estimate": noise_ota1["flicker_inband"],
        "ota1_white_input_noise_v_per_rthz_estimate": noise_ota1["white"],
        "ota2_inband_input_noise_v2_estimate": noise_ota2["inband"],
        "ota2_inband_flicker_v2_estimate": noise_ota2["flicker_inband"],
        "tau2_estimate": tau2,
    }
    return parameters, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR/fit)")
    args = parser.parse_args(argv)
    try:
        env = spice.environment()
        mode = spice.mode_from_environment()
        folder = Path(args.folder or Path(env["SIGNOFF_DIR"]) / "fit")
        parameters, report = fit(mode, folder)
    except (SimulationError, FitError, OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in {**parameters, **report}.items():
        print(f"{name}: {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
