"""SPICE netlist of balun_lna"""
from pathlib import Path

from .design import MIM_DENSITY, RPPD_DW, RPPD_HEAD, RPPD_SHEET, cmim_side, rppd_length

CORE_PORTS = "ce_c cb_c ce_b cb_b ce_e cb_e nb vdd vss"
BLOCK_PORTS = "in outp outn iref vdd vss"

# The file of the parameters that every bench reads, which signoff includes through [spice]
PARAMETERS = "balun_lna.params.spice"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


class Writer:
    """Collects device lines and numbers repeated instances"""

    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"* {text}")

    def nmos(self, name, d, g, s, w, l, ng, count=None):
        self.array(name, f"{d} {g} {s} vss sg13_lv_nmos w={um(w)} l={um(l)} ng={ng}", count)

    def pmos(self, name, d, g, s, w, l, ng, count=None):
        self.array(name, f"{d} {g} {s} vdd sg13_lv_pmos w={um(w)} l={um(l)} ng={ng}", count)

    def npn(self, name, c, b, e, nx, count=None):
        self.array(name, f"{c} {b} {e} vss npn13G2 Nx={nx}", count)

    def rppd(self, name, a, b, resistance, width, count=None):
        self.array(name, f"{a} {b} vss rppd w={um(width)} l={um(rppd_length(resistance, width))} b=0", count)

    def cmim(self, name, plus, minus, capacitance_pf, count=None):
        side = um(cmim_side(capacitance_pf))
        self.array(name, f"{plus} {minus} cap_cmim w={side} l={side}", count)

    def array(self, name, body, count):
        """One device, or an array of count units numbered from 1 even when count is 1"""
        if count is None:
            self.lines.append(f"x{name} {body}")
            return

        # Repeat the instance, since ngspice can drop m= on a subcircuit
        self.lines.extend(f"x{name}{index} {body}" for index in range(1, count + 1))

    def series(self, name, a, b, count, element):
        nodes = [a] + [f"{name}_{index}" for index in range(1, count)] + [b]
        for index in range(count):
            element(f"{name}{index + 1}", nodes[index], nodes[index + 1])


class Symbol:
    """A size that a batch deck takes from a .param, with the arithmetic that the netlist does on sizes"""

    def __init__(self, text):
        self.text = text

    def __truediv__(self, other):
        return Symbol(f"({self.text})/({expression(other)})")

    def __rtruediv__(self, other):
        return Symbol(f"({expression(other)})/({self.text})")

    def __mul__(self, other):
        return Symbol(f"({self.text})*({expression(other)})")

    __rmul__ = __mul__


def expression(value):
    return value.text if isinstance(value, Symbol) else repr(value)


class ParamWriter(Writer):
    """A Writer that takes Symbol sizes as .param expressions, for decks that walk sizes with alterparam

    An array whose count is a Symbol is one instance with the kit's m, and a capacitor array
    whose count or value is a Symbol is one square cap_cmim of the whole area. The rppd length
    follows the same sheet and head resistance as rppd_length, off the 5 nm grid.
    """

    def nmos(self, name, d, g, s, w, l, ng, count=None):
        self.array(name, f"{d} {g} {s} vss sg13_lv_nmos w={metres(w)} l={metres(l)} ng={whole(ng)}", count)

    def pmos(self, name, d, g, s, w, l, ng, count=None):
        self.array(name, f"{d} {g} {s} vdd sg13_lv_pmos w={metres(w)} l={metres(l)} ng={whole(ng)}", count)

    def rppd(self, name, a, b, resistance, width, count=None):
        if not isinstance(resistance, Symbol) and not isinstance(width, Symbol):
            super().rppd(name, a, b, resistance, width, count)
            return
        r, w = expression(resistance), expression(width)
        length = f"{{(({r})-2*{RPPD_HEAD!r}/({w}))*(({w})+{RPPD_DW!r})/{RPPD_SHEET!r}*1e-6}}"
        self.array(name, f"{a} {b} vss rppd w={metres(width)} l={length} b=0", count)

    def cmim(self, name, plus, minus, capacitance_pf, count=None):
        if not isinstance(capacitance_pf, Symbol) and not isinstance(count, Symbol):
            super().cmim(name, plus, minus, capacitance_pf, count)
            return
        area = f"({expression(count if count is not None else 1)})*({expression(capacitance_pf)})/{MIM_DENSITY!r}"
        side = f"{{sqrt({area})*1e-6}}"
        self.lines.append(f"x{name}{'' if count is None else 1} {plus} {minus} cap_cmim w={side} l={side}")

    def array(self, name, body, count):
        if isinstance(count, Symbol):
            self.lines.append(f"x{name}1 {body} m={{{count.text}}}")
        else:
            super().array(name, body, count)


