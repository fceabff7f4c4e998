# ==============================================================================
# thd.py -- distortion of the trimmed 1 kHz band
# ==============================================================================

import math
import sys

import numpy as np

from godet import deck, tone, trim

BAND      = 2
WEIGHT    = 7
AMPLITUDE = 0.010
VCM       = 0.55
SETTLE    = 6
MEASURE   = 8
STEPS     = 256


# ------------------------------------------------------------------------------
# Weights, window and figures
# ------------------------------------------------------------------------------

def weight_levels(weight, vdd):
    """Source level of each weight bit, sign-magnitude with bit 3 negative."""
    if not -7 <= weight <= 7 or int(weight) != weight:
        raise ValueError(f"weight {weight} is outside -7 to +7")
    magnitude = abs(int(weight))
    levels = [vdd if (magnitude >> bit) & 1 else 0.0 for bit in range(3)]
    levels.append(vdd if weight < 0 else 0.0)
    return levels


def set_weights(bank, weights):
    """Each band's weight bits on the bank's static sources."""
    for band, weight in enumerate(weights):
        levels = weight_levels(weight, bank.vdd)
        for bit in range(4):
            bank.session.command(f"alter vw{band}_{bit} dc = {levels[bit]:g}")


def window(freq, settle=SETTLE, measure=MEASURE):
    """(t0, t1) of the measured periods after settle periods from a tone
    that starts at t = 0."""
    if not (freq > 0 and math.isfinite(freq)) or settle < 0 or measure < 1:
        raise ValueError("frequency and period counts must be positive")
    return settle / freq, (settle + measure) / freq


def figures(time, vout, vin, freq, t0, t1):
    """THD of the output, its fundamental, and the input's own distortion
    as the floor of the record."""
    amplitude, _ = tone.tone(time, vout, freq, t0, t1)
    drive, _ = tone.tone(time, vin, freq, t0, t1)

    # a band at full weight has gain, so a smaller output means the weight never arrived
    if not amplitude > drive:
        raise tone.ToneError(f"output tone {amplitude * 1e3:.3g} mV is below the input's")
    return {"thd_dbc": tone.thd_dbc(time, vout, freq, t0, t1),
            "fundamental_mv": amplitude * 1e3,
            "input_thd_dbc": tone.thd_dbc(time, vin, freq, t0, t1)}


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def hold_controls(session, vdd):
    """Park the replica in reset with every band deselected and the
    comparator disabled, as the logic leaves them after CAL_DONE. The
    search's PWL controls would replay from t = 0 in a new transient."""
    levels = {"rep_rst": vdd, "rep_chg": 0.0, "rep_half": 0.0, "cmp_en": 0.0}
    levels.update({f"sel{band}": 0.0 for band in range(4)})
    for name, level in levels.items():
        session.command(f"alter @v{name}[pwl] = [ 0 {level:g} 1 {level:g} ]")


def run(session_factory=None):
    bank, codes = trim.trimmed_bank("thd", session_factory)

    session = bank.session
    set_weights(bank, [WEIGHT if band == BAND else 0 for band in range(4)])
    centre = bank.centres()[BAND]

    hold_controls(session, bank.vdd)
    session.command(f"alter @vin_src[sin] = [ {VCM} {AMPLITUDE} {centre:.6f} 0 0 ]")
    t0, t1 = window(centre)
    step = 1.0 / (centre * STEPS)
    session.command("save vin vout")
    session.command(f"tran {step:.4e} {t1 * 1.001:.6e} 0 {step:.4e}")
    time = np.real(session.vector("time"))
    result = figures(time, np.real(session.vector("v(vout)")),
                     np.real(session.vector("v(vin)")), centre, t0, t1)
    result["centre_hz"] = centre
    result["code_1k"] = codes[BAND]
    return result


def main():
    return deck.bench_main("thd", run)


if __name__ == "__main__":
    sys.exit(main())
