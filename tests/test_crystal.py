# ---------------------------------------------------------------------------
# test_crystal.py : crystal model rings down at R_m / 2 L_m
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_ringdown_time_constant():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(
        ["ngspice", "-b", "crystal_ringdown.spice"],
        cwd=BENCHES, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(tau\w*_us) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"tau_us", "tau_expected_us"}, result.stdout[-2000:]
    tau = float(figures["tau_us"])
    expected = float(figures["tau_expected_us"])
    assert expected == pytest.approx(2 * 39.789e-3 / 60 * 1e6, rel=1e-4)
    assert tau == pytest.approx(expected, rel=0.05)
