# ==============================================================================
# test_netlists.py -- leaf cells hold kit devices and wire loads only
# ==============================================================================

import glob
import os
import re

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS   = ("godet_ref", "godet_c4", "godet_trim_dac", "godet_replica",
           "godet_comp", "godet_mult", "godet_rgc", "godet_tia")
KIT     = re.compile(r"sky130_fd_pr__(pfet_01v8|pfet_01v8_lvt|nfet_01v8|nfet_01v8_lvt"
                     r"|res_high_po\w*|cap_mim_m3_1)$")
MOS     = re.compile(r"sky130_fd_pr__[pn]fet")
WIRE_MAX_FARAD = 100e-15


def elements(path):
    """Element lines with their continuation lines joined."""
    joined = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            joined.append(line)
    return joined


def farad(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([fpnu]?)", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_is_transistors_and_kit_passives(cell):
    path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    assert os.path.exists(path), f"{path} is missing; run make netlist first"
    lines = elements(path)
    assert lines, f"{cell} holds no element"
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model = next(word for word in words[1:] if word.startswith("sky130_"))
            assert KIT.match(model), f"{cell}: {words[0]} is {model}"
            if MOS.match(model):
                assert all(f"{key}=" in line for key in ("ad", "as", "pd", "ps")), \
                    f"{cell}: {words[0]} has no junction areas"
                assert re.search(r"\bm=1\b", line) and re.search(r"\bmult=1\b", line), \
                    f"{cell}: {words[0]} is a multiplied copy"
        elif kind == "C":
            assert farad(words[3]) <= WIRE_MAX_FARAD, f"{cell}: {words[0]} is no wire load"
        else:
            pytest.fail(f"{cell}: element {words[0]} is neither a kit device nor a wire load")


def test_every_schematic_has_a_netlist():
    built = {os.path.basename(p)[:-6] for p in glob.glob(os.path.join(ROOT, "build", "xschem", "*.spice"))}
    assert set(CELLS) <= built
