# ==============================================================================
# godet_cal_bench.py -- godet_cal searches against the bank model's replicas
# ==============================================================================

import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import (ClockCycles, FallingEdge, First, ReadOnly, RisingEdge,
                             SimTimeoutError, Timer, with_timeout)

from godet import logic
from godet.model import BITS, WINDOWS

# 32.768 kHz rounded to an even number of picoseconds, for two equal halves
PERIOD_PS  = 30517578
PERIOD     = PERIOD_PS * 1e-12
TOLERANCE  = 1e-9
COMPARATOR_DELAY_US = 3
DONE_LIMIT_MS       = 10
CASE_LIMIT_MS       = 100
BIAS_WAIT           = 32
RESET_PERIODS       = 2
RESET_CODES         = sum(logic.MID_CODE << (BITS * band) for band in range(logic.BANDS))
WATCHED             = ("CMP_EN", "CAL_DONE", "REP_RST")


def now():
    return get_sim_time("ps") * 1e-12


def level(signal):
    """Integer value of a signal, or None while any bit is X or Z."""
    text = str(signal.value)
    if not text or set(text) - {"0", "1"}:
        return None
    return int(text, 2)


@dataclass
class Strobe:
    time: float
    band: int
    code: int
    seconds: float
    half: float
    reset: float
    above: bool
    done: int


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.replicas = None
        self.charge = logic.Charge()
        self.strobes = []
        self.edges = {name: [] for name in WATCHED}
        self.failed = 0
        self.unknown_seen = False
        self.stream = open(os.environ[logic.CHECKS_ENV], "a")

    @classmethod
    async def start(cls, dut, case, enabled=0):
        bench = cls(dut, case)
        dut.EN.value = enabled
        dut.CMP_OUT.value = 0
        dut.RST_N.value = 0
        Clock(dut.CLK32K, PERIOD_PS, "ps").start(start_high=False)
        await Timer(1, "ns")

        cocotb.start_soon(bench.watch_controls())
        cocotb.start_soon(bench.comparator())
        for name in WATCHED:
            cocotb.start_soon(bench.watch(name))

        await ClockCycles(dut.CLK32K, 3)
        await FallingEdge(dut.CLK32K)
        dut.RST_N.value = 1
        bench.released = now()
        await ClockCycles(dut.CLK32K, 2)
        return bench

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        record = {"case": self.case, "check": name, "passed": passed, "detail": detail}
        self.stream.write(json.dumps(record) + "\n")
        self.stream.flush()
        if not passed:
            self.failed += 1
            self.dut._log.error("%s: %s", name, detail)

    def finish(self):
        self.stream.write(json.dumps({"case": self.case, "finished": True}) + "\n")
        self.stream.close()
        assert self.failed == 0, f"{self.failed} checks failed in {self.case}"

    # --------------------------------------------------------------------------
    # Monitors
    # --------------------------------------------------------------------------

    async def watch(self, name):
        signal = getattr(self.dut, name)
        await ReadOnly()
        self.edges[name].append((now(), level(signal)))
        while True:
            await signal.value_change
            await ReadOnly()
            self.edges[name].append((now(), level(signal)))

    async def watch_controls(self):
        dut = self.dut
        signals = (dut.REP_RST, dut.REP_CHG, dut.REP_HALF, dut.SEL)
        while True:
            await ReadOnly()
            levels = [level(signal) for signal in signals]
            if None in levels:
                if not self.unknown_seen:
                    self.check("replica controls known", False,
                               f"REP_RST, REP_CHG, REP_HALF, SEL read {levels} at {now() * 1e3:.4f} ms")
                self.unknown_seen = True
                levels = [value or 0 for value in levels]
            self.charge.update(now(), *levels)
            await First(*(signal.value_change for signal in signals))

    async def comparator(self):
        """Decision from the trial code and the charge actually given, driven
        onto CMP_OUT after the comparator's delay and held to the next strobe."""
        dut = self.dut
        while True:
            await RisingEdge(dut.CMP_CLK)
            await ReadOnly()
            time = now()
            band = code = None
            seconds = half = reset = 0.0
            above = False
            try:
                band = logic.select_band(level(dut.SEL))
                code = logic.band_code(level(dut.TRIM), band)
                seconds, half, reset = self.charge.given(band, time)
                above = logic.decision(self.replicas[band], code, seconds, half)
            except (ValueError, TypeError) as error:
                self.check("strobe readable", False, f"at {time * 1e3:.4f} ms: {error}")
            self.strobes.append(Strobe(time, band, code, seconds, half, reset, above,
                                       level(dut.CAL_DONE)))
            await Timer(COMPARATOR_DELAY_US, "us")
            dut.CMP_OUT.value = int(above)

    # --------------------------------------------------------------------------
    # Edge log
    # --------------------------------------------------------------------------

    def level_at(self, name, time):
        value = None
        for edge_time, edge_level in self.edges[name]:
            if edge_time > time:
                break
            value = edge_level
        return value

    def rises(self, name, after, until=float("inf")):
        return [time for time, value in self.edges[name] if after < time <= until and value == 1]

    # --------------------------------------------------------------------------
    # Stimulus
    # --------------------------------------------------------------------------

    async def set_enable(self, value):
        await FallingEdge(self.dut.CLK32K)
        self.dut.EN.value = value
        return now()

    async def wait_strobes(self, count, periods=600):
        for _ in range(periods):
            if len(self.strobes) >= count:
                return True
            await FallingEdge(self.dut.CLK32K)
        return len(self.strobes) >= count

    def idle(self):
        dut = self.dut
        return {"SEL": level(dut.SEL), "REP_RST": level(dut.REP_RST),
                "REP_CHG": level(dut.REP_CHG), "REP_HALF": level(dut.REP_HALF),
                "CMP_EN": level(dut.CMP_EN)}

    # --------------------------------------------------------------------------
    # Full search
    # --------------------------------------------------------------------------

    async def calibrate(self, label, replicas, since=None):
        """One search from EN rising, or from a time already past at which
        the logic saw EN high, checked against the model."""
        dut = self.dut
        self.replicas = replicas
        expected = [replica.search() for replica in replicas]
        start = await self.set_enable(1) if since is None else since

        try:
            await with_timeout(RisingEdge(dut.CAL_DONE), DONE_LIMIT_MS, "ms")
            done_at = now()
        except SimTimeoutError:
            done_at = None
        end = done_at if done_at is not None else now()
        await ClockCycles(dut.CLK32K, 20)

        # completion
        self.check(f"{label}, CAL_DONE within {DONE_LIMIT_MS} ms", done_at is not None,
                   "CAL_DONE " + (f"rose {(done_at - start) * 1e3:.3f} ms after EN"
                                  if done_at is not None else "never rose"))

        # codes
        trim = level(dut.TRIM)
        for band in range(logic.BANDS):
            try:
                code = logic.band_code(trim, band)
            except ValueError as error:
                code = str(error)
            self.check(f"{label}, code of band {band}", code == expected[band],
                       f"TRIM gives {code} against the model search's {expected[band]}")

        # strobes
        strobes = [strobe for strobe in self.strobes if start < strobe.time <= end]
        order = [strobe.band for strobe in strobes]
        wanted = [band for band in range(logic.BANDS) for _ in range(BITS)]
        self.check(f"{label}, strobe order", order == wanted, f"strobed bands {order}")

        windows = [(strobe.band, round(strobe.reset / PERIOD, 4),
                    round(strobe.seconds / PERIOD, 4), round(strobe.half / PERIOD, 4))
                   for strobe in strobes
                   if strobe.band is None
                   or abs(strobe.reset - RESET_PERIODS * PERIOD) > TOLERANCE
                   or abs(strobe.seconds - WINDOWS[strobe.band] * PERIOD) > TOLERANCE
                   or abs(strobe.half - strobe.seconds) > TOLERANCE]
        self.check(f"{label}, reset and charge windows", strobes and not windows,
                   f"(band, reset, charge and half-unit periods) {windows[:4]}")

        # bias wait
        enables = self.rises("CMP_EN", start, end)
        resets = self.rises("REP_RST", start, end)
        if enables and resets:
            sync = (enables[0] - start) / PERIOD
            wait = (resets[0] - enables[0]) / PERIOD
            self.check(f"{label}, bias wait", 2 <= sync <= 3 and abs(wait - BIAS_WAIT) < 1e-3,
                       f"CMP_EN {sync:.2f} periods after EN, first REP_RST {wait:.2f} after CMP_EN")
        else:
            self.check(f"{label}, bias wait", False, "no CMP_EN or REP_RST rise in the search")

        # CAL_DONE low while searching
        if resets and strobes:
            early = self.level_at("CAL_DONE", resets[0])
            rises = self.rises("CAL_DONE", resets[0], strobes[-1].time)
            self.check(f"{label}, CAL_DONE low during the search", early == 0 and not rises,
                       f"CAL_DONE {early} at the first REP_RST, rose at {len(rises)} points before the last strobe")
        else:
            self.check(f"{label}, CAL_DONE low during the search", False, "no search seen")

        # after the search
        if done_at is not None:
            after = self.level_at("CMP_EN", done_at + PERIOD)
            again = self.rises("CMP_EN", done_at, now())
            self.check(f"{label}, CMP_EN low after CAL_DONE", after == 0 and not again,
                       f"CMP_EN {after} a period after CAL_DONE, rose {len(again)} times after")
        else:
            self.check(f"{label}, CMP_EN low after CAL_DONE", False, "CAL_DONE never rose")
        late = [strobe.time for strobe in self.strobes if strobe.time > end]
        levels = self.idle()
        quiet = all(levels[name] == 0 for name in ("SEL", "REP_RST", "REP_CHG", "REP_HALF"))
        self.check(f"{label}, SEL idle after the search", quiet and not late and done_at is not None,
                   f"{levels}, {len(late)} strobes after CAL_DONE")
        return expected

    # --------------------------------------------------------------------------
    # Abort
    # --------------------------------------------------------------------------

    async def abort(self, label, replicas, strobes, periods):
        """EN falls after a number of strobes of a second search."""
        dut = self.dut
        self.replicas = replicas
        codes, done = level(dut.TRIM), level(dut.CAL_DONE)
        first = len(self.strobes)
        start = await self.set_enable(1)

        reached = await self.wait_strobes(first + strobes)
        await ClockCycles(dut.CLK32K, periods)
        select, enable = level(dut.SEL), level(dut.CMP_EN)
        searching_done = level(dut.CAL_DONE)
        stop = await self.set_enable(0)

        if strobes == 0:
            point = enable == 1 and select == 0 and not self.rises("REP_RST", start, stop)
            where = "the bias wait"
        else:
            band = strobes // BITS
            point = reached and select == 1 << band
            where = f"band {band}"
        self.check(f"{label}, EN falls in {where}", point,
                   f"SEL {select}, CMP_EN {enable} when EN fell")
        self.check(f"{label}, CAL_DONE low before the abort", searching_done == 0,
                   f"CAL_DONE {searching_done} when EN fell")

        await ClockCycles(dut.CLK32K, 4)
        trim = level(dut.TRIM)
        self.check(f"{label}, codes restored", trim == codes,
                   f"TRIM {trim:#07x} against {codes:#07x} before the search"
                   if trim is not None else "TRIM unknown")
        self.check(f"{label}, CAL_DONE restored", level(dut.CAL_DONE) == done,
                   f"CAL_DONE {level(dut.CAL_DONE)} against {done} before the search")
        levels = self.idle()
        self.check(f"{label}, controls idle after the abort",
                   all(value == 0 for value in levels.values()), f"{levels}")

        settled = now()
        await ClockCycles(dut.CLK32K, 40)
        late = [strobe.time for strobe in self.strobes if strobe.time > settled]
        moved = level(dut.TRIM) != codes or self.rises("CMP_EN", settled, now())
        self.check(f"{label}, no search while EN is low", not late and not moved,
                   f"{len(late)} strobes, TRIM {level(dut.TRIM)}")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
