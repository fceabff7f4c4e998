# ==============================================================================
# test_measure.py -- known-answer tests for the loop and tone measurements
# ==============================================================================

import math

import numpy as np
import pytest

from godet import loop, tone


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * np.asarray(freq)
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_margin(dc_gain, pole1, pole2):
    # |T|^2 = 1 solved as a quadratic in w^2
    a1, a2 = (2 * math.pi * pole1) ** 2, (2 * math.pi * pole2) ** 2
    b = 1 / a1 + 1 / a2
    c = 1 - dc_gain ** 2
    square = (-b + math.sqrt(b * b - 4 * c / (a1 * a2))) / (2 / (a1 * a2))
    omega = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(omega / (2 * math.pi * pole1))
                                + math.atan(omega / (2 * math.pi * pole2)))
    return margin, omega / (2 * math.pi)


def write_loop(path, freq, gain):
    with open(path, "w") as handle:
        for f, t in zip(freq, gain):
            handle.write(f" {f:.8e}  {t.real:.8e} {t.imag:.8e} \n")


FREQ = np.logspace(0, 8, 401)


def test_two_pole_margin():
    expected, unity = two_pole_margin(1e4, 10.0, 1.2e5)
    assert 50 < expected < 60
    margin, found = loop.phase_margin(FREQ, two_pole(FREQ, 1e4, 10.0, 1.2e5))
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.01)


def test_sign_and_factor_two():
    # inverted T is positive feedback, twice the gain moves the crossing
    gain = two_pole(FREQ, 1e4, 10.0, 1.2e5)
    margin, _ = loop.phase_margin(FREQ, gain)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQ, -gain)
    lagging, _ = loop.phase_margin(FREQ, gain * np.exp(-1j * math.radians(10.0)))
    assert lagging == pytest.approx(margin - 10, abs=0.3)
    doubled, _ = loop.phase_margin(FREQ, 2 * gain)
    assert doubled == pytest.approx(two_pole_margin(2e4, 10.0, 1.2e5)[0], abs=0.3)
    assert doubled < margin - 5


def three_crossings(dip_decade):
    # |T| crosses 1 at 10 Hz, 1 kHz and 100 kHz; the phase dips at one of them
    x = np.log10(FREQ)
    magnitude = 10.0 ** (-(x - 1) * (x - 3) * (x - 5) / 4)
    phase = -20.0 - 140.0 * np.exp(-((x - dip_decade) / 0.5) ** 2)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dip_decade, unity", [(1, 10.0), (5, 1e5)])
def test_worst_crossing_either_order(dip_decade, unity):
    found = loop.crossings(FREQ, three_crossings(dip_decade))
    assert len(found) == 3
    margin, frequency = loop.phase_margin(FREQ, three_crossings(dip_decade))
    assert margin == pytest.approx(20.0, abs=0.5)
    assert frequency == pytest.approx(unity, rel=0.02)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loopgain.txt", FREQ, two_pole(FREQ, 1e4, 10.0, 1.2e5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    out = capsys.readouterr().out
    expected, _ = two_pole_margin(1e4, 10.0, 1.2e5)
    value = float(out.split("phase_margin_deg =")[1].split()[0])
    assert value == pytest.approx(expected, abs=0.3)
    assert "unity_gain_hz =" in out


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    " 1.0 2.0\n 2.0 3.0\n",
    " 1.0 2.0 3.0\n 2.0 nan 1.0\n",
    " 1.0 2.0 3.0\n 0.5 2.0 1.0\n",
    " 1.0 2.0 3.0\n 2.0 x 1.0\n",
])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "loopgain.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) != 0
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert loop.main([]) != 0
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_no_crossing_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loopgain.txt", FREQ, two_pole(FREQ, 0.5, 10.0, 1.2e5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) != 0
    assert "phase_margin_deg" not in capsys.readouterr().out
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQ, two_pole(FREQ, 1e9, 1e7, 1e8))


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


F = 250.0
T = uneven_time(12 / F, 60000)
WINDOW = (4 / F, 12 / F)


def test_amplitude_and_phase():
    value = 0.55 + 0.012 * np.cos(2 * math.pi * F * T + math.radians(35.0))
    amplitude, phase = tone.tone(T, value, F, *WINDOW)
    assert amplitude == pytest.approx(0.012, rel=1e-3)
    assert phase == pytest.approx(35.0, abs=0.05)
    amplitude, phase = tone.tone(T, -value, F, *WINDOW)
    assert phase == pytest.approx(35.0 - 180.0, abs=0.05)


