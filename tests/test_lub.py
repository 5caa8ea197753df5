import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def run_check(tmp_path, *strip):
    if not KLAYOUT_PYTHON:
        pytest.fail("PYTHON_EXE is not set: the LU.b check needs the klayout module")
    gds = tmp_path / "lub.gds"
    subprocess.run([KLAYOUT_PYTHON, ROOT / "tests/cases/lub_two_shapes.py", gds, *strip], check=True)
    return subprocess.run([KLAYOUT_PYTHON, ROOT / "layout/check_lub.py", gds], capture_output=True, text=True)


def test_far_end_of_a_long_strip_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert "lub_max_distance_um = 62.0" in result.stdout


def test_short_strip_passes(tmp_path):
    result = run_check(tmp_path, "15")
    assert result.returncode == 0
    assert "lub_max_distance_um = 17.0" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([KLAYOUT_PYTHON or "python3", ROOT / "layout/check_lub.py", tmp_path / "none.gds"],
                            capture_output=True, text=True)
    assert result.returncode != 0
