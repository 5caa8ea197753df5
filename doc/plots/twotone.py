"""Plot the model's two-tone output spectrum of one twotone bench run: twotone.py RUN_FOLDER OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, output):
    spectrum = np.loadtxt(Path(folder) / "twotone_spectrum.txt")
    if spectrum.ndim != 2 or spectrum.shape[1] != 2 or spectrum.shape[0] < 10:
        sys.exit(f"{folder}/twotone_spectrum.txt holds no spectrum")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.vlines(spectrum[:, 0] / 1e9, -120, spectrum[:, 1], linewidth=1.2)
    axis.set_ylim(-120, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output (dBm into 50 ohm)")
    axis.set_title("model, -35 dBm a tone at 1.574 and 1.576 GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
