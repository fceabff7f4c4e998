# ==============================================================================
# test_model_records.py -- large-signal model, spread statistics, parameters
# ==============================================================================

import copy
import json
import math

import numpy as np
import pytest

from godet import model, model_spread, model_thd, tone
from godet.model import BANDS, TERMS, LargeSignal, ParameterError

UT    = model.thermal_voltage(27.0)
KAPPA = 0.77


# ------------------------------------------------------------------------------
# Synthetic parameters
# ------------------------------------------------------------------------------

def band_block(index):
    """A band in the shape that the model bench writes: a DAC of unit
    (30 + code), replica four times the tail, IT a twentieth of it."""
    unit = 0.1057e-9 * 2 ** (index - 2)
    points = []
    for code in (0, 1, 2, 4, 8, 16, 31):
        tail = unit * (30 + code)
        feedback = tail / 20
        points.append({"code": code, "tail": tail,
                       "pair_gm": KAPPA * tail / (2 * UT),
                       "output_conductance": 0.082 * tail,
                       "load_gm": 0.85 * KAPPA * tail / (2 * UT), "load_gain": 1.0,
                       "feedback": feedback,
                       "feedback_gm": KAPPA * feedback / (2 * UT),
                       "mirror_gm": 0.84 * KAPPA * feedback / (2 * UT), "mirror_gain": 1.0,
                       "replica": 4 * tail,
                       "load_capacitance": 0.95e-12, "mirror_capacitance": 0.105e-12,
                       "c1": 2.077e-12, "c2": 1.052e-12, "cx": 0.417e-12, "co": 1.223e-12,
                       "replica_capacitance": 2.675e-12, "select_line": 33e-15})
    multiplier = {"7": {"gm": 9.0e-6, "tail": 0.88e-6, "input_capacitance": 81e-15},
                  "1": {"gm": 1.48e-6, "tail": 0.126e-6, "input_capacitance": 81e-15}}
    # one charge at code 16 that gives 2.9 pF of replica capacitance
    seconds = model.WINDOWS[index] * model.PERIOD
    charge = {"code": 16, "seconds": seconds,
              "volts": (4 * unit * (30 + 16) - 2 * unit) * seconds / 2.9e-12}
    return {"points": points, "half": 2 * unit, "multiplier": multiplier,
            "comparator_capacitance": 63e-15, "replica_charge": charge}


def parameters():
    return {"corner": {"vdd": 1.8, "temp": 27.0, "vptat": 0.4},
            "bands": [band_block(index) for index in range(4)],
            "transimpedance": {"freq": [100.0, 1000.0, 10000.0],
                               "real": [-251e3, -251e3, -251e3], "imag": [0.0, 0.0, 0.0]},
            "transistors": {"codes": [14, 14, 14, 14],
                            "centres": [250.0, 505.0, 990.0, 2040.0]}}


def write(path, data):
    path.write_text(json.dumps(data))
    return str(path)


@pytest.fixture(scope="module")
def bank():
    return model.Bank(parameters())


# ------------------------------------------------------------------------------
# Large-signal stage
# ------------------------------------------------------------------------------

SETTLE, MEASURE, STEPS = 12, 4, 512


def run(large, amplitudes, freq):
    time, vin, vout, current = large.run(amplitudes, freq, SETTLE + MEASURE, STEPS)
    return time, vin, vout, current, (SETTLE / freq, (SETTLE + MEASURE) / freq)


def test_kappas_come_back_from_the_currents(bank):
    large = LargeSignal.of_band(bank, 2, 7)
    pair, feedback, multiplier = large.kappas()
    assert pair == pytest.approx(KAPPA, rel=1e-3)
    assert feedback == pytest.approx(KAPPA, rel=1e-3)
    assert multiplier == pytest.approx(9.0e-6 * UT / 0.44e-6, rel=1e-6)


def test_small_amplitude_gain_and_phase_match_the_small_signal_stage(bank):
    large = LargeSignal.of_band(bank, 2, 7)
    for freq in (0.5 * large.stage.centre(), large.stage.centre(), 2.0 * large.stage.centre()):
        time, vin, vout, _, window = run(large, [1e-4], freq)
        out, out_phase = tone.tone(time, vout[0], freq, *window)
        drive, in_phase = tone.tone(time, vin[0], freq, *window)
        expected = large.stage.response(freq)
        assert 20 * math.log10(out / drive) == pytest.approx(
            20 * math.log10(abs(expected)), abs=0.01)
        assert tone.wrap_deg(out_phase - in_phase) == pytest.approx(
            math.degrees(np.angle(expected)), abs=0.2)


