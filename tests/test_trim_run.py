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
    assert figures["reading3_ripple_f0_mv"] == 0.35
    assert figures["reading7_ripple_2f0_mv"] == 0.048
    assert (figures["reading_settle_ns"], figures["reading_tau_ns"]) == (24.21, 1.7574)


def test_good_row():
    row = trim_run.row("tt", trim_run.read_log(CASES / "good.log"))
    assert row == "| tt | 2 | 3 | 600.0 | 610.5 | **640.3** | 635.0 | 620.0 | 605.0 | 598.0 | 590.0 | 12.3 |"


def test_good_settling_row():
    row = trim_run.settling_row("tt_sample_1", trim_run.read_log(CASES / "good.log"))
    assert row == ("| tt_sample_1 | 24.2 | 1.76 | 0.20 / 0.020 | 0.25 / 0.024 | 0.30 / 0.028 | 0.35 / 0.032 | "
                   "0.40 / 0.036 | 0.45 / 0.040 | 0.50 / 0.044 | 0.55 / 0.048 |")


def test_missing_ripple_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(line for line in (CASES / "good.log").open() if not line.startswith("reading4_ripple_2f0_mv")))
    with pytest.raises(ValueError, match="reading4_ripple_2f0_mv"):
        trim_run.read_log(log)


def test_missing_line_fails():
    with pytest.raises(ValueError, match="best_code"):
        trim_run.read_log(CASES / "missing_line.log")


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="reading5_mv"):
        trim_run.read_log(CASES / "garbled.log")


def write_run(folder):
    for bench in ("rf", "rf_l2"):
        for run in trim_run.CORNERS + trim_run.SAMPLES:
            place = folder / "spec" / bench / run
            place.mkdir(parents=True)
            shutil.copy(CASES / "good.log", place / "command.log")
    return [sys.executable, str(ROOT / "doc" / "trim_run.py"), str(folder)]


def test_record_holds_both_bands(tmp_path):
    result = subprocess.run(write_run(tmp_path), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "## L1 at 1.57542 GHz, band low" in lines
    assert "## L2 at 1.22760 GHz, band high" in lines
    assert lines.index("## L1 at 1.57542 GHz, band low") < lines.index("## L2 at 1.22760 GHz, band high")
    runs = len(trim_run.CORNERS + trim_run.SAMPLES)
    assert sum(line.startswith("| tt_sample_8 | 2 | 3 |") for line in lines) == 2
    assert sum(line.startswith("| tt_sample_8 | 24.2 |") for line in lines) == 2
    assert sum(line.startswith("| ") and "---" not in line for line in lines) == 4 * (runs + 1)


@pytest.mark.parametrize("bench", ["rf", "rf_l2"])
def test_missing_sample_fails(tmp_path, bench):
    command = write_run(tmp_path)
    (tmp_path / "spec" / bench / "tt_sample_8" / "command.log").unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{bench}/tt_sample_8" in result.stderr
    assert result.stdout == ""
