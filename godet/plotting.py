# ==============================================================================
# plotting.py -- shared axes and output of the datasheet plots
# ==============================================================================

import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401


def finish_frequency_axes(axis, title, ylabel, ylim, legend_columns):
    axis.set_xlim(30, 20e3)
    axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=legend_columns)


def save(figure, output, dpi=100):
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output, dpi=dpi)
