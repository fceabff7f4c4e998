# ==============================================================================
# test_sweeps.py -- figures of the recalibration, overdrive and VPTAT sweeps
# ==============================================================================

import os

import numpy as np
import pytest

from godet import deck, overdrive, recal, vptat_sweep
from godet.bank import ENABLE, TONE_HZ

VDD  = 1.8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------------------
# Recalibration
# ------------------------------------------------------------------------------

def code_bits(time, schedule):
    """Twenty bit records from (start time, four codes) steps."""
    bits = []
    for band in range(4):
        for bit in range(5):
            level = np.zeros_like(time)
            for start, codes in schedule:
                level[time >= start] = VDD if (codes[band] >> bit) & 1 else 0.0
            bits.append(level)
    return bits


def recal_record(second_done=recal.EN_ON + 4.6e-3, after_gain=1.0, final=(16, 9, 3, 30),
                 glitch=False):
    time = np.linspace(0, recal.STOP, 114401)
    vin = 0.55 + 0.01 * np.cos(2 * np.pi * TONE_HZ * time)
    gain = np.where(time < recal.EN_ON + 5e-3, 1.0, after_gain)
    vout = 0.9 + 0.04 * gain * np.cos(2 * np.pi * TONE_HZ * time)
    done = np.where((time > ENABLE + 4.6e-3) & (time < recal.EN_ON + 60e-6), VDD, 0.0)
    done[time > second_done] = VDD
    if glitch:
        done[(time > recal.EN_ON + 2e-3) & (time < recal.EN_ON + 2.1e-3)] = VDD
    idd = np.zeros_like(time)
    bits = code_bits(time, [(0.0, (16, 16, 16, 16)), (ENABLE + 4.6e-3, (17, 9, 3, 31)),
                            (recal.EN_ON + 1e-3, final)])
    return time, [vin, vout, done, idd] + bits


def test_recal_figures_known_record():
    figures = recal.figures(recal_record(), VDD, VDD)
    assert figures["cal_done_ms"] == pytest.approx(4.6, abs=0.01)
    assert figures["done_fall_ms"] == pytest.approx(0.06, abs=0.01)
    assert figures["done_rises"] == 1
    assert figures["code_delta_max"] == 1
    assert figures["first_code_3"] == 31 and figures["code_3"] == 30
    assert figures["settle_error_pct"] == pytest.approx(0.0, abs=0.05)


def test_recal_amplitude_change_in_both_directions():
    low = recal.figures(recal_record(after_gain=0.9), VDD, VDD)
    high = recal.figures(recal_record(after_gain=1.1), VDD, VDD)
    assert low["settle_error_pct"] == pytest.approx(10.0, abs=0.1)
    assert high["settle_error_pct"] == pytest.approx(10.0, abs=0.1)


def test_recal_counts_a_done_glitch_and_a_code_jump():
    figures = recal.figures(recal_record(final=(16, 9, 7, 31), glitch=True), VDD, VDD)
    assert figures["done_rises"] == 2
    assert figures["code_delta_max"] == 4


def test_recal_rejects_a_done_that_never_falls():
    time, columns = recal_record()
    columns[2] = np.where(time > ENABLE + 4.6e-3, VDD, 0.0)
    with pytest.raises(ValueError, match="stayed high"):
        recal.figures((time, columns), VDD, VDD)


def test_codes_at_takes_the_sample_before():
    time = np.array([0.0, 1.0, 2.0])
    bits = code_bits(time, [(0.0, (1, 2, 3, 4)), (1.5, (5, 6, 7, 8))])
    assert recal.codes_at(time, bits, 1.9, VDD) == [1, 2, 3, 4]
    assert recal.codes_at(time, bits, 2.0, VDD) == [5, 6, 7, 8]
    with pytest.raises(ValueError):
        recal.codes_at(time, bits, -1.0, VDD)


# ------------------------------------------------------------------------------
# Overdrive
# ------------------------------------------------------------------------------

def test_cascode_ratio_of_a_dip():
    time = np.linspace(0, 4e-3, 4001)
    current = np.full_like(time, 5e-6)
    current[(time > 2e-3) & (time < 2.1e-3)] = 1e-6
    assert overdrive.cascode_ratio(time, current, 1e-3, 3e-3) == pytest.approx(0.2)


def test_cascode_ratio_needs_current():
    time = np.linspace(0, 4e-3, 401)
    with pytest.raises(ValueError):
        overdrive.cascode_ratio(time, np.zeros_like(time), 1e-3, 3e-3)


def burst_records(tail, offset=0.0):
    """A linear burst and a large one that lags it by an exponential tail."""
    time = np.linspace(0, 6e-3, 6001)
    start, end = 1e-3, 3e-3
    tone = np.where((time >= start) & (time <= end), np.sin(2 * np.pi * 1e3 * (time - start)), 0.0)
    small = 0.5 + 0.01 * tone
    large = 0.9 + 0.1 * tone
    after = time > end
    large[after] += offset * np.exp(-(time[after] - end) / tail)
    return time, large, small, start, end


def test_recovery_of_an_exponential_tail():
    # 20 mV tail against a 100 mV peak falls to 5 mV after ln(4) time constants
    time, large, small, start, end = burst_records(tail=0.5e-3, offset=0.02)
    got = overdrive.recovery(time, large, small, 10.0, start, end)
    assert got == pytest.approx(0.5e-3 * np.log(4), rel=0.01)


