# ==============================================================================
# plot_responses.py -- weight patterns, model beside transistors
# ==============================================================================

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from godet.responses import RESULTS  # noqa: E402


def plot(folder, output, title):
    with open(os.path.join(folder, RESULTS)) as handle:
        results = json.load(handle)
    freq = results["freq"]
    figure, axis = plt.subplots(figsize=(7, 4))
    for index, (name, gain) in enumerate(results["model"].items()):
        color = f"C{index}"
        weights = ", ".join(f"{weight:+d}" for weight in results["patterns"][name])
        axis.semilogx(freq, gain, color=color, linewidth=1.0, label=f"{name} ({weights}), model")
        if name in results["transistors"]:
            axis.semilogx(freq, results["transistors"][name], color=color, linestyle="--",
                          linewidth=1.0, label=f"{name}, transistors")
    axis.set_xlim(30, 20e3)
    axis.set_ylim(-20, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m godet.plot_responses RUN_FOLDER OUTPUT.png TITLE")
    plot(*sys.argv[1:])