def test_relative_phase_both_orders():
    other = uneven_time(12 / F, 45000, seed=2)
    lead = (T, np.sin(2 * math.pi * F * T + math.radians(30.0)))
    lag = (other, 3 * np.sin(2 * math.pi * F * other - math.radians(20.0)))
    assert tone.relative_phase(lead, lag, F, *WINDOW) == pytest.approx(50.0, abs=0.05)
    assert tone.relative_phase(lag, lead, F, *WINDOW) == pytest.approx(-50.0, abs=0.05)
    wrap = (T, np.cos(2 * math.pi * F * T + math.radians(170.0)))
    back = (T, np.cos(2 * math.pi * F * T - math.radians(170.0)))
    assert tone.relative_phase(wrap, back, F, *WINDOW) == pytest.approx(-20.0, abs=0.05)


def test_thd_known_harmonics():
    angle = 2 * math.pi * F * T
    value = np.cos(angle) + 0.01 * np.cos(2 * angle + 1.0) + 0.005 * np.sin(3 * angle)
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
    assert tone.thd_dbc(T, value, F, *WINDOW) == pytest.approx(expected, abs=0.1)
    doubled = np.cos(angle) + 0.02 * np.cos(2 * angle + 1.0) + 0.005 * np.sin(3 * angle)
    assert tone.thd_dbc(T, doubled, F, *WINDOW) > expected + 4
    ninth = np.cos(angle) + 0.003 * np.cos(9 * angle)
    assert tone.thd_dbc(T, ninth, F, *WINDOW) == pytest.approx(20 * math.log10(0.003), abs=0.2)
    tenth = np.cos(angle) + 0.003 * np.cos(10 * angle)
    assert tone.thd_dbc(T, tenth, F, *WINDOW) < -80


def bandpass_phase(freq, centre, q):
    u = freq / centre
    return math.degrees(math.atan(q * (1 / u - u)))


@pytest.mark.parametrize("offset", [7.0, -5.0, 0.0])
def test_centre_error(offset):
    centre = 250.0 * (1 + offset / 100)
    phase = bandpass_phase(250.0, centre, 0.44)
    assert tone.centre_error_pct(phase, 250.0, 0.44, 250.0) == pytest.approx(offset, abs=1e-6)
    assert tone.centre_error_pct(phase - 180.0, 250.0, 0.44, 250.0) == pytest.approx(offset, abs=1e-6)


def test_centre_error_sign():
    # below the centre the band leads, so a positive phase means f0 above f
    assert tone.bandpass_centre(10.0, 1000.0, 0.44) > 1000.0
    assert tone.bandpass_centre(-10.0, 1000.0, 0.44) < 1000.0


def test_record_file(tmp_path):
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([T, np.cos(2 * math.pi * F * T)]))
    time, value = tone.read_record(path)
    assert tone.tone(time, value, F, *WINDOW)[0] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("text", ["", "0 1\n", "a b\nc d\n", "0 1\n1 2 3\n", "0 1\n1 nan\n", "1 0\n0 1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(tone.ToneError):
        tone.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(tone.ToneError):
        tone.read_record(tmp_path / "absent.txt")


def test_bad_window_fails():
    value = np.cos(2 * math.pi * F * T)
    with pytest.raises(tone.ToneError):
        tone.tone(T, value, F, 4 / F, 11.5 / F)
    with pytest.raises(tone.ToneError):
        tone.tone(T, value, F, 8 / F, 16 / F)
    with pytest.raises(tone.ToneError):
        tone.thd_dbc(T, np.zeros_like(T), F, *WINDOW)


def test_tone_ignores_a_drifting_operating_point():
    time = np.linspace(0.0, 8e-3, 8001)
    drift = 0.9 + 2.0 * time
    value = drift + 0.040 * np.cos(2 * np.pi * 250.0 * time + 0.3)
    amplitude, phase = tone.tone(time, value, 250.0, 0.0, 4e-3)
    assert amplitude == pytest.approx(0.040, rel=1e-3)
    assert phase == pytest.approx(np.degrees(0.3), abs=0.1)
