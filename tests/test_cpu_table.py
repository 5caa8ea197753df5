import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cpu_table  # noqa: E402


def write(folder, text, name):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_benches_and_faults_are_summed(tmp_path):
    run = tmp_path / "isalna"
    write(run / "spec" / "rf" / "tt", "s21_db = 17.7\ncpu_seconds = 120.0\n", "command.log")
    write(run / "spec" / "rf" / "slow_cold", "cpu_seconds = 60.0\n", "command.log")
    write(run / "spec" / "dc" / "tt", "power_mw = 5.8\nTotal elapsed time (seconds) = 6.0 \n", "run.log")
    write(run / "faults" / "slip" / "run" / "spec" / "twotone" / "tt", "cpu_seconds = 30.0\n", "command.log")
    totals = cpu_table.bench_seconds(run)
    assert totals == {"rf": (180.0, 2), "dc": (6.0, 1), "fault slip (twotone)": (30.0, 1)}
    text = cpu_table.table([run])
    assert "| isalna | rf | 2 | 3.0 |" in text
    assert text.splitlines()[2].startswith("| isalna | rf |")
    assert text.splitlines()[-1] == "| all | simulation | | 3.6 |"


def test_second_band_samples_and_each_bench_of_a_fault_are_listed(tmp_path):
    run = tmp_path / "isalna"
    for place in ("tt", "tt_sample_1", "tt_sample_2"):
        write(run / "spec" / "rf_l2" / place, "s21_db = 17.0\ncpu_seconds = 90.0\n", "command.log")
    write(run / "faults" / "open" / "run" / "spec" / "startup" / "tt", "Total elapsed time (seconds) = 50.0\n", "run.log")
    write(run / "faults" / "open" / "run" / "spec" / "stab" / "tt", "cpu_seconds = 10.0\n", "command.log")
    totals = cpu_table.bench_seconds(run)
    assert totals == {"rf_l2": (270.0, 3), "fault open (startup)": (50.0, 1), "fault open (stab)": (10.0, 1)}
    lines = cpu_table.table([run]).splitlines()
    assert lines[2:5] == ["| isalna | rf_l2 | 3 | 4.5 |", "| isalna | fault open (startup) | 1 | 0.8 |",
                          "| isalna | fault open (stab) | 1 | 0.2 |"]


def test_a_run_without_its_time_fails(tmp_path):
    run = tmp_path / "isalna"
    write(run / "spec" / "rf" / "tt", "s21_db = 17.7\n", "command.log")
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(run)


def test_a_run_without_a_log_fails(tmp_path):
    run = tmp_path / "isalna"
    (run / "spec" / "rf" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(run)
    with pytest.raises(ValueError):
        cpu_table.bench_seconds(tmp_path / "none")
