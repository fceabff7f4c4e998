# ==============================================================================
# responses.py -- weight patterns, model beside the whole bank
# ==============================================================================

import json
import os
import sys

import numpy as np

from godet import characterise, deck, model_bench, thd, trim
from godet.model import Bank

PATTERNS = {
    "alone":    (0, 0, 7, 0),
    "narrowed": (0, -3, 7, -3),
    "flat":     (7, 7, 7, 7),
    "notch":    (7, 7, 0, 7),
}
SIMULATED = ("narrowed", "notch")
COMPARED  = (50.0, 10e3)
RESULTS   = "responses.json"


def gain_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def largest_difference_db(freq, model_db, transistor_db, band=COMPARED):
    """Largest |model - transistors| in dB over the compared band."""
    freq = np.asarray(freq, float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise ValueError("no frequency inside the compared band")
    difference = np.asarray(model_db, float)[inside] - np.asarray(transistor_db, float)[inside]
    if not np.all(np.isfinite(difference)):
        raise ValueError("a response holds a non-finite value")
    return float(np.max(np.abs(difference)))


def run(session_factory=None):
    env = deck.environment()
    sources = lambda vdd: {f"sel{band}": vdd for band in range(4)}
    bank = trim.open_bank("responses", sources, session_factory)
    parameters, codes = model_bench.characterised(bank, env)

    transistors = {}
    for name in SIMULATED:
        thd.set_weights(bank, PATTERNS[name])
        bank.session.command("ac dec 50 20 20k")
        freq = np.real(bank.session.vector("frequency"))
        response = bank.session.vector("v(vout)") / bank.session.vector("v(vin)")
        transistors[name] = gain_db(response).tolist()

    parameters["transimpedance"] = characterise.transimpedance(bank.session, env)
    model = Bank(parameters)
    results = {"codes": codes, "freq": freq.tolist(), "transistors": transistors,
               "model": {name: gain_db(model.response(freq, weights, codes)).tolist()
                         for name, weights in PATTERNS.items()},
               "patterns": PATTERNS}
    with open(os.path.join(env["work"], RESULTS), "w") as handle:
        json.dump(results, handle, indent=1)

    figures = {}
    for name in SIMULATED:
        figures[f"difference_{name}_db"] = largest_difference_db(
            freq, results["model"][name], transistors[name])
        figures[f"peak_{name}_model_db"] = max(results["model"][name])
        figures[f"peak_{name}_transistors_db"] = max(transistors[name])
    return figures


def main():
    return deck.bench_main("responses", run)


if __name__ == "__main__":
    sys.exit(main())
