# ==============================================================================
# test_model.py -- bank model equations and block data handling
# ==============================================================================

import json
import math
import os

import numpy as np
import pytest

from godet import characterise, model, model_bench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ideal_stage(**changes):
    values = dict(c1=2e-12, c2=1e-12, cx=0.0, co=1e-12, gm=20e-9, go=0.0,
                  load_pole=1e12, load_gain=1.0, gf=1e-9, mirror_pole=1e12, mirror_gain=1.0)
    values.update(changes)
    return model.Stage(**values)


# ------------------------------------------------------------------------------
# C4 stage
# ------------------------------------------------------------------------------

def test_stage_feedthrough_floor_is_the_capacitor_divider():
    # C1 C2 / ((C2 + Co) CT - C2^2) = 2 / (2 x 3 - 1) = 0.4
    response = ideal_stage().response([1e9])
    assert abs(response[0]) == pytest.approx(0.4, rel=1e-3)


def test_stage_low_frequency_slope_is_c1_over_gf():
    stage = ideal_stage()
    freq = 0.01
    expected = stage.c1 / stage.gf * 2 * math.pi * freq
    assert abs(stage.response([freq])[0]) == pytest.approx(expected, rel=1e-3)


def test_stage_inverts_at_its_centre():
    stage = ideal_stage()
    centre = stage.centre()
    assert np.real(stage.response([centre])[0]) < 0


def test_stage_centre_follows_the_geometric_mean_of_the_corners():
    stage = ideal_stage()
    tau_l, tau_h, _, _ = stage.time_constants()
    expected = 1 / (2 * math.pi * math.sqrt(tau_l * tau_h))
    assert stage.centre() == pytest.approx(expected, rel=0.05)

    # four times the feedback conductance moves the centre up by about two
    faster = ideal_stage(gf=4e-9)
    assert faster.centre() / stage.centre() == pytest.approx(2.0, rel=0.1)


def test_mirror_pole_halves_the_feedback_at_high_frequency():
    stage = ideal_stage(mirror_pole=1.0)
    assert abs(stage.feedback(2j * math.pi * 1e6)) == pytest.approx(stage.gf / 2, rel=1e-3)
    assert abs(stage.feedback(0.0)) == pytest.approx(stage.gf, rel=1e-9)


# ------------------------------------------------------------------------------
# DAC tables and interpolation
# ------------------------------------------------------------------------------

def dac_points(base=10.0, unit=1.0):
    return [{"code": code, "tail": base + unit * code} for code in (0, 1, 2, 4, 8, 16, 31)]


def test_dac_currents_add_the_bit_groups():
    currents = model.dac_currents(dac_points(), "tail")
    assert len(currents) == model.CODES
    assert currents[0] == pytest.approx(10.0)
    assert currents[21] == pytest.approx(31.0)
    assert currents[31] == pytest.approx(41.0)


def test_dac_currents_need_every_bit():
    points = [point for point in dac_points() if point["code"] != 4]
    with pytest.raises(ValueError):
        model.dac_currents(points, "tail")


def test_log_interpolation_is_exact_on_a_power_law_both_sides():
    xs = [1.0, 2.0, 4.0]
    ys = [x ** 0.8 for x in xs]
    for x in (0.5, 3.0, 8.0):
        assert model.log_interpolate(x, xs, ys) == pytest.approx(x ** 0.8, rel=1e-9)
    assert model.log_interpolate(3.0, list(reversed(xs)), list(reversed(ys))) == \
        pytest.approx(3.0 ** 0.8, rel=1e-9)


# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------

def test_replica_search_rounds_to_the_nearest_code():
    # unit 4 x 25 pA for 8 periods on 2.5 pF is 9.77 mV a code; 0.4 V sits
    # 40.96 codes up, so 30 + code nearest 40.96 is code 11
    replica = model.Replica.linear(25e-12, 30, 4, 2.5e-12, 0.4, 8)
    assert replica.search() == 11
    assert replica.nearest() == 11


def test_replica_half_unit_lowers_the_charge():
    replica = model.Replica.linear(25e-12, 30, 4, 2.5e-12, 0.4, 8)
    step = replica.voltage(12, half=False) - replica.voltage(11, half=False)
    assert replica.voltage(11, half=False) - replica.voltage(11) == pytest.approx(step / 2)


def test_replica_refuses_a_short_table_and_a_bad_code():
    with pytest.raises(ValueError):
        model.Replica((1e-9,) * 31, 0.0, 2.5e-12, 0.4, 8)
    replica = model.Replica.linear(25e-12, 30, 4, 2.5e-12, 0.4, 8)
    with pytest.raises(ValueError):
        replica.voltage(32)


# ------------------------------------------------------------------------------
# Drawn band netlist
# ------------------------------------------------------------------------------

def test_band_roles_found_by_their_nets():
    devices, mims, wires = characterise.band_elements(os.path.join(CASES, "model_band.spice"))
    roles = characterise.band_roles(devices)
    assert roles["pair_x"] == "x65"
    assert roles["feedback_out"] == "x247"
    assert roles["mirror_out"] == "x108"
    assert len(mims) == 3


