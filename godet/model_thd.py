# ==============================================================================
# model_thd.py -- distortion of the 1 kHz band against amplitude, from the model
# ==============================================================================

import math
import sys

from godet import tone
from godet.model import LargeSignal, ParameterError, read_bank

PARAMETERS = "build/model/tt/model_parameters.json"
BAND       = 2
WEIGHT     = 7
AMPLITUDES = (0.001, 0.002, 0.005, 0.010, 0.020, 0.050, 0.100)
SETTLE     = 24
MEASURE    = 8
STEPS      = 1024

# Gain at the smallest amplitude against the small-signal response, and the
# change between the last two windows that still counts as settled
GAIN_TOLERANCE_DB    = 0.1
SETTLED_TOLERANCE_DB = 0.1
FLOOR_DBC            = -200


class ModelThdError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Figures of one record
# ------------------------------------------------------------------------------

def settled_thd(time, value, freq, settle=SETTLE, measure=MEASURE):
    """THD over the last measure periods, after checking it against the
    measure periods before them."""
    last = (settle / freq, (settle + measure) / freq)
    before = ((settle - measure) / freq, settle / freq)
    if before[0] < 0:
        raise ValueError("the settling time must hold two windows")
    thd = tone.thd_dbc(time, value, freq, *last)
    earlier = tone.thd_dbc(time, value, freq, *before)
    if abs(thd - earlier) > SETTLED_TOLERANCE_DB:
        raise ModelThdError(f"THD moved from {earlier:.2f} to {thd:.2f} dBc between the"
                            " last two windows")
    return thd


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(bank, amplitudes=AMPLITUDES, band=BAND, weight=WEIGHT, settle=SETTLE,
          measure=MEASURE, steps=STEPS):
    """One row an amplitude at the band's trimmed code and model centre."""
    code = bank.bands[band].trimmed_code()
    stage = bank.bands[band].stage(code)
    centre = stage.centre()
    large = LargeSignal.of_band(bank, band, weight, code)
    transimpedance = complex(bank.transimpedance(centre))

    time, vin, vout, current = large.run(amplitudes, centre, settle + measure, steps)
    output = transimpedance.real * current
    window = (settle / centre, (settle + measure) / centre)
    rows = []
    for index, amplitude in enumerate(amplitudes):
        c4, _ = tone.tone(time, vout[index], centre, *window)
        bank_out, _ = tone.tone(time, output[index], centre, *window)
        rows.append({"amplitude_mv": amplitude * 1e3,
                     "c4_mv": c4 * 1e3,
                     "c4_gain_db": 20 * math.log10(c4 / amplitude),
                     "c4_thd_dbc": settled_thd(time, vout[index], centre, settle, measure),
                     "output_mv": bank_out * 1e3,
                     "gain_db": 20 * math.log10(bank_out / amplitude),
                     "thd_dbc": settled_thd(time, output[index], centre, settle, measure),
                     "hd2_dbc": tone.harmonic_dbc(time, output[index], centre, 2, *window),
                     "hd3_dbc": tone.harmonic_dbc(time, output[index], centre, 3, *window)})

    weights = [weight if index == band else 0 for index in range(len(bank.bands))]
    small = {"code": code, "centre_hz": centre,
             "c4_gain_db": 20 * math.log10(abs(stage.response(centre))),
             "gain_db": 20 * math.log10(abs(bank.response(centre, weights)))}
    return small, large, rows


def check_small_signal(small, rows):
    """The smallest amplitude must reproduce the small-signal gains."""
    first = rows[0]
    for key in ("c4_gain_db", "gain_db"):
        if abs(first[key] - small[key]) > GAIN_TOLERANCE_DB:
            raise ModelThdError(f"{key} at {first['amplitude_mv']:g} mV is {first[key]:.3f} dB"
                                f" against {small[key]:.3f} dB in small signal")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def level(dbc):
    """A harmonic at the integration's rounding floor prints as below it."""
    return f"{'<' + str(FLOOR_DBC):>8}" if dbc < FLOOR_DBC else f"{dbc:8.1f}"


def table(small, large, rows):
    pair, feedback, multiplier = large.kappas()
    lines = [f"1 kHz band, code {small['code']}, weight +{WEIGHT}, "
             f"centre {small['centre_hz']:.1f} Hz",
             f"kappa: OTA pair {pair:.3f}, feedback pair {feedback:.3f}, "
             f"multiplier {multiplier:.3f}",
             f"small signal: C4 {small['c4_gain_db']:.3f} dB, bank {small['gain_db']:.3f} dB",
             "",
             f"{'input':>8} {'C4 out':>9} {'C4 gain':>8} {'C4 THD':>8} "
             f"{'output':>9} {'gain':>7} {'THD':>8} {'HD2':>8} {'HD3':>8}",
             f"{'(mV)':>8} {'(mV)':>9} {'(dB)':>8} {'(dBc)':>8} "
             f"{'(mV)':>9} {'(dB)':>7} {'(dBc)':>8} {'(dBc)':>8} {'(dBc)':>8}"]
    for row in rows:
        lines.append(f"{row['amplitude_mv']:8.0f} {row['c4_mv']:9.2f} {row['c4_gain_db']:8.3f} "
                     f"{row['c4_thd_dbc']:8.1f} {row['output_mv']:9.2f} {row['gain_db']:7.3f} "
                     f"{row['thd_dbc']:8.1f} {level(row['hd2_dbc'])} {level(row['hd3_dbc'])}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else PARAMETERS
    try:
        bank = read_bank(path)
        small, large, rows = sweep(bank)
        print(table(small, large, rows))
        check_small_signal(small, rows)
    except (ParameterError, ModelThdError, tone.ToneError, ValueError) as error:
        print(f"model_thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
