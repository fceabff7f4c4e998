# ==============================================================================
# characterise.py -- block simulations that feed the bank model
# ==============================================================================

import os

import numpy as np

from godet import deck, thd, trim
from godet.deck import BITS, PERIOD
from godet.trim import WINDOWS

BAND_CODES   = (0, 1, 2, 4, 8, 16, 31)
HALF_CODE    = 16
WEIGHT_FULL  = 7
WEIGHT_UNIT  = 1
TIA_FREQ     = (100.0, 1000.0, 10000.0)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

# Devices of the drawn band by role: (kind, gate, drain or source, the other)
BAND_ROLES = {
    "pair_x":          (PFET, "xc4_xg", "tail", "vout"),
    "pair_ref":        (PFET, "vcm", "tail", "xc4_nm"),
    "load_diode":      (NFET, "xc4_nm", "xc4_nm", "vssa"),
    "load_out":        (NFET, "xc4_nm", "vout", "vssa"),
    "feedback_out":    (PFET, "vout", "xc4_s", "xc4_fa"),
    "feedback_x":      (PFET, "xc4_x", "xc4_s", "xc4_x"),
    "mirror_diode":    (NFET, "xc4_fa", "xc4_fa", "vssa"),
    "mirror_out":      (NFET, "xc4_fa", "xc4_x", "vssa"),
    "replica_dump":    (NFET, "xrep_chgb", "irep", "vssa"),
}
FLOATING = ("xc4_x", "xc4_xg")
OUTPUT   = "vout"
INPUT    = "vin"
REPLICA  = ("xrep_crep",)


class CharacterisationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Drawn band netlist
# ------------------------------------------------------------------------------

def read_subckt(path, name):
    """Element lines of one subcircuit, continuation lines joined, names and
    nets in lower case."""
    lines, inside = [], False
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return [line.lower() for line in lines]
        if inside:
            lines.append(line)
    raise CharacterisationError(f"no subcircuit {name} in {path}")


def band_elements(path):
    """Devices, MIM capacitors and wire capacitors of the drawn band."""
    devices, mims, wires = [], [], []
    for line in read_subckt(path, "godet_band"):
        words = line.split()
        name = words[0]
        if name.startswith("x") and len(words) >= 6 and words[5] in (PFET, NFET):
            devices.append((name, words[5], words[1], words[2], words[3]))
        elif name.startswith("x") and len(words) >= 4 and words[3] == MIM:
            mims.append((name, words[1], words[2]))
        elif name.startswith("c") and len(words) >= 4:
            wires.append((words[1], words[2], float(words[3])))
    if not devices or not mims:
        raise CharacterisationError(f"{path} holds no drawn band devices")
    return devices, mims, wires


def band_roles(devices):
    """Instance name of each device role; every role must match exactly one."""
    roles = {}
    for role, (kind, gate, one, other) in BAND_ROLES.items():
        found = [name for name, model, drain, g, source in devices
                 if model == kind and g == gate and {drain, source} == {one, other}]
        if len(found) != 1:
            raise CharacterisationError(f"role {role} matches {len(found)} devices")
        roles[role] = found[0]
    return roles


def wire_caps(wires, nets):
    """Wire capacitance from any of nets to each other net."""
    total = {}
    for first, second, value in wires:
        if (first in nets) == (second in nets):
            continue
        other = second if first in nets else first
        total[other] = total.get(other, 0.0) + value
    return total


# ------------------------------------------------------------------------------
# Operating points of the bank
# ------------------------------------------------------------------------------

class Probe:
    def __init__(self, session):
        self.session = session

    def value(self, name):
        return float(np.real(self.session.vector(name))[0])

    def device(self, path, model, item):
        return self.value(f"@m.{path}.m{model}[{item}]")

    def capacitor(self, path):
        return self.value(f"@c.{path}.c1[capacitance]")


def device_caps(probe, path, model):
    items = ("cgg", "cgs", "cgd", "cgb", "capbd", "capbs")
    return {item: abs(probe.device(path, model, item)) for item in items}


def split_gate(values):
    """Gate charge to the channel's source side and drain side. A drawn
    device may list its terminals either way round, and in saturation the
    drain side holds the smaller share."""
    values = dict(values)
    values["source"] = max(values["cgs"], values["cgd"])
    values["drain"] = min(values["cgs"], values["cgd"])
    return values


