# ==============================================================================
# bank.py -- whole bank with the calibration logic acting
# ==============================================================================

import os
import subprocess
import sys

import numpy as np

from godet import deck, tone, trim
from godet.deck import BITS, PERIOD

RAMP       = 20e-6
RESET_END  = 30e-6
ENABLE     = RAMP + 25e-6
TONE_HZ    = 250.0
TONE_PEAK  = 0.010
FINAL      = (14e-3, 18e-3)
SETTLED    = (ENABLE + 10e-3, ENABLE + 14e-3)
IDD_WINDOW = (5.5e-3, 6.5e-3)
EDGE       = 20e-9
CLOCK_EDGE = 1e-6

# Tone run with band 0 alone, and a shorter supply run with every weight at +7
RUNS = {"tone": {"stop": FINAL[1], "bands_on": (0,)},
        "supply": {"stop": IDD_WINDOW[1], "bands_on": (0, 1, 2, 3)}}

CONTROLS = ["rep_rst", "rep_chg", "rep_half", "cmp_clk", "cmp_en"]
TRIM     = [f"trim{bit}" for bit in range(20)]
SELECT   = [f"sel{band}" for band in range(4)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def enable_pwl(edges, vddd):
    """EN from (time, level) edges, low from t = 0."""
    points = ["0 0"]
    level = 0
    for time, new in edges:
        if new == level or (len(points) > 1 and time <= float(points[-1].split()[0])):
            raise ValueError("EN edges must alternate and rise in time")
        points += [f"{time:.6e} {level * vddd:g}", f"{time + EDGE:.6e} {new * vddd:g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def logic_lines(root, vdd, vddd, enable=((ENABLE, 1),)):
    """Icarus behind one input and one output vector, with every output
    rebuffered on VDDA and the comparator rebuffered on VDDD."""
    outputs = list(reversed(TRIM)) + list(reversed(SELECT)) + CONTROLS + ["cal_done"]
    digital = [f"{name}_d" for name in outputs]
    lines = [
        f".model to_logic adc_bridge in_low={vddd / 2} in_high={vddd / 2}",
        f".model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n",
        f".model cal_logic d_cosim simulation=\"ivlng\""
        f" sim_args=[\"{root}/build/rtl/godet_cal_cosim.vvp\"]",
        f"vclk clk_src 0 pulse(0 {vddd} {PERIOD / 2:.6e} {CLOCK_EDGE} {CLOCK_EDGE}"
        f" {PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
        "rclk clk_src clk_pin 1k",
        f"vrstn rstn_src 0 pwl(0 0 {RESET_END:.3e} 0 {RESET_END + EDGE:.6e} {vddd})",
        "rrstn rstn_src rstn_pin 1k",
        f"ven en_src 0 {enable_pwl(enable, vddd)}",
        "ren en_src en_pin 1k",
        "xcmp_buf cmp_out 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_2",
        "ain [clk_pin rstn_pin en_pin cmp_logic] [clk_d rstn_d en_d cmp_d] to_logic",
        "acal [clk_d rstn_d en_d cmp_d] [" + " ".join(digital) + "] cal_logic",
        "aout [" + " ".join(digital) + "] [" + " ".join(f"{n}_l" for n in outputs) + "] to_analog",
    ]
    for name in outputs:
        if name == "cal_done":
            continue
        lines.append(f"xbuf_{name} {name}_l 0 0 vdda vdda {name} sky130_fd_sc_hd__buf_2")
    return lines


def bank_lines(vdd, vddd, temp_c, bands_on):
    lines = [
        f"vdda vdda 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"vddd vddd 0 pwl(0 0 {RAMP:.3e} {vddd})",
        f"vptat_src vptat_src 0 {deck.vptat(temp_c):.6f}",
        "rptat vptat_src vptat 10k",
        f"vin_src vin_src 0 sin(0.55 {TONE_PEAK} {TONE_HZ})",
        "rin vin_src vin 1k",
        deck.dut(lambda band, bit: f"trim{5 * band + bit}", lambda band: f"sel{band}"),
        "cload vout 0 10p",
        "rload vout 0 1meg",
    ]
    for band in range(4):
        for bit in range(4):
            level = vdd if bit < 3 and band in bands_on else 0
            lines.append(f"vw{band}_{bit} w{band}_{bit}_src 0 pwl(0 0 {RAMP:.3e} {level})")
            lines.append(f"rw{band}_{bit} w{band}_{bit}_src w{band}_{bit} 1k")
    return lines


def control_lines(name, stop):
    saved = ["vin", "vout", "cal_done_l", "vdda#branch"] + TRIM
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 1u {stop:.4e} 0 5u",
        f"wrdata {name}.txt v(vin) v(vout) v(cal_done_l) i(vdda) "
        + " ".join(f"v({name})" for name in TRIM),
        ".endc",
    ]


def write(path, env, vddd, name, stop, bands_on, enable=((ENABLE, 1),)):
    standard = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                            "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    lines = ["* godet bank with the calibration logic acting", f".include {env['header']}"]
    lines += deck.cell_includes(env["root"], env["netlist"])
    lines.append(f".include {standard}")
    lines += bank_lines(env["vdd"], vddd, env["temp"], bands_on)
    lines += logic_lines(env["root"], env["vdd"], vddd, enable)
    lines += [".options reltol=1e-4 klu"]
    lines += control_lines(name, stop)
    lines.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_bank(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (4 + len(TRIM)):
        raise ValueError(f"{path}: unexpected shape {data.shape}")
    time = data[:, 0]
    columns = [data[:, 2 * k + 1] for k in range(4 + len(TRIM))]
    return time, columns


def first_rise(time, value, threshold, after=0.0):
    mask = (time >= after) & (value > threshold)
    if not np.any(mask):
        return None
    index = int(np.argmax(mask))
    if index == 0 or value[index - 1] >= threshold:
        return float(time[index])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def codes_at_end(bits, vdd):
    codes = []
    for band in range(4):
        code = 0
        for bit in range(BITS):
            if bits[5 * band + bit][-1] > vdd / 2:
                code |= 1 << bit
        codes.append(code)
    return codes


def mean_over(time, value, t0, t1):
    mask = (time >= t0) & (time <= t1)
    if np.count_nonzero(mask) < 2:
        raise ValueError("window holds fewer than two points")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def figures(tone_run, supply_run, vdd, vddd, static_codes, reference):
    time, columns = tone_run
    vin, vout, done = columns[:3]
    bits = columns[4:]
    result = {}

    rise = first_rise(time, done, vddd / 2, after=ENABLE)
    if rise is None:
        raise ValueError("CAL_DONE never rose")
    result["cal_done_ms"] = (rise - ENABLE) * 1e3

    final_in, _ = tone.tone(time, vin, TONE_HZ, *FINAL)
    final_out, _ = tone.tone(time, vout, TONE_HZ, *FINAL)
    early_out, _ = tone.tone(time, vout, TONE_HZ, *SETTLED)
    result["tone_gain_db"] = 20 * np.log10(final_out / final_in)
    result["settle_error_pct"] = abs(early_out / final_out - 1) * 100
    phase = tone.relative_phase((time, vout), (time, vin), TONE_HZ, *FINAL)
    result["phase_250_deg"] = phase
    centre = reference.centre_from_phase(phase, TONE_HZ)
    result["band0_centre_hz"] = centre
    result["band0_centre_error_pct"] = 100.0 * (centre / TONE_HZ - 1.0)

    supply_time, supply = supply_run
    if first_rise(supply_time, supply[2], vddd / 2, after=ENABLE) is None:
        raise ValueError("CAL_DONE never rose in the supply run")
    result["idd_ua"] = -mean_over(supply_time, supply[3], *IDD_WINDOW) * 1e6

    codes = codes_at_end(bits, vdd)
    for band, label in enumerate(trim.LABELS):
        result[f"code_{label}"] = codes[band]
        result[f"static_code_{label}"] = static_codes[band]
    result["code_delta_max"] = max(abs(a - b) for a, b in zip(codes, static_codes))
    return result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class Reference:
    """Band 0 through the whole path at the static trim's codes: the phase of
    VOUT over VIN against frequency, and the band's centre."""

    def __init__(self, freq, phase_deg, centre):
        self.freq = np.asarray(freq, dtype=float)
        self.phase_deg = np.asarray(phase_deg, dtype=float)
        self.centre = float(centre)

    def centre_from_phase(self, phase_deg, at_hz):
        """Centre of band 0 whose phase at at_hz is phase_deg. A band moved
        by a factor k keeps its shape, so its phase at at_hz is the
        reference phase at at_hz / k."""
        order = np.argsort(self.phase_deg)
        phases, freqs = self.phase_deg[order], self.freq[order]
        if np.any(np.diff(self.phase_deg) >= 0):
            raise ValueError("reference phase does not fall with frequency")
        if not phases[0] <= phase_deg <= phases[-1]:
            raise ValueError(f"phase {phase_deg:.2f} deg lies outside the reference sweep")
        matched = float(np.exp(np.interp(phase_deg, phases, np.log(freqs))))
        return self.centre * at_hz / matched


def static_trim():
    bank, codes = trim.trimmed_bank("static_trim")
    for bit in range(3):
        bank.session.command(f"alter vw0_{bit} dc = {bank.vdd}")
    bank.session.command("ac dec 100 60 1k")
    freq = np.real(bank.session.vector("frequency"))
    vin = bank.session.vector("v(vin)")
    path = bank.session.vector("v(vout)") / vin
    centre = trim.centre_frequency(freq, bank.session.vector("v(xdut.vc4_0)") / vin)
    return codes, Reference(freq, np.degrees(np.unwrap(np.angle(path))), centre)


def start(env, vddd, name, stop, bands_on, enable=((ENABLE, 1),)):
    write(os.path.join(env["work"], f"{name}.sp"), env, vddd, name, stop, bands_on, enable)
    log = open(os.path.join(env["work"], f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=env["work"], stdout=log,
                            stderr=subprocess.STDOUT)


def finish(env, name, process):
    status = process.wait()
    log = os.path.join(env["work"], f"{name}.log")
    lowered = open(log).read().lower()
    if status != 0 or "error" in lowered:
        raise RuntimeError(f"{name} simulation failed, see {log}")
    return read_bank(os.path.join(env["work"], f"{name}.txt"))


def spiceinit(env):
    with open(os.path.join(env["work"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def run():
    env = deck.environment()
    vddd = float(os.environ.get("SIGNOFF_VDDD", env["vdd"]))
    spiceinit(env)

    # the two bank runs go on while the static trim is searched in this process
    processes = {name: start(env, vddd, name, run["stop"], run["bands_on"])
                 for name, run in RUNS.items()}
    try:
        static_codes, reference = static_trim()
        records = {name: finish(env, name, process) for name, process in processes.items()}
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
    return figures(records["tone"], records["supply"], env["vdd"], vddd, static_codes, reference)


def main():
    return deck.bench_main("bank", run)


if __name__ == "__main__":
    sys.exit(main())
