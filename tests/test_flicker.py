import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 1 / 1.28e6
K = 4e-12
WHITE = 20e-9


def write_spectrum(path, k=K, white=WHITE):
    """.noise output as the fit reads it: 20 points a decade from one bin of a record to 20 MHz."""
    frequency = np.logspace(math.log10(1 / (PERIOD * fit.POINTS)), math.log10(20e6), 141)
    density = np.sqrt(k / frequency + white ** 2)
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency inoise_spectrum", comments="")


def test_inband_noise_of_a_known_spectrum(tmp_path):
    write_spectrum(tmp_path / "noise.dat")
    noise = fit.ota_noise(tmp_path / "noise.dat", PERIOD, 10e-9)

    low = fit.FIRST_NOISE_BIN / (PERIOD * fit.POINTS)
    band = fit.LAST_NOISE_BIN / (PERIOD * fit.POINTS)
    flicker = K * math.log(band / low)
    assert noise["white"] == pytest.approx(WHITE, rel=0.01)
    assert noise["inband"] == pytest.approx(flicker + WHITE ** 2 * (band - low), rel=0.02)
    assert noise["flicker_inband"] == pytest.approx(flicker, rel=0.03)
    assert noise["flicker_k"] == pytest.approx(K, rel=0.03)


def test_spectrum_short_of_the_first_noise_bin_is_refused(tmp_path):
    write_spectrum(tmp_path / "noise.dat")
    data = np.loadtxt(tmp_path / "noise.dat", skiprows=1)
    np.savetxt(tmp_path / "late.dat", data[data[:, 0] > 20 / (PERIOD * fit.POINTS)], header="f d", comments="")
    with pytest.raises(fit.FitError):
        fit.ota_noise(tmp_path / "late.dat", PERIOD, 10e-9)


@pytest.fixture(scope="module")
def flicker_model(tmp_path_factory):
    """The model with only the first OTA's flicker, so that x1 is the running sum of its sequence."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("flicker")
    parameters = {"b1": 0.0, "a1": 0.0, "g1c": 0.0, "c1": 0.0, "a2": 0.0, "clip1": 1e30,
                  "flicker1": math.sqrt(K)}
    return bench.build(folder / "model", parameters)


def flicker_sequence(binary, seed):
    """The first OTA's flicker at its input, from the steps of x1 over (cs1 + cg1)/ci1 = 1/6."""
    path = binary.parent.parent / f"x1_{seed}.txt"
    subprocess.run([str(binary), "--dc", "0", "--warmup", "1", "--points", str(fit.POINTS), "--seed", str(seed),
                    "--x1", str(path)], check=True, capture_output=True)
    x1 = np.loadtxt(path)
    return -6 * np.diff(x1)


def inband_power(values):
    values = np.append(values, values[-1:])
    weights = spectrum.window(len(values))
    power = 2 * np.abs(np.fft.rfft(weights * values)) ** 2 / (np.sum(weights ** 2) * len(values))
    return float(power[fit.FIRST_NOISE_BIN:fit.LAST_NOISE_BIN + 1].sum())


def test_model_flicker_has_the_fitted_inband_power(flicker_model):
    # one record's in-band 1/f power spreads by about 10%, so three seeds are averaged
    measured = np.mean([inband_power(flicker_sequence(flicker_model, seed)) for seed in (1, 2, 3)])
    expected = K * math.log(fit.LAST_NOISE_BIN / fit.FIRST_NOISE_BIN)
    assert 0.8 < measured / expected < 1.25


def test_model_flicker_falls_as_one_over_f(flicker_model):
    values = np.append(flicker_sequence(flicker_model, 4), 0.0)
    weights = spectrum.window(len(values))
    power = np.abs(np.fft.rfft(weights * values)) ** 2
    low = power[8:32].mean() * np.mean(np.arange(8, 32))
    high = power[256:1024].mean() * np.mean(np.arange(256, 1024))
    assert 0.6 < low / high < 1.6


def test_seed_sets_the_record(flicker_model):
    first = flicker_sequence(flicker_model, 5)
    assert np.array_equal(first, flicker_sequence(flicker_model, 5))
    assert not np.allclose(first, flicker_sequence(flicker_model, 6))
