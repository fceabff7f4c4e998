# ==============================================================================
# model.py -- behavioural model of the four-band bank
# ==============================================================================

import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

from godet.trim import centre_frequency, sar_search

PERIOD  = 1.0 / 32768.0
BITS    = 5
CODES   = 1 << BITS
WINDOWS = (8, 4, 2, 1)
BANDS   = (250.0, 500.0, 1000.0, 2000.0)

BOLTZMANN_OVER_Q = 8.617333262e-5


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


# ------------------------------------------------------------------------------
# C4 stage
# ------------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


@dataclass
class Stage:
    """Small-signal C4 stage: OTA of transconductance gm with a mirror load,
    feedback pair of transconductance gf with a mirror, C1 from the input,
    C2 across the stage, Cx on the floating node and Co on the output."""

    c1: float
    c2: float
    cx: float
    co: float
    gm: float
    go: float
    load_pole: float
    load_gain: float
    gf: float
    mirror_pole: float
    mirror_gain: float

    # A mirror's gain is the ratio of its two sides' currents, so at DC the
    # mirrored half adds exactly what the pair's split takes from the direct
    # half, and the pair's own gm is the stage's transconductance.
    def transconductance(self, s):
        return (self.gm * (1 + self.load_gain / (1 + s / self.load_pole))
                / (1 + self.load_gain))

    def feedback(self, s):
        return (self.gf * (1 + self.mirror_gain / (1 + s / self.mirror_pole))
                / (1 + self.mirror_gain))

    def time_constants(self, s=0.0):
        """tau_l (high-pass, C2 over gf), tau_h (low-pass), tau_f (feedthrough
        zero) and tau_o (output load)."""
        gm, gf = self.transconductance(s), self.feedback(s)
        ct = self.c1 + self.c2 + self.cx
        tau_l = self.c2 / gf
        tau_h = ((self.c2 + self.co) * ct - self.c2 ** 2) / (self.c2 * gm)
        tau_f = self.c2 / gm
        tau_o = self.co / gm + self.go * ct / (gf * gm)
        return tau_l, tau_h, tau_f, tau_o

    def response(self, freq):
        """VOUT / VIN in the form of equation (2) of "A Programmable
        Continuous-Time Floating-Gate Fourier Processor" (section II),
        -(C1/C2) (1 - s tau_f) / (1 + tau_o/tau_l + s tau_h + 1/(s tau_l)),
        with the OTA's output conductance go as a small loss."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        tau_l, tau_h, tau_f, tau_o = self.time_constants(s)
        loss = self.go / self.transconductance(s)
        return (-(self.c1 / self.c2) * s * tau_l * (1 - s * tau_f)
                / (1 + loss + s * (tau_l + tau_o) + s ** 2 * tau_l * tau_h))

    def centre(self):
        return centre_of(self.response)


def centre_of(response, low=10.0, high=40e3, per_decade=400):
    freq = np.logspace(np.log10(low), np.log10(high),
                       int(per_decade * np.log10(high / low)) + 1)
    return centre_frequency(freq, response(freq))


# ------------------------------------------------------------------------------
# Band from its block simulations
# ------------------------------------------------------------------------------

def dac_currents(points, key):
    """Current at every code from the operating points at code 0 and at each
    bit alone, since the steered unit groups add."""
    by_code = {point["code"]: point[key] for point in points}
    missing = [code for code in [0] + [1 << bit for bit in range(BITS)] if code not in by_code]
    if missing:
        raise ValueError(f"no operating point at codes {missing} for {key}")
    base = by_code[0]
    steps = [by_code[1 << bit] - base for bit in range(BITS)]
    return tuple(base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
                 for code in range(CODES))


def log_interpolate(x, xs, ys):
    """ys against xs on log scales, straight past both ends."""
    order = np.argsort(xs)
    lx, ly = np.log(np.asarray(xs, float)[order]), np.log(np.asarray(ys, float)[order])
    point = np.log(x)
    if point <= lx[0]:
        return float(np.exp(ly[0] + (ly[1] - ly[0]) / (lx[1] - lx[0]) * (point - lx[0])))
    if point >= lx[-1]:
        return float(np.exp(ly[-1] + (ly[-1] - ly[-2]) / (lx[-1] - lx[-2]) * (point - lx[-1])))
    return float(np.exp(np.interp(point, lx, ly)))


class Band:
    """One band's DAC, C4 stage, replica and multiplier, from block data."""

    def __init__(self, block, index, vptat):
        self.index = index
        self.points = sorted(block["points"], key=lambda point: point["code"])
        self.tail = dac_currents(self.points, "tail")
        self.feedback_tail = dac_currents(self.points, "feedback")
        self.replica_current = dac_currents(self.points, "replica")
        self.half = block["half"]
        self.multiplier = {int(weight): values for weight, values in block["multiplier"].items()}
        self.comparator_capacitance = block["comparator_capacitance"]
        self.charge = block.get("replica_charge")
        self.vptat = vptat

    def table(self, key):
        return [point[key] for point in self.points]

    def against_tail(self, key, tail):
        return log_interpolate(tail, self.table("tail"), self.table(key))

    def stage(self, code, tail_scale=1.0, feedback_scale=1.0):
        """The C4 stage at a trim code; the scales move the two currents for
        what-if and mismatch studies."""
        tail = self.tail[code] * tail_scale
        feedback = self.feedback_tail[code] * feedback_scale
        caps = {key: float(np.interp(tail, self.table("tail"), self.table(key)))
                for key in ("c1", "c2", "cx", "co", "load_capacitance", "mirror_capacitance")}
        load_gm = self.against_tail("load_gm", tail)
        mirror_gm = log_interpolate(feedback, self.table("feedback"), self.table("mirror_gm"))
        return Stage(c1=caps["c1"], c2=caps["c2"], cx=caps["cx"],
                     co=caps["co"] + self.multiplier_input(),
                     gm=self.against_tail("pair_gm", tail),
                     go=self.against_tail("output_conductance", tail),
                     load_pole=load_gm / caps["load_capacitance"],
                     load_gain=float(np.interp(tail, self.table("tail"), self.table("load_gain"))),
                     gf=log_interpolate(feedback, self.table("feedback"), self.table("feedback_gm")),
                     mirror_pole=mirror_gm / caps["mirror_capacitance"],
                     mirror_gain=float(np.interp(feedback, self.table("feedback"),
                                                 self.table("mirror_gain"))))

    def multiplier_input(self):
        return self.multiplier[max(self.multiplier)]["input_capacitance"]

    def netlist_replica_capacitance(self):
        """Crep, its wires, the select line of the four bands and the enabled
        comparator's input, from the netlist and the operating point."""
        point = self.points[0]
        return (point["replica_capacitance"] + 4 * point["select_line"]
                + self.comparator_capacitance)

    def replica_capacitance(self):
        """Charge over voltage of one simulated trial. It holds what the
        netlist sum leaves out: charge lost while the replica node and the
        summing node settle at the start of the window, and the switches'
        charge."""
        charge = self.charge
        if charge is None:
            raise ValueError(f"band {self.index} has no simulated replica charge")
        current = self.replica_current[charge["code"]] - self.half
        return current * charge["seconds"] / charge["volts"]

    def replica(self, offset=0.0, capacitance=None):
        capacitance = capacitance or self.replica_capacitance()
        return Replica(self.replica_current, self.half, capacitance,
                       self.vptat + offset, WINDOWS[self.index])

    def netlist_code(self):
        """The search against the netlist's capacitance, before any charge
        is simulated."""
        return self.replica(capacitance=self.netlist_replica_capacitance()).search()

    def trimmed_code(self, offset=0.0):
        return self.replica(offset).search()

    def weight_gm(self, weight):
        """Multiplier transconductance at a signed weight, linear between the
        magnitudes simulated."""
        magnitude = abs(int(weight))
        if magnitude == 0:
            return 0.0
        known = sorted(self.multiplier)
        gms = [self.multiplier[value]["gm"] for value in known]
        unit = np.interp(magnitude, known, [gm / value for gm, value in zip(gms, known)])
        return float(np.sign(weight) * magnitude * unit)


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

