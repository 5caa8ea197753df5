import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import rows_table  # noqa: E402

CORNER_VALUES = [12.0, 10.0, 11.0, 14.0, 13.0]


def write_run(folder, skip=(), samples=None):
    lines = ["row,where,value,unit,netlist"]
    for row in rows_table.rows(rows_table.CONFIG):
        name = row["name"]
        if name in skip:
            continue
        offset = 20.0 if rows_table.in_l2(name) else 0.0
        # signoff files a row with an at table under its corner and the settings, as 'tt band=1'
        settings = "".join(f" {key}={value}" for key, value in row.get("at", {}).items())
        if "samples" in row:
            for index in range(samples or row["samples"]):
                lines.append(f"{name},tt sample {index + 1},{offset + 10.0 + 0.5 * index},x,configured")
            continue
        for corner, value in zip(rows_table.CORNERS, CORNER_VALUES):
            lines.append(f"{name},{corner}{settings},{offset + value},x,configured")
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def cells(table, name):
    line = next(text for text in table.splitlines() if text.startswith(f"| {name} |") or text.startswith(f"| {name}, "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_twin_names():
    assert rows_table.twin("s21") == "s21_l2"
    assert rows_table.twin("function_tt") == "function_l2_tt"
    assert rows_table.twin("nf_stretch") == "nf_l2_stretch"
    assert rows_table.twin("trim_code_mismatch") == "trim_code_l2_mismatch"
    assert rows_table.in_l2("function_l2_tt") and not rows_table.in_l2("function_tt")


def test_table_takes_tt_the_worst_corner_and_the_samples(tmp_path):
    write_run(tmp_path)
    table = rows_table.table(tmp_path)
    row = cells(table, "s21")
    assert row[0] == "s21, s21_l2"
    assert row[2] == "at least 12 dB"
    assert row[3:6] == ["12.0 dB", "10.0 dB (slow_cold)", "10.0 to 13.5 dB"]
    assert row[9] == "extracted"
    assert cells(table, "nf")[4] == "14.0 dB (fast_cold)"
    assert cells(table, "startup")[4] == "14.0 (fast_cold)"


def test_l2_row_stands_beside_its_l1_row(tmp_path):
    write_run(tmp_path)
    table = rows_table.table(tmp_path)
    assert cells(table, "s21")[6:9] == ["32.0 dB", "30.0 dB (slow_cold)", "30.0 to 33.5 dB"]
    assert cells(table, "function_tt")[:1] == ["function_tt, function_l2_tt"]
    assert cells(table, "function_tt")[6:9] == ["32.0 dB", "", ""]
    assert cells(table, "iip3")[6:9] == ["32.0 dBm", "30.0 dBm (slow_cold)", ""]
    assert cells(table, "dc_power")[6] == "32.0 mW"     # filed under 'tt band=1'
    assert cells(table, "stability")[6:9] == ["", "", ""]
    assert not any(line.startswith("| s21_l2") for line in table.splitlines())


def test_place_drops_the_settings_of_an_at_table():
    assert rows_table.place("tt band=1") == "tt"
    assert rows_table.place("tt sample 3") == "tt sample 3"


def test_values_refuse_two_values_at_one_place(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text() + "dc_power,tt band=0,5.0,x,configured\n")
    with pytest.raises(ValueError):
        rows_table.values(tmp_path)


def test_table_fails_on_a_missing_row(tmp_path):
    write_run(tmp_path, skip={"iip3"})
    with pytest.raises(ValueError):
        rows_table.table(tmp_path)


def test_table_fails_on_a_missing_l2_row(tmp_path):
    write_run(tmp_path, skip={"iip3_l2"})
    with pytest.raises(ValueError, match="iip3_l2"):
        rows_table.table(tmp_path)


def test_table_fails_on_missing_samples(tmp_path):
    write_run(tmp_path, samples=2)
    with pytest.raises(ValueError, match="mismatch"):
        rows_table.table(tmp_path)


def test_partial_run_shows_missing_rows_as_missing(tmp_path):
    write_run(tmp_path, skip={"iip3_l2", "s21_l2_mismatch"})
    table = rows_table.table(tmp_path, partial=True)
    assert cells(table, "iip3")[3:9] == ["12.0 dBm", "10.0 dBm (slow_cold)", "", "missing", "missing", ""]
    assert cells(table, "s21")[6:9] == ["32.0 dB", "30.0 dB (slow_cold)", "missing"]


def test_datasheet_keeps_the_text_around_the_table(tmp_path):
    write_run(tmp_path)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"before\n{rows_table.BEGIN}\nstale table\n{rows_table.END}\nafter\n")
    rows_table.main(tmp_path, datasheet)
    text = datasheet.read_text()
    assert text.startswith(f"before\n{rows_table.BEGIN}\n| Row |")
    assert text.endswith(f"{rows_table.END}\nafter\n")
    assert "stale table" not in text
