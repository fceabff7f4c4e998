# ==============================================================================
# test_logic_bench.py -- measurement helpers of the calibration logic bench
# ==============================================================================

import json
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

from godet import logic
from godet.model import PERIOD, Replica

RESET_CODES = 16 | 16 << 5 | 16 << 10 | 16 << 15


# ------------------------------------------------------------------------------
# Codes and select
# ------------------------------------------------------------------------------

def test_band_code_takes_five_bits_per_band_lsb_first():
    codes = [3, 17, 30, 8]
    trim = sum(code << (5 * band) for band, code in enumerate(codes))
    assert [logic.band_code(trim, band) for band in range(4)] == codes
    assert [logic.band_code(RESET_CODES, band) for band in range(4)] == [16] * 4


@pytest.mark.parametrize("trim, band", [(-1, 0), (1 << 20, 0), (None, 0), ("12", 0),
                                        (0, 4), (0, -1)])
def test_band_code_refuses_bad_input(trim, band):
    with pytest.raises(ValueError):
        logic.band_code(trim, band)


def test_select_band_of_one_hot():
    assert [logic.select_band(select) for select in (1, 2, 4, 8)] == [0, 1, 2, 3]


@pytest.mark.parametrize("select", [0, 3, 12, 16, None])
def test_select_band_refuses_other_values(select):
    with pytest.raises(ValueError):
        logic.select_band(select)


# ------------------------------------------------------------------------------
# Charge time from the control edges
# ------------------------------------------------------------------------------

def trial(charge, band, start, reset_periods, charge_periods, half=1):
    """One trial: reset, charge, then the controls low but SEL held."""
    select = 1 << band
    charge.update(start, 1, 0, 0, select)
    charge.update(start + reset_periods * PERIOD, 0, 1, half, select)
    end = start + (reset_periods + charge_periods) * PERIOD
    charge.update(end, 0, 0, 0, select)
    return end


def test_charge_counts_from_rising_to_falling_edge_only():
    charge = logic.Charge()
    end = trial(charge, 2, 1e-3, 2, 3)
    given = charge.given(2, end + 5 * PERIOD)
    assert given.charge == pytest.approx(3 * PERIOD, rel=1e-9)
    assert given.half == pytest.approx(3 * PERIOD, rel=1e-9)
    assert given.reset == pytest.approx(2 * PERIOD, rel=1e-9)
    assert charge.given(1, end + 5 * PERIOD) == (0.0, 0.0, 0.0)


def test_charge_goes_to_the_selected_band_only():
    charge = logic.Charge()
    charge.update(0.0, 1, 0, 0, 1)
    charge.update(2 * PERIOD, 0, 1, 1, 1)
    charge.update(3 * PERIOD, 0, 1, 1, 8)
    charge.update(7 * PERIOD, 0, 0, 0, 8)
    assert charge.given(0, 8 * PERIOD).charge == pytest.approx(PERIOD, rel=1e-9)
    assert charge.given(3, 8 * PERIOD).charge == pytest.approx(4 * PERIOD, rel=1e-9)
    assert charge.given(3, 8 * PERIOD).reset == 0.0


def test_half_unit_time_follows_rep_half():
    charge = logic.Charge()
    charge.update(0.0, 1, 0, 0, 1)
    charge.update(2 * PERIOD, 0, 1, 0, 1)
    charge.update(5 * PERIOD, 0, 1, 1, 1)
    charge.update(10 * PERIOD, 0, 0, 0, 1)
    given = charge.given(0, 11 * PERIOD)
    assert given.charge == pytest.approx(8 * PERIOD, rel=1e-9)
    assert given.half == pytest.approx(5 * PERIOD, rel=1e-9)


def test_reset_clears_the_charge_and_restarts_its_own_count():
    charge = logic.Charge()
    end = trial(charge, 0, 0.0, 2, 8)
    end = trial(charge, 0, end + PERIOD, 1, 4)
    given = charge.given(0, end)
    assert given.charge == pytest.approx(4 * PERIOD, rel=1e-9)
    assert given.reset == pytest.approx(PERIOD, rel=1e-9)


