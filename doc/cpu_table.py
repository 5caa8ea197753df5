"""Write the table of run cost by bench from the sign-off runs: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]

Command benches print their own CPU time (cpu_seconds). ngspice decks print their elapsed time,
which for a one-thread run on a machine with a core for each run is its CPU time.
"""

import re
import sys
from pathlib import Path

COMMAND = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$")
DECK = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$")


def run_seconds(folder):
    """CPU seconds of one bench run, from its command.log or run.log."""
    folder = Path(folder)
    for name, pattern in (("command.log", COMMAND), ("run.log", DECK)):
        path = folder / name
        if path.is_file():
            found = [float(match.group(1)) for line in path.read_text().splitlines() if (match := pattern.match(line.strip()))]
            if not found:
                raise ValueError(f"{path} gives no run time")
            return found[-1]
    raise ValueError(f"{folder} holds no command.log or run.log")


def bench_seconds(run_folder):
    """Seconds and run counts by bench, a fault's reruns under 'fault NAME (BENCH)'."""
    run_folder = Path(run_folder)
    spec = run_folder / "spec"
    if not spec.is_dir():
        raise ValueError(f"{run_folder} holds no spec folder")
    totals = {}
    places = [(bench.name, bench) for bench in spec.iterdir() if bench.is_dir()]
    places += [(f"fault {fault.name} ({bench.name})", bench) for fault in sorted((run_folder / "faults").glob("*"))
               for bench in sorted((fault / "run" / "spec").glob("*")) if bench.is_dir()]
    for name, bench in places:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, count = totals.get(name, (0.0, 0))
            totals[name] = (seconds + run_seconds(run), count + 1)
    if not totals:
        raise ValueError(f"{run_folder} holds no bench runs")
    return totals


def table(folders):
    lines = ["| Configuration | Bench | Runs | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for folder in folders:
        name = Path(folder).name
        for bench, (seconds, count) in sorted(bench_seconds(folder).items(), key=lambda item: -item[1][0]):
            lines.append(f"| {name} | {bench} | {count} | {seconds / 60:.1f} |")
            total += seconds
    lines.append(f"| all | simulation | | {total / 60:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    try:
        print(table(sys.argv[1:]))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table.py: {error}")
