import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_run"

spec = importlib.util.spec_from_file_location("trim_run", ROOT / "doc" / "trim_run.py")
trim_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_run)


def test_good_log():
    figures = trim_run.read_log(CASES / "good.log")
    assert figures["code"] == 2
    assert figures["best_code"] == 3
    assert figures["reading_contrast_mv"] == 12.27
    assert [figures[f"reading{code}_mv"] for code in range(8)] == [600, 610.5, 640.26, 635, 620, 605, 598, 590.04]


def test_good_row():
    row = trim_run.row("tt", trim_run.read_log(CASES / "good.log"))
    assert row == "| tt | 2 | 3 | 600.0 | 610.5 | **640.3** | 635.0 | 620.0 | 605.0 | 598.0 | 590.0 | 12.3 |"


def test_missing_line_fails():
    with pytest.raises(ValueError, match="best_code"):
        trim_run.read_log(CASES / "missing_line.log")


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="reading5_mv"):
        trim_run.read_log(CASES / "garbled.log")


def test_missing_sample_fails(tmp_path):
    for run in trim_run.CORNERS + trim_run.SAMPLES:
        folder = tmp_path / "spec" / "rf" / run
        folder.mkdir(parents=True)
        shutil.copy(CASES / "good.log", folder / "command.log")
    command = [sys.executable, str(ROOT / "doc" / "trim_run.py"), str(tmp_path)]
    assert subprocess.run(command, capture_output=True).returncode == 0

    (tmp_path / "spec" / "rf" / "tt_sample_8" / "command.log").unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "tt_sample_8" in result.stderr
    assert result.stdout == ""
