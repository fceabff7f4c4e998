# ==============================================================================
# model_spread.py -- trimmed-centre spread over mismatch draws, from the model
# ==============================================================================

import glob
import os
import re
import sys

import numpy as np

from godet.model import (BANDS, TERMS, Bank, ParameterError, mismatch_terms, read_parameters,
                         scaled_trim)
from godet.trim import LABELS, error_pct, worst

PARAMETERS = "build/model/tt/model_parameters.json"
SAMPLES    = "build/model/samples"
DRAWS      = 1000
SEED       = 1729


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def statistics(values):
    """Mean, sigma (n - 1), the three-sigma range about the mean, the
    range of the values and the worst value, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("statistics need two or more finite values")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma,
            "high": mean + 3 * sigma, "least": float(values.min()),
            "most": float(values.max()), "worst": float(worst(list(values)))}


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def sample_paths(folder):
    """Parameters files of a sample run, in sample order."""
    numbered = {}
    for path in glob.glob(os.path.join(folder, "sample_*.json")):
        match = re.search(r"sample_(\d+)\.json$", path)
        if match:
            numbered[int(match.group(1))] = path
    paths = [numbered[number] for number in sorted(numbered)]
    if len(paths) < 2:
        raise ParameterError(f"{folder} holds {len(paths)} sample files, not two or more")
    return paths


def trimmed_errors(bank):
    """Each band's trimmed centre against its target, by the model's own
    trim and centre."""
    errors = []
    for band, target in zip(bank.bands, BANDS):
        errors.append(error_pct(band.stage(band.trimmed_code()).centre(), target))
    return errors


def transistor_errors(parameters):
    """The transistors' centres at the model's codes against each target."""
    try:
        centres = parameters["transistors"]["centres"]
    except (KeyError, TypeError) as error:
        raise ParameterError(f"no transistor centres: {error}") from error
    if len(centres) != len(BANDS):
        raise ParameterError(f"{len(centres)} transistor centres, not {len(BANDS)}")
    return [error_pct(centre, target) for centre, target in zip(centres, BANDS)]


def relative_terms(nominal, bank):
    """Each band's terms against the nominal band's at the nominal trimmed
    code, as factors."""
    return [mismatch_terms(reference, band, reference.trimmed_code())
            for reference, band in zip(nominal.bands, bank.bands)]


def sigmas(factors):
    """Relative sigma of each term for each band, from a list (one entry a
    sample) of relative_terms."""
    return [{term: float(np.std([sample[band][term] for sample in factors], ddof=1))
             for term in TERMS} for band in range(len(BANDS))]


def scaled_errors(nominal, factors):
    """Trimmed-centre errors of the nominal bands with one set of factors."""
    return [error_pct(scaled_trim(band, scales)[1], target)
            for band, scales, target in zip(nominal.bands, factors, BANDS)]


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def draw_factors(spread, count, seed):
    """count sets of factors, each term of each band an independent normal
    draw about 1 with the band's own sigma for that term."""
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((count, len(spread), len(TERMS)))
    return [[{term: 1.0 + spread[band][term] * normal[draw, band, index]
              for index, term in enumerate(TERMS)} for band in range(len(spread))]
            for draw in range(count)]


def spread_study(nominal_path, sample_folder, count=DRAWS, seed=SEED):
    nominal = Bank(read_parameters(nominal_path))
    samples = [read_parameters(path) for path in sample_paths(sample_folder)]
    corner = read_parameters(nominal_path)["corner"]
    if any(parameters["corner"] != corner for parameters in samples):
        raise ParameterError("the samples and the nominal run are of different corners")
    banks = [Bank(parameters) for parameters in samples]

    factors = [relative_terms(nominal, bank) for bank in banks]
    spread = sigmas(factors)
    own = np.array([trimmed_errors(bank) for bank in banks])
    reduced = np.array([scaled_errors(nominal, sample) for sample in factors])
    transistors = np.array([transistor_errors(parameters) for parameters in samples])
    drawn = np.array([scaled_errors(nominal, sample) for sample in draw_factors(spread, count, seed)])
    return {"nominal": trimmed_errors(nominal), "sigmas": spread, "count": len(samples),
            "own": own, "reduced": reduced, "transistors": transistors, "drawn": drawn}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def tables(study, count=DRAWS, seed=SEED):
    lines = [f"relative sigma of each term over {study['count']} samples (%)",
             f"{'term':<20}" + "".join(f"{label:>8}" for label in LABELS)]
    for term in TERMS:
        lines.append(f"{term:<20}" + "".join(f"{100 * study['sigmas'][band][term]:8.3f}"
                                            for band in range(len(BANDS))))

    lines += ["", "trimmed centre against target (%)",
              f"{'band':<6}{'set':<28}{'mean':>8}{'sigma':>8}{'-3 sigma':>10}{'+3 sigma':>10}"
              f"{'least':>8}{'most':>8}{'worst':>8}"]
    sets = (("drawn", f"model, {count} draws (seed {seed})"),
            ("own", f"model, {study['count']} samples"),
            ("reduced", f"model terms, {study['count']} samples"),
            ("transistors", "transistors, model codes"))
    for band, label in enumerate(LABELS):
        lines.append(f"{label:<6}{'model, nominal':<28}{study['nominal'][band]:8.2f}")
        for key, name in sets:
            figures = statistics(study[key][:, band])
            lines.append(f"{'':<6}{name:<28}{figures['mean']:8.2f}{figures['sigma']:8.2f}"
                         f"{figures['low']:10.2f}{figures['high']:10.2f}{figures['least']:8.2f}"
                         f"{figures['most']:8.2f}{figures['worst']:8.2f}")

    residual = study["reduced"] - study["own"]
    lines += ["", "model terms against the samples' own parameters, rms difference (%): "
              + ", ".join(f"{label} {np.sqrt(np.mean(residual[:, band] ** 2)):.3f}"
                          for band, label in enumerate(LABELS))]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    nominal_path = argv[0] if len(argv) > 0 else PARAMETERS
    sample_folder = argv[1] if len(argv) > 1 else SAMPLES
    try:
        study = spread_study(nominal_path, sample_folder)
        print(tables(study))
    except (ParameterError, ValueError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
