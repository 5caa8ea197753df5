"""Plot the detector reading against code at each corner of a sign-off run: readings.py RUN_FOLDER OUTPUT.png [--band l1|l2]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))
from bench.fixture import band_argument  # noqa: E402
from trim_run import BENCHES, CODES, CORNERS, read_log  # noqa: E402


def main(folder, output, band):
    figure, axis = plt.subplots(figsize=(7.5, 4))
    for corner in CORNERS:
        figures = read_log(Path(folder) / "spec" / BENCHES[band.name] / corner / "command.log")
        readings = [figures[f"reading{code}_mv"] for code in CODES]
        line, = axis.plot(CODES, readings, marker=".", linewidth=1, label=f"{corner} (code {figures['code']})")
        axis.plot(figures["code"], readings[figures["code"]], marker="o", markersize=9, fillstyle="none", color=line.get_color())
    axis.set_xticks(list(CODES))
    axis.set_xlabel("bank code")
    axis.set_ylabel("test_out reading (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, title="corner, chosen code circled", title_fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    level = "high" if band.pin else "low"
    figure.suptitle(f"isalna detector in test mode, -30 dBm at {band.f0 / 1e9:.5f} GHz, band {level}, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:3], band_argument(sys.argv[3:]))
