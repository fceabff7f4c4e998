# ==============================================================================
# tone.py -- lock-in tone, phase and distortion from transient records
# ==============================================================================
#
# A tone is taken as v(t) = A cos(2 pi f t + phase), with t the simulator's
# absolute time, so phases of records from one run compare directly.

import math

import numpy as np

POINTS_PER_PERIOD = 256
HARMONICS         = range(2, 10)


class ToneError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_record(path, column=1):
    """Time and one value column from ngspice wrdata (time, value pairs)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ToneError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise ToneError(f"{path} holds fewer than two points")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ToneError(f"{path}: not a numeric record ({error})") from error
    if data.ndim != 2 or data.shape[1] < 2 or column >= data.shape[1]:
        raise ToneError(f"{path}: ragged rows or no column {column}")
    return check_record(data[:, 0], data[:, column])


def check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ToneError("time and value must be matching vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("record holds a non-finite value")
    step = np.diff(time)
    if np.any(step < 0):
        raise ToneError("time runs backwards")

    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


# ------------------------------------------------------------------------------
# Lock-in
# ------------------------------------------------------------------------------

def _uniform(time, value, freq, t0, t1):
    if freq <= 0 or t1 <= t0:
        raise ToneError("frequency and window must be positive")
    periods = (t1 - t0) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * max(whole, 1):
        raise ToneError(f"window holds {periods:.6f} periods, not a whole number")
    time, value = check_record(time, value)
    span = 1e-9 * (t1 - t0)
    if t0 < time[0] - span or t1 > time[-1] + span:
        raise ToneError("window lies outside the record")
    count = whole * POINTS_PER_PERIOD
    grid = t0 + (t1 - t0) * np.arange(count) / count
    return grid, np.interp(grid, time, value)


def _component(grid, samples, freq):
    angle = 2 * math.pi * freq * grid
    in_phase = 2.0 * np.mean(samples * np.cos(angle))
    quadrature = 2.0 * np.mean(samples * np.sin(angle))
    return complex(in_phase, -quadrature)


def _component_on_ramp(grid, samples, freq):
    """The tone fitted jointly with an offset and a ramp, so that a slow drift
    of the operating point over the window does not leak into it."""
    angle = 2 * math.pi * freq * grid
    centred = grid - grid.mean()
    basis = np.column_stack([np.ones_like(grid), centred, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(coefficients[2], -coefficients[3])


def tone(time, value, freq, t0, t1):
    """(amplitude, phase in degrees) of the tone at freq over [t0, t1]."""
    grid, samples = _uniform(time, value, freq, t0, t1)
    phasor = _component_on_ramp(grid, samples, freq)
    return abs(phasor), math.degrees(math.atan2(phasor.imag, phasor.real))


def wrap_deg(angle):
    wrapped = math.remainder(angle, 360.0)
    return 180.0 if wrapped == -180.0 else wrapped


def relative_phase(signal, reference, freq, t0, t1):
    """Phase of signal minus phase of reference, degrees in (-180, 180].
    Each argument is a (time, value) pair."""
    _, phase_signal = tone(*signal, freq, t0, t1)
    _, phase_reference = tone(*reference, freq, t0, t1)
    return wrap_deg(phase_signal - phase_reference)


def thd_dbc(time, value, freq, t0, t1):
    """Harmonics 2 to 9 against the fundamental, dBc."""
    grid, samples = _uniform(time, value, freq, t0, t1)
    fundamental = abs(_component(grid, samples, freq))
    if fundamental <= 0:
        raise ToneError("no fundamental in the record")
    power = sum(abs(_component(grid, samples, k * freq)) ** 2 for k in HARMONICS)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power) - 20 * math.log10(fundamental)


def harmonic_dbc(time, value, freq, order, t0, t1):
    """One harmonic against the fundamental, dBc."""
    if int(order) != order or order < 2:
        raise ToneError(f"harmonic order {order} must be a whole number from 2")
    grid, samples = _uniform(time, value, freq, t0, t1)
    fundamental = abs(_component(grid, samples, freq))
    if fundamental <= 0:
        raise ToneError("no fundamental in the record")
    level = abs(_component(grid, samples, order * freq))
    if level <= 0:
        return -math.inf
    return 20 * math.log10(level / fundamental)


# ------------------------------------------------------------------------------
# Bandpass centre from one phase
# ------------------------------------------------------------------------------

def bandpass_centre(phase_deg, freq, q):
    """Centre of a second-order bandpass whose phase at freq is phase_deg,
    from tan(phase) = Q (f0/f - f/f0). An inverting band gives the same
    tangent, so either sign of the band works."""
    if freq <= 0 or q <= 0:
        raise ToneError("frequency and Q must be positive")
    slope = math.tan(math.radians(phase_deg)) / q
    ratio = (slope + math.sqrt(slope * slope + 4.0)) / 2.0
    return ratio * freq


def centre_error_pct(phase_deg, freq, q, target):
    return 100.0 * (bandpass_centre(phase_deg, freq, q) / target - 1.0)
