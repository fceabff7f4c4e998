# ==============================================================================
# plot_bands.py -- trimmed band responses at the three corners
# ==============================================================================

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from godet.model_bench import RESPONSES  # noqa: E402
from godet.trim import BANDS  # noqa: E402

STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def plot(folder, output, title):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, style in STYLES.items():
        path = os.path.join(folder, corner, RESPONSES)
        with open(path) as handle:
            results = json.load(handle)
        for band, gain in enumerate(results["gain_db"]):
            label = f"{BANDS[band]:g} Hz" if corner == "tt" else None
            axis.semilogx(results["freq"], gain, color=f"C{band}", linestyle=style,
                          linewidth=1.0, label=label)
    for corner, style in STYLES.items():
        axis.plot([], [], color="black", linestyle=style, linewidth=1.0, label=corner)
    axis.set_xlim(30, 20e3)
    axis.set_ylim(-15, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("C4 output / VIN (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=4)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m godet.plot_bands MODEL_RUN_FOLDER OUTPUT.png TITLE")
    plot(*sys.argv[1:])
