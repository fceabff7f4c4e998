# ==============================================================================
# plot_responses.py -- weight patterns, model beside transistors
# ==============================================================================

import json
import os
import sys

from godet import plotting
from godet.plotting import plt
from godet.responses import RESULTS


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
    plotting.finish_frequency_axes(axis, title, "VOUT / VIN (dB)", (-20, 25), 2)
    plotting.save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m godet.plot_responses RUN_FOLDER OUTPUT.png TITLE")
    plot(*sys.argv[1:])
