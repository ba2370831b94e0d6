"""SPICE netlist of balun_lna"""
from pathlib import Path

from .design import cmim_side, rppd_length

CORE_PORTS = "ce_c cb_c ce_b cb_b ce_e cb_e nb vdd vss"
BLOCK_PORTS = "in outp outn iref vdd vss"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


class Writer:
    """Collects device lines and numbers repeated instances"""

    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"* {text}")

    def nmos(self, name, d, g, s, w, l, ng, count=1):
        self.array(name, f"{d} {g} {s} vss sg13_lv_nmos w={um(w)} l={um(l)} ng={ng}", count)

    def pmos(self, name, d, g, s, w, l, ng, count=1):
        self.array(name, f"{d} {g} {s} vdd sg13_lv_pmos w={um(w)} l={um(l)} ng={ng}", count)

    def npn(self, name, c, b, e, nx, count=1):
        self.array(name, f"{c} {b} {e} vss npn13G2 Nx={nx}", count)

    def rppd(self, name, a, b, resistance, width, count=1):
        self.array(name, f"{a} {b} vss rppd w={um(width)} l={um(rppd_length(resistance, width))} b=0", count)

    def cmim(self, name, plus, minus, capacitance_pf, count=1):
        side = um(cmim_side(capacitance_pf))
        self.array(name, f"{plus} {minus} cap_cmim w={side} l={side}", count)

    def array(self, name, body, count):
        # Repeat the instance, since ngspice can drop m= on a subcircuit
        if count == 1:
            self.lines.append(f"x{name} {body}")
        else:
            self.lines.extend(f"x{name}{index} {body}" for index in range(1, count + 1))

    def series(self, name, a, b, count, element):
        nodes = [a] + [f"{name}_{index}" for index in range(1, count)] + [b]
        for index in range(count):
            element(f"{name}{index + 1}", nodes[index], nodes[index + 1])


def core(design):
    """Subcircuit balun_core: both arms, their collector loads and emitter sinks, and dummies"""
    balun, unit = design["balun"], design["mirror_unit"]
    out = Writer()
    out.lines.append(f".subckt balun_core {CORE_PORTS}")

    out.comment("common-emitter arm")
    out.npn("qce", "ce_c", "ce_b", "ce_e", balun["nx"], balun["ce_units"])
    out.comment("common-base arm")
    out.npn("qcb", "cb_c", "cb_b", "cb_e", balun["nx"], balun["cb_units"])
    out.comment("npn13G2 dummies")
    out.npn("qdum", "vss", "vss", "vss", balun["nx"], balun["hbt_dummies"])

    out.comment("collector loads, each in series units")
    unit_r = balun["rc"] / balun["rc_units"]
    out.series("rce", "vdd", "ce_c", balun["rc_units"],
               lambda name, a, b: out.rppd(name, a, b, unit_r, balun["rc_w"]))
    out.series("rcb", "vdd", "cb_c", balun["rc_units"],
               lambda name, a, b: out.rppd(name, a, b, unit_r, balun["rc_w"]))
    out.rppd("rdum", "vss", "vss", unit_r, balun["rc_w"], balun["rc_dummies"])

    out.comment("emitter sinks, mirror copies of the reference diode")
    out.nmos("msce", "ce_e", "nb", "vss", unit["w"], unit["l"], unit["ng"], balun["ce_sink_units"])
    out.nmos("mscb", "cb_e", "nb", "vss", unit["w"], unit["l"], unit["ng"], balun["cb_sink_units"])
    out.nmos("msdum", "vss", "vss", "vss", unit["w"], unit["l"], unit["ng"], balun["sink_dummies"])
    out.lines.append(".ends balun_core")
    return out.lines


