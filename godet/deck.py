# ==============================================================================
# deck.py -- analog bank deck with bench-driven controls
# ==============================================================================

import os

PERIOD = 1.0 / 32768.0
BITS   = 5
LEAVES = ("godet_ref", "godet_c4", "godet_trim_dac", "godet_replica",
          "godet_comp", "godet_mult", "godet_rgc", "godet_tia")


def vptat(temp_c):
    return 0.400 * (temp_c + 273.15) / 300.15


def cell_includes(root, netlist):
    """The sign-off netlist holds the bench's own cell; the other leaves come
    from the same schematic netlists that sign-off reads."""
    text = open(netlist).read()
    lines = [f".include {netlist}"]
    for cell in LEAVES:
        if f".subckt {cell} " not in text:
            path = os.path.join(root, "build", "xschem", f"{cell}.spice")
            if not os.path.exists(path):
                raise FileNotFoundError(path)
            lines.append(f".include {path}")
    lines.append(f".include {os.path.join(root, 'spice', 'godet_band.spice')}")
    return lines


def analog_bank(vdd, temp_c, sources=None):
    """The four bands, multipliers, cascode and TIA, every control a bench
    source behind 1 kOhm so that a trial code is one alter."""
    sources = sources or {}
    lines = [
        f"vdda vdda 0 {vdd}",
        f"vptat_src vptat_src 0 {vptat(temp_c):.6f}",
        "rptat vptat_src vptat 10k",
        "vin_src vin_src 0 dc 0.55 ac 1 sin(0.55 0 1k)",
        "rin vin_src vin 1k",
        "xref vdda 0 vptat vcm vmid iband0 iband1 iband2 iband3 imul0 imul1 imul2 imul3"
        " irgc itia icmp godet_ref",
        "xcmp vrep vptat cmp_clk cmp_en icmp cmp_out vdda 0 godet_comp",
        "xrgc sum tia_in irgc vdda 0 godet_rgc",
        "xtia tia_in vout vmid itia vdda 0 godet_tia",
        "cload vout 0 10p",
        "rload vout 0 1meg",
    ]
    for name in ("cmp_clk", "cmp_en", "rep_rst", "rep_chg", "rep_half"):
        lines.append(f"v{name} {name}_src 0 {sources.get(name, 0)}")
        lines.append(f"r{name} {name}_src {name} 1k")
    for band in range(4):
        bits = " ".join(f"d{band}_{bit}" for bit in reversed(range(BITS)))
        weight = " ".join(f"w{band}_{bit}" for bit in reversed(range(4)))
        lines.append(f"xband{band} vin vcm iband{band} {bits} sel{band} rep_half rep_rst rep_chg"
                     f" sel{band} vrep vc4_{band} vdda 0 godet_band")
        lines.append(f"xmult{band} vcm vc4_{band} {weight} imul{band} sum vdda 0 godet_mult")
        for name in [f"sel{band}"] + [f"d{band}_{bit}" for bit in range(BITS)] \
                + [f"w{band}_{bit}" for bit in range(4)]:
            lines.append(f"v{name} {name}_src 0 {sources.get(name, 0)}")
            lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def write(path, root, header, netlist, vdd, temp_c, sources=None, extra=(),
          options="reltol=1e-4 klu"):
    lines = ["* godet analog bank, bench-driven controls", f".include {header}"]
    lines += cell_includes(root, netlist)
    lines += analog_bank(vdd, temp_c, sources)
    lines += list(extra)
    lines += [f".options {options}", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def environment():
    """Corner settings that sign-off passes to a command bench."""
    return {"root": os.getcwd(),
            "work": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"])}
