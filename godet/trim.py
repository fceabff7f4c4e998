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
# Each trial holds the replica in reset for two periods after its code is set.
# At ss_cold the replica current still carries the previous code for about two
# periods after a change: one period of reset left 410 uV of it in the charge,
# two leave 19 uV (design notes 1.16).
RESET_PERIODS = 2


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


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


class Bank:
    """Trial codes by alter on the bit sources of one live session, never reset."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def set_code(self, band, code):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vd{band}_{bit} dc = {level}")

    def responses(self):
        """Frequencies and each band's C4 output over VIN."""
        self.session.command("ac dec 60 20 40k")
        freq = np.real(self.session.vector("frequency"))
        vin = self.session.vector("v(vin)")
        return freq, [self.session.vector(f"v(xdut.vc4_{band})") / vin for band in range(4)]

    def centres(self):
        freq, responses = self.responses()
        return [centre_frequency(freq, response) for response in responses]


# ------------------------------------------------------------------------------
# One paused transient for the whole search
# ------------------------------------------------------------------------------

EDGE    = 20e-9
RESUMES = 3


def schedule():
    """(band, start, strobe) of every trial slot in time order: five a band,
    each a reset of RESET_PERIODS and a charge window,
    then band 0's first trial again to show that a code repeats its charge."""
    slots = []
    time = PERIOD
    for band in range(4):
        for _ in range(BITS):
            strobe = time + PERIOD * (RESET_PERIODS + WINDOWS[band])
            slots.append((band, time, strobe))
            time = strobe
    slots.append((0, time, time + PERIOD * (RESET_PERIODS + WINDOWS[0])))
    return slots


def pwl(changes, vdd):
    """Steps (time, level) with EDGE ramps, starting from the first level at 0."""
    level = changes[0][1]
    points = [(0.0, level)]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    # Times keep every digit. Rounded to seven, an edge could start a fraction
    # of a nanosecond before the strobe that it follows, and the reset's or
    # the comparator's kick then leaked into the margin read at the strobe.
    text = " ".join(f"{t!r} {vdd * v:g}" for t, v in points)
    return f"pwl({text})"


def control_sources(slots, vdd):
    reset = [(0.0, 1)]
    charge = [(0.0, 0)]
    select = {band: [(0.0, 0)] for band in range(4)}
    for band, start, strobe in slots:
        reset += [(start, 1), (start + RESET_PERIODS * PERIOD, 0)]
        charge += [(start, 0), (start + RESET_PERIODS * PERIOD, 1)]
        for other in range(4):
            select[other].append((start, 1 if other == band else 0))
    end = slots[-1][2]
    reset.append((end, 1))
    charge.append((end, 0))
    for band in range(4):
        select[band].append((end, 0))
    # The logic enables the comparator for the whole search, so the replica
    # charges into the comparator's input as it does in the search
    # (design notes 3.7 and 4.6).
    enable = [(0.0, 1), (end, 0)]
    sources = {"rep_rst": pwl(reset, vdd), "rep_chg": pwl(charge, vdd),
               "rep_half": pwl(charge, vdd), "cmp_en": pwl(enable, vdd)}
    for band in range(4):
        sources[f"sel{band}"] = pwl(select[band], vdd)
    return sources


class Search:
    def __init__(self, bank, slots, threshold="vptat"):
        self.bank = bank
        self.threshold = threshold
        self.slots = list(slots)
        self.index = 0
        self.running = False
        self.stop = slots[-1][2] + PERIOD / 4

    def trial(self, band, code):
        """Replica minus the comparator's threshold at the strobe of the next
        slot, in volts."""
        slot_band, _, strobe = self.slots[self.index]
        if slot_band != band:
            raise RuntimeError(f"slot {self.index} belongs to band {slot_band}, not {band}")
        self.index += 1
        session = self.bank.session
        self.bank.set_code(band, code)
        if self.running:
            session.command("delete all")
        session.command(f"stop when time > {strobe:.12e}")
        if self.running:
            session.command("resume")
        else:
            session.command(f"tran {PERIOD / 32:.4e} {self.stop:.6e} 0 {PERIOD / 8:.4e}")
            self.running = True

        # a pause can end early on a hard step; resume a bounded number of times
        for _ in range(RESUMES):
            time = np.real(session.vector("time"))
            if time[-1] >= strobe:
                break
            session.command("resume")
        else:
            time = np.real(session.vector("time"))
            if time[-1] < strobe:
                tail = " | ".join(line.strip() for line in session.log[-8:])
                raise RuntimeError(f"transient stopped at {time[-1]:.4e} s before the"
                                   f" strobe at {strobe:.4e} s: {tail}")
        margin = (np.real(session.vector("v(xdut.vrep)"))
                  - np.real(session.vector(f"v({self.threshold})")))
        return float(np.interp(strobe, time, margin))

    def finish(self):
        if self.running:
            self.bank.session.command("delete all")
            self.bank.session.command("resume")
            self.running = False


def trim_all(search):
    codes, margins = [], []
    for band in range(4):
        seen = []

        def above(trial, band=band, seen=seen):
            margin = search.trial(band, trial)
            seen.append((trial, margin))
            return margin > 0

        code, _ = sar_search(above)
        search.bank.set_code(band, code)
        codes.append(code)
        margins.append(seen)
    return codes, margins


def open_bank(name, sources, session_factory=None, analog=None):
    env = deck.environment()
    path = os.path.join(env["work"], f"{name}.sp")
    deck.write(path, env["root"], env["header"], env["netlist"], env["vdd"], env["temp"],
               sources(env["vdd"]), analog)
    if session_factory is None:
        from godet.ngspice import Session as session_factory
    session = session_factory()
    session.load(path)
    return Bank(session, env["vdd"])


def trimmed_bank(name, session_factory=None):
    """A bank searched by the trim routine, its transient run to the end and
    every band left at its code."""
    slots = schedule()
    bank = open_bank(name, lambda vdd: control_sources(slots, vdd), session_factory)
    search = Search(bank, slots)
    codes, _ = trim_all(search)
    search.finish()
    return bank, codes


def run(session_factory=None):
    slots = schedule()
    bank = open_bank("trim", lambda vdd: control_sources(slots, vdd), session_factory)
    figures = {}
    for band in range(4):
        bank.set_code(band, NOMINAL)
    for band, centre in enumerate(bank.centres()):
        figures[f"f0_untrimmed_{LABELS[band]}_pct"] = error_pct(centre, BANDS[band])

    search = Search(bank, slots)
    codes, margins = trim_all(search)
    first_code, first_margin = margins[0][0]
    repeat = search.trial(0, first_code)
    search.finish()

    for band in range(4):
        bank.set_code(band, codes[band])
    for band, centre in enumerate(bank.centres()):
        figures[f"code_{LABELS[band]}"] = codes[band]
        figures[f"f0_error_{LABELS[band]}_pct"] = error_pct(centre, BANDS[band])
    figures["replica_repeat_uv"] = abs(repeat - first_margin) * 1e6
    return figures


def main():
    return deck.bench_main("trim", run)


if __name__ == "__main__":
    sys.exit(main())