class Bank:
    """Four bands summed through their multipliers into the TIA."""

    def __init__(self, parameters):
        corner = parameters["corner"]
        self.temp = corner["temp"]
        self.bands = [Band(block, index, corner["vptat"])
                      for index, block in enumerate(parameters["bands"])]
        tia = parameters["transimpedance"]
        self.tia_freq = np.asarray(tia["freq"], float)
        self.tia = np.asarray(tia["real"], float) + 1j * np.asarray(tia["imag"], float)

    def transimpedance(self, freq):
        """VOUT over the summing-node current, RF at audio frequencies."""
        freq = np.log(np.asarray(freq, float))
        known = np.log(self.tia_freq)
        return np.interp(freq, known, self.tia.real) + 1j * np.interp(freq, known, self.tia.imag)

    def codes(self):
        return [band.trimmed_code() for band in self.bands]

    def response(self, freq, weights, codes=None):
        """VOUT / VIN of the whole bank. Each multiplier's inputs are crossed,
        so a positive weight takes the inverted C4 output back in phase."""
        codes = self.codes() if codes is None else codes
        total = 0
        for band, weight, code in zip(self.bands, weights, codes):
            total = total - band.stage(code).response(freq) * band.weight_gm(weight)
        return total * -self.transimpedance(freq)


