"""Plot the model's two-tone output spectrum of one twotone bench run: twotone.py RUN_FOLDER OUTPUT.png [--band l1|l2]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench.fixture import band_argument  # noqa: E402


def main(folder, output, band):
    path = Path(folder) / ("twotone_spectrum.txt" if band.name == "l1" else f"twotone_spectrum_{band.name}.txt")
    spectrum = np.loadtxt(path)
    if spectrum.ndim != 2 or spectrum.shape[1] != 2 or spectrum.shape[0] < 10:
        sys.exit(f"{path} holds no spectrum")
    tones = np.sort(spectrum[np.argsort(spectrum[:, 1])[-2:], 0]) / 1e9

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.vlines(spectrum[:, 0] / 1e9, -120, spectrum[:, 1], linewidth=1.2)
    axis.set_ylim(-120, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output (dBm into 50 ohm)")
    level = "high" if band.pin else "low"
    axis.set_title(f"model, band {level}, -35 dBm a tone at {tones[0]:.4f} and {tones[1]:.4f} GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:3], band_argument(sys.argv[3:]))