def band_point(probe, band, roles, devices, mims, wires):
    """Currents, transconductances and capacitances of one band at one code."""
    prefix = f"xdut.xband{band}"
    model = {name: kind for name, kind, *_ in devices}
    nets = {name: (drain, source) for name, _, drain, _, source in devices}

    def get(role, item):
        return probe.device(f"{prefix}.{roles[role]}", model[roles[role]], item)

    def caps(role):
        return device_caps(probe, f"{prefix}.{roles[role]}", model[roles[role]])

    def junction(role, net):
        drain, source = nets[roles[role]]
        values = caps(role)
        return (values["capbd"] if drain == net else 0.0) + (values["capbs"] if source == net else 0.0)

    def mim(first, second):
        return sum(probe.capacitor(f"{prefix}.{name}") for name, a, b in mims
                   if {a, b} == {first, second})

    point = {
        "tail": abs(get("pair_x", "id")) + abs(get("pair_ref", "id")),
        "pair_gm": abs(get("pair_x", "gm")),
        "output_conductance": abs(get("pair_x", "gds")) + abs(get("load_out", "gds")),
        "load_gm": abs(get("load_diode", "gm")),
        "load_gain": abs(get("load_out", "gm")) / abs(get("load_diode", "gm")),
        "feedback": abs(get("feedback_out", "id")) + abs(get("feedback_x", "id")),
        "feedback_gm": 0.5 * (abs(get("feedback_out", "gm")) + abs(get("feedback_x", "gm"))),
        "mirror_gm": abs(get("mirror_diode", "gm")),
        "mirror_gain": abs(get("mirror_out", "gm")) / abs(get("mirror_diode", "gm")),
        "replica": abs(get("replica_dump", "id")),
    }

    # Load mirror node: both load gates, the reference device's drain
    point["load_capacitance"] = (caps("load_diode")["cgg"] + caps("load_out")["cgg"]
                                 + junction("pair_ref", "xc4_nm") + junction("load_diode", "xc4_nm"))
    point["mirror_capacitance"] = (caps("mirror_diode")["cgg"] + caps("mirror_out")["cgg"]
                                   + junction("feedback_out", "xc4_fa")
                                   + junction("mirror_diode", "xc4_fa"))

    # The pair's and the feedback pair's common sources follow half the
    # differential signal, so the gate charge to them counts half.
    pair = split_gate(caps("pair_x"))
    sense = caps("feedback_x")
    floating_wires = wire_caps(wires, FLOATING)
    point["c1"] = mim("xc4_x", INPUT) + floating_wires.get(INPUT, 0.0)
    point["c2"] = mim("xc4_x", OUTPUT) + floating_wires.get(OUTPUT, 0.0) + pair["drain"]
    point["cx"] = (sum(value for net, value in floating_wires.items() if net not in (INPUT, OUTPUT))
                   + 0.5 * (pair["source"] + pair["cgb"]) + 0.5 * sense["cgg"]
                   + junction("mirror_out", "xc4_x") + junction("feedback_x", "xc4_x"))
    output_wires = wire_caps(wires, (OUTPUT,))
    sensed = caps("feedback_out")
    point["co"] = (mim(OUTPUT, "vssa")
                   + sum(value for net, value in output_wires.items() if net not in FLOATING)
                   + junction("pair_x", OUTPUT) + junction("load_out", OUTPUT)
                   + 0.5 * sensed["cgg"])
    replica_wires = wire_caps(wires, REPLICA)
    point["replica_capacitance"] = mim("xrep_crep", "vssa") + sum(replica_wires.values())
    point["select_line"] = sum(wire_caps(wires, ("vrep",)).values())
    return point


def multiplier_point(probe, band):
    """Transconductance per device of the multiplier pair, its tail current,
    and the gate charge that its signal input puts on the C4 output."""
    path = f"xdut.xmult{band}.xmp1"
    other = f"xdut.xmult{band}.xmp2"
    model = "sky130_fd_pr__pfet_01v8_lvt"
    values = split_gate(device_caps(probe, path, model))
    return {"gm": abs(probe.device(path, model, "gm")),
            "tail": abs(probe.device(path, model, "id")) + abs(probe.device(other, model, "id")),
            "input_capacitance": 0.5 * (values["source"] + values["cgb"]) + values["drain"]}


def comparator_capacitance(probe):
    values = device_caps(probe, "xdut.xcmp.xminp", PFET)
    return values["cgg"]


def set_half(bank, on):
    bank.session.command(f"alter vrep_half dc = {bank.vdd if on else 0.0:g}")


def set_comparator(bank, on):
    bank.session.command(f"alter vcmp_en dc = {bank.vdd if on else 0.0:g}")


