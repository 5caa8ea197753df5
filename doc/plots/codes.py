"""Plot S21, S11, S22 and NF of every bank code from one codes or codes_l2 bench run: codes.py RUN_FOLDER OUTPUT.png [--band l1|l2]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench.fixture import CODES, band_argument  # noqa: E402

SPAN = 0.08     # either side of the carrier, a little over three steps


def main(folder, output, band):
    folder = Path(folder)
    f0_ghz = band.f0 / 1e9
    span_ghz = (round(f0_ghz * (1 - SPAN), 2), round(f0_ghz * (1 + SPAN), 2))
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    panels = {"S21": (axes[0, 0], 12), "NF": (axes[0, 1], 4), "S11": (axes[1, 0], -8), "S22": (axes[1, 1], -8)}
    colors = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))

    for code, color in zip(CODES, colors):
        network = skrf.Network(str(folder / f"code{code}.s2p"))[f"{span_ghz[0]}-{span_ghz[1]}ghz"]
        noise = np.loadtxt(folder / f"code{code}_nf.txt")
        noise = noise[(noise[:, 0] >= span_ghz[0] * 1e9) & (noise[:, 0] <= span_ghz[1] * 1e9)]
        for name, (row, column) in (("S21", (1, 0)), ("S11", (0, 0)), ("S22", (1, 1))):
            panels[name][0].plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, row, column])), color=color, linewidth=1, label=str(code))
        panels["NF"][0].plot(noise[:, 0] / 1e9, noise[:, 1], color=color, linewidth=1)

    for name, (axis, limit) in panels.items():
        axis.axvspan(*(edge / 1e9 for edge in band.edges), color="grey", alpha=0.2, linewidth=0)
        axis.axvline(f0_ghz, color="grey", linewidth=0.8, linestyle=":")
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_ylabel("NF (dB)" if name == "NF" else f"|{name}| (dB)")
        axis.grid(True, linewidth=0.3)
    axes[0, 1].legend(*axes[0, 0].get_legend_handles_labels(), title="code", fontsize=7, title_fontsize=7, ncol=4, loc="upper left")
    axes[0, 1].set_ylim(0, 6)
    for axis in axes[1]:
        axis.set_xlim(*span_ghz)
        axis.set_xlabel("frequency (GHz)")
    level = "high" if band.pin else "low"
    figure.suptitle(f"isalna, every bank code at {folder.name}, {band.name.upper()} (band {level}), extracted core, test mode off", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:3], band_argument(sys.argv[3:]))
