# ==============================================================================
# test_trim.py -- trim search, centre frequency and session use
# ==============================================================================

import math

import numpy as np
import pytest

from godet import trim


def bandpass(freq, centre, quality):
    s = 1j * np.asarray(freq) / centre
    return (s / quality) / (s * s + s / quality + 1)


# ------------------------------------------------------------------------------
# Successive approximation
# ------------------------------------------------------------------------------

def test_search_keeps_largest_code_below_threshold():
    code, trials = trim.sar_search(lambda trial: trial >= 14)
    assert code == 13
    assert [t for t, _ in trials] == [16, 8, 12, 14, 13]
    assert [r for _, r in trials] == [True, False, False, True, False]


def test_search_rounds_with_half_unit_out_of_replica():
    offset = 30
    for target, nearest in ((34.4, 4), (34.6, 5), (44.49, 14), (44.51, 15)):
        code, _ = trim.sar_search(lambda trial: offset + trial - 0.5 > target)
        assert code == nearest


def test_half_unit_into_replica_would_truncate_low():
    code, _ = trim.sar_search(lambda trial: 30 + trial + 0.5 > 34.4)
    assert code == 3


def test_search_reaches_both_ends():
    assert trim.sar_search(lambda trial: False)[0] == 31
    assert trim.sar_search(lambda trial: True)[0] == 0


# ------------------------------------------------------------------------------
# Centre frequency
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("centre", [250.0, 1234.0, 2000.0])
def test_centre_of_known_bandpass(centre):
    freq = np.logspace(math.log10(20), math.log10(40e3), 200)
    found = trim.centre_frequency(freq, bandpass(freq, centre, 0.44))
    assert found == pytest.approx(centre, rel=0.005)


def test_centre_ignores_phase_and_sign():
    freq = np.logspace(1.5, 4.5, 150)
    response = -bandpass(freq, 700.0, 2.0)
    assert trim.centre_frequency(freq, response) == pytest.approx(700.0, rel=0.005)


@pytest.mark.parametrize("freq, response", [
    ([10.0, 20.0], [1.0, 2.0]),
    ([10.0, 20.0, 30.0], [1.0, 2.0]),
    ([10.0, 20.0, 30.0, 40.0], [1.0, float("nan"), 1.0, 0.5]),
    ([30.0, 20.0, 10.0, 40.0], [1.0, 2.0, 1.0, 0.5]),
    ([10.0, 20.0, 30.0, 40.0], [4.0, 3.0, 2.0, 1.0]),
])
def test_centre_rejects_bad_sweeps(freq, response):
    with pytest.raises(ValueError):
        trim.centre_frequency(freq, response)


def test_error_sign_and_scale():
    assert trim.error_pct(275.0, 250.0) == pytest.approx(10.0)
    assert trim.error_pct(225.0, 250.0) == pytest.approx(-10.0)
    assert trim.error_pct(500.0, 250.0) == pytest.approx(100.0)


def test_vptat_follows_absolute_temperature():
    assert trim.vptat(27) == pytest.approx(0.400)
    assert trim.vptat(0) == pytest.approx(0.3640, abs=2e-4)
    assert trim.vptat(70) == pytest.approx(0.4573, abs=2e-4)


# ------------------------------------------------------------------------------
# Session use: alter, never reset, window per band
# ------------------------------------------------------------------------------

class FakeSession:
    def __init__(self, charge):
        self.commands = []
        self.charge = charge
        self.stop = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            self.stop = float(text.split()[2])

    def final(self, name):
        if name == "v(vptat)":
            return 0.4
        return self.charge(self.stop)


def test_bank_uses_alter_and_band_windows():
    session = FakeSession(lambda stop: 0.3)
    bank = trim.Bank(session, 1.8)
    bank.replica_margin(0, 21)
    bank.replica_margin(3, 21)
    stops = [float(c.split()[2]) for c in session.commands if c.startswith("tran")]
    assert stops == pytest.approx([9 * trim.PERIOD, 2 * trim.PERIOD])
    alters = [c for c in session.commands if c.startswith("alter vd0_")]
    assert alters == ["alter vd0_0 dc = 1.8", "alter vd0_1 dc = 0.0", "alter vd0_2 dc = 1.8",
                      "alter vd0_3 dc = 0.0", "alter vd0_4 dc = 1.8"]
    assert not any(c.startswith(("reset", "source", "alterparam")) for c in session.commands)


def test_trim_band_follows_replica_sign():
    charge_per_code = 0.4 / 20.0
    session = FakeSession(lambda stop: 0.0)
    bank = trim.Bank(session, 1.8)
    bank.replica_margin = lambda band, code: code * charge_per_code - 0.4 + 1e-6
    assert trim.trim_band(bank, 0)[0] == 19
    bank.replica_margin = lambda band, code: 0.4 - code * charge_per_code
    assert trim.trim_band(bank, 0)[0] == 0