def test_charge_refuses_bad_input():
    charge = logic.Charge()
    with pytest.raises(ValueError):
        charge.given(0, 1e-3)
    charge.update(1e-3, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        charge.update(0.5e-3, 0, 0, 0, 0)
    with pytest.raises(ValueError):
        charge.update(2e-3, None, 0, 0, 0)
    with pytest.raises(ValueError):
        charge.update(2e-3, 0, 0, 0, 16)


# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

def replica():
    # 1 pF, unit 10 pA, ratio 1 and offset 0: code 10 gives 100 pA, half unit 5 pA
    return Replica.linear(10e-12, 0, 1, 1e-12, 0.5, 1)


def test_decision_takes_the_half_unit_out_while_rep_half_is_high():
    model = replica()
    # 5.2 ms: 0.52 V with the half unit in, 0.494 V with it out
    assert logic.decision(model, 10, 5.2e-3, 0.0) is True
    assert logic.decision(model, 10, 5.2e-3, 5.2e-3) is False


def test_decision_with_half_unit_out_for_part_of_the_charge():
    model = replica()
    # 100 pA for 5.2 ms less 5 pA for 1 ms: 0.515 V
    assert logic.decision(model, 10, 5.2e-3, 1e-3) is True
    # less 5 pA for 4.2 ms: 0.499 V
    assert logic.decision(model, 10, 5.2e-3, 4.2e-3) is False


def test_decision_scales_with_charge_time():
    model = replica()
    assert logic.decision(model, 10, 4.0e-3, 4.0e-3) is False
    assert logic.decision(model, 10, 8.0e-3, 8.0e-3) is True


def test_decision_refuses_half_time_beyond_charge():
    with pytest.raises(ValueError):
        logic.decision(replica(), 10, 1e-3, 2e-3)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_cases_reach_both_ends_and_the_middle():
    codes = {name: logic.expected_codes(draw) for name, draw in logic.CALIBRATIONS.items()}
    assert codes["weak"] == [31] * 4
    assert codes["strong"] == [0] * 4
    every = [code for values in codes.values() for code in values]
    assert 0 in every and 31 in every
    assert len({code for code in every if 0 < code < 31}) >= 8


def test_second_searches_differ_from_the_first():
    first = logic.expected_codes(logic.FIRST)
    assert 16 not in first
    for draw in (logic.SECOND, logic.WARM):
        assert all(a != b for a, b in zip(first, logic.expected_codes(draw)))


def test_case_names_are_unique():
    names = logic.case_names()
    assert len(names) == len(set(names)) == len(logic.CALIBRATIONS) + len(logic.ABORTS) + len(logic.OTHER_CASES)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def write_lines(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return str(path)


def test_failures_count_failed_checks_and_unfinished_cases(tmp_path):
    records = [
        {"case": "one", "check": "code of band 0", "passed": True, "detail": ""},
        {"case": "one", "check": "code of band 1", "passed": False, "detail": "5 against 6"},
        {"case": "one", "finished": True},
        {"case": "two", "check": "bias wait", "passed": True, "detail": ""},
    ]
    path = write_lines(tmp_path / "checks.jsonl", records)
    count, lines = logic.failures(logic.read_checks(path), ["one", "two", "three"])
    assert count == 3
    assert lines == ["failed: one, code of band 1: 5 against 6",
                     "failed: two did not finish", "failed: three did not finish"]


def test_failures_are_zero_only_when_every_case_finished(tmp_path):
    records = [{"case": "one", "check": "code", "passed": True}, {"case": "one", "finished": True}]
    path = write_lines(tmp_path / "checks.jsonl", records)
    assert logic.failures(logic.read_checks(path), ["one"]) == (0, [])
    with pytest.raises(ValueError):
        logic.failures(logic.read_checks(path), ["other"])


def test_read_checks_refuses_garbled_or_missing_files(tmp_path):
    with pytest.raises(OSError):
        logic.read_checks(str(tmp_path / "absent.jsonl"))
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"case": "one", "check": "code", "passed": true}\n{"case": "one", "che\n')
    with pytest.raises(ValueError):
        logic.read_checks(str(garbled))
    unjudged = write_lines(tmp_path / "unjudged.jsonl", [{"case": "one", "check": "code"}])
    with pytest.raises(ValueError):
        logic.read_checks(unjudged)
    nameless = write_lines(tmp_path / "nameless.jsonl", [{"check": "code", "passed": True}])
    with pytest.raises(ValueError):
        logic.read_checks(nameless)


def test_results_xml_names_and_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="calibration/name=weak" classname="godet_cal_bench"/>'
                    '<testcase name="reset_band1" classname="godet_cal_bench">'
                    '<failure message="2 checks failed"/></testcase>'
                    '</testsuite></testsuites>')
    names, failed = logic.read_results_xml(str(path))
    assert names == ["calibration/name=weak", "reset_band1"]
    assert failed == ["reset_band1"]


def test_results_xml_refuses_empty_or_garbled(tmp_path):
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites></testsuites>")
    with pytest.raises(ValueError):
        logic.read_results_xml(str(empty))
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(ElementTree.ParseError):
        logic.read_results_xml(str(garbled))


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

RESET_TEXT = "reset checks = 209\nreset strobes = 5\nreset unknown = 3\nreset test done\n"


def test_read_reset_takes_the_unknown_count():
    assert logic.read_reset(RESET_TEXT) == 3
    assert logic.read_reset(RESET_TEXT.replace("unknown = 3", "unknown = 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    RESET_TEXT.replace("reset unknown = 3\n", ""),
    RESET_TEXT.replace("unknown = 3", "unknown = x"),
    RESET_TEXT + "reset unknown = 0\n",
    RESET_TEXT.replace("reset test done\n", ""),
    RESET_TEXT.replace("strobes = 5", "strobes = 1"),
    RESET_TEXT.replace("checks = 209", "checks = 0"),
])
def test_read_reset_refuses_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        logic.read_reset(text)


def run_reset_test(rtl, tmp_path):
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "godet_cal_reset_tb", "-o", str(image),
                    str(rtl), logic.RESET_TB], check=True, capture_output=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120, check=True)
    return logic.read_reset(result.stdout)


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    assert run_reset_test(logic.RTL, tmp_path) == 0

    # CMP_EN without its reset value is x for as long as RST_N is low
    text = open(logic.RTL).read()
    line = "            CMP_EN      <= 1'b0;\n"
    assert text.count(line) == 1
    faulty = tmp_path / "godet_cal.sv"
    faulty.write_text(text.replace(line, ""))
    assert run_reset_test(faulty, tmp_path) > 0

