# ==============================================================================
# test_benches.py -- distortion and drift bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from godet import drift, thd, tone, trim, trim_drawn

VDD = 1.8


def record(freq, amplitudes, offset=0.9, periods=14, points=300):
    """Time and a sum of cosine harmonics, amplitudes[0] at freq."""
    time = np.linspace(0.0, periods / freq, periods * points + 1)
    value = offset + sum(a * np.cos(2 * math.pi * (k + 1) * freq * time)
                         for k, a in enumerate(amplitudes))
    return time, value


# ------------------------------------------------------------------------------
# Distortion figures
# ------------------------------------------------------------------------------

def test_thd_of_known_harmonics():
    freq = 987.3
    t0, t1 = thd.window(freq)
    time, vout = record(freq, [0.040, 0.0004, 0.0003])
    _, vin = record(freq, [0.010], offset=0.55)
    result = thd.figures(time, vout, vin, freq, t0, t1)
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(0.0005 / 0.040), abs=0.05)
    assert result["fundamental_mv"] == pytest.approx(40.0, rel=1e-3)
    assert result["input_thd_dbc"] < -80


def test_thd_scales_with_harmonic_not_fundamental():
    freq = 1000.0
    t0, t1 = thd.window(freq)
    time, vin = record(freq, [0.010], offset=0.55)
    base = thd.figures(time, record(freq, [0.040, 0.0004])[1], vin, freq, t0, t1)
    double = thd.figures(time, record(freq, [0.040, 0.0008])[1], vin, freq, t0, t1)
    louder = thd.figures(time, record(freq, [0.080, 0.0004])[1], vin, freq, t0, t1)
    assert double["thd_dbc"] - base["thd_dbc"] == pytest.approx(6.02, abs=0.05)
    assert louder["thd_dbc"] - base["thd_dbc"] == pytest.approx(-6.02, abs=0.05)
    assert louder["fundamental_mv"] == pytest.approx(80.0, rel=1e-3)


def test_inverted_output_keeps_amplitude():
    freq = 1000.0
    t0, t1 = thd.window(freq)
    time, vin = record(freq, [0.010], offset=0.55)
    upright = thd.figures(time, record(freq, [0.040, 0.0004])[1], vin, freq, t0, t1)
    inverted = thd.figures(time, record(freq, [-0.040, 0.0004])[1], vin, freq, t0, t1)
    assert inverted["fundamental_mv"] == pytest.approx(upright["fundamental_mv"], rel=1e-6)
    assert inverted["thd_dbc"] == pytest.approx(upright["thd_dbc"], abs=1e-6)


def test_window_spans_whole_periods_after_settling():
    t0, t1 = thd.window(1250.0)
    assert t0 == pytest.approx(thd.SETTLE / 1250.0)
    assert (t1 - t0) * 1250.0 == pytest.approx(thd.MEASURE)


@pytest.mark.parametrize("freq", [0.0, -1000.0, float("nan"), float("inf")])
def test_window_rejects_bad_frequency(freq):
    with pytest.raises(ValueError):
        thd.window(freq)


