"""Plot |S21|, |S11|, |S22| and NF of one rf or rf_l2 bench run: response.py RUN_FOLDER OUTPUT.png [--band l1|l2]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench.fixture import band_argument  # noqa: E402


def main(folder, output, band):
    folder = Path(folder)
    network = skrf.Network(str(folder / "chosen_code.s2p"))
    noise = np.loadtxt(folder / "noise_figure.txt")
    ghz = network.f / 1e9

    figure, (gain, noise_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for (row, column), label in (((1, 0), "|S21|"), ((0, 0), "|S11|"), ((1, 1), "|S22|")):
        gain.plot(ghz, 20 * np.log10(np.abs(network.s[:, row, column])), label=label)
    for axis in (gain, noise_axis):
        axis.axvspan(*(edge / 1e9 for edge in band.edges), color="grey", alpha=0.2, linewidth=0)
        axis.axvline(band.f0 / 1e9, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
    gain.set_ylabel("dB")
    gain.legend(loc="lower right")
    noise_axis.plot(noise[:, 0] / 1e9, noise[:, 1], color="tab:red")
    noise_axis.set_ylabel("NF (dB)")
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_xlim(ghz[0], ghz[-1])
    noise_axis.set_ylim(0, 6)
    level = "high" if band.pin else "low"
    figure.suptitle(f"isalna {folder.parent.name} bench at {folder.name}, {band.name.upper()} (band {level}), extracted core, chosen code",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:3], band_argument(sys.argv[3:]))