# ==============================================================================
# Large-signal stage, parameters file and mismatch terms
# ==============================================================================

class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters file
# ------------------------------------------------------------------------------

def read_bank(path):
    return Bank(read_parameters(path))


def read_parameters(path):
    """A model bench's parameters file. Every band's stage, replica and
    multiplier is built once here, so that a missing or garbled entry fails
    on reading and not halfway through a study."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    try:
        bank = Bank(parameters)
        if len(bank.bands) != len(BANDS):
            raise ValueError(f"{len(bank.bands)} bands, not {len(BANDS)}")
        for band in bank.bands:
            for point in band.points:
                if not all(math.isfinite(value) and value >= 0 for value in point.values()):
                    raise ValueError(f"band {band.index} at code {point['code']}: {point}")
            for code in (0, CODES - 1):
                values = dataclasses.astuple(band.stage(code))
                if not all(math.isfinite(value) and value >= 0 for value in values):
                    raise ValueError(f"band {band.index} stage at code {code}: {values}")
            band.replica()
            for weight, values in band.multiplier.items():
                if not all(values[key] > 0 for key in ("gm", "tail", "input_capacitance")):
                    raise ValueError(f"band {band.index} multiplier at weight {weight}")
        if not np.all(np.isfinite(bank.tia)) or bank.tia_freq.size < 2:
            raise ValueError("transimpedance")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ParameterError(f"{path}: {type(error).__name__}: {error}") from error
    return parameters


# ------------------------------------------------------------------------------
# Large-signal C4 stage and multiplier
# ------------------------------------------------------------------------------

@dataclass
class LargeSignal:
    """The stage's two node equations with the pairs' tanh laws. X and VOUT
    are taken from their operating point, and each mirror passes its diode's
    share of the tanh through the mirror's pole."""

    stage: Stage
    tail: float                 # OTA tail (A)
    feedback: float             # feedback pair tail IT (A)
    thermal: float              # UT (V)
    multiplier_tail: float      # |weight| x unit (A)
    multiplier_gm: float        # signed, per device (S)

    @classmethod
    def of_band(cls, bank, index, weight, code=None):
        band = bank.bands[index]
        code = band.trimmed_code() if code is None else code
        return cls(stage=band.stage(code), tail=band.tail[code],
                   feedback=band.feedback_tail[code], thermal=thermal_voltage(bank.temp),
                   multiplier_tail=multiplier_tail(band, weight),
                   multiplier_gm=band.weight_gm(weight))

    def kappas(self):
        """kappa = gm UT / (I / 2) of the OTA pair, the feedback pair and the
        multiplier pair."""
        pair = self.stage.gm * self.thermal / (self.tail / 2)
        feedback = self.stage.gf * self.thermal / (self.feedback / 2)
        multiplier = (abs(self.multiplier_gm) * self.thermal / (self.multiplier_tail / 2)
                      if self.multiplier_tail > 0 else 0.0)
        return pair, feedback, multiplier

    def multiplier_current(self, vout):
        _, _, kappa = self.kappas()
        return (np.sign(self.multiplier_gm) * self.multiplier_tail
                * np.tanh(kappa * vout / (2 * self.thermal)))

    def derivative(self, state, slope):
        """d/dt of (X, VOUT, load mirror, feedback mirror) with the input's
        slope dVIN/dt."""
        stage = self.stage
        pair, feedback, _ = self.kappas()
        x, vout, load, mirror = state
        ota = np.tanh(-pair * x / (2 * self.thermal))
        sense = np.tanh(feedback * (vout - x) / (2 * self.thermal))
        # each half carries its tail over (1 + mirror gain), as in Stage
        into_x = (stage.c1 * slope + self.feedback / (1 + stage.mirror_gain)
                  * (sense + stage.mirror_gain * mirror))
        into_out = (self.tail / (1 + stage.load_gain) * (ota + stage.load_gain * load)
                    - stage.go * vout)
        total = stage.c1 + stage.c2 + stage.cx
        det = total * (stage.c2 + stage.co) - stage.c2 ** 2
        dx = ((stage.c2 + stage.co) * into_x + stage.c2 * into_out) / det
        dout = (stage.c2 * into_x + total * into_out) / det
        return np.array([dx, dout, stage.load_pole * (ota - load),
                         stage.mirror_pole * (sense - mirror)])

    def jacobian(self):
        """The derivative's matrix at rest, by central differences."""
        step = 1e-7
        columns = []
        for index in range(4):
            delta = np.zeros(4)
            delta[index] = step
            columns.append((self.derivative(delta, 0.0) - self.derivative(-delta, 0.0))
                           / (2 * step))
        return np.column_stack(columns)

    def run(self, amplitudes, freq, periods, steps):
        """Fourth-order Runge-Kutta from rest with a fixed step, VIN = A sin(2 pi f t)
        for each amplitude at once. Returns time, VIN, VOUT and the multiplier's
        current, one row an amplitude."""
        amplitudes = np.asarray(amplitudes, dtype=float)
        step = 1.0 / (freq * steps)

        # |lambda h| is held to 0.5, well inside the stable region of RK4
        # (about 2.8), so that the fastest pole is resolved and not just damped
        fastest = np.max(np.abs(np.linalg.eigvals(self.jacobian())))
        if fastest * step > 0.5:
            raise ValueError(f"step {step:.3g} s against a pole at {fastest:.3g} rad/s")

        omega = 2 * np.pi * freq
        slope = lambda t: amplitudes * omega * np.cos(omega * t)
        count = periods * steps
        time = np.arange(count + 1) * step
        state = np.zeros((4, amplitudes.size))
        record = np.zeros((count + 1, 2, amplitudes.size))
        for index in range(count):
            now = time[index]
            k1 = self.derivative(state, slope(now))
            k2 = self.derivative(state + step / 2 * k1, slope(now + step / 2))
            k3 = self.derivative(state + step / 2 * k2, slope(now + step / 2))
            k4 = self.derivative(state + step * k3, slope(now + step))
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            record[index + 1] = state[:2]
        vin = amplitudes[:, None] * np.sin(omega * time)[None, :]
        vout = record[:, 1, :].T
        return time, vin, vout, self.multiplier_current(vout)


