# ==============================================================================
# recal.py -- recalibration of the whole bank with the logic acting
# ==============================================================================

import os
import sys

import numpy as np

from godet import bank, deck, tone
from godet.bank import ENABLE, TONE_HZ, first_rise

EN_OFF  = 14.0e-3
EN_ON   = 14.5e-3
STOP    = 28.6e-3
BEFORE  = (EN_OFF - 4e-3, EN_OFF)
AFTER   = (EN_ON + 10e-3, EN_ON + 14e-3)
EDGES   = ((ENABLE, 1), (EN_OFF, 0), (EN_ON, 1))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def codes_at(time, bits, at, vdd):
    """The four 5-bit codes at the last sample at or before time at."""
    index = int(np.searchsorted(time, at, side="right")) - 1
    if index < 0:
        raise ValueError(f"no sample at or before {at:.4e} s")
    codes = []
    for band in range(4):
        code = 0
        for bit in range(bank.BITS):
            if bits[5 * band + bit][index] > vdd / 2:
                code |= 1 << bit
        codes.append(code)
    return codes


def rising_edges(time, value, threshold, after):
    """Count of upward crossings of threshold after time after."""
    mask = time > after
    high = value[mask] > threshold
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def first_fall(time, value, threshold, after):
    mask = (time >= after) & (value < threshold)
    if not np.any(mask):
        return None
    return float(time[int(np.argmax(mask))])


def figures(record, vdd, vddd):
    time, columns = record
    vin, vout, done = columns[:3]
    bits = columns[4:]
    half = vddd / 2

    if first_rise(time, done, half, after=ENABLE) is None:
        raise ValueError("CAL_DONE never rose after the first EN")
    if first_rise(time, done, half, after=ENABLE) > EN_OFF:
        raise ValueError("the first calibration had not ended when EN fell")
    fall = first_fall(time, done, half, after=EN_ON)
    if fall is None:
        raise ValueError("CAL_DONE stayed high after EN rose again")
    second = first_rise(time, done, half, after=fall)
    if second is None:
        raise ValueError("CAL_DONE never rose after the recalibration")

    first_codes = codes_at(time, bits, EN_OFF, vdd)
    final_codes = codes_at(time, bits, time[-1], vdd)
    amplitude_before, _ = tone.tone(time, vout, TONE_HZ, *BEFORE)
    amplitude_after, _ = tone.tone(time, vout, TONE_HZ, *AFTER)

    result = {"done_fall_ms": (fall - EN_ON) * 1e3,
              "cal_done_ms": (second - EN_ON) * 1e3,
              "done_rises": rising_edges(time, done, half, EN_ON),
              "code_delta_max": max(abs(a - b) for a, b in zip(first_codes, final_codes)),
              "settle_error_pct": abs(amplitude_after / amplitude_before - 1) * 100}
    for band, (first, final) in enumerate(zip(first_codes, final_codes)):
        result[f"first_code_{band}"] = first
        result[f"code_{band}"] = final
    return result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run():
    env = deck.environment()
    vddd = float(os.environ.get("SIGNOFF_VDDD", env["vdd"]))
    bank.spiceinit(env)
    process = bank.start(env, vddd, "recal", STOP, (0,), EDGES)
    try:
        record = bank.finish(env, "recal", process)
    finally:
        if process.poll() is None:
            process.kill()
    return figures(record, env["vdd"], vddd)


def main():
    return deck.bench_main("recal", run)


if __name__ == "__main__":
    sys.exit(main())
