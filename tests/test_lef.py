import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build/lef/isalna_core.lef"
DATASHEET = ROOT / "doc/datasheet.md"
SCRIPT = ROOT / "tests/cases/lef_pins.tcl"
MACRO = "isalna_core"

def tech_lef():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the kit's technology LEF cannot be found")
    path = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not path.is_file():
        pytest.fail(f"no technology LEF at {path}")
    return path


def lef_pins(lef):
    """Direction and use of each pin of the macro, as OpenROAD reads them."""
    if not Path(lef).is_file():
        pytest.fail(f"no LEF at {lef}: run make layout first")
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, TECH_LEF=str(tech_lef()), MACRO_LEF=str(lef))
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", SCRIPT], env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"openroad failed:\n{result.stdout}\n{result.stderr}")
    errors = [line for line in result.stdout.splitlines() if "[ERROR" in line]
    if errors:
        pytest.fail("openroad reported errors:\n" + "\n".join(errors))
    pins = {}
    for line in result.stdout.splitlines():
        if line.startswith("PIN "):
            _, macro, name, direction, use = line.split()
            if macro == MACRO:
                pins[name] = (direction, use)
    if not pins:
        pytest.fail(f"openroad found no pins of {MACRO} in {lef}:\n{result.stdout}")
    return pins


def datasheet_pins(path=DATASHEET):
    """Direction and LEF use of each pin in the datasheet's pin table."""
    if not path.is_file():
        pytest.fail(f"no datasheet at {path}")
    text = path.read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## )", text, re.S | re.M)
    if section is None:
        pytest.fail("the datasheet has no Pins section")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        pytest.fail("the Pins section holds no table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    try:
        columns = [header.index(name) for name in ("Pin", "Direction", "LEF use")]
    except ValueError:
        pytest.fail(f"the pin table lacks a Pin, Direction or LEF use column: {header}")
    pins = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != len(header):
            pytest.fail(f"unreadable row of the pin table: {row}")
        name, direction, use = (cells[column] for column in columns)
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in pins:
            pytest.fail(f"unreadable or repeated pin name in the pin table: {row}")
        pins[name] = (direction.upper(), use.upper())
    return pins


def mismatches(lef, table):
    problems = [f"{name} is in the LEF but not in the pin table" for name in sorted(set(lef) - set(table))]
    problems += [f"{name} is in the pin table but not in the LEF" for name in sorted(set(table) - set(lef))]
    for name in sorted(set(lef) & set(table)):
        if lef[name] != table[name]:
            problems.append(f"{name}: LEF has {' '.join(lef[name])}, the pin table {' '.join(table[name])}")
    return problems


def test_pin_table_is_read():
    table = datasheet_pins()
    assert table["vdd"] == ("INOUT", "POWER")
    assert table["vss"] == ("INOUT", "GROUND")


def test_lef_pins_match_pin_table():
    assert mismatches(lef_pins(LEF), datasheet_pins()) == []


def test_en_is_a_logic_input():
    assert lef_pins(LEF)["en"] == ("INPUT", "SIGNAL")
    assert datasheet_pins()["en"] == ("INPUT", "SIGNAL")


def test_changed_use_is_rejected(tmp_path):
    text = LEF.read_text() if LEF.is_file() else pytest.fail(f"no LEF at {LEF}: run make layout first")
    changed, count = re.subn(r"(PIN vss\n(?:.*\n)*?\s*USE )GROUND", r"\1SIGNAL", text, count=1)
    assert count == 1
    copy = tmp_path / "changed_use.lef"
    copy.write_text(changed)
    assert mismatches(lef_pins(copy), datasheet_pins()) == ["vss: LEF has INOUT SIGNAL, the pin table INOUT GROUND"]


def test_pins_without_direction_or_use_are_rejected(tmp_path):
    text = LEF.read_text() if LEF.is_file() else pytest.fail(f"no LEF at {LEF}: run make layout first")
    bare = re.sub(r"\n\s*(DIRECTION|USE) \w+ ;", "", text)
    copy = tmp_path / "bare.lef"
    copy.write_text(bare)
    problems = mismatches(lef_pins(copy), datasheet_pins())
    assert "vdd: LEF has INPUT SIGNAL, the pin table INOUT POWER" in problems
    assert not any(problem.startswith(("trim0", "band", "test_en")) for problem in problems)


def test_missing_pin_is_rejected(tmp_path):
    text = LEF.read_text() if LEF.is_file() else pytest.fail(f"no LEF at {LEF}: run make layout first")
    removed, count = re.subn(r"  PIN band\n.*?  END band\n", "", text, count=1, flags=re.S)
    assert count == 1
    copy = tmp_path / "missing_pin.lef"
    copy.write_text(removed)
    assert mismatches(lef_pins(copy), datasheet_pins()) == ["band is in the pin table but not in the LEF"]


def test_missing_lef_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        lef_pins(tmp_path / "none.lef")
