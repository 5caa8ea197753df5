"""Plot |S21|, |S11|, |S22| and NF of one rf bench run: response.py RUN_FOLDER OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf


def main(folder, output):
    folder = Path(folder)
    network = skrf.Network(str(folder / "chosen_code.s2p"))
    noise = np.loadtxt(folder / "noise_figure.txt")
    ghz = network.f / 1e9

    figure, (gain, noise_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for (row, column), label in (((1, 0), "|S21|"), ((0, 0), "|S11|"), ((1, 1), "|S22|")):
        gain.plot(ghz, 20 * np.log10(np.abs(network.s[:, row, column])), label=label)
    for axis in (gain, noise_axis):
        axis.axvline(1.57542, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
    gain.set_ylabel("dB")
    gain.legend(loc="lower right")
    noise_axis.plot(noise[:, 0] / 1e9, noise[:, 1], color="tab:red")
    noise_axis.set_ylabel("NF (dB)")
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_xlim(1.2, 2.0)
    noise_axis.set_ylim(0, 6)
    figure.suptitle(f"isalna rf bench at {folder.name}, extracted core, chosen code", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
