# ==============================================================================
# test_bank.py -- bank bench figures from records with known answers
# ==============================================================================

import numpy as np
import pytest

from godet import bank


def test_first_rise_interpolates_and_skips_early_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert bank.first_rise(time, value, 0.9) == pytest.approx(0.5)
    assert bank.first_rise(time, value, 0.9, after=2.0) == pytest.approx(3.5)
    assert bank.first_rise(time, value, 0.45, after=2.0) == pytest.approx(3.25)


def test_first_rise_missing_edge_is_none():
    time = np.linspace(0, 1, 11)
    assert bank.first_rise(time, np.zeros(11), 0.9) is None


def test_codes_read_lsb_first_per_band():
    high, low = np.array([0.0, 1.8]), np.array([1.8, 0.0])
    # band 0 = 0b10001 = 17, band 1 = 0b00110 = 6, band 2 = 0, band 3 = 31
    pattern = [1, 0, 0, 0, 1] + [0, 1, 1, 0, 0] + [0] * 5 + [1] * 5
    bits = [high if level else low for level in pattern]
    assert bank.codes_at_end(bits, 1.8) == [17, 6, 0, 31]


def test_mean_over_window_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert bank.mean_over(time, time, 2.0, 4.0) == pytest.approx(3.0)
    assert bank.mean_over(time, 2 * time, 6.0, 8.0) == pytest.approx(14.0)
    with pytest.raises(ValueError):
        bank.mean_over(time, time, 20.0, 30.0)


def test_read_bank_rejects_wrong_columns(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        bank.read_bank(str(path))


def synthetic_run(gain_db, settle_gain, phase_deg, idd_ua, codes):
    time = np.linspace(0, bank.FINAL[1], 40001)
    vin = 0.55 + bank.TONE_PEAK * np.sin(2 * np.pi * bank.TONE_HZ * time)
    amplitude = bank.TONE_PEAK * 10 ** (gain_db / 20)
    envelope = np.where(time < bank.SETTLED[1], settle_gain, 1.0)
    vout = 0.9 + amplitude * envelope * np.sin(2 * np.pi * bank.TONE_HZ * time
                                               + np.radians(phase_deg))
    done = np.where(time > bank.ENABLE + 4.5e-3, 1.8, 0.0)
    idd = np.full(time.size, -idd_ua * 1e-6)
    bits = []
    for code in codes:
        bits += [np.full(time.size, 1.8 if (code >> bit) & 1 else 0.0) for bit in range(5)]
    return time, [vin, vout, done, idd] + bits


def bandpass_phase(freq, centre, quality=0.42):
    freq = np.asarray(freq, dtype=float)
    return np.degrees(np.arctan(quality * (centre / freq - freq / centre)))


def reference(centre=250.0):
    freq = np.logspace(np.log10(60), 3, 121)
    return bank.Reference(freq, bandpass_phase(freq, centre), centre)


@pytest.mark.parametrize("shifted", [200.0, 275.0, 330.0])
def test_reference_recovers_a_shifted_band(shifted):
    found = reference(300.0).centre_from_phase(float(bandpass_phase(250.0, shifted)), 250.0)
    assert found == pytest.approx(shifted, rel=0.005)


def test_reference_refuses_a_phase_off_its_sweep_or_a_rising_phase():
    with pytest.raises(ValueError):
        reference().centre_from_phase(89.9, 250.0)
    freq = np.logspace(2, 3, 11)
    with pytest.raises(ValueError):
        bank.Reference(freq, -bandpass_phase(freq, 250.0), 250.0).centre_from_phase(0.0, 250.0)


def test_figures_of_a_known_bank():
    tone_run = synthetic_run(12.0, 1.0, 0.0, 0.0, [17, 18, 19, 20])
    supply_time = np.linspace(0, bank.IDD_WINDOW[1], 20001)
    supply = [np.zeros(supply_time.size), np.zeros(supply_time.size),
              np.where(supply_time > 5e-3, 1.8, 0.0), np.full(supply_time.size, -17e-6)]
    result = bank.figures(tone_run, (supply_time, supply), 1.8, 1.8, [17, 19, 19, 22],
                          reference())
    assert result["tone_gain_db"] == pytest.approx(12.0, abs=0.01)
    assert result["settle_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["cal_done_ms"] == pytest.approx(4.5, abs=0.01)
    assert result["idd_ua"] == pytest.approx(17.0)
    assert result["band0_centre_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["code_delta_max"] == 2


def test_settling_error_sees_a_low_early_amplitude():
    tone_run = synthetic_run(12.0, 0.9, 0.0, 0.0, [16] * 4)
    supply_time = np.linspace(0, bank.IDD_WINDOW[1], 2001)
    supply = [np.zeros(2001), np.zeros(2001), np.full(2001, 1.8), np.zeros(2001)]
    result = bank.figures(tone_run, (supply_time, supply), 1.8, 1.8, [16] * 4, reference())
    assert 5.0 < result["settle_error_pct"] < 15.0


def test_leading_phase_reads_as_a_high_centre():
    tone_run = synthetic_run(12.0, 1.0, 20.0, 0.0, [16] * 4)
    supply_time = np.linspace(0, bank.IDD_WINDOW[1], 2001)
    supply = [np.zeros(2001), np.zeros(2001), np.full(2001, 1.8), np.zeros(2001)]
    result = bank.figures(tone_run, (supply_time, supply), 1.8, 1.8, [16] * 4, reference())
    assert result["phase_250_deg"] == pytest.approx(20.0, abs=0.2)
    assert result["band0_centre_error_pct"] > 10


def test_missing_cal_done_fails():
    time, columns = synthetic_run(12.0, 1.0, 0.0, 0.0, [16] * 4)
    columns[2] = np.zeros(time.size)
    supply_time = np.linspace(0, bank.IDD_WINDOW[1], 2001)
    supply = [np.zeros(2001), np.zeros(2001), np.full(2001, 1.8), np.zeros(2001)]
    with pytest.raises(ValueError):
        bank.figures((time, columns), (supply_time, supply), 1.8, 1.8, [16] * 4,
                     reference())