def block(design):
    """Subcircuit balun_lna: inverter, balun core, buffers and the bias mirrors"""
    bias, inv, balun, buf = design["bias"], design["inverter"], design["balun"], design["buffer"]
    unit, punit, res = design["mirror_unit"], design["pmos_unit"], design["resistor"]
    cap = design["capacitor"]["unit_pf"]
    side_out = {design["ports"]["outp"]: "outp", design["ports"]["outn"]: "outn"}
    out = Writer()
    out.lines.append(f".subckt balun_lna {BLOCK_PORTS}")

    out.comment("reference diode and the NMOS copy that feeds the PMOS mirror")
    out.nmos("mref", "iref", "iref", "vss", unit["w"], unit["l"], unit["ng"], bias["ref_units"])
    out.nmos("mfeed", "pb", "iref", "vss", unit["w"], unit["l"], unit["ng"], bias["feed_units"])
    out.pmos("mpd", "pb", "pb", "vdd", punit["w"], punit["l"], punit["ng"], bias["pmos_diode_units"])
    out.pmos("mpi", "ninv", "pb", "vdd", punit["w"], punit["l"], punit["ng"], bias["pmos_inverter_units"])
    out.pmos("mpb", "nbuf", "pb", "vdd", punit["w"], punit["l"], punit["ng"], bias["pmos_buffer_units"])
    out.nmos("mid", "ninv", "ninv", "vss", bias["inverter_diode_w"], inv["l"], bias["inverter_diode_ng"])
    out.nmos("mbd", "nbuf", "nbuf", "vss", bias["buffer_diode_w"], buf["l"], bias["buffer_diode_ng"])

    out.comment("push-pull inverter with rppd feedback, NMOS gate AC-coupled and mirror-biased")
    out.pmos("mip", "o1", "in", "vdd", inv["wp"], inv["l"], inv["ngp"])
    out.nmos("min", "o1", "gn", "vss", inv["wn"], inv["l"], inv["ngn"])
    out.cmim("cg", "in", "gn", cap, inv["c_gate_units"])
    out.rppd("rgn", "gn", "ninv", bias["r_gate_inverter"], res["w_bias"])
    out.rppd("rf", "in", "o1", inv["rf"], res["w_signal"])

    out.comment("balun core and its coupling, bypass and base bias")
    out.lines.append("xcore cce ccb bce vb ece ecb iref vdd vss balun_core")
    out.cmim("cce", "o1", "bce", cap, balun["c_base_ce_units"])
    out.cmim("ccb", "o1", "ecb", cap, balun["c_couple_units"])
    out.cmim("cbe", "ece", "vss", cap, balun["c_bypass_units"])
    out.rppd("rbce", "bce", "vb", bias["r_base_ce"], res["w_bias"])
    out.rppd("rbb", "vdd", "vb", bias["r_base_supply"], res["w_bias"])
    out.cmim("cbd", "vb", "vss", cap, bias["c_base_units"])

    out.comment("common-source buffers, AC-coupled from the collectors")
    for arm, collector in (("ce", "cce"), ("cb", "ccb")):
        gate, drain = f"g{arm}", side_out[arm]
        out.cmim(f"ck{arm}", collector, gate, buf["c_couple_unit_pf"], buf["c_couple_units"])
        out.rppd(f"rg{arm}", gate, "nbuf", bias["r_gate_buffer"], res["w_bias"])
        out.nmos(f"mb{arm}", drain, gate, "vss", buf["w"], buf["l"], buf["ng"], buf[f"{arm}_units"])
        out.rppd(f"rd{arm}", "vdd", drain, buf["rd"], buf["rd_w"])
    out.lines.append(".ends balun_lna")
    return out.lines


def write(design, folder):
    """Write balun_core.spice and balun_lna.spice into folder, return their paths"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = "* {} of balun_lna, written by astavi netlist from the design point {}\n"
    source = design.get("_source", "")
    core_path = folder / "balun_core.spice"
    block_path = folder / "balun_lna.spice"
    core_path.write_text(head.format("balun_core", source) + "\n".join(core(design)) + "\n")
    block_path.write_text(head.format("balun_lna", source) + "* balun_core is in balun_core.spice\n"
                          + "\n".join(block(design)) + "\n")
    return core_path, block_path