def test_weight_levels_sign_magnitude():
    assert thd.weight_levels(7, VDD) == [VDD, VDD, VDD, 0.0]
    assert thd.weight_levels(-7, VDD) == [VDD, VDD, VDD, VDD]
    assert thd.weight_levels(5, VDD) == [VDD, 0.0, VDD, 0.0]
    assert thd.weight_levels(-2, VDD) == [0.0, VDD, 0.0, VDD]
    assert thd.weight_levels(0, VDD) == [0.0, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("weight", [8, -8, 2.5])
def test_weight_levels_reject_out_of_range(weight):
    with pytest.raises(ValueError):
        thd.weight_levels(weight, VDD)


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_hold_controls_parks_every_search_control():
    session = Recorder()
    thd.hold_controls(session, VDD)
    held = {}
    for text in session.commands:
        name, values = text.split("[pwl] = [")
        levels = [float(v) for v in values.strip(" ]").split()][1::2]
        assert len(set(levels)) == 1
        held[name.replace("alter @v", "").strip()] = levels[0]

    # every PWL control of the search is held, the comparator disabled
    assert set(held) == set(trim.control_sources(trim.schedule(), VDD))
    assert held["cmp_en"] == 0.0
    assert held["rep_rst"] == VDD
    assert all(held[f"sel{band}"] == 0.0 for band in range(4))


def test_thd_rejects_garbled_records():
    freq = 1000.0
    t0, t1 = thd.window(freq)
    time, vout = record(freq, [0.040, 0.0004])
    _, vin = record(freq, [0.010], offset=0.55)
    broken = vout.copy()
    broken[100] = float("nan")
    with pytest.raises(tone.ToneError):
        thd.figures(time, broken, vin, freq, t0, t1)
    with pytest.raises(tone.ToneError):
        thd.figures(time[:-1], vout, vin, freq, t0, t1)
    short = time < t1 / 2
    with pytest.raises(tone.ToneError):
        thd.figures(time[short], vout[short], vin[short], freq, t0, t1)
    with pytest.raises(tone.ToneError):
        thd.figures(time, np.full_like(vout, 0.9), vin, freq, t0, t1)


# ------------------------------------------------------------------------------
# Drift figures
# ------------------------------------------------------------------------------

def test_drift_of_known_centres():
    drifts = drift.drift_pct([240.0, 510.0], [252.0, 500.0], [250.0, 500.0])
    assert drifts == pytest.approx([4.8, -2.0])


def test_drift_is_taken_against_trimmed_centre():
    half = drift.drift_pct([240.0], [252.0], [125.0])
    assert half == pytest.approx([9.6])


def test_drift_sign_follows_hot_minus_cold():
    assert drift.drift_pct([252.0], [240.0], [250.0]) == pytest.approx([-4.8])


@pytest.mark.parametrize("values, expected", [
    ([4.8, -6.0], -6.0),
    ([-6.0, 4.8], -6.0),
    ([6.0, -4.8], 6.0),
    ([-4.8, 6.0], 6.0),
    ([1.0, 2.0, -0.5, 0.2], 2.0),
])
def test_worst_drift_by_magnitude_in_either_order(values, expected):
    assert trim.worst(values) == expected


@pytest.mark.parametrize("cold, hot, trimmed", [
    ([], [], []),
    ([250.0, 500.0], [250.0], [250.0, 500.0]),
    ([250.0], [float("nan")], [250.0]),
    ([250.0], [260.0], [0.0]),
    ([-250.0], [260.0], [250.0]),
    (["x"], [260.0], [250.0]),
])
def test_drift_rejects_missing_or_garbled_centres(cold, hot, trimmed):
    with pytest.raises(ValueError):
        drift.drift_pct(cold, hot, trimmed)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        trim.worst([])


# ------------------------------------------------------------------------------
# Bench flow on a stand-in session
# ------------------------------------------------------------------------------

def bandpass(freq, centre, quality=0.44):
    s = 1j * np.asarray(freq) / centre
    return (s / quality) / (s * s + s / quality + 1)


class FakeBank:
    """Replica charge grows with the code, centres move with code and
    temperature, and the output follows the weight of band 2 only."""

    def __init__(self, volts_per_code=0.4 / 19.5, tempco=(0.0, 0.0, 0.0, 0.0)):
        self.commands = []
        self.volts_per_code = volts_per_code
        self.tempco = tempco
        self.code = {band: 0 for band in range(4)}
        self.weight = {(band, bit): 0.0 for band in range(4) for bit in range(4)}
        self.temp = 27.0
        self.vptat = 0.4
        self.sine = None
        self.mode = None
        self.stop = 0.0

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[0] == "alter" and words[1].startswith("vd"):
            band, bit = (int(x) for x in words[1][2:].split("_"))
            level = float(words[-1]) > 0
            self.code[band] = (self.code[band] & ~(1 << bit)) | (level << bit)
        elif words[0] == "alter" and words[1].startswith("vw"):
            band, bit = (int(x) for x in words[1][2:].split("_"))
            self.weight[(band, bit)] = float(words[-1])
        elif words[0] == "alter" and words[1] == "vptat_src":
            self.vptat = float(words[-1])
        elif words[0] == "alter" and words[1] == "@vin_src[sin]":
            self.sine = [float(word) for word in words[4:-1]]
        elif words[0] == "option":
            self.temp = float(words[-1])
        elif text.startswith("stop when time >"):
            self.stop = float(words[-1])
        elif words[0] == "ac":
            self.mode = "ac"
        elif words[0] == "tran":
            self.mode = "tone" if self.sine else "search"
            self.stop = self.stop if self.mode == "search" else float(words[2])

    def centre(self, band):
        scale = 1.0 + 0.03 * (self.code[band] - 19) + self.tempco[band] * (self.temp - 27.0)
        return trim.BANDS[band] * scale

    def gain(self):
        sign = -1.0 if self.weight[(2, 3)] > 0 else 1.0
        magnitude = sum((1 << bit) for bit in range(3) if self.weight[(2, bit)] > 0)
        leak = sum(self.weight[(band, bit)] for band in (0, 1, 3) for bit in range(4))
        return sign * magnitude / 7.0 * 4.0 + leak

    def vector(self, name):
        if self.mode == "ac":
            freq = np.logspace(math.log10(20), math.log10(40e3), 241)
            if name == "frequency":
                return freq
            if name == "v(vin)":
                return np.ones_like(freq, dtype=complex)
            return -2.0 * bandpass(freq, self.centre(int(name[-2])))
        if self.mode == "tone":
            dc, amplitude, freq = self.sine[:3]
            time = np.linspace(0.0, self.stop, 20001)
            wave = amplitude * np.sin(2 * math.pi * freq * time)
            if name == "time":
                return time
            if name == "v(vin)":
                return dc + wave
            out = self.gain() * wave
            return 0.9 + out + 0.01 * out * out / amplitude
        time = np.array([0.0, self.stop, self.stop + 1e-6])
        if name == "time":
            return time
        if name == "v(vptat)":
            return np.full(3, 0.4)
        band = min(trim.schedule(), key=lambda slot: abs(slot[2] - self.stop))[0]
        return np.full(3, self.code[band] * self.volts_per_code)


def fake_open(session):
    def open_bank(name, sources, session_factory=None):
        sources(VDD)
        return trim.Bank(session, VDD)
    return open_bank


def test_thd_flow_sets_band_two_at_plus_seven(monkeypatch):
    session = FakeBank()
    monkeypatch.setattr(trim, "open_bank", fake_open(session))
    result = thd.run()
    assert result["code_1k"] == 19
    assert result["centre_hz"] == pytest.approx(1000.0, rel=0.005)
    assert result["fundamental_mv"] == pytest.approx(40.0, rel=0.01)

    # the square term puts a second harmonic at 2% of the fundamental
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(0.005 * 4), abs=0.1)
    assert session.sine[1] == pytest.approx(0.010)
    assert session.sine[2] == pytest.approx(result["centre_hz"], rel=1e-6)
    held = [text for text in session.commands if "[pwl]" in text]
    assert len(held) == len(trim.control_sources(trim.schedule(), VDD))
    tone_run = max(i for i, text in enumerate(session.commands) if text.startswith("tran"))
    assert all(session.commands.index(text) < tone_run for text in held)