def test_band_roles_refuse_a_missing_device(tmp_path):
    text = open(os.path.join(CASES, "model_band.spice")).read()
    broken = tmp_path / "band.spice"
    broken.write_text("\n".join(line for line in text.splitlines()
                                if not line.lower().startswith("x108")))
    devices, _, _ = characterise.band_elements(str(broken))
    with pytest.raises(characterise.CharacterisationError):
        characterise.band_roles(devices)


def test_wire_caps_sum_each_other_net():
    wires = [("xc4_x", "vout", 1e-15), ("vout", "xc4_xg", 2e-15), ("xc4_x", "xc4_xg", 5e-15),
             ("vssa", "xc4_x", 3e-15)]
    caps = characterise.wire_caps(wires, ("xc4_x", "xc4_xg"))
    assert caps == {"vout": pytest.approx(3e-15), "vssa": pytest.approx(3e-15)}


def test_missing_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.band_elements(str(empty))


def test_gate_split_keeps_the_larger_share_on_the_source():
    values = characterise.split_gate({"cgs": 5.0, "cgd": 1.0, "cgb": 2.0})
    assert (values["source"], values["drain"]) == (5.0, 1.0)
    values = characterise.split_gate({"cgs": 1.0, "cgd": 5.0, "cgb": 2.0})
    assert (values["source"], values["drain"]) == (5.0, 1.0)


# ------------------------------------------------------------------------------
# Bank and bench figures
# ------------------------------------------------------------------------------

def parameters():
    with open(os.path.join(CASES, "model_parameters.json")) as handle:
        return json.load(handle)


def test_positive_weight_is_in_phase_at_the_band_centre():
    bank = model.Bank(parameters())
    codes = [16] * 4
    centre = bank.bands[2].stage(16).centre()
    positive = bank.response([centre], (0, 0, 7, 0), codes)[0]
    negative = bank.response([centre], (0, 0, -7, 0), codes)[0]
    assert np.real(positive) > 0
    assert negative == pytest.approx(-positive, rel=1e-9)


def test_weight_gm_is_signed_and_zero_at_zero():
    band = model.Bank(parameters()).bands[0]
    assert band.weight_gm(0) == 0.0
    assert band.weight_gm(-7) == pytest.approx(-band.weight_gm(7))
    assert band.weight_gm(7) > 5 * band.weight_gm(1)


def test_bench_figures_sign_the_error_model_against_transistors():
    values = parameters()
    bank = model.Bank(values)
    model_centre = bank.bands[0].stage(values["transistors"]["codes"][0]).centre()
    values["transistors"]["centres"][0] = model_centre / 1.02
    figures = model_bench.figures(values)
    assert figures["f0_error_250_pct"] == pytest.approx(2.0, abs=1e-6)


def test_bench_figures_refuse_missing_transistor_data():
    values = parameters()
    del values["transistors"]
    with pytest.raises(KeyError):
        model_bench.figures(values)


# ------------------------------------------------------------------------------
# Weight-pattern comparison
# ------------------------------------------------------------------------------

def test_largest_difference_takes_the_magnitude_inside_the_band():
    from godet import responses

    freq = [20.0, 100.0, 1000.0, 20e3]
    model_db = [0.0, 1.0, 5.0, 30.0]
    transistors_db = [10.0, 3.0, 4.0, 0.0]
    # 20 Hz and 20 kHz lie outside 50 Hz to 10 kHz, so their large gaps are ignored
    assert responses.largest_difference_db(freq, model_db, transistors_db) == pytest.approx(2.0)
    assert responses.largest_difference_db(freq, transistors_db, model_db) == pytest.approx(2.0)


def test_largest_difference_refuses_an_empty_band_and_a_bad_value():
    from godet import responses

    with pytest.raises(ValueError):
        responses.largest_difference_db([1.0, 2.0], [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(ValueError):
        responses.largest_difference_db([100.0, 1000.0], [0.0, float("nan")], [0.0, 0.0])


# ------------------------------------------------------------------------------
# Trimmed-centre table of a sign-off run
# ------------------------------------------------------------------------------

def test_centres_split_corners_from_samples():
    from godet import plot_centres

    corners, samples = plot_centres.read_centres(os.path.join(CASES, "centres_values.csv"))
    assert corners["250"] == {"tt": 3.0, "ss_cold": -3.4, "ff_hot": 6.0}
    assert corners["2k"]["ss_cold"] == -7.7
    assert sorted(samples["250"]) == [1.5, 7.4]
    assert samples["2k"] == [-3.6, 2.5]


def test_centres_refuse_a_table_without_samples(tmp_path):
    from godet import plot_centres

    text = open(os.path.join(CASES, "centres_values.csv")).read()
    table = tmp_path / "values.csv"
    table.write_text("\n".join(line for line in text.splitlines() if "sample" not in line))
    with pytest.raises(ValueError):
        plot_centres.read_centres(str(table))
