# ==============================================================================
# drift.py -- centre frequency drift with codes held
# ==============================================================================

import math
import sys

from godet import deck, trim
from godet.deck import vptat
from godet.trim import LABELS, worst

COLD = 0.0
HOT  = 70.0


# ------------------------------------------------------------------------------
# Drift figures
# ------------------------------------------------------------------------------

def drift_pct(cold, hot, trimmed):
    """Each band's (f0 hot - f0 cold) / f0 at the trim temperature, in %."""
    if not len(cold) == len(hot) == len(trimmed) > 0:
        raise ValueError("need one cold, hot and trimmed centre a band")
    drifts = []
    for low, high, reference in zip(cold, hot, trimmed):
        values = (float(low), float(high), float(reference))
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"centre frequencies must be positive, got {values}")
        drifts.append(100.0 * (values[1] - values[0]) / values[2])
    return drifts


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def centres_at(bank, temp_c):
    session = bank.session
    session.command(f"option temp = {temp_c:g}")
    session.command(f"alter vptat_src dc = {vptat(temp_c):.6f}")
    return bank.centres()


def run(session_factory=None):
    bank, codes = trim.trimmed_bank("drift", session_factory)
    trimmed = bank.centres()
    cold = centres_at(bank, COLD)
    hot = centres_at(bank, HOT)

    # The row has only a maximum, so the figure is the magnitude to keep a falling centre from passing
    drifts = drift_pct(cold, hot, trimmed)
    figures = {"f0_drift_pct": abs(worst(drifts)), "f0_drift_signed_pct": worst(drifts)}
    for band in range(4):
        figures[f"f0_drift_{LABELS[band]}_pct"] = drifts[band]
    for band in range(4):
        figures[f"code_{LABELS[band]}"] = codes[band]
    return figures


def main():
    return deck.bench_main("drift", run)


if __name__ == "__main__":
    sys.exit(main())
