# ==============================================================================
# model.py -- behavioural model of the four-band bank
# ==============================================================================

from dataclasses import dataclass

from godet.trim import sar_search

PERIOD  = 1.0 / 32768.0
BITS    = 5
CODES   = 1 << BITS
WINDOWS = (8, 4, 2, 1)
BANDS   = (250.0, 500.0, 1000.0, 2000.0)


# ------------------------------------------------------------------------------
# Replica and trim search
# ------------------------------------------------------------------------------

@dataclass
class Replica:
    """One band's replica: the DAC's replica current at each code charges
    Crep for the band's window and is compared with the threshold."""

    current: tuple          # replica current at each code, half unit in (A)
    half: float             # half unit, steered out by REP_HALF (A)
    capacitance: float      # Crep with everything on its node (F)
    threshold: float        # VPTAT plus comparator offset (V)
    window: int             # charge window (clock periods)

    def __post_init__(self):
        if len(self.current) != CODES:
            raise ValueError(f"replica needs {CODES} currents, got {len(self.current)}")
        if not (self.capacitance > 0 and self.window > 0 and self.threshold > 0):
            raise ValueError("capacitance, window and threshold must be positive")
        if any(not current >= 0 for current in self.current) or not self.half >= 0:
            raise ValueError("replica currents must be non-negative")

    @classmethod
    def linear(cls, unit, offset, ratio, capacitance, threshold, window):
        """Ideal DAC: ratio x unit x (offset + code), half a step less while
        REP_HALF is high."""
        current = tuple(ratio * unit * (offset + code) for code in range(CODES))
        return cls(current, ratio * unit / 2, capacitance, threshold, window)

    def voltage(self, code, seconds=None, half=True):
        if not 0 <= code < CODES or int(code) != code:
            raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
        if seconds is None:
            seconds = self.window * PERIOD
        charge = (self.current[int(code)] - (self.half if half else 0.0)) * seconds
        return charge / self.capacitance

    def above(self, code, seconds=None, half=True):
        """Comparator decision at the strobe: True clears the bit on trial."""
        return self.voltage(code, seconds, half) > self.threshold

    def search(self):
        """The logic's successive approximation against this replica."""
        code, _ = sar_search(self.above)
        return code

    def nearest(self):
        """The code whose charge with the half unit in comes nearest the
        threshold, which the rounding search finds on a monotonic DAC."""
        errors = [abs(self.voltage(code, half=False) - self.threshold) for code in range(CODES)]
        return errors.index(min(errors))
