import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import rows_table  # noqa: E402


def write_run(folder, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for row in rows_table.rows(rows_table.CONFIG):
        if row["name"] == skip:
            continue
        for index, corner in enumerate(rows_table.CORNERS):
            lines.append(f"{row['name']},{corner},{10.0 + index},x,configured")
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_table_takes_tt_and_the_corner_extremes(tmp_path):
    write_run(tmp_path)
    table = rows_table.table(tmp_path)
    line = next(text for text in table.splitlines() if text.startswith("| s21 |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3:6] == ["10.0 dB", "10.0 dB", "14.0 dB"]
    assert cells[6] == "10.0 dB to 14.0 dB"
    assert cells[7] == "extracted"


def test_table_fails_on_a_missing_row(tmp_path):
    write_run(tmp_path, skip="iip3")
    with pytest.raises(ValueError):
        rows_table.table(tmp_path)
