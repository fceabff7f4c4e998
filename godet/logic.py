# ==============================================================================
# logic.py -- godet_cal against the bank model in Icarus
# ==============================================================================

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from dataclasses import dataclass

import numpy as np

from godet.model import BITS, PERIOD, WINDOWS, Replica

ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH       = os.path.join(ROOT, "benches", "logic")
RTL         = os.path.join(ROOT, "rtl", "godet_cal.sv")
RESET_TB    = os.path.join(BENCH, "godet_cal_reset_tb.sv")
TEST_MODULE = "godet_cal_bench"
CHECKS_ENV  = "GODET_LOGIC_CHECKS"

BANDS       = 4
MID_CODE    = 16
CAPACITANCE = 2.55e-12
THRESHOLD   = 0.4
OFFSET      = 30
RATIO       = 4


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Draw:
    """Unit current of each band as a factor of the one that puts the
    threshold at code 16, drawn log-uniform between low and high."""

    seed: int
    low: float
    high: float
    temperature: float = 27.0


def centre_unit(band):
    """Unit current whose charge at code 16, half unit out, meets the threshold."""
    seconds = WINDOWS[band] * PERIOD
    return THRESHOLD * CAPACITANCE / (seconds * RATIO * (OFFSET + MID_CODE - 0.5))


def replicas(draw):
    """Four independent bands. Warmer draws scale VPTAT with absolute
    temperature and leave the unit currents as drawn."""
    rng = np.random.default_rng(draw.seed)
    bands = []
    for band in range(BANDS):
        factor = float(np.exp(rng.uniform(np.log(draw.low), np.log(draw.high))))
        capacitance = CAPACITANCE * float(rng.uniform(0.95, 1.05))
        threshold = THRESHOLD * float(rng.uniform(0.97, 1.03))
        threshold *= (draw.temperature + 273.15) / 300.15
        bands.append(Replica.linear(factor * centre_unit(band), OFFSET, RATIO,
                                    capacitance, threshold, WINDOWS[band]))
    return bands


def expected_codes(draw):
    return [replica.search() for replica in replicas(draw)]


# Weak unit currents never reach the threshold (code 31), strong ones pass it
# at every trial (code 0). The spread draw mixes both ends across the bands.
CALIBRATIONS = {
    "weak":   Draw(1101, 0.40, 0.55),
    "strong": Draw(1102, 1.80, 2.40),
    "mid_1":  Draw(1103, 0.75, 1.40),
    "mid_2":  Draw(1104, 0.75, 1.40),
    "mid_3":  Draw(1105, 0.75, 1.40),
    "mid_4":  Draw(1106, 0.75, 1.40),
    "spread": Draw(1107, 0.40, 2.40),
}

FIRST     = Draw(1208, 0.70, 1.35)
SECOND    = Draw(1213, 0.70, 1.35)
WARM      = Draw(1208, 0.70, 1.35, temperature=70.0)

# name: (strobes before the abort, periods after them)
ABORTS = {
    "abort_wait":  (0, 12),
    "abort_band0": (2, 4),
    "abort_band2": (11, 3),
}

OTHER_CASES = ("recalibration", "reset_band1", "enable_tied_high")


def case_names():
    return ([f"calibration_{name}" for name in CALIBRATIONS] + list(ABORTS)
            + list(OTHER_CASES))


# ------------------------------------------------------------------------------
# Measurement helpers
# ------------------------------------------------------------------------------

def band_code(trim, band):
    """Code of one band from TRIM[19:0], band b in TRIM[5b+4:5b]."""
    if not isinstance(trim, (int, np.integer)) or not 0 <= trim < 1 << (BANDS * BITS):
        raise ValueError(f"TRIM {trim!r} is not a 20-bit value")
    if band not in range(BANDS):
        raise ValueError(f"band {band!r} is outside 0 to 3")
    return (int(trim) >> (BITS * band)) & ((1 << BITS) - 1)


def select_band(select):
    """Band of a one-hot SEL."""
    if not isinstance(select, (int, np.integer)) or select not in (1, 2, 4, 8):
        raise ValueError(f"SEL {select!r} is not one-hot")
    return int(select).bit_length() - 1


Given = namedtuple("Given", "charge half reset")


class Charge:
    """Time that the replica of each band has been charged since the last
    REP_RST, and held in that reset, from the control levels at every change."""

    def __init__(self):
        self.time = None
        self.state = (0, 0, 0, 0)
        self.charge = [0.0] * BANDS
        self.half = [0.0] * BANDS
        self.reset = [0.0] * BANDS

    def _advance(self, time):
        if self.time is not None:
            if time < self.time:
                raise ValueError(f"time {time} runs back from {self.time}")
            reset, charging, half, select = self.state
            if select in (1, 2, 4, 8):
                band = select_band(select)
                if reset:
                    self.reset[band] += time - self.time
                elif charging:
                    self.charge[band] += time - self.time
                    if half:
                        self.half[band] += time - self.time
        self.time = time

    def update(self, time, reset, charging, half, select):
        """Levels of REP_RST, REP_CHG, REP_HALF and SEL from time on."""
        for level in (reset, charging, half):
            if level not in (0, 1):
                raise ValueError(f"control level {level!r} is not 0 or 1")
        if not isinstance(select, (int, np.integer)) or not 0 <= select < 1 << BANDS:
            raise ValueError(f"SEL {select!r} is not a 4-bit value")
        self._advance(time)
        if reset and not self.state[0]:
            self.reset = [0.0] * BANDS
        if reset:
            self.charge = [0.0] * BANDS
            self.half = [0.0] * BANDS
        self.state = (reset, charging, half, int(select))

    def given(self, band, time):
        """Charge time, the part of it with REP_HALF high, and the last reset's
        time with the band selected, all up to time (s)."""
        if self.time is None:
            raise ValueError("no control levels seen yet")
        self._advance(time)
        return Given(self.charge[band], self.half[band], self.reset[band])


