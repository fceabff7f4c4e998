# ==============================================================================
# trim_drawn.py -- trim of the extracted band at its four settings
# ==============================================================================

import sys

from godet import deck, trim
from godet.trim import LABELS


def worst_figures(figures):
    """The error of largest magnitude over the four band settings, sign kept."""
    errors = [figures[f"f0_error_{label}_pct"] for label in LABELS]
    return {"f0_error_worst_pct": trim.worst(errors)}


def run(session_factory=None):
    figures = trim.run(session_factory)
    figures.update(worst_figures(figures))
    return figures


def main():
    return deck.bench_main("trim_drawn", run)


if __name__ == "__main__":
    sys.exit(main())
