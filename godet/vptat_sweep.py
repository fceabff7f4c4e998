# ==============================================================================
# vptat_sweep.py -- trim against a comparator threshold stepped by half-LSBs
# ==============================================================================

import os
import re
import sys

import numpy as np

from godet import deck, trim
from godet.deck import vptat
from godet.trim import BANDS, LABELS

OFFSET    = 30
STEPS     = (-1.0, -0.5, 0.0, 0.5, 1.0)
THRESHOLD = "vth"
SOURCE    = "vthstep"
SETTLED   = 1e-6


# ------------------------------------------------------------------------------
# Threshold step in the bench's copy of the analog top
# ------------------------------------------------------------------------------

def threshold_step_top(text):
    """The analog top with a DC source between VPTAT and the comparator's
    threshold input, so that the threshold can be stepped while the reference
    keeps the nominal VPTAT."""
    lines = text.split("\n")
    opens = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", "godet_analog"]]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    comparators = [index for index, line in enumerate(lines)
                   if line.lower().split()[:1] == ["xcmp"]]
    if len(opens) != 1 or len(ends) != 1:
        raise ValueError("analog top must hold the godet_analog subcircuit alone")
    if len(comparators) != 1:
        raise ValueError(f"analog top holds {len(comparators)} xcmp lines, not one")
    index = comparators[0]
    if not opens[0] < index < ends[0]:
        raise ValueError("xcmp lies outside godet_analog")

    # vrep on the first input, VPTAT on the second, no continuation
    match = re.match(r"^(xcmp\s+vrep\s+)(vptat)(\s.*\sgodet_comp\s*)$", lines[index], re.I)
    following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
    if not match or following.startswith("+"):
        raise ValueError(f"unexpected comparator line: {lines[index]!r}")
    words = {word.lower() for line in lines for word in re.split(r"[\s=()]+", line)}
    if THRESHOLD in words or SOURCE in words:
        raise ValueError(f"{THRESHOLD} or {SOURCE} is already used in the analog top")

    source = f"{SOURCE} {THRESHOLD} {match.group(2)} dc 0"
    comparator = match.group(1) + THRESHOLD + match.group(3)
    return "\n".join(lines[:index] + [source, comparator] + lines[index + 1:])


def write_threshold_top(root, work):
    with open(deck.analog_top(root)) as handle:
        text = handle.read()
    path = os.path.join(work, "godet_analog_threshold.spice")
    with open(path, "w") as handle:
        handle.write(threshold_step_top(text))
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lsb(code=trim.NOMINAL, offset=OFFSET):
    """Relative size of one code step of the tail, K + D units."""
    return 1.0 / (offset + code)


def adjusted_error_pct(centre, target, scale):
    """Centre error against the target moved by the threshold's scale, since
    the trim sets the centre in proportion to the threshold over the
    reference."""
    if not (centre > 0 and target > 0 and scale > 0):
        raise ValueError("centre, target and scale must be positive")
    return 100.0 * (centre / (target * scale) - 1.0)


def sweep_figures(scales, codes, errors):
    """codes[step][band] and errors[step][band] over threshold scales that
    rise. A code must never fall as the threshold rises, and move by at most
    one code a half-LSB step."""
    if not len(scales) == len(codes) == len(errors) >= 2:
        raise ValueError("need a code and an error set for every step, two steps or more")
    if any(b <= a for a, b in zip(scales, scales[1:])):
        raise ValueError("threshold scales must rise")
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
    env = deck.environment()
    top = write_threshold_top(env["root"], env["work"])
    slots = trim.schedule()
    bank = trim.open_bank("vptat_sweep", lambda vdd: trim.control_sources(slots, vdd),
                          session_factory, top)
    session = bank.session
    nominal = vptat(float(env["temp"]))
    threshold = f"xdut.{THRESHOLD}"
    scales, codes, errors = [], [], []
    for step in STEPS:
        scale = 1.0 + step * lsb()
        offset = nominal * (scale - 1.0)
        session.command(f"alter v.xdut.{SOURCE} dc = {offset:.9f}")

        # every search starts from the reset code, as the logic's does after RST_N
        for band in range(4):
            bank.set_code(band, trim.NOMINAL)
        search = trim.Search(bank, slots, threshold)
        found, _ = trim.trim_all(search)
        search.finish()

        # the threshold must sit at its step above the reference's VPTAT
        held = (np.real(session.vector(f"v({threshold})"))[-1]
                - np.real(session.vector("v(vptat)"))[-1])
        if abs(held - offset) > SETTLED:
            raise RuntimeError(f"threshold offset {held:.6e} V, not {offset:.6e} V")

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
