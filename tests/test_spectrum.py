import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "spectrum.py"

loader = importlib.util.spec_from_file_location("spectrum", SCRIPT)
spectrum = importlib.util.module_from_spec(loader)
loader.loader.exec_module(spectrum)

RECORD = 65536
TONE_BIN = 103
SIGNAL_BINS = 9

# the dithered stream of tests/make_cases.py: sign of 0.5 sin against uniform dither in [-1, 1]
SINE = 0.5
DITHER = 1.0

# spread of the estimate over 200 dither seeds: 0.37 dB at osr 64, 0.18 dB (noise 0.10 dB) at osr 8
TOLERANCE_DB = {64: 1.0, 8: 0.5}
NOISE_TOLERANCE_DB = {64: 1.0, 8: 0.35}

BAD_RECORDS = ["spectrum_missing.txt", "spectrum_empty.txt", "spectrum_short.txt", "spectrum_garbled.txt",
               "spectrum_wrong_length.txt", "spectrum_not_finite.txt"]


def noise_bins(count, osr):
    return count // (2 * osr) - 4 - SIGNAL_BINS


def sine(amplitude, tone_bin, count=RECORD):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def db(ratio):
    return 10 * np.log10(ratio)


# closed-form figures of the dithered stream

def dither_figures(osr):
    mean = SINE / DITHER
    bin_noise = 2 * (1 - mean ** 2 / 2) / RECORD
    noise = noise_bins(RECORD, osr) * bin_noise
    signal = mean ** 2 / 2 + SIGNAL_BINS * bin_noise
    return db(signal / noise), noise


@pytest.fixture(scope="module")
def dithered():
    return spectrum.read_record(CASES / "spectrum_dither.txt")


@pytest.mark.parametrize("osr", [64, 8])
def test_dithered_sndr(dithered, osr):
    expected, _ = dither_figures(osr)
    assert spectrum.sndr_db(dithered, TONE_BIN, osr) == pytest.approx(expected, abs=TOLERANCE_DB[osr])


@pytest.mark.parametrize("osr", [64, 8])
def test_dithered_inband_noise(dithered, osr):
    _, expected = dither_figures(osr)
    measured = spectrum.inband_noise(dithered, TONE_BIN, osr)
    assert db(measured / expected) == pytest.approx(0, abs=NOISE_TOLERANCE_DB[osr])


def test_bits_and_levels_give_one_figure(dithered):
    bits = (dithered + 1) / 2
    assert spectrum.sndr_db(bits) == spectrum.sndr_db(dithered)
    assert spectrum.inband_noise(bits) == spectrum.inband_noise(dithered)


@pytest.mark.parametrize("osr", [64, 8])
def test_white_noise_power(osr):
    deviation = 0.3
    noise = np.random.default_rng(5).normal(0, deviation, RECORD)
    expected = deviation ** 2 * 2 * noise_bins(RECORD, osr) / RECORD
    assert db(spectrum.inband_noise(noise, TONE_BIN, osr) / expected) == pytest.approx(0, abs=NOISE_TOLERANCE_DB[osr])


# exact figures of coherent tones

@pytest.mark.parametrize("count, tone_bin, spur_bin", [(4096, 12, 24), (16384, TONE_BIN, 50), (RECORD, TONE_BIN, 300)])
def test_spur_in_band_counts_its_power(count, tone_bin, spur_bin):
    # a periodic Blackman-Harris window holds a coherent tone in seven bins, so its power is exact
    measured = spectrum.inband_noise(sine(0.3, spur_bin, count), tone_bin)
    assert measured == pytest.approx(0.3 ** 2 / 2, rel=1e-9)


def test_sndr_of_two_tones():
    record = sine(0.5, TONE_BIN) + sine(1e-3, 300)
    assert spectrum.sndr_db(record) == pytest.approx(db(0.5 ** 2 / 1e-3 ** 2), abs=1e-6)


@pytest.mark.parametrize("tone_bin, counted", [(4, False), (8, True), (95, True), (111, True), (509, True),
                                               (513, False), (32767, False)])
def test_band_edges(tone_bin, counted):
    # the spur sits at its bin and spreads three bins either side
    spur = sine(1e-3, tone_bin)
    measured = spectrum.inband_noise(sine(0.5, TONE_BIN) + spur) - spectrum.inband_noise(sine(0.5, TONE_BIN))
    full = 1e-3 ** 2 / 2
    if counted:
        assert measured == pytest.approx(full, rel=1e-6)
    else:
        assert measured < 0.51 * full


@pytest.mark.parametrize("tone_bin, osr", [(8, 64), (509, 64), (103, 512)])
def test_signal_outside_band_raises(tone_bin, osr):
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine(0.5, tone_bin), tone_bin, osr)


# the ideal loop of the architecture

