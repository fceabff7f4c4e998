# ==============================================================================
# test_schematics.py -- leaf schematics and their port order
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "godet_ref":      "VDDA VSSA VPTAT VCM VMID IBAND0 IBAND1 IBAND2 IBAND3 IMUL0 IMUL1 IMUL2 IMUL3 IRGC ITIA ICMP",
    "godet_c4":       "VIN VOUT VCM TAIL IFB VCAS VDDA VSSA",
    "godet_trim_dac": "VDDA VSSA IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF TAIL FB REP VCAS",
    "godet_replica":  "VDDA VSSA IREP RST CHG SEL VREP",
    "godet_comp":     "INP INN CLK EN IBIAS OUT VDDA VSSA",
    "godet_mult":     "VIN VREF W3 W2 W1 W0 IBIAS OUT VDDA VSSA",
    "godet_rgc":      "IN OUT IBIAS VDDA VSSA",
    "godet_tia":      "IN OUT VMID IBIAS VDDA VSSA",
}

PORT_ITEM = re.compile(r"^C \{devices/(?:ipin|opin|iopin)\.sym\} .*\blab=([^\s}]+)", re.MULTILINE)


def test_every_sheet_is_known():
    committed = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert committed == set(PORTS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order(cell):
    ports = PORT_ITEM.findall((ROOT / "xschem" / f"{cell}.sch").read_text())
    assert ports == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_netlist_keeps_port_order(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make netlist first"
    text = re.sub(r"\n\+", " ", path.read_text())
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert header, f"{path} has no .subckt {cell}"
    assert header.group(1).split() == PORTS[cell].split()
