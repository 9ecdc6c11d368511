import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "recovery.py"
sys.path.insert(0, str(ROOT / "benches"))

from recovery import RecordError, recovery_clocks  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env={"SIGNOFF_VDD": "1.8", "PATH": ""})


def test_known_record():
    # x2 over its limit up to clock 80, overload ending before clock 73
    result = run(CASES / "recovery_81.dat", "--first", 73)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "recovery_clocks = 8"


def test_later_state_sets_the_figure_in_both_orders():
    calm = np.full(100, 0.1)
    late = calm.copy()
    late[40] = 0.7
    early = calm.copy()
    early[30] = 0.6
    assert recovery_clocks(late, early, 20, 0.68, 0.52) == 21
    assert recovery_clocks(early * 0.68 / 0.52, late * 0.52 / 0.68, 20, 0.68, 0.52) == 21


def test_limits_are_not_swapped():
    x1 = np.full(100, 0.6)
    x2 = np.full(100, 0.1)
    assert recovery_clocks(x1, x2, 10, 0.68, 0.52) == 0
    with pytest.raises(RecordError):
        recovery_clocks(x2, x1, 10, 0.68, 0.52)


@pytest.mark.parametrize("case", ["recovery_never.dat", "density_0p70.dat", "density_0p70_garbled.dat",
                                  "header_only.dat", "recovery_missing.dat"])
def test_bad_records_fail(case):
    result = run(CASES / case, "--first", 73)
    assert result.returncode != 0
    assert "recovery_clocks" not in result.stdout