@cocotb.parametrize(name=list(logic.CALIBRATIONS))
async def calibration(dut, name):
    bench = await Bench.start(dut, f"calibration_{name}")
    await bench.calibrate("search", logic.replicas(logic.CALIBRATIONS[name]))
    bench.finish()


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
@cocotb.parametrize(name=list(logic.ABORTS))
async def abort(dut, name):
    strobes, periods = logic.ABORTS[name]
    bench = await Bench.start(dut, name)
    await bench.calibrate("first search", logic.replicas(logic.FIRST))
    await bench.set_enable(0)
    await ClockCycles(dut.CLK32K, 8)
    await bench.abort("second search", logic.replicas(logic.SECOND), strobes, periods)
    await bench.calibrate("search after the abort", logic.replicas(logic.SECOND))
    bench.finish()


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def recalibration(dut):
    bench = await Bench.start(dut, "recalibration")
    await bench.calibrate("search at 27 C", logic.replicas(logic.FIRST))
    await bench.set_enable(0)
    await Timer(1, "ms")
    await bench.calibrate("search at 70 C", logic.replicas(logic.WARM))
    bench.finish()


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def reset_band1(dut):
    bench = await Bench.start(dut, "reset_band1")
    await bench.calibrate("first search", logic.replicas(logic.FIRST))
    await bench.set_enable(0)
    await ClockCycles(dut.CLK32K, 8)

    # reset a quarter period after a clock edge, well away from the next
    bench.replicas = logic.replicas(logic.SECOND)
    first = len(bench.strobes)
    await bench.set_enable(1)
    reached = await bench.wait_strobes(first + 7)
    await RisingEdge(dut.CLK32K)
    await Timer(PERIOD_PS // 4, "ps")
    select = level(dut.SEL)
    dut.RST_N.value = 0
    asserted = now()
    await Timer(1, "ns")

    bench.check("RST_N falls in band 1", reached and select == 2, f"SEL {select} when RST_N fell")
    trim = level(dut.TRIM)
    bench.check("codes at 16 at once", trim == RESET_CODES,
                f"TRIM {trim:#07x} 1 ns after RST_N fell" if trim is not None else "TRIM unknown")
    bench.check("CAL_DONE low at once", level(dut.CAL_DONE) == 0,
                f"CAL_DONE {level(dut.CAL_DONE)} 1 ns after RST_N fell")
    levels = bench.idle() | {"CMP_CLK": level(dut.CMP_CLK)}
    bench.check("controls idle at once", all(value == 0 for value in levels.values()), f"{levels}")

    dut.EN.value = 0
    await ClockCycles(dut.CLK32K, 3)
    await FallingEdge(dut.CLK32K)
    dut.RST_N.value = 1
    await ClockCycles(dut.CLK32K, 50)
    late = [strobe.time for strobe in bench.strobes if strobe.time > asserted]
    moved = bench.rises("CMP_EN", asserted, now()) or bench.rises("REP_RST", asserted, now())
    bench.check("idle until EN rises again",
                not late and not moved and level(dut.TRIM) == RESET_CODES
                and level(dut.CAL_DONE) == 0,
                f"{len(late)} strobes, TRIM {level(dut.TRIM)}, CAL_DONE {level(dut.CAL_DONE)}")

    await bench.calibrate("search after reset", logic.replicas(logic.SECOND))
    bench.finish()


@cocotb.test(timeout_time=CASE_LIMIT_MS, timeout_unit="ms")
async def enable_tied_high(dut):
    # With EN tied high, the reset clears the EN synchroniser, so the logic
    # sees EN rise once RST_N is released and calibrates at power-up.
    bench = await Bench.start(dut, "enable_tied_high", enabled=1)
    bench.replicas = logic.replicas(logic.FIRST)
    await bench.calibrate("search after RST_N", logic.replicas(logic.FIRST), since=bench.released)
    bench.finish()
