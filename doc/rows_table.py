"""Write the rows table of the datasheet from a sign-off run: rows_table.py RUN_FOLDER doc/datasheet.md [--partial]"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.fixture import BANDS  # noqa: E402

CONFIG = ROOT / "signoff" / "isalna.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SUFFIXES = ("_tt", "_stretch", "_mismatch")
BEGIN = "<!-- rows table, written by doc/rows_table.py -->"
END = "<!-- end of rows table -->"
MISSING = "missing"


def rows(config):
    settings = tomllib.loads(config.read_text())
    listed = list(settings.get("spec", []))
    for name in [settings["include"]] if "include" in settings else []:
        listed = tomllib.loads((config.parent.parent / name).read_text()).get("spec", []) + listed
    return listed


def place(where):
    """The corner or sample of a value's place, without the settings of a row's at table: 'tt band=1' is tt."""
    return " ".join(word for word in where.split() if "=" not in word)


def values(folder):
    """Values by row and place, and the netlists that each row was measured on."""
    path = Path(folder) / "spec" / "values.csv"
    table, netlists = {}, {}
    with path.open() as stream:
        for line in csv.DictReader(stream):
            try:
                row, where, value = line["row"], place(line["where"]), float(line["value"])
                netlists.setdefault(row, set()).add(line["netlist"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: unreadable line {line}") from None
            # A row swept over its at settings would file several values under one place.
            if where in table.setdefault(row, {}):
                raise ValueError(f"{path}: row {row} has more than one value at {where}")
            table[row][where] = value
    if not table:
        raise ValueError(f"{path} holds no values")
    return table, netlists


def twin(name):
    """The L2 row of an L1 row: s21_l2, function_l2_tt, nf_l2_stretch, s21_l2_mismatch."""
    for suffix in SUFFIXES:
        if name.endswith(suffix):
            return f"{name[:-len(suffix)]}_l2{suffix}"
    return f"{name}_l2"


def in_l2(name):
    return name.endswith("_l2") or "_l2_" in name


def text(value):
    if value == 0:
        return "0"
    if abs(value) < 10:
        return f"{value:#.3g}".rstrip(".")
    return f"{value:.1f}"


def number(value, unit):
    if value is None:
        return ""
    return f"{text(value)} {unit}".strip()


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts)


def margin(row, value):
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps)


class Cells:
    """The tt, worst-corner and mismatch cells of one band, from the run's values."""

    def __init__(self, found, partial):
        self.found = found
        self.partial = partial

    # A whole run must hold every row. --partial marks the gaps of a run made while working.
    def absent(self, name, where):
        if not self.partial:
            raise ValueError(f"row {name} has no value at {where} in the run")
        return MISSING

    def band(self, row, mismatch):
        if row is None:
            return ["", "", ""]
        name, unit = row["name"], row.get("unit", "")
        measured = self.found.get(name, {})
        corners = row.get("corners", CORNERS)

        typical = ""
        if "tt" in corners:
            typical = number(measured["tt"], unit) if "tt" in measured else self.absent(name, "tt")

        worst = ""
        if len(corners) > 1:
            lacking = [corner for corner in corners if corner not in measured]
            if lacking:
                worst = self.absent(name, ", ".join(lacking))
            else:
                corner = min(corners, key=lambda corner: margin(row, measured[corner]))
                same = len({measured[corner] for corner in corners}) == 1
                worst = f"{number(measured[corner], unit)} ({'every corner' if same else corner})"

        spread = ""
        if mismatch is not None:
            samples = self.found.get(mismatch["name"], {})
            if len(samples) < mismatch.get("samples", 1):
                spread = self.absent(mismatch["name"], f"{mismatch.get('samples')} samples")
            else:
                spread = f"{text(min(samples.values()))} to {number(max(samples.values()), unit)}"
        return [typical, worst, spread]


def source(rows_shown, netlists):
    measured = set().union(*(netlists.get(row["name"], set()) for row in rows_shown))
    netlist = "schematic" if measured == {"schematic"} else "extracted"
    figure = rows_shown[0]["figure"]
    if figure.startswith("twotone."):
        return "model"
    if figure.startswith("model."):
        return f"model and {netlist}"
    return netlist


def table(folder, partial=False):
    found, netlists = values(folder)
    listed = rows(CONFIG)
    by_name = {row["name"]: row for row in listed}
    count = max([row.get("samples", 0) for row in listed] + [0])
    cells = Cells(found, partial)
    lines = ["| Row | Figure | Limit | L1 at tt | L1 worst corner | L1 mismatch at tt | L2 at tt | L2 worst corner | L2 mismatch at tt | Source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    placed = set()

    for row in listed:
        name = row["name"]
        if name.endswith("_mismatch") or name in placed:
            continue
        if in_l2(name):
            base = name.replace("_l2", "", 1)
            if base in by_name and twin(base) == name:
                continue
            first, second = None, row
        else:
            first, second = row, by_name.get(twin(name))
        shown = [part for part in (first, second) if part is not None]
        mismatches = [by_name.get(f"{part['name']}_mismatch") if part else None for part in (first, second)]
        placed.update(part["name"] for part in shown + [m for m in mismatches if m])

        limits = [limit(part) for part in shown]
        limit_text = limits[0] if len(set(limits)) == 1 else f"{limits[0]} (L2 {limits[1]})"
        lines.append("| " + " | ".join([", ".join(part["name"] for part in shown), shown[0]["about"], limit_text,
                                        *cells.band(first, mismatches[0]), *cells.band(second, mismatches[1]),
                                        source(shown, netlists)]) + " |")

    unplaced = [row["name"] for row in listed if row["name"] not in placed]
    if unplaced:
        raise ValueError(f"rows {', '.join(unplaced)} have no row to stand beside")

    l1, l2 = BANDS["l1"], BANDS["l2"]
    note = (f"L1 is {l1.f0 / 1e9:.5f} GHz with band low, and L2 is {l2.f0 / 1e9:.5f} GHz with band high and the L2 board's Lg. "
            f"Each L2 figure is that of the row named with _l2, under the L1 row's limit, with S11 and S22 taken over "
            f"{l2.edges[0] / 1e9:.4f} to {l2.edges[1] / 1e9:.4f} GHz. The worst corner is the one nearest the limit, "
            f"and the mismatch columns give the range over the {count} fixed-seed samples at tt.")
    return "\n".join(lines) + "\n\n" + note


def main(folder, datasheet, *options):
    if set(options) - {"--partial"}:
        sys.exit(__doc__)
    path = Path(datasheet)
    text_in = path.read_text()
    if BEGIN not in text_in or END not in text_in:
        raise ValueError(f"{path} has no rows table markers")
    head, rest = text_in.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{BEGIN}\n{table(folder, '--partial' in options)}\n{END}{tail}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"rows_table.py: {error}")