def decision(replica, code, seconds, half_seconds):
    """Comparator output at a strobe: the replica charged for seconds, with
    the half unit steered out for half_seconds of them."""
    if not 0 <= half_seconds <= seconds:
        raise ValueError("half-unit time must lie within the charge time")
    if half_seconds in (0.0, seconds):
        return replica.above(code, seconds, half=half_seconds > 0)
    voltage = (replica.voltage(code, half_seconds, half=True)
               + replica.voltage(code, seconds - half_seconds, half=False))
    return voltage > replica.threshold


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_checks(path):
    """Check records of the cocotb run, one JSON object a line."""
    records = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            try:
                record = json.loads(line)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not isinstance(record, dict) or not isinstance(record.get("case"), str):
                raise ValueError(f"{path}:{number}: record without a case")
            if "finished" not in record and not isinstance(record.get("passed"), bool):
                raise ValueError(f"{path}:{number}: check without a verdict")
            records.append(record)
    return records


def failures(records, cases):
    """(count, lines): every failed check, and every case that never
    finished, which counts once."""
    lines = []
    finished = {record["case"] for record in records if record.get("finished")}
    for record in records:
        if "finished" in record:
            continue
        if record["case"] not in cases:
            raise ValueError(f"check of unknown case {record['case']}")
        if not record["passed"]:
            lines.append(f"failed: {record['case']}, {record['check']}: {record.get('detail', '')}")
    for case in cases:
        if case not in finished:
            lines.append(f"failed: {case} did not finish")
    return len(lines), lines


def read_results_xml(path):
    """Names of the test cases in cocotb's results, and those that failed."""
    tree = ElementTree.parse(path)
    names, failed = [], []
    for testcase in tree.iter("testcase"):
        names.append(testcase.get("name"))
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(testcase.get("name"))
    if not names:
        raise ValueError(f"{path} holds no test case")
    return names, failed


RESET_LINES = ("checks", "strobes", "unknown")


def read_reset(text):
    """Unknown output bits from the reset testbench's closing lines."""
    values = {}
    for name in RESET_LINES:
        found = re.findall(rf"^reset {name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"reset test printed {len(found)} '{name}' lines")
        values[name] = int(found[0])
    if not re.search(r"^reset test done\s*$", text, re.MULTILINE):
        raise ValueError("reset test did not reach its end")
    if values["checks"] < 10:
        raise ValueError(f"reset test made only {values['checks']} checks")
    if values["strobes"] < 3:
        raise ValueError(f"reset test saw only {values['strobes']} strobes")
    return values["unknown"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class BenchError(Exception):
    pass


def run_cocotb(work):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None

    # cocotb hands its own sys.path to the simulator's Python
    for path in (ROOT, BENCH):
        if path not in sys.path:
            sys.path.insert(0, path)

    build = os.path.join(work, "cocotb")
    checks = os.path.join(build, "checks.jsonl")
    results = os.path.join(build, "results.xml")
    os.makedirs(build, exist_ok=True)
    for path in (checks, results):
        if os.path.exists(path):
            os.remove(path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="godet_cal", build_dir=build,
                     timescale=("1ns", "1ps"), always=True,
                     log_file=os.path.join(build, "build.log"))
        runner.test(test_module=TEST_MODULE, hdl_toplevel="godet_cal", build_dir=build,
                    test_dir=build, results_xml=results, extra_env={CHECKS_ENV: checks},
                    log_file=os.path.join(build, "sim.log"))
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"cocotb run failed ({error}), see {build}") from None

    if not os.path.exists(results) or not os.path.exists(checks):
        raise BenchError(f"cocotb left no results in {build}")
    names, failed = read_results_xml(results)
    if len(names) != len(case_names()):
        raise BenchError(f"cocotb ran {len(names)} tests, the bench has {len(case_names())}")
    count, lines = failures(read_checks(checks), case_names())
    if failed and not count:
        raise BenchError(f"cocotb failed {', '.join(failed)} with every check passed")
    return count, lines


def run_reset(work):
    build = os.path.join(work, "reset")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "godet_cal_reset_tb.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "godet_cal_reset_tb",
                                  "-o", image, RTL, RESET_TB],
                                 capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test did not compile: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                         timeout=300, cwd=build)
    with open(os.path.join(build, "reset.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    try:
        return read_reset(run.stdout)
    except ValueError as error:
        raise BenchError(str(error)) from None


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    status = 0
    try:
        count, lines = run_cocotb(work)
        for line in lines:
            print(line)
        print(f"failures = {count}")
    except (BenchError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"unknown_outputs = {run_reset(work)}")
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic reset test: {error}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