def test_recovery_sign_of_the_tail_does_not_matter():
    time, large, small, start, end = burst_records(tail=0.5e-3, offset=-0.02)
    got = overdrive.recovery(time, large, small, 10.0, start, end)
    assert got == pytest.approx(0.5e-3 * np.log(4), rel=0.01)


def test_recovery_of_a_linear_record_is_zero():
    time, large, small, start, end = burst_records(tail=1e-3, offset=0.0)
    assert overdrive.recovery(time, large, small, 10.0, start, end) == 0.0


def test_recovery_rejects_a_silent_reference():
    time, large, small, start, end = burst_records(tail=1e-3)
    with pytest.raises(ValueError):
        overdrive.recovery(time, large, np.full_like(time, 0.5), 10.0, start, end)


# ------------------------------------------------------------------------------
# VPTAT sweep
# ------------------------------------------------------------------------------

def test_lsb_at_mid_code():
    assert vptat_sweep.lsb() == pytest.approx(1 / 46)


def test_adjusted_error_removes_the_vptat_scale():
    assert vptat_sweep.adjusted_error_pct(1020.0, 1000.0, 1.02) == pytest.approx(0.0)
    assert vptat_sweep.adjusted_error_pct(1000.0, 1000.0, 1.02) == pytest.approx(-1.96, abs=0.01)
    with pytest.raises(ValueError):
        vptat_sweep.adjusted_error_pct(1000.0, 0.0, 1.0)


def test_sweep_figures_of_a_clean_staircase():
    scales = [0.98, 0.99, 1.0, 1.01, 1.02]
    codes = [[15] * 4, [15] * 4, [16] * 4, [16] * 4, [17] * 4]
    errors = [[-1.0, 0.5, 0.0, 1.0], [0.0, 0.2, 0.1, -0.5], [-0.5, 0.1, 0.3, 0.2],
              [0.4, -0.2, 0.0, 0.0], [1.0, 0.0, -0.4, 0.1]]
    figures = vptat_sweep.sweep_figures(scales, codes, errors)
    assert figures["code_step_max"] == 1
    assert figures["code_falls"] == 0
    assert figures["code_moves_250"] == 2
    assert figures["error_span_250_pct"] == pytest.approx(2.0)
    assert figures["error_span_2k_pct"] == pytest.approx(1.5)
    assert figures["error_span_max_pct"] == pytest.approx(2.0)
    assert figures["error_worst_pct"] == pytest.approx(-1.0)


def test_sweep_figures_catch_a_fall_and_a_jump():
    scales = [0.99, 1.0, 1.01]
    codes = [[16, 16, 16, 16], [15, 16, 18, 16], [16, 16, 18, 16]]
    errors = [[0.0] * 4, [0.0] * 4, [0.0] * 4]
    figures = vptat_sweep.sweep_figures(scales, codes, errors)
    assert figures["code_falls"] == 1
    assert figures["code_step_max"] == 2


def test_sweep_figures_worst_keeps_sign_in_both_orders():
    scales = [0.99, 1.01]
    codes = [[16] * 4, [16] * 4]
    first = vptat_sweep.sweep_figures(scales, codes, [[3.0, 0, 0, 0], [-4.0, 0, 0, 0]])
    second = vptat_sweep.sweep_figures(scales, codes, [[-4.0, 0, 0, 0], [3.0, 0, 0, 0]])
    assert first["error_worst_pct"] == second["error_worst_pct"] == -4.0


def test_sweep_figures_reject_falling_scales_and_short_input():
    with pytest.raises(ValueError):
        vptat_sweep.sweep_figures([1.0, 0.99], [[16] * 4] * 2, [[0.0] * 4] * 2)
    with pytest.raises(ValueError):
        vptat_sweep.sweep_figures([1.0], [[16] * 4], [[0.0] * 4])


# ------------------------------------------------------------------------------
# Threshold step in the analog top
# ------------------------------------------------------------------------------

def analog_lines():
    with open(deck.analog_top(ROOT)) as handle:
        return handle.read().split("\n")


def test_threshold_step_puts_one_source_on_the_comparator():
    before = analog_lines()
    after = vptat_sweep.threshold_step_top("\n".join(before)).split("\n")
    assert len(after) == len(before) + 1

    sources = [line for line in after if line.split()[:1] == ["vthstep"]]
    assert sources == ["vthstep vth VPTAT dc 0"]
    assert sum("vth" in line.lower().split() for line in after) == 2

    index = after.index(sources[0])
    old = next(line for line in before if line.startswith("xcmp"))
    new = after[index + 1]
    assert new.split() == [("vth" if word == "VPTAT" else word) for word in old.split()]
    assert after[:index] + after[index + 2:] == [line for line in before if line != old]


def test_threshold_step_needs_the_comparator_line():
    lines = analog_lines()
    without = [line for line in lines if not line.startswith("xcmp")]
    assert len(without) == len(lines) - 1
    with pytest.raises(ValueError, match="0 xcmp"):
        vptat_sweep.threshold_step_top("\n".join(without))


def test_threshold_step_refuses_two_comparator_lines():
    lines = analog_lines()
    index = next(i for i, line in enumerate(lines) if line.startswith("xcmp"))
    twice = lines[:index + 1] + [lines[index]] + lines[index + 1:]
    with pytest.raises(ValueError, match="2 xcmp"):
        vptat_sweep.threshold_step_top("\n".join(twice))


def test_threshold_step_refuses_another_threshold_pin():
    text = "\n".join(analog_lines()).replace("xcmp  vrep VPTAT", "xcmp  VPTAT vrep")
    with pytest.raises(ValueError, match="unexpected comparator line"):
        vptat_sweep.threshold_step_top(text)
