# ==============================================================================
# plot_centres.py -- trimmed centres over corners and mismatch samples
# ==============================================================================

import csv
import re
import sys

from godet import plotting
from godet.plotting import plt
from godet.trim import BANDS, LABELS

CORNERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
SAMPLE  = re.compile(r"^tt\D+(\d+)$")


def read_centres(path):
    """Trimmed centre errors from a sign-off values table: each band's value
    at each corner, and its values over the mismatch samples at tt."""
    corners = {label: {} for label in LABELS}
    samples = {label: [] for label in LABELS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            match = re.fullmatch(r"f0_trimmed_(250|500|1k|2k)(_corners)?", record["row"])
            if not match:
                continue
            label, where = match.group(1), record["where"]
            value = float(record["value"])
            if match.group(2) and where in CORNERS:
                corners[label][where] = value
            elif not match.group(2) and SAMPLE.match(where):
                samples[label].append(value)
    missing = [label for label in LABELS if len(corners[label]) != len(CORNERS)]
    if missing or not all(samples.values()):
        raise ValueError(f"{path} lacks corner or sample values of the trimmed centres")
    return corners, samples


def plot(path, output, title):
    corners, samples = read_centres(path)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, label in enumerate(LABELS):
        axis.plot([index] * len(samples[label]), samples[label], "o", color="0.6",
                  markersize=3, label="20 samples at tt" if index == 0 else None)
        for corner, marker in CORNERS.items():
            axis.plot(index + 0.2, corners[label][corner], marker, color="C0",
                      markerfacecolor="none" if corner != "tt" else "C0",
                      label=corner if index == 0 else None)
    for limit in (-10, 10):
        axis.axhline(limit, color="C3", linewidth=0.8)
    axis.set_xticks(range(len(LABELS)))
    axis.set_xticklabels([f"{band:g} Hz" for band in BANDS])
    axis.set_ylabel("centre error after trim (%)")
    axis.set_ylim(-12, 12)
    axis.set_title(title, fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=4)
    plotting.save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m godet.plot_centres VALUES.csv OUTPUT.png TITLE")
    plot(*sys.argv[1:])
