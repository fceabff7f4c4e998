# ==============================================================================
# deck.py -- analog bank deck with bench-driven controls
# ==============================================================================

import os

PERIOD = 1.0 / 32768.0
BITS   = 5
LEAVES = ("godet_ref", "godet_c4", "godet_trim_dac", "godet_replica",
          "godet_comp", "godet_mult", "godet_rgc", "godet_tia")
BAND_LEAVES = ("godet_c4", "godet_trim_dac", "godet_replica")


def vptat(temp_c):
    return 0.400 * (temp_c + 273.15) / 300.15


def cell_includes(root, netlist, analog=None):
    """The sign-off netlist holds the bench's own cell; the other leaves come
    from the same schematic netlists that sign-off reads. Where the netlist
    holds the drawn band, its leaves and the band's SPICE are left out. A bench
    can pass its own copy of the analog top."""
    text = open(netlist).read().lower()
    drawn = ".subckt godet_band " in text
    lines = [f".include {netlist}"]
    for cell in LEAVES:
        if f".subckt {cell} " in text or (drawn and cell in BAND_LEAVES):
            continue
        path = os.path.join(root, "build", "xschem", f"{cell}.spice")
        if not os.path.exists(path):
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    if not drawn:
        lines.append(f".include {os.path.join(root, 'spice', 'godet_band.spice')}")
    lines.append(f".include {analog or analog_top(root)}")
    return lines


def analog_top(root):
    return os.path.join(root, "spice", "godet_analog.spice")


def dut(trim, select):
    """godet_analog with its trim bits and band selects on the given nodes."""
    weights = " ".join(f"w{band}_{bit}" for band in range(4) for bit in (3, 2, 1, 0))
    bits = " ".join(trim(band, bit) for band in (3, 2, 1, 0) for bit in (4, 3, 2, 1, 0))
    selects = " ".join(select(band) for band in (3, 2, 1, 0))
    return (f"xdut vdda 0 vin vptat vout {weights} {bits} {selects}"
            " rep_rst rep_chg rep_half cmp_clk cmp_en cmp_out godet_analog")


def analog_bank(vdd, temp_c, sources=None):
    """The analog top with every control a bench source behind 1 kOhm, so
    that a trial code is one alter."""
    sources = sources or {}
    lines = [
        f"vdda vdda 0 {vdd}",
        f"vptat_src vptat_src 0 {vptat(temp_c):.6f}",
        "rptat vptat_src vptat 10k",
        "vin_src vin_src 0 dc 0.55 ac 1 sin(0.55 0 1k)",
        "rin vin_src vin 1k",
        dut(lambda band, bit: f"d{band}_{bit}", lambda band: f"sel{band}"),
        "cload vout 0 10p",
        "rload vout 0 1meg",
    ]
    names = ["cmp_clk", "cmp_en", "rep_rst", "rep_chg", "rep_half"]
    for band in range(4):
        names += [f"sel{band}"] + [f"d{band}_{bit}" for bit in range(BITS)]
        names += [f"w{band}_{bit}" for bit in range(4)]
    for name in names:
        lines.append(f"v{name} {name}_src 0 {sources.get(name, 0)}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def write(path, root, header, netlist, vdd, temp_c, sources=None, analog=None):
    lines = ["* godet analog bank, bench-driven controls", f".include {header}"]
    lines += cell_includes(root, netlist, analog)
    lines += analog_bank(vdd, temp_c, sources)
    lines += [".options reltol=1e-4 klu", ".end"]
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


def bench_main(name, run):
    """Run a command bench and print its figures; any failure fails the bench."""
    import sys

    try:
        figures = run()
    except Exception as problem:
        print(f"{name} failed: {type(problem).__name__}: {problem}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
