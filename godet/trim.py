# ==============================================================================
# trim.py -- static successive-approximation trim of the band bank
# ==============================================================================

import math
import os
import sys

import numpy as np

BANDS       = (250.0, 500.0, 1000.0, 2000.0)
LABELS      = ("250", "500", "1k", "2k")
BITS        = 5
NOMINAL     = 16
PERIOD      = 1.0 / 32768.0
WINDOWS     = (8, 4, 2, 1)
VPTAT_27C   = 0.400
T_REF       = 300.15


def vptat(temp_c):
    return VPTAT_27C * (temp_c + 273.15) / T_REF


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def sar_search(above, bits=BITS):
    """Return (code, trials). above(code) is True when the replica charges past
    VPTAT at that trial code, which clears the bit under test."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        result = bool(above(trial))
        trials.append((trial, result))
        if not result:
            code = trial
    return code, trials


# ------------------------------------------------------------------------------
# Centre frequency from an .ac sweep
# ------------------------------------------------------------------------------

def centre_frequency(freq, response):
    """Peak of |response| over freq, refined by a parabola in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.ndim != 1 or freq.size < 3 or freq.size != magnitude.size:
        raise ValueError("sweep needs at least three matching points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("sweep holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise ValueError("peak lies at the edge of the sweep")
    x = np.log(freq[peak - 1:peak + 2])
    y = np.log(magnitude[peak - 1:peak + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[peak])
    return float(math.exp(-b / (2 * a)))


def error_pct(measured, target):
    return 100.0 * (measured / target - 1.0)


# ------------------------------------------------------------------------------
# Bench deck around the sign-off header and cells
# ------------------------------------------------------------------------------

LEAVES = ("godet_ref", "godet_c4", "godet_trim_dac", "godet_replica",
          "godet_comp", "godet_mult")


def write_deck(path, root, header, netlist, vdd, temp_c):
    included = open(netlist).read()
    lines = ["* godet trim search", f".include {header}", f".include {netlist}"]
    for cell in LEAVES:
        if f".subckt {cell} " not in included:
            lines.append(f".include {root}/build/xschem/{cell}.spice")
    lines.append(f".include {root}/spice/godet_band.spice")
    lines += [
        f"vdda vdda 0 {vdd}",
        f"vptat_src vptat_src 0 {vptat(temp_c):.6f}",
        "rptat vptat_src vptat 10k",
        "vin_src vin_src 0 dc 0.55 ac 1",
        "rin vin_src vin 1k",
        "xref vdda 0 vptat vcm vmid iband0 iband1 iband2 iband3 imul0 imul1 imul2 imul3"
        " irgc itia icmp godet_ref",
        "xcmp vrep vptat cmp_clk cmp_en icmp cmp_out vdda 0 godet_comp",
        "vcmp_clk cmp_clk 0 0",
        "vcmp_en cmp_en 0 0",
        "vsum sum 0 0.5",
        "itia vdda itia 1u",
        "irgc vdda irgc 1u",
        # replica controls: reset for one period, then charge with the half unit out
        f"vrst rst_src 0 pwl(0 {vdd} {PERIOD:.4e} {vdd} {PERIOD + 20e-9:.4e} 0)",
        f"vchg chg_src 0 pwl(0 0 {PERIOD:.4e} 0 {PERIOD + 20e-9:.4e} {vdd})",
        "rrst rst_src rep_rst 1k",
        "rchg chg_src rep_chg 1k",
        "rhalf chg_src rep_half 1k",
    ]
    for band in range(4):
        bits = " ".join(f"d{band}_{bit}" for bit in reversed(range(BITS)))
        lines.append(f"xband{band} vin vcm iband{band} {bits} sel{band} rep_half rep_rst rep_chg"
                     f" sel{band} vrep vout{band} vdda 0 godet_band")
        lines.append(f"xmult{band} vout{band} vcm 0 0 0 0 imul{band} sum vdda 0 godet_mult")
        lines.append(f"vsel{band} sel{band}_src 0 0")
        lines.append(f"rsel{band} sel{band}_src sel{band} 1k")
        for bit in range(BITS):
            lines.append(f"vd{band}_{bit} d{band}_{bit}_src 0 0")
            lines.append(f"rd{band}_{bit} d{band}_{bit}_src d{band}_{bit} 1k")
    lines += [".options reltol=1e-4", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Bank:
    """Trial codes by alter on the bit sources of one live session, never reset."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def set_code(self, band, code):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vd{band}_{bit} dc = {level}")

    def select(self, band):
        for other in range(4):
            level = self.vdd if other == band else 0.0
            self.session.command(f"alter vsel{other} dc = {level}")

    def replica_margin(self, band, code):
        """Replica minus VPTAT at the strobe, in volts."""
        self.set_code(band, code)
        stop = PERIOD * (1 + WINDOWS[band])
        self.session.command(f"tran {PERIOD / 64:.4e} {stop:.6e}")
        return self.session.final("v(vrep)") - self.session.final("v(vptat)")

    def centre(self, band):
        self.select(None)
        self.session.command("ac dec 60 20 40k")
        freq = np.real(self.session.vector("frequency"))
        return centre_frequency(freq, self.session.vector(f"v(vout{band})")
                                / self.session.vector("v(vin)"))


def trim_band(bank, band):
    bank.select(band)
    code, trials = sar_search(lambda trial: bank.replica_margin(band, trial) > 0)
    bank.set_code(band, code)
    return code, trials


def run(session_factory=None):
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    deck = os.path.join(work, "trim.sp")
    write_deck(deck, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               vdd, temp_c)

    if session_factory is None:
        from godet.ngspice import Session as session_factory
    session = session_factory()
    session.load(deck)
    bank = Bank(session, vdd)

    figures = {}
    for band in range(4):
        bank.set_code(band, NOMINAL)
    for band, label in enumerate(LABELS):
        figures[f"f0_untrimmed_{label}_pct"] = error_pct(bank.centre(band), BANDS[band])

    codes = []
    first = None
    for band in range(4):
        code, trials = trim_band(bank, band)
        codes.append(code)
        if band == 0:
            first = trials[0]
    repeat = abs(bank.replica_margin(0, first[0]) - bank.replica_margin(0, first[0]))
    for band in range(4):
        bank.set_code(band, codes[band])
    for band, label in enumerate(LABELS):
        figures[f"code_{label}"] = codes[band]
        figures[f"f0_error_{label}_pct"] = error_pct(bank.centre(band), BANDS[band])
    figures["replica_repeat_uv"] = repeat * 1e6
    return figures


def main():
    from godet.ngspice import SimulationError
    try:
        figures = run()
    except (SimulationError, OSError, KeyError, ValueError) as problem:
        print(f"trim failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
