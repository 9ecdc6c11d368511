import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

loader = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(loader)
loader.loader.exec_module(fit)
spice = sys.modules["spice"]

PERIOD = 1 / 5.12e6
RESETS = 16
CLOCKS = 5
STEPS = 100
G1C = 1.6e-3
LEAK = 2e-4


def drift_record(g1c=G1C, x2_levels=(0.5, 0.0, -0.5), common_mode_step=0.0):
    """x1 steps late in each integrating phase by -g1c x2 plus a leak, x2 steps in the middle of p2
    as the deck does, and the output common mode decays from a step at the release of reset."""
    total = RESETS + 3 * CLOCKS + 1
    time = np.arange(total * STEPS + 1) * PERIOD / STEPS
    swaps = [(RESETS + CLOCKS - 0.25) * PERIOD, (RESETS + 2 * CLOCKS - 0.25) * PERIOD]
    x2 = np.select([time < swaps[0], time < swaps[1]], x2_levels[:2], x2_levels[2])

    x1 = np.zeros_like(time)
    for clock in range(RESETS, total):
        at = (clock + 0.7) * PERIOD
        level = x2_levels[int(at > swaps[0]) + int(at > swaps[1])]
        x1[time >= at] += -g1c * level + LEAK

    released = np.clip(time / PERIOD - RESETS, 0, None)
    common = 0.9 + common_mode_step * np.exp(-released / 3) * (time / PERIOD > RESETS)
    return {"time": time, "x1p": common + x1 / 2, "x1n": common - x1 / 2, "x2p": 0.9 + x2 / 2,
            "x2n": 0.9 - x2 / 2, "sump": np.full_like(time, 0.5), "sumn": np.full_like(time, 0.5)}


def test_drift_known_answer():
    result = fit.drift_g1c(drift_record(), PERIOD, RESETS, CLOCKS)
    assert result["g1c"] == pytest.approx(G1C, rel=1e-6)
    assert result["slopes"][1] == pytest.approx(LEAK, rel=1e-6)


def test_drift_sign():
    assert fit.drift_g1c(drift_record(g1c=-G1C), PERIOD, RESETS, CLOCKS)["g1c"] == pytest.approx(-G1C, rel=1e-6)


def test_drift_needs_three_x2_levels():
    with pytest.raises(fit.FitError, match="x2 segments"):
        fit.drift_g1c(drift_record(x2_levels=(0.5, 0.5, 0.5)), PERIOD, RESETS, CLOCKS)


def test_drift_short_record():
    record = drift_record()
    keep = record["time"] < (RESETS + 3 * CLOCKS) * PERIOD
    with pytest.raises(fit.FitError, match="ends before"):
        fit.drift_g1c({name: values[keep] for name, values in record.items()}, PERIOD, RESETS, CLOCKS)


def test_common_modes_steady():
    drifts = fit.check_common_modes(drift_record(), PERIOD, RESETS + 3, RESETS + 3 * CLOCKS)
    assert drifts["output"] < 1e-9 and drifts["summing-node"] < 1e-9


def test_common_mode_still_settling():
    # 12 mV decaying over 3 clocks is 0.5 mV off 9.45 clocks after release, and 7.4 mV off 1.45 clocks after
    record = drift_record(common_mode_step=12e-3)
    assert fit.check_common_modes(record, PERIOD, RESETS + 10, RESETS + 3 * CLOCKS)["output"] < 1e-3
    with pytest.raises(fit.FitError, match="output common mode moves"):
        fit.check_common_modes(record, PERIOD, RESETS + 2, RESETS + 3 * CLOCKS)


def test_summing_node_settling():
    record = drift_record()
    offset = 8e-3 * np.exp(-record["time"] / PERIOD / 20)
    record["sump"], record["sumn"] = record["sump"] - offset, record["sumn"] - offset
    with pytest.raises(fit.FitError, match="summing-node common mode moves"):
        fit.check_common_modes(record, PERIOD, RESETS + 3, RESETS + 3 * CLOCKS)


def write_wrdata(path, record, names):
    rows = np.column_stack([record["time"]] + [record[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")


def test_drift_file_round_trip(tmp_path):
    names = ["x1p", "x1n", "x2p", "x2n", "sump", "sumn"]
    write_wrdata(tmp_path / "g1c_drift.dat", drift_record(), names)
    record = spice.read_wrdata(tmp_path / "g1c_drift.dat", names)
    assert fit.drift_g1c(record, PERIOD, RESETS, CLOCKS)["g1c"] == pytest.approx(G1C, rel=1e-5)


def test_drift_file_garbled(tmp_path):
    names = ["x1p", "x1n", "x2p", "x2n", "sump", "sumn"]
    path = tmp_path / "g1c_drift.dat"
    write_wrdata(path, drift_record(), names)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " nan ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path, names)


def test_drift_file_missing_column(tmp_path):
    path = tmp_path / "g1c_drift.dat"
    write_wrdata(path, drift_record(), ["x1p", "x1n", "x2p", "x2n", "sump"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["x1p", "x1n", "x2p", "x2n", "sump", "sumn"])


def test_drift_file_missing(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_wrdata(tmp_path / "g1c_drift.dat", ["x1p"])
