# ==============================================================================
# loop.py -- phase margin of a loop gain from an .ac sweep
# ==============================================================================
#
# T(f) is the loop gain with the feedback sign inside it, so the closed loop
# goes as 1/(1 + T). A stable negative-feedback loop has T near 0 degrees at
# low frequency, and the phase margin is 180 + arg T where |T| crosses 1.

import math
import os
import sys

import numpy as np


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_loop_gain(path):
    """Frequency and complex T from ngspice `wrdata FILE T` (frequency, real,
    imaginary). One header line of vector names is allowed."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    if lines and not any(_is_number(word) for word in lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise LoopError(f"{path} holds fewer than two points")
    rows = []
    for number, words in enumerate(lines, start=1):
        if len(words) != 3 or not all(_is_number(word) for word in words):
            raise LoopError(f"{path} line {number}: expected frequency, real, imaginary")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a non-finite value")
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def unwrapped_phase_deg(gain):
    """arg T in degrees, the first point wrapped into (-180, 180] and the rest
    unwrapped from it."""
    phase = np.unwrap(np.angle(gain))
    first = math.remainder(phase[0], 2 * math.pi)
    if first <= -math.pi:
        first += 2 * math.pi
    return np.degrees(phase - phase[0] + first)


def crossings(freq, gain):
    """(frequency, phase margin) at every crossing of |T| = 1, interpolated
    linearly in log frequency."""
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise LoopError("loop gain is zero at some frequency")
    level = np.log(magnitude)
    phase = unwrapped_phase_deg(gain)
    if abs(phase[0]) > 135.0:
        raise LoopError(f"arg T is {phase[0]:.1f} deg at the low end, so the loop is "
                        "positive feedback there or T has the wrong sign")
    logf = np.log(freq)
    found = []
    for i in range(len(freq) - 1):
        a, b = level[i], level[i + 1]
        if a == 0.0:
            share = 0.0
        elif b != 0.0 and (a > 0) != (b > 0):
            share = a / (a - b)
        else:
            continue
        unity = math.exp(logf[i] + share * (logf[i + 1] - logf[i]))
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        found.append((unity, 180.0 + angle))
    if level[-1] == 0.0:
        found.append((float(freq[-1]), 180.0 + phase[-1]))
    return found


def phase_margin(freq, gain):
    """Worst phase margin over every unity crossing, and its frequency."""
    found = crossings(np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex))
    if not found:
        raise LoopError("|T| never crosses 1 in the sweep")
    unity, margin = min(found, key=lambda item: item[1])
    return margin, unity


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("loop: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "loopgain.txt")
    try:
        margin, unity = phase_margin(*read_loop_gain(path))
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_gain_hz = {unity:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
