# ==============================================================================
# overdrive.py -- 100 mV tone burst with every weight at +7
# ==============================================================================

import sys

import numpy as np

from godet import deck, thd, trim

TONE_HZ   = 700.0
LARGE     = 0.100
SMALL     = 0.010
VCM       = 0.55
START     = 1e-3
PERIODS   = 7
QUIET     = 3e-3
TOLERANCE = 0.05
CASCODE   = "@m.xdut.xrgc.xmc.msky130_fd_pr__nfet_01v8[id]"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_mean(time, value, t0, t1):
    mask = (time >= t0) & (time <= t1)
    if np.count_nonzero(mask) < 2:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s holds fewer than two points")
    return float(np.mean(value[mask]))


def cascode_ratio(time, current, start, end):
    """Least cascode current during the burst over its quiet level before it."""
    quiet = window_mean(time, current, start / 2, start)
    if not quiet > 0:
        raise ValueError(f"cascode carries no current before the burst ({quiet:.3g} A)")
    mask = (time >= start) & (time <= end)
    return float(np.min(current[mask]) / quiet)


def recovery(time, large, small, scale, start, end, tolerance=TOLERANCE):
    """Time after the burst ends until the large-signal output stays within
    tolerance of the small-signal output scaled up, as a fraction of the
    scaled small-signal peak. Both records are taken about their level
    before the burst."""
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise")
    large = large - window_mean(time, large, start / 2, start)
    small = scale * (small - window_mean(time, small, start / 2, start))
    peak = float(np.max(np.abs(small)))
    if not peak > 0:
        raise ValueError("the small-signal record has no tone")
    outside = (time > end) & (np.abs(large - small) > tolerance * peak)
    if not np.any(outside):
        return 0.0
    return float(time[outside][-1] - end)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def burst(session, amplitude, stop, end):
    """One transient: the tone from START to end, then quiet to stop. The
    burst ends on a whole period, where the sine is at its mid level."""
    session.command(f"alter @vin_src[sin] = [ {VCM} {amplitude} {TONE_HZ} {START:.6e} 0 0 ]")
    session.command(f"stop when time > {end:.9e}")
    step = 1.0 / (TONE_HZ * 256)
    session.command(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    session.command(f"alter @vin_src[sin] = [ {VCM} 0 {TONE_HZ} 0 0 0 ]")
    session.command("delete all")
    session.command("resume")
    time = np.real(session.vector("time"))
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"transient ended at {time[-1]:.4e} s before {stop:.4e} s")
    return (time, np.real(session.vector("v(vout)")), np.real(session.vector(CASCODE)))


def run(session_factory=None):
    bank, codes = trim.trimmed_bank("overdrive", session_factory)
    session = bank.session
    thd.set_weights(bank, [7] * 4)
    thd.hold_controls(session, bank.vdd)
    session.command(f"save vin vout {CASCODE}")

    end = START + PERIODS / TONE_HZ
    stop = end + QUIET
    time, large, current = burst(session, LARGE, stop, end)
    small_time, small, _ = burst(session, SMALL, stop, end)
    small = np.interp(time, small_time, small)

    figures = {"cascode_min_ratio": cascode_ratio(time, current, START, end),
               "recovery_ms": 1e3 * recovery(time, large, small, LARGE / SMALL, START, end),
               "vout_swing_mv": 1e3 * float(np.ptp(large[(time >= START) & (time <= end)]))}
    for band in range(4):
        figures[f"code_{trim.LABELS[band]}"] = codes[band]
    return figures


def main():
    return deck.bench_main("overdrive", run)


if __name__ == "__main__":
    sys.exit(main())
