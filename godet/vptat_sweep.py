# ==============================================================================
# vptat_sweep.py -- trim against VPTAT stepped in half-LSB steps
# ==============================================================================

import sys

from godet import deck, trim
from godet.deck import vptat
from godet.trim import BANDS, LABELS

OFFSET = 30
STEPS  = (-1.0, -0.5, 0.0, 0.5, 1.0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lsb(code=trim.NOMINAL, offset=OFFSET):
    """Relative size of one code step of the tail, K + D units."""
    return 1.0 / (offset + code)


def adjusted_error_pct(centre, target, scale):
    """Centre error against the target moved by the VPTAT scale, since the
    trim sets the centre in proportion to VPTAT."""
    if not (centre > 0 and target > 0 and scale > 0):
        raise ValueError("centre, target and scale must be positive")
    return 100.0 * (centre / (target * scale) - 1.0)


def sweep_figures(scales, codes, errors):
    """codes[step][band] and errors[step][band] over VPTAT scales that rise.
    A code must never fall as VPTAT rises, and move by at most one code a
    half-LSB step."""
    if not len(scales) == len(codes) == len(errors) >= 2:
        raise ValueError("need a code and an error set for every step, two steps or more")
    if any(b <= a for a, b in zip(scales, scales[1:])):
        raise ValueError("VPTAT scales must rise")
    bands = len(codes[0])
    steps = [codes[k + 1][band] - codes[k][band]
             for k in range(len(codes) - 1) for band in range(bands)]
    result = {"code_step_max": max(abs(step) for step in steps),
              "code_falls": sum(1 for step in steps if step < 0)}
    for band in range(bands):
        column = [row[band] for row in errors]
        result[f"error_span_{LABELS[band]}_pct"] = max(column) - min(column)
        result[f"code_moves_{LABELS[band]}"] = codes[-1][band] - codes[0][band]
    result["error_span_max_pct"] = max(result[f"error_span_{label}_pct"] for label in LABELS[:bands])
    worst = [value for row in errors for value in row]
    result["error_worst_pct"] = max(worst, key=abs)
    return result


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run(session_factory=None):
    slots = trim.schedule()
    bank = trim.open_bank("vptat_sweep", lambda vdd: trim.control_sources(slots, vdd),
                          session_factory)
    nominal = vptat(float(deck.environment()["temp"]))
    scales, codes, errors = [], [], []
    for step in STEPS:
        scale = 1.0 + step * lsb()
        bank.session.command(f"alter vptat_src dc = {nominal * scale:.6f}")

        # every search starts from the reset code, as the logic's does after RST_N
        for band in range(4):
            bank.set_code(band, trim.NOMINAL)
        search = trim.Search(bank, slots)
        found, _ = trim.trim_all(search)
        search.finish()
        for band in range(4):
            bank.set_code(band, found[band])
        centres = bank.centres()
        scales.append(scale)
        codes.append(found)
        errors.append([adjusted_error_pct(centre, target, scale)
                       for centre, target in zip(centres, BANDS)])

    figures = sweep_figures(scales, codes, errors)
    for index, step in enumerate(STEPS):
        tag = f"{step:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
        for band in range(4):
            figures[f"code_{LABELS[band]}_{tag}"] = codes[index][band]
    return figures


def main():
    return deck.bench_main("vptat_sweep", run)


if __name__ == "__main__":
    sys.exit(main())
