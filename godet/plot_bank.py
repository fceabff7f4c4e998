# ==============================================================================
# plot_bank.py -- VOUT and CAL_DONE of a bank run
# ==============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from godet import bank  # noqa: E402


def plot(folder, output):
    time, columns = bank.read_bank(os.path.join(folder, "tone.txt"))
    vout, done = columns[1], columns[2]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e3, vout, linewidth=0.6)
    top.set_ylabel("VOUT (V)")
    top.set_title("GODET bank at tt, 250 Hz tone of 10 mV peak, w0 = +7 (extracted band)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time * 1e3, done, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("CAL_DONE (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m godet.plot_bank RUN_FOLDER OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