def test_thd_flow_weights_band_two_only(monkeypatch):
    session = FakeBank()
    monkeypatch.setattr(trim, "open_bank", fake_open(session))
    monkeypatch.setattr(thd, "WEIGHT", -7)
    result = thd.run()
    assert [session.weight[(2, bit)] for bit in range(4)] == [VDD] * 4
    assert all(session.weight[(band, bit)] == 0 for band in (0, 1, 3) for bit in range(4))
    assert result["fundamental_mv"] == pytest.approx(40.0, rel=0.01)


def test_thd_flow_fails_without_output_tone(monkeypatch):
    session = FakeBank()
    monkeypatch.setattr(trim, "open_bank", fake_open(session))
    monkeypatch.setattr(thd, "WEIGHT", 0)
    with pytest.raises(tone.ToneError):
        thd.run()


@pytest.mark.parametrize("tempco, worst_band", [
    ((0.0004, -0.0010, 0.0002, 0.0003), 1),
    ((0.0010, -0.0004, 0.0002, 0.0003), 0),
])
def test_drift_flow_measures_cold_and_hot(monkeypatch, tempco, worst_band):
    session = FakeBank(tempco=tempco)
    monkeypatch.setattr(trim, "open_bank", fake_open(session))
    figures = drift.run()
    assert [figures[f"code_{label}"] for label in trim.LABELS] == [19] * 4
    expected = [100.0 * 70.0 * slope for slope in tempco]
    for band, label in enumerate(trim.LABELS):
        assert figures[f"f0_drift_{label}_pct"] == pytest.approx(expected[band], abs=0.05)
    assert figures["f0_drift_signed_pct"] == pytest.approx(expected[worst_band], abs=0.05)
    assert figures["f0_drift_pct"] == pytest.approx(abs(expected[worst_band]), abs=0.05)
    assert session.temp == 70.0
    assert session.vptat == pytest.approx(trim.vptat(70.0), abs=1e-6)


# ------------------------------------------------------------------------------
# Drawn band: worst band setting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [
    ((1.5, -7.2, 3.0, 6.9), -7.2),
    ((6.9, 3.0, -7.2, 1.5), -7.2),
    ((-2.0, 4.1, -4.0, 0.0), 4.1),
    ((0.0, -4.0, 4.1, -2.0), 4.1),
])
def test_drawn_worst_keeps_sign_in_either_order(errors, expected):
    figures = {f"f0_error_{label}_pct": value for label, value in zip(trim.LABELS, errors)}
    assert trim_drawn.worst_figures(figures)["f0_error_worst_pct"] == expected


def test_drawn_worst_needs_every_band():
    with pytest.raises(KeyError):
        trim_drawn.worst_figures({"f0_error_250_pct": 1.0})