def metres(value):
    return f"{{({value.text})*1e-6}}" if isinstance(value, Symbol) else um(value)


def whole(value):
    return f"{{{value.text}}}" if isinstance(value, Symbol) else str(value)


def core(design, out=None):
    """Subcircuit balun_core: both arms, their collector loads and emitter sinks, and dummies"""
    balun, mirror_unit = design["balun"], design["mirror_unit"]
    out = Writer() if out is None else out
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
    for name, drain, count in (("msce", "ce_e", balun["ce_sink_units"]), ("mscb", "cb_e", balun["cb_sink_units"])):
        out.nmos(name, drain, "nb", "vss", mirror_unit["w"], mirror_unit["l"], mirror_unit["ng"], count)
    out.nmos("msdum", "vss", "vss", "vss", mirror_unit["w"], mirror_unit["l"], mirror_unit["ng"],
             balun["sink_dummies"])
    out.lines.append(".ends balun_core")
    return out.lines


def block(design, out=None):
    """Subcircuit balun_lna: inverter, balun core, buffers and the bias mirrors"""
    bias, inverter, balun, buffer = design["bias"], design["inverter"], design["balun"], design["buffer"]
    mirror_unit, pmos_unit, resistor = design["mirror_unit"], design["pmos_unit"], design["resistor"]
    unit_pf = design["capacitor"]["unit_pf"]
    side_out = {design["ports"]["outp"]: "outp", design["ports"]["outn"]: "outn"}
    out = Writer() if out is None else out
    out.lines.append(f".subckt balun_lna {BLOCK_PORTS}")

    out.comment("reference diode and the cascoded NMOS copy that feeds the PMOS mirror")
    mirror = (mirror_unit["w"], mirror_unit["l"], mirror_unit["ng"])
    out.nmos("mref", "iref", "iref", "vss", *mirror, bias["ref_units"])
    out.nmos("mfeed", "nfd", "iref", "vss", *mirror, bias["feed_units"])
    out.nmos("mfc", "pb", "ncas", "nfd", *mirror, bias["feed_cascode_units"])

    out.comment("gate of the feed cascode: stacked mirror-unit diodes fed from vdd through an rppd")
    out.rppd("rcas", "vdd", "ncas", bias["r_cascode_bias"], resistor["w_bias"])
    out.series("mcs", "ncas", "vss", bias["cascode_bias_units"],
               lambda name, a, b: out.nmos(name, a, a, b, *mirror))

    out.comment("PMOS mirror and the NMOS diodes of the inverter and buffer mirrors")
    pmos = (pmos_unit["w"], pmos_unit["l"], pmos_unit["ng"])
    out.pmos("mpd", "pb", "pb", "vdd", *pmos, bias["pmos_diode_units"])
    out.pmos("mpi", "ninv", "pb", "vdd", *pmos, bias["pmos_inverter_units"])
    out.pmos("mpb", "nbuf", "pb", "vdd", *pmos, bias["pmos_buffer_units"])
    inverter_diode = (bias["inverter_diode_w"], inverter["l"], bias["inverter_diode_ng"])
    out.nmos("mic", "ninv", "vdd", "nid", *inverter_diode, bias["inverter_cascode_units"])
    out.nmos("mid", "nid", "ninv", "vss", *inverter_diode)
    out.nmos("mbd", "nbuf", "nbuf", "vss", bias["buffer_diode_w"], buffer["l"], bias["buffer_diode_ng"])

    out.comment("dummies at the ends of the drawn bias rows")
    out.pmos("mpdum", "vdd", "vdd", "vdd", *pmos, bias["pmos_dummies"])
    out.nmos("mndum", "vss", "vss", "vss", *mirror, bias["mirror_dummies"])
    out.nmos("mddum", "vss", "vss", "vss", *inverter_diode, bias["diode_dummies"])

    out.comment("push-pull inverter with rppd feedback, NMOS gate AC-coupled and mirror-biased")
    out.pmos("mip", "o1", "in", "vdd", inverter["wp"], inverter["l"], inverter["ngp"])
    out.nmos("min", "o1", "gn", "vss", inverter["wn"], inverter["l"], inverter["ngn"])
    out.cmim("cg", "in", "gn", unit_pf, inverter["c_gate_units"])
    out.rppd("rgn", "gn", "ninv", bias["r_gate_inverter"], resistor["w_bias"])
    out.rppd("rf", "in", "o1", inverter["rf"], resistor["w_signal"])

    # Give each cap_cmim its top plate first, as the drawn block has it. At 3 GHz both plates of a coupling
    # capacitor are one node, so the bottom plate's capacitance to the substrate costs about the same on
    # either side, and the extraction counts it
    out.comment("balun core and its coupling, bypass and base bias")
    out.lines.append("xcore cce ccb bce vb ece ecb iref vdd vss balun_core")
    out.cmim("cce", "o1", "bce", unit_pf, balun["c_base_ce_units"])
    out.cmim("ccb", "o1", "ecb", unit_pf, balun["c_couple_units"])
    out.cmim("cbe", "ece", "vss", unit_pf, balun["c_bypass_units"])
    out.rppd("rbce", "bce", "vb", bias["r_base_ce"], resistor["w_bias"])
    out.rppd("rbb", "vdd", "vb", bias["r_base_supply"], resistor["w_bias"])
    out.cmim("cbd", "vb", "vss", unit_pf, bias["c_base_units"])

    out.comment("common-source buffers, AC-coupled from the collectors")
    for arm, collector in (("ce", "cce"), ("cb", "ccb")):
        gate, drain = f"g{arm}", side_out[arm]
        out.cmim(f"ck{arm}", collector, gate, buffer["c_couple_unit_pf"], buffer["c_couple_units"])
        out.rppd(f"rg{arm}", gate, "nbuf", bias["r_gate_buffer"], resistor["w_bias"])
        out.nmos(f"mb{arm}", drain, gate, "vss", buffer["w"], buffer["l"], buffer["ng"], buffer[f"{arm}_units"])
        out.rppd(f"rd{arm}", "vdd", drain, buffer["rd"], buffer["rd_w"])
        out.nmos(f"mb{arm}dum", "vss", "vss", "vss", buffer["w"], buffer["l"], buffer["ng"], buffer["dummies"])
    out.lines.append(".ends balun_lna")
    return out.lines


def parameters(design):
    """The .param lines that every bench of balun_lna reads: the nominal reference current of the point

    A Symbol current, from a batch of candidates, stays an expression of its .param.
    """
    iref = design["block"]["iref_ua"]
    if isinstance(iref, Symbol):
        return [f".param iref_nom={{{iref.text}*1e-6}}"]
    return [f".param iref_nom={iref:g}u"]


def write(design, folder):
    """Write balun_core.spice, balun_lna.spice and the benches' parameters into folder, return their paths"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = "* {} of balun_lna, written by astavi netlist from the design point {}\n"
    source = design.get("_source", "")
    core_path = folder / "balun_core.spice"
    block_path = folder / "balun_lna.spice"
    parameters_path = folder / PARAMETERS
    core_path.write_text(head.format("balun_core", source) + "\n".join(core(design)) + "\n")
    block_path.write_text(head.format("balun_lna", source) + "* balun_core is in balun_core.spice\n"
                          + "\n".join(block(design)) + "\n")
    parameters_path.write_text(head.format("The bench parameters", source) + "\n".join(parameters(design)) + "\n")
    return core_path, block_path, parameters_path