def test_multiplier_third_harmonic_is_a_squared_over_twelve(bank):
    large = LargeSignal.of_band(bank, 2, 7)
    _, _, kappa = large.kappas()
    freq, amplitude = 1000.0, 0.004
    time = np.arange(4 * 256 + 1) / (256 * freq)
    current = large.multiplier_current(amplitude * np.sin(2 * np.pi * freq * time))
    argument = kappa * amplitude / (2 * UT)
    assert tone.harmonic_dbc(time, current, freq, 3, 0.0, 4 / freq) == pytest.approx(
        20 * math.log10(argument ** 2 / 12), abs=0.05)
    fundamental, _ = tone.tone(time, current, freq, 0.0, 4 / freq)
    assert fundamental == pytest.approx(large.multiplier_gm * amplitude, rel=1e-3)
    negative = LargeSignal.of_band(bank, 2, -7)
    assert np.allclose(negative.multiplier_current(0.01), -large.multiplier_current(0.01))


def test_thd_is_tiny_at_low_amplitude_and_third_harmonic_rises_40_db_a_decade(bank):
    """Every tanh is odd and every mirror pole linear, so the model holds no
    even order; HD3 grows as the cube of the drive, 40 dB a decade in dBc."""
    large = LargeSignal.of_band(bank, 2, 7)
    freq = large.stage.centre()
    time, _, vout, current, window = run(large, [0.001, 0.010], freq)
    assert tone.thd_dbc(time, current[0], freq, *window) < -75
    low = tone.harmonic_dbc(time, current[0], freq, 3, *window)
    high = tone.harmonic_dbc(time, current[1], freq, 3, *window)
    assert high - low == pytest.approx(40.0, abs=1.0)
    assert tone.harmonic_dbc(time, current[1], freq, 2, *window) < -150
    assert tone.thd_dbc(time, vout[1], freq, *window) < tone.thd_dbc(time, current[1], freq, *window)


def test_sweep_table_and_small_signal_check(bank):
    small, large, rows = model_thd.sweep(bank, amplitudes=(0.001, 0.01), settle=SETTLE,
                                         measure=MEASURE, steps=STEPS)
    model_thd.check_small_signal(small, rows)
    assert rows[0]["gain_db"] == pytest.approx(small["gain_db"], abs=0.01)
    assert rows[1]["thd_dbc"] > rows[0]["thd_dbc"] + 30
    assert "C4 THD" in model_thd.table(small, large, rows)
    shifted = dict(small, c4_gain_db=small["c4_gain_db"] + 0.5)
    with pytest.raises(model_thd.ModelThdError):
        model_thd.check_small_signal(shifted, rows)


def test_unsettled_record_fails():
    freq = 1000.0
    time = np.arange(12 * 256 + 1) / (256 * freq)
    growing = np.sin(2 * np.pi * freq * time) + 0.01 * time * freq * np.sin(6 * np.pi * freq * time)
    with pytest.raises(model_thd.ModelThdError):
        model_thd.settled_thd(time, growing, freq, settle=8, measure=4)


def test_harmonic_dbc_known_levels_and_bad_order():
    freq = 250.0
    time = np.linspace(0.0, 8 / freq, 8 * 512 + 1)
    angle = 2 * np.pi * freq * time
    value = np.cos(angle) + 0.01 * np.cos(2 * angle) + 0.001 * np.sin(3 * angle)
    assert tone.harmonic_dbc(time, value, freq, 2, 0.0, 8 / freq) == pytest.approx(-40.0, abs=0.01)
    assert tone.harmonic_dbc(time, value, freq, 3, 0.0, 8 / freq) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(tone.ToneError):
        tone.harmonic_dbc(time, value, freq, 1, 0.0, 8 / freq)


# ------------------------------------------------------------------------------
# Spread statistics
# ------------------------------------------------------------------------------

def test_statistics_known_sigma_and_worst_in_both_orders():
    figures = model_spread.statistics([1.5 - 2.0, 1.5, 1.5 + 2.0])
    assert figures["mean"] == pytest.approx(1.5)
    assert figures["sigma"] == pytest.approx(2.0)
    assert (figures["low"], figures["high"]) == pytest.approx((-4.5, 7.5))
    assert (figures["least"], figures["most"]) == pytest.approx((-0.5, 3.5))
    assert model_spread.statistics([-3.0, 2.0])["worst"] == -3.0
    assert model_spread.statistics([3.0, -2.0])["worst"] == 3.0
    with pytest.raises(ValueError):
        model_spread.statistics([1.0])
    with pytest.raises(ValueError):
        model_spread.statistics([1.0, math.nan])


def test_draws_have_the_sigma_asked_for():
    spread = [{term: 0.0 for term in TERMS} for _ in BANDS]
    spread[1]["mirror_gain"] = 0.02
    draws = model_spread.draw_factors(spread, 20000, seed=3)
    values = [draw[1]["mirror_gain"] for draw in draws]
    assert np.std(values, ddof=1) == pytest.approx(0.02, rel=0.03)
    assert np.mean(values) == pytest.approx(1.0, abs=0.001)
    assert all(draw[0]["dac"] == 1.0 and draw[1]["replica"] == 1.0 for draw in draws)
    again = model_spread.draw_factors(spread, 5, seed=3)
    assert [draw[1]["mirror_gain"] for draw in again] == values[:5]