def ideal_loop(g1c, c1=0.5, clocks=RECORD, settle=1024, amplitude=0.5):
    # the input sine starts at the first settling clock, and x2 = 0 decides v = +1
    u = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(settle + clocks) / clocks)
    x1 = x2 = 0.0
    v = np.empty(len(u))
    for n, level in enumerate(u):
        v[n] = 1.0 if x2 >= 0 else -1.0
        x1, x2 = x1 + 0.25 * level - 0.25 * v[n] - g1c * x2, x2 + c1 * x1 - 0.25 * v[n]
    return v[settle:]


@pytest.mark.parametrize("g1c, figure", [(0, 70.1), (1.6e-3, 73.7), (0.9 * 1.6e-3, 74.6), (1.1 * 1.6e-3, 73.3)])
def test_ideal_loop_figures(g1c, figure):
    assert spectrum.sndr_db(ideal_loop(g1c)) == pytest.approx(figure, abs=0.05)


# records

def test_known_mean():
    # 2560 ones in 4096 bits read as levels of +-1
    assert spectrum.read_record(CASES / "spectrum_mean.txt").mean() == 0.25


def test_real_values_are_kept():
    assert spectrum.bipolar(np.array([0.0, 0.5, 1.0])).tolist() == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_bad_record_raises(case):
    with pytest.raises(ValueError):
        spectrum.read_record(CASES / case)


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_prints_sndr():
    result = run(CASES / "spectrum_dither.txt", "--tone-bin", TONE_BIN, "--osr", 8)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "sndr_db"
    assert float(value) == pytest.approx(dither_figures(8)[0], abs=TOLERANCE_DB[8])


@pytest.mark.parametrize("case", ["spectrum_missing.txt", "spectrum_garbled.txt", "spectrum_wrong_length.txt"])
def test_command_fails_on_bad_record(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_dc_transfer_known_gain_and_offset():
    plus = np.array([1, 1, 1, -1] * 16)     # mean 0.5
    minus = np.array([-1, -1, -1, 1] * 16)  # mean -0.5
    assert spectrum.dc_transfer(plus, minus, 0.5) == pytest.approx((1.0, 0.0))
    assert spectrum.dc_transfer(plus, minus, 0.25) == pytest.approx((2.0, 0.0))
    shifted = np.array([1, 1, 1, 1, 1, 1, 1, -1] * 8)  # mean 0.75
    assert spectrum.dc_transfer(shifted, minus, 0.5) == pytest.approx((1.25, 0.125))


def test_dc_transfer_swapped_inputs_turn_the_sign():
    plus = np.array([1, 1, 1, -1] * 16)
    minus = np.array([-1, -1, -1, 1] * 16)
    assert spectrum.dc_transfer(minus, plus, 0.5)[0] == pytest.approx(-1.0)


def test_dc_transfer_refuses_a_level_of_zero():
    with pytest.raises(ValueError):
        spectrum.dc_transfer(np.ones(8), -np.ones(8), 0.0)


def test_mean_inband_noise_averages_powers():
    rng = np.random.default_rng(7)
    quiet = np.sign(np.sin(2 * np.pi * TONE_BIN * np.arange(RECORD) / RECORD) + 1e-9)
    loud = np.sign(np.sin(2 * np.pi * TONE_BIN * np.arange(RECORD) / RECORD) + rng.uniform(-1, 1, RECORD))
    first, second = spectrum.inband_noise(quiet), spectrum.inband_noise(loud)
    assert spectrum.mean_inband_noise([quiet, loud]) == pytest.approx((first + second) / 2)
    assert spectrum.mean_inband_noise([loud, quiet]) == pytest.approx((first + second) / 2)
    assert spectrum.mean_inband_noise([loud]) == pytest.approx(second)


def test_mean_inband_noise_needs_a_record():
    with pytest.raises(ValueError):
        spectrum.mean_inband_noise([])


def test_mean_sndr_takes_the_ratio_of_mean_powers():
    # spurs of 1e-3 and 3e-3 give noise powers of 0.5e-6 and 4.5e-6, so the mean is 2.5e-6, not the
    # power of the mean of the two records' SNDR in decibels
    first = sine(0.5, TONE_BIN) + sine(1e-3, 300)
    second = sine(0.5, TONE_BIN) + sine(3e-3, 300)
    expected = db((0.5 ** 2 / 2) / ((1e-3 ** 2 + 3e-3 ** 2) / 4))
    assert spectrum.mean_sndr_db([first, second]) == pytest.approx(expected, abs=1e-6)
    assert spectrum.mean_sndr_db([second]) == pytest.approx(spectrum.sndr_db(second), abs=1e-9)


def test_mean_sndr_needs_a_record():
    with pytest.raises(ValueError):
        spectrum.mean_sndr_db([])