def band_ops(bank, netlist):
    """Every band at each code of BAND_CODES, all weights at full scale and
    every replica steered to its dump, then the half unit and the unit weight."""
    devices, mims, wires = band_elements(netlist)
    roles = band_roles(devices)
    probe = Probe(bank.session)
    points = {band: [] for band in range(4)}
    multiplier = {band: {} for band in range(4)}

    thd.set_weights(bank, [WEIGHT_FULL] * 4)
    for code in BAND_CODES:
        for band in range(4):
            bank.set_code(band, code)
        bank.session.command("op")
        for band in range(4):
            point = band_point(probe, band, roles, devices, mims, wires)
            point["code"] = code
            points[band].append(point)
            if code == HALF_CODE:
                multiplier[band][WEIGHT_FULL] = multiplier_point(probe, band)

    # The logic keeps the comparator enabled for the whole search, and its
    # input pair then holds a channel under the gate that the replica charges.
    set_half(bank, True)
    set_comparator(bank, True)
    for band in range(4):
        bank.set_code(band, HALF_CODE)
    bank.session.command("op")
    half = [abs(probe.device(f"xdut.xband{band}.{roles['replica_dump']}", NFET, "id"))
            for band in range(4)]
    comparator = comparator_capacitance(probe)
    set_half(bank, False)
    set_comparator(bank, False)

    thd.set_weights(bank, [WEIGHT_UNIT] * 4)
    bank.session.command("op")
    for band in range(4):
        multiplier[band][WEIGHT_UNIT] = multiplier_point(probe, band)

    blocks = []
    for band in range(4):
        full = [point for point in points[band] if point["code"] == HALF_CODE][0]
        blocks.append({"points": points[band],
                       "half": full["replica"] - half[band],
                       "multiplier": multiplier[band],
                       "comparator_capacitance": comparator})
    return blocks


# ------------------------------------------------------------------------------
# Summing path and TIA
# ------------------------------------------------------------------------------

def tia_lines(vdd, temp_c):
    """Reference, cascode and TIA with its load, driven by a current into the
    summing node."""
    return [
        f"vdda vdda 0 {vdd}",
        f"vptat_src vptat_src 0 {deck.vptat(temp_c):.6f}",
        "rptat vptat_src vptat 10k",
        "xref vdda 0 vptat vcm vmid ib0 ib1 ib2 ib3 im0 im1 im2 im3 irgc itia icmp godet_ref",
        "xrgc sum tia_in irgc vdda 0 godet_rgc",
        "xtia tia_in vout vmid itia vdda 0 godet_tia",
        "cload vout 0 10p",
        "rload vout 0 1meg",
        "iinject 0 sum dc 0 ac 1",
        "vb0 vdda ib0 0", "vb1 vdda ib1 0", "vb2 vdda ib2 0", "vb3 vdda ib3 0",
        "vm0 vdda im0 0", "vm1 vdda im1 0", "vm2 vdda im2 0", "vm3 vdda im3 0",
        "vc vdda icmp 0",
    ]


def transimpedance(session, env):
    """VOUT over the current into the summing node at TIA_FREQ, complex."""
    path = os.path.join(env["work"], "model_tia.sp")
    lines = ["* summing path and TIA", f".include {env['header']}"]
    lines += [f".include {os.path.join(env['root'], 'build', 'xschem', cell + '.spice')}"
              for cell in ("godet_ref", "godet_rgc", "godet_tia")]
    lines += tia_lines(env["vdd"], env["temp"])
    lines += [".options reltol=1e-4 klu", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    session.command(f"source {path}")
    session.command("ac dec 20 50 20k")
    freq = np.real(session.vector("frequency"))
    vout = session.vector("v(vout)")
    values = [complex(np.interp(f, freq, np.real(vout)), np.interp(f, freq, np.imag(vout)))
              for f in TIA_FREQ]
    return {"freq": list(TIA_FREQ), "real": [v.real for v in values],
            "imag": [v.imag for v in values]}


# ------------------------------------------------------------------------------
# Replica charge
# ------------------------------------------------------------------------------

def charge_slots():
    """(band, start, strobe) of one trial a band, in the search's timing."""
    slots, time = [], PERIOD
    for band in range(4):
        strobe = time + PERIOD * (trim.RESET_PERIODS + WINDOWS[band])
        slots.append((band, time, strobe))
        time = strobe
    return slots


def replica_charges(session, env, codes):
    """Replica voltage at the strobe of one trial a band, each band at its
    code, with the logic's reset, charge and comparator enable."""
    slots = charge_slots()
    sources = trim.control_sources(slots, env["vdd"])
    for band, code in enumerate(codes):
        for bit in range(BITS):
            sources[f"d{band}_{bit}"] = env["vdd"] if code >> bit & 1 else 0.0
    path = os.path.join(env["work"], "model_replica.sp")
    deck.write(path, env["root"], env["header"], env["netlist"], env["vdd"], env["temp"], sources)
    session.command(f"source {path}")
    stop = slots[-1][2] + PERIOD / 4
    session.command(f"tran {PERIOD / 32:.4e} {stop:.6e} 0 {PERIOD / 8:.4e}")
    time = np.real(session.vector("time"))
    if time[-1] < stop * 0.999:
        raise CharacterisationError(f"replica transient stopped at {time[-1]:.4e} s")
    vrep = np.real(session.vector("v(xdut.vrep)"))
    return [{"code": code, "seconds": WINDOWS[band] * PERIOD,
             "volts": float(np.interp(strobe, time, vrep))}
            for (band, _, strobe), code in zip(slots, codes)]


def block_parameters(bank, env):
    """Everything the model takes from simulation at this corner."""
    bands = band_ops(bank, env["netlist"])
    return {"corner": {"vdd": env["vdd"], "temp": env["temp"],
                       "vptat": deck.vptat(env["temp"])},
            "bands": bands}
