import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "ones_density.py"

# the measured bits repeat 1101101101 from its start: 179 ones in 256
SEVENTY = 179 / 256
THIRTY = 77 / 256


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env)


def density(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "ones_density"
    return float(value)


@pytest.mark.parametrize("case, expected", [("density_0p70.dat", SEVENTY), ("density_0p30.dat", THIRTY)])
def test_known_mean(case, expected):
    assert density(run(CASES / case, "--skip", 25, "--count", 256, "--threshold", 0.9)) == pytest.approx(expected, abs=1e-6)


def test_bits_are_read_at_the_rising_edge():
    # the inverse bit stands across each falling edge, so a reader on the wrong edge gets 1 - 0.699
    result = run(CASES / "density_0p70_inverse_mid_cycle.dat", "--skip", 25, "--count", 256, "--threshold", 0.9)
    assert density(result) == pytest.approx(SEVENTY, abs=1e-6)


def test_window_starts_after_skipped_edges():
    # the skipped clocks alternate 0 and 1, so a window shifted into them reads another mean
    assert density(run(CASES / "density_0p70.dat", "--skip", 1, "--count", 256, "--threshold", 0.9)) != pytest.approx(SEVENTY, abs=1e-3)


def test_environment_gives_record_and_threshold(tmp_path):
    (tmp_path / "loop.dat").write_bytes((CASES / "density_0p30.dat").read_bytes())
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    assert density(run("--skip", 25, "--count", 256, env=env)) == pytest.approx(THIRTY, abs=1e-6)


def test_no_threshold_fails(tmp_path):
    result = run(CASES / "density_0p70.dat", "--skip", 25, "--count", 256, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "ones_density =" not in result.stdout


@pytest.mark.parametrize("case", ["density_0p70_truncated.dat", "density_0p70_garbled.dat", "header_only.dat", "missing.dat"])
def test_bad_record_fails(case):
    result = run(CASES / case, "--skip", 25, "--count", 256, "--threshold", 0.9)
    assert result.returncode != 0
    assert "ones_density =" not in result.stdout
