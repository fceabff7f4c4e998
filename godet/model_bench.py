# ==============================================================================
# model_bench.py -- bank model against the transistors at one corner
# ==============================================================================

import json
import os
import sys

import numpy as np

from godet import characterise, deck, thd, trim
from godet.model import BANDS, Band, Bank
from godet.trim import LABELS, error_pct

PARAMETERS = "model_parameters.json"
RESPONSES  = "band_responses.json"
GAIN_BAND  = 2
GAIN_CODE  = 16


def characterised(bank, env):
    """Block data of the corner with the replica's charge, and the codes of
    the model's own trim. The circuit left loaded is the bank of the charge
    run, with its codes on static sources."""
    parameters = characterise.block_parameters(bank, env)

    # The replica's charge is simulated at the codes that the netlist's
    # capacitance picks, which lie within a few codes of the final ones.
    vptat = parameters["corner"]["vptat"]
    first = [Band(block, index, vptat).netlist_code()
             for index, block in enumerate(parameters["bands"])]
    charges = characterise.replica_charges(bank.session, env, first)
    codes = []
    for index, (block, charge) in enumerate(zip(parameters["bands"], charges)):
        block["replica_charge"] = charge
        codes.append(Band(block, index, vptat).trimmed_code())
    for band, code in enumerate(codes):
        bank.set_code(band, code)
    return parameters, codes


def simulate(session_factory=None):
    """Block data of the corner, and the transistors' centres at the codes
    that the model's own trim picks."""
    env = deck.environment()
    sources = lambda vdd: {f"sel{band}": vdd for band in range(4)}
    bank = trim.open_bank("model", sources, session_factory)
    parameters, codes = characterised(bank, env)
    thd.set_weights(bank, [0] * 4)
    freq, responses = bank.responses()
    centres = [trim.centre_frequency(freq, response) for response in responses]
    with open(os.path.join(env["work"], RESPONSES), "w") as handle:
        json.dump({"codes": codes, "freq": freq.tolist(),
                   "gain_db": [(20 * np.log10(np.abs(response))).tolist()
                               for response in responses]}, handle)

    parameters["transimpedance"] = characterise.transimpedance(bank.session, env)
    parameters["transistors"] = {"codes": codes, "centres": centres}
    with open(os.path.join(env["work"], PARAMETERS), "w") as handle:
        json.dump(parameters, handle, indent=1)
    return parameters


def figures(parameters):
    model = Bank(parameters)
    transistors = parameters["transistors"]
    result = {}
    for band, (code, measured) in enumerate(zip(transistors["codes"], transistors["centres"])):
        centre = model.bands[band].stage(code).centre()
        label = LABELS[band]
        result[f"f0_error_{label}_pct"] = error_pct(centre, measured)
        result[f"code_{label}"] = code
        result[f"f0_model_{label}_pct"] = error_pct(centre, BANDS[band])
        result[f"f0_transistors_{label}_pct"] = error_pct(measured, BANDS[band])
        result[f"replica_pf_{label}"] = model.bands[band].replica_capacitance() * 1e12
    result["replica_netlist_pf"] = model.bands[0].netlist_replica_capacitance() * 1e12
    result["peak_gain_1k_db"] = peak_gain_db(model)
    return result


def peak_gain_db(model, band=GAIN_BAND, code=GAIN_CODE):
    """The band bench's setting: one band at code 16 and weight +7."""
    weights = [7 if index == band else 0 for index in range(4)]
    freq = np.logspace(1, np.log10(40e3), 1000)
    gain = np.abs(model.response(freq, weights, [code] * 4))
    return float(20 * np.log10(gain.max()))


def run(session_factory=None):
    return figures(simulate(session_factory))


def main():
    return deck.bench_main("model", run)


if __name__ == "__main__":
    sys.exit(main())
