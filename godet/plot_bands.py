# ==============================================================================
# plot_bands.py -- trimmed band responses at the three corners
# ==============================================================================

import json
import os
import sys

from godet import plotting
from godet.model_bench import RESPONSES
from godet.plotting import plt
from godet.trim import BANDS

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
    plotting.finish_frequency_axes(axis, title, "C4 output / VIN (dB)", (-15, 10), 4)
    plotting.save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m godet.plot_bands MODEL_RUN_FOLDER OUTPUT.png TITLE")
    plot(*sys.argv[1:])
