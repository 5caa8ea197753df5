"""Plot the detector reading against code at each corner of a sign-off run: readings.py RUN_FOLDER OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim_run import CODES, CORNERS, read_log  # noqa: E402


def main(folder, output):
    figure, axis = plt.subplots(figsize=(7.5, 4))
    for corner in CORNERS:
        figures = read_log(Path(folder) / "spec" / "rf" / corner / "command.log")
        readings = [figures[f"reading{code}_mv"] for code in CODES]
        line, = axis.plot(CODES, readings, marker=".", linewidth=1, label=f"{corner} (code {figures['code']})")
        axis.plot(figures["code"], readings[figures["code"]], marker="o", markersize=9, fillstyle="none", color=line.get_color())
    axis.set_xticks(list(CODES))
    axis.set_xlabel("bank code")
    axis.set_ylabel("test_out reading (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, title="corner, chosen code circled", title_fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle("isalna detector in test mode, -30 dBm at 1.57542 GHz, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