def multiplier_tail(band, weight):
    """Multiplier tail at a weight's magnitude, linear between the magnitudes
    simulated."""
    magnitude = abs(int(weight))
    if magnitude == 0:
        return 0.0
    known = sorted(band.multiplier)
    units = [band.multiplier[value]["tail"] / value for value in known]
    return float(magnitude * np.interp(magnitude, known, units))


# ------------------------------------------------------------------------------
# Mismatch terms of a band
# ------------------------------------------------------------------------------

TERMS = ("dac", "replica", "feedback", "pair_kappa", "feedback_kappa", "load_gain",
         "mirror_gain", "replica_capacitance")


def load_split(load_gain):
    """Share of the OTA tail in the pair device whose gm the stage holds,
    over one half. The load mirror's gain sets it, since the output device
    must carry what the pair device does."""
    return 2 * load_gain / (1 + load_gain)


def mismatch_terms(reference, band, code):
    """Factors of a band's terms over a reference band's at one code: the
    DAC's current, replica and IT against the tail, both pairs' kappa, both
    mirror gains and the replica's capacitance. Kappas and mirror gains are
    compared at the band's own currents, because the stage already follows
    the currents, and the OTA pair's kappa leaves out the load's split."""
    dac = band.tail[code] / reference.tail[code]
    ratio = lambda item, key: getattr(item, key)[code] / item.tail[code]
    feedback = ratio(band, "feedback_tail") / ratio(reference, "feedback_tail")
    own = band.stage(code)
    same = reference.stage(code, tail_scale=dac, feedback_scale=dac * feedback)
    kappa = lambda stage: stage.gm / load_split(stage.load_gain)
    return {"dac": dac,
            "replica": ratio(band, "replica_current") / ratio(reference, "replica_current"),
            "feedback": feedback,
            "pair_kappa": kappa(own) / kappa(same),
            "feedback_kappa": own.gf / same.gf,
            "load_gain": own.load_gain / same.load_gain,
            "mirror_gain": own.mirror_gain / same.mirror_gain,
            "replica_capacitance": band.replica().capacitance / reference.replica().capacitance}


def scaled_trim(band, scales, offset=0.0):
    """(code, centre) of a band whose terms are scaled (term: factor). The
    DAC's factor moves the tail, IT and replica together, so the trim takes
    it out but for the code step."""
    unknown = set(scales) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {sorted(unknown)}")
    factor = lambda term: scales.get(term, 1.0)
    nominal = band.replica(offset)
    replica = factor("dac") * factor("replica")
    replica = Replica(tuple(current * replica for current in nominal.current),
                      nominal.half * replica,
                      nominal.capacitance * factor("replica_capacitance"),
                      nominal.threshold, nominal.window)
    code = replica.search()
    stage = band.stage(code, tail_scale=factor("dac"),
                       feedback_scale=factor("dac") * factor("feedback"))
    load_gain = stage.load_gain * factor("load_gain")
    split = load_split(load_gain) / load_split(stage.load_gain)
    stage = dataclasses.replace(stage, gm=stage.gm * factor("pair_kappa") * split,
                                gf=stage.gf * factor("feedback_kappa"),
                                load_gain=load_gain,
                                mirror_gain=stage.mirror_gain * factor("mirror_gain"))
    return code, stage.centre()