def test_sigmas_of_known_factors():
    factors = [[{term: 1.0 + (0.01 * step if term == "feedback" else 0.0) for term in TERMS}
                for _ in BANDS] for step in (-1, 0, 1)]
    spread = model_spread.sigmas(factors)
    assert spread[3]["feedback"] == pytest.approx(0.01)
    assert spread[0]["replica"] == 0.0


def test_replica_against_tail_moves_the_trimmed_centre_down(bank):
    band = bank.bands[2]
    code, centre = model.scaled_trim(band, {})
    assert (code, centre) == (band.trimmed_code(), pytest.approx(band.stage(code).centre()))
    higher_code, higher = model.scaled_trim(band, {"replica": 1.10})
    assert higher_code < code
    assert higher / centre == pytest.approx(1 / 1.10, abs=0.015)
    _, scaled = model.scaled_trim(band, {"dac": 1.10})
    assert scaled / centre == pytest.approx(1.0, abs=0.015)
    _, faster = model.scaled_trim(band, {"feedback_kappa": 1.10})
    assert faster > centre
    with pytest.raises(ValueError):
        model.scaled_trim(band, {"nokit": 1.0})


def test_terms_of_a_scaled_sample_come_back(bank):
    sample = parameters()
    for point in sample["bands"][2]["points"]:
        point["mirror_gain"] *= 1.03
        point["feedback"] *= 0.98
        point["feedback_gm"] *= 0.98
    for point in sample["bands"][1]["points"]:
        point["load_gain"] = 1.04
        point["pair_gm"] *= model.load_split(1.04)
    factors = model_spread.relative_terms(bank, model.Bank(sample))
    assert factors[2]["mirror_gain"] == pytest.approx(1.03)
    assert factors[2]["feedback"] == pytest.approx(0.98)
    assert factors[2]["feedback_kappa"] == pytest.approx(1.0, abs=1e-6)
    assert factors[1]["mirror_gain"] == pytest.approx(1.0)
    assert factors[1]["load_gain"] == pytest.approx(1.04)
    assert factors[1]["pair_kappa"] == pytest.approx(1.0, abs=1e-6)
    assert factors[3] == pytest.approx({term: 1.0 for term in TERMS})


def test_spread_study_of_identical_samples(tmp_path):
    nominal = write(tmp_path / "tt.json", parameters())
    folder = tmp_path / "samples"
    folder.mkdir()
    for number in (1, 2, 10):
        write(folder / f"sample_{number}.json", parameters())
    study = model_spread.spread_study(nominal, str(folder), count=20, seed=1)
    assert study["count"] == 3
    assert np.allclose(study["drawn"], np.array(study["nominal"])[None, :])
    assert np.allclose(study["transistors"][:, 2], 100 * (990.0 / 1000.0 - 1))
    assert "model, 20 draws" in model_spread.tables(study, count=20, seed=1)


# ------------------------------------------------------------------------------
# Parameters files
# ------------------------------------------------------------------------------

def garbled():
    cases = {}
    data = parameters()
    del data["bands"][1]["points"][0]
    cases["no code 0"] = data
    data = parameters()
    data["bands"][2]["points"][3]["pair_gm"] = "fast"
    cases["text"] = data
    data = parameters()
    data["bands"][0]["points"][5]["c2"] = math.nan
    cases["nan"] = data
    data = parameters()
    del data["bands"][3]["multiplier"]["7"]["tail"]
    cases["no multiplier tail"] = data
    data = parameters()
    data["bands"] = data["bands"][:3]
    cases["three bands"] = data
    data = parameters()
    del data["transimpedance"]
    cases["no transimpedance"] = data
    return cases


def test_good_parameters_read(tmp_path):
    assert len(model.read_bank(write(tmp_path / "good.json", parameters())).bands) == 4


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_parameters_fail(tmp_path, case):
    with pytest.raises(ParameterError):
        model.read_parameters(write(tmp_path / "bad.json", garbled()[case]))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "null"])
def test_unreadable_parameters_fail(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(ParameterError):
        model.read_parameters(str(path))


def test_missing_files_fail_both_commands(tmp_path, capsys):
    assert model_thd.main([str(tmp_path / "absent.json")]) == 1
    nominal = write(tmp_path / "tt.json", parameters())
    assert model_spread.main([nominal, str(tmp_path / "no_samples")]) == 1
    folder = tmp_path / "samples"
    folder.mkdir()
    write(folder / "sample_1.json", parameters())
    broken = copy.deepcopy(parameters())
    del broken["transistors"]
    write(folder / "sample_2.json", broken)
    assert model_spread.main([nominal, str(folder)]) == 1
    hot = parameters()
    hot["corner"]["temp"] = 70.0
    write(folder / "sample_2.json", hot)
    assert model_spread.main([nominal, str(folder)]) == 1
    assert "model_spread" in capsys.readouterr().err
