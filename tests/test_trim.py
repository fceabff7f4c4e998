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
# Session use: alter, never reset, one paused transient
# ------------------------------------------------------------------------------

class FakeSession:
    """Replica charge grows with the code set on the band under test."""

    def __init__(self, volts_per_code):
        self.commands = []
        self.volts_per_code = volts_per_code
        self.code = {band: 0 for band in range(4)}
        self.stop = 0.0

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[0] == "alter":
            band, bit = (int(x) for x in words[1][2:].split("_"))
            level = float(words[-1]) > 0
            self.code[band] = (self.code[band] & ~(1 << bit)) | (level << bit)
        if text.startswith("stop when time >"):
            self.stop = float(words[-1])

    def vector(self, name):
        time = np.array([0.0, self.stop, self.stop + 1e-6])
        if name == "time":
            return time
        if name == "v(vptat)":
            return np.full(3, 0.4)
        band = min(trim.schedule(), key=lambda slot: abs(slot[2] - self.stop))[0]
        return np.full(3, self.code[band] * self.volts_per_code)


def test_schedule_windows_follow_band_order():
    slots = trim.schedule()
    assert len(slots) == 21
    lengths = [(strobe - start) / trim.PERIOD for _, start, strobe in slots]
    # two periods of reset, then the band's window of 8, 4, 2 or 1 periods
    assert lengths[:5] == pytest.approx([10] * 5)
    assert lengths[15:20] == pytest.approx([3] * 5)
    assert [band for band, _, _ in slots[:20]] == [b for b in range(4) for _ in range(5)]
    assert all(slots[i][2] == slots[i + 1][1] for i in range(20))


def test_controls_reset_then_charge_each_slot():
    slots = trim.schedule()
    sources = trim.control_sources(slots, 1.8)
    values = [float(v) for v in sources["rep_chg"][4:-1].split()]
    times, levels = values[0::2], values[1::2]
    start = slots[0][1]
    assert np.interp(start + 0.5 * trim.PERIOD, times, levels) == 0
    assert np.interp(start + 1.5 * trim.PERIOD, times, levels) == 0
    assert np.interp(start + 2.5 * trim.PERIOD, times, levels) == pytest.approx(1.8)
    reset = [float(v) for v in sources["rep_rst"][4:-1].split()]
    assert np.interp(start + 1.5 * trim.PERIOD, reset[0::2], reset[1::2]) == pytest.approx(1.8)
    assert np.interp(start + 2.5 * trim.PERIOD, reset[0::2], reset[1::2]) == 0
    select = [float(v) for v in sources["sel3"][4:-1].split()]
    assert np.interp(slots[0][2] - 1e-6, select[0::2], select[1::2]) == 0
    assert np.interp(slots[17][2] - 1e-6, select[0::2], select[1::2]) == pytest.approx(1.8)


def test_comparator_enabled_for_the_whole_search_only():
    slots = trim.schedule()
    sources = trim.control_sources(slots, 1.8)
    values = [float(v) for v in sources["cmp_en"][4:-1].split()]
    times, levels = values[0::2], values[1::2]
    # on from the operating point, through every charge window, off at the end
    assert levels[0] == pytest.approx(1.8)
    for _, start, strobe in slots:
        assert np.interp(start, times, levels) == pytest.approx(1.8)
        assert np.interp(strobe - 1e-6, times, levels) == pytest.approx(1.8)
    assert np.interp(slots[-1][2] + 1e-6, times, levels) == 0


def test_control_edges_start_exactly_at_the_strobes():
    slots = trim.schedule()
    strobes = {strobe for _, _, strobe in slots}
    for text in trim.control_sources(slots, 1.8).values():
        values = [float(v) for v in text[4:-1].split()]
        # pwl writes each edge as its start and its end, after the point at 0
        starts = values[0::2][1::2]
        # every edge that follows a strobe starts on it, to the last digit
        near = [t for t in starts if any(abs(t - s) < 1e-6 for s in strobes)]
        assert near
        assert all(t in strobes for t in near)


def test_search_trims_every_band_with_alter_and_resume():
    session = FakeSession(0.4 / 19.5)
    bank = trim.Bank(session, 1.8)
    search = trim.Search(bank, trim.schedule())
    codes, _ = trim.trim_all(search)
    assert codes == [19, 19, 19, 19]
    assert sum(c.startswith("tran") for c in session.commands) == 1
    assert sum(c == "resume" for c in session.commands) == 19
    assert not any(c.startswith(("reset", "source", "alterparam")) for c in session.commands)


def test_search_refuses_a_slot_of_another_band():
    bank = trim.Bank(FakeSession(0.01), 1.8)
    search = trim.Search(bank, trim.schedule())
    with pytest.raises(RuntimeError):
        search.trial(1, 16)


def test_replica_that_never_reaches_vptat_gives_full_code():
    session = FakeSession(-0.4 / 19.5)
    bank = trim.Bank(session, 1.8)
    codes, _ = trim.trim_all(trim.Search(bank, trim.schedule()))
    assert codes == [31, 31, 31, 31]


class StuckSession(FakeSession):
    """A transient that never gets past its first millisecond."""

    log = ["doAnalyses: Too many iterations without convergence"]

    def vector(self, name):
        if name == "time":
            return np.array([0.0, 1e-4])
        return super().vector(name)


def test_a_stuck_transient_fails_after_bounded_resumes():
    session = StuckSession(0.01)
    search = trim.Search(trim.Bank(session, 1.8), trim.schedule())
    with pytest.raises(RuntimeError, match="before the strobe"):
        search.trial(0, 16)
    assert sum(c == "resume" for c in session.commands) == trim.RESUMES
