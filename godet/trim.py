# ==============================================================================
# trim.py -- static successive-approximation trim of the band bank
# ==============================================================================

import math
import os
import sys

import numpy as np

from godet import deck
from godet.deck import BITS, PERIOD, vptat

BANDS   = (250.0, 500.0, 1000.0, 2000.0)
LABELS  = ("250", "500", "1k", "2k")
NOMINAL = 16
WINDOWS = (8, 4, 2, 1)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def sar_search(above, bits=BITS):
    """Return (code, trials). above(code) is True when the replica charges past
    VPTAT at that trial code, which clears the bit under test."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        result = bool(above(trial))
        trials.append((trial, result))
        if not result:
            code = trial
    return code, trials


# ------------------------------------------------------------------------------
# Centre frequency from an .ac sweep
# ------------------------------------------------------------------------------

def centre_frequency(freq, response):
    """Peak of |response| over freq, refined by a parabola in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.ndim != 1 or freq.size < 3 or freq.size != magnitude.size:
        raise ValueError("sweep needs at least three matching points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("sweep holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise ValueError("peak lies at the edge of the sweep")
    x = np.log(freq[peak - 1:peak + 2])
    y = np.log(magnitude[peak - 1:peak + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[peak])
    return float(math.exp(-b / (2 * a)))


def error_pct(measured, target):
    return 100.0 * (measured / target - 1.0)


class Bank:
    """Trial codes by alter on the bit sources of one live session, never reset."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def set_code(self, band, code):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vd{band}_{bit} dc = {level}")

    def select(self, band):
        for other in range(4):
            level = self.vdd if other == band else 0.0
            self.session.command(f"alter vsel{other} dc = {level}")

    def replica_margin(self, band, code):
        """Replica minus VPTAT at the strobe, in volts."""
        self.set_code(band, code)
        stop = PERIOD * (1 + WINDOWS[band])
        self.session.command(f"tran {PERIOD / 64:.4e} {stop:.6e}")
        return self.session.final("v(vrep)") - self.session.final("v(vptat)")

    def centre(self, band):
        self.select(None)
        self.session.command("ac dec 60 20 40k")
        freq = np.real(self.session.vector("frequency"))
        return centre_frequency(freq, self.session.vector(f"v(vc4_{band})")
                                / self.session.vector("v(vin)"))


def trim_band(bank, band):
    bank.select(band)
    code, trials = sar_search(lambda trial: bank.replica_margin(band, trial) > 0)
    bank.set_code(band, code)
    return code, trials


def replica_sources(vdd):
    """Reset for one period, then charge with the half unit steered out."""
    edge = PERIOD + 20e-9
    return {"rep_rst": f"pwl(0 {vdd} {PERIOD:.4e} {vdd} {edge:.4e} 0)",
            "rep_chg": f"pwl(0 0 {PERIOD:.4e} 0 {edge:.4e} {vdd})",
            "rep_half": f"pwl(0 0 {PERIOD:.4e} 0 {edge:.4e} {vdd})"}


def open_bank(name, sources=None, session_factory=None):
    env = deck.environment()
    path = os.path.join(env["work"], f"{name}.sp")
    merged = replica_sources(env["vdd"])
    merged.update(sources or {})
    deck.write(path, env["root"], env["header"], env["netlist"], env["vdd"], env["temp"],
               merged)
    if session_factory is None:
        from godet.ngspice import Session as session_factory
    session = session_factory()
    session.load(path)
    return Bank(session, env["vdd"])


def trim_all(bank):
    codes, trials = [], []
    for band in range(4):
        code, steps = trim_band(bank, band)
        codes.append(code)
        trials.append(steps)
    bank.select(None)
    return codes, trials


def run(session_factory=None):
    bank = open_bank("trim", session_factory=session_factory)
    figures = {}
    for band in range(4):
        bank.set_code(band, NOMINAL)
    for band, label in enumerate(LABELS):
        figures[f"f0_untrimmed_{label}_pct"] = error_pct(bank.centre(band), BANDS[band])

    codes, trials = trim_all(bank)
    first = trials[0][0][0]
    bank.select(0)
    repeat = abs(bank.replica_margin(0, first) - bank.replica_margin(0, first))
    bank.set_code(0, codes[0])
    bank.select(None)

    for band, label in enumerate(LABELS):
        figures[f"code_{label}"] = codes[band]
        figures[f"f0_error_{label}_pct"] = error_pct(bank.centre(band), BANDS[band])
    figures["replica_repeat_uv"] = repeat * 1e6
    return figures


def main():
    from godet.ngspice import SimulationError
    try:
        figures = run()
    except (SimulationError, OSError, KeyError, ValueError) as problem:
        print(f"trim failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
