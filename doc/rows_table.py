"""Write the rows table of the datasheet from a sign-off run: rows_table.py RUN_FOLDER doc/datasheet.md"""

import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "isalna.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BEGIN = "<!-- rows table, written by doc/rows_table.py -->"
END = "<!-- end of rows table -->"


def rows(config):
    settings = tomllib.loads(config.read_text())
    listed = list(settings.get("spec", []))
    for name in [settings["include"]] if "include" in settings else []:
        listed = tomllib.loads((config.parent.parent / name).read_text()).get("spec", []) + listed
    return listed


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    table = {}
    with path.open() as stream:
        for line in csv.DictReader(stream):
            try:
                table.setdefault(line["row"], {})[line["where"]] = float(line["value"])
            except (KeyError, ValueError):
                raise ValueError(f"{path}: unreadable line {line}") from None
    if not table:
        raise ValueError(f"{path} holds no values")
    return table


def number(value, unit):
    if value is None:
        return ""
    if value == 0:
        text = "0"
    elif abs(value) < 10:
        text = f"{value:#.3g}".rstrip(".")
    else:
        text = f"{value:.1f}"
    return f"{text} {unit}".strip()


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts)


def table(folder):
    found = values(folder)
    lines = ["| Row | Figure | Limit | tt | Least over corners | Greatest over corners | 8 mismatch samples at tt | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows(CONFIG):
        name = row["name"]
        if name.endswith("_mismatch"):
            continue
        measured = found.get(name)
        if measured is None:
            raise ValueError(f"row {name} has no value in the run")
        unit = row.get("unit", "")
        corners = [measured[corner] for corner in CORNERS if corner in measured]
        spread = ""
        samples = found.get(f"{name}_mismatch", {})
        if samples:
            spread = f"{number(min(samples.values()), unit)} to {number(max(samples.values()), unit)}"
        figure = row["figure"]
        source = "model" if figure.startswith("twotone.") else "model and extracted" if figure.startswith("model.") else "extracted"
        about = row["about"]
        many = len(corners) > 1
        lines.append(f"| {name} | {about} | {limit(row)} | {number(measured.get('tt'), unit)} | "
                     f"{number(min(corners), unit) if many else ''} | {number(max(corners), unit) if many else ''} | "
                     f"{spread} | {source} |")
    return "\n".join(lines)


def main(folder, datasheet):
    path = Path(datasheet)
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{path} has no rows table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{BEGIN}\n{table(folder)}\n{END}{tail}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"rows_table.py: {error}")
