"""First sizing of balun_lna from its specification"""
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_module
from . import equations, kit, rf
from . import noise as noise_module
from . import spec as spec_module
from . import tables as tables_module

# Bias units of the drawn mirrors; balun_core's layout is built around the NMOS unit
MIRROR_UNIT = {"w": 8.0, "l": 1.0, "ng": 2}
PMOS_UNIT = {"w": 8.0, "l": 1.0, "ng": 2}
REF_UNITS = 2
FEED_UNITS = 1
PMOS_DIODE_UNITS = 4

# Cascodes of the feed and of the inverter's mirror diode, and the stack that biases the feed cascode
CASCODES = {"feed_cascode_units": 1, "cascode_bias_units": 2, "r_cascode_bias": 25000, "inverter_cascode_units": 1}

# Bias resistors and decoupling, large against the signal impedances they hang on
BIAS = {"r_gate_inverter": 50000, "r_base_ce": 20000, "r_base_supply": 5000, "r_gate_buffer": 10000,
        "c_base_units": 4}
CAP_UNIT_PF = 5.0
BUFFER_CAP_UNIT_PF = 2.0
C_GATE_UNITS = 2
RC_UNITS = 2
RC_W = 2.0
RD_W = 4.0
W_BIAS = 0.5
W_SIGNAL = 2.0
HBT_DUMMIES = 4
RC_DUMMIES = 2
SINK_DUMMIES = 2

# Dummies at the row ends of the drawn bias rows and of each buffer
ROW_DUMMIES = {"pmos_dummies": 2, "mirror_dummies": 2, "diode_dummies": 2}
BUFFER_DUMMIES = 2

# Grid of the design choices that the sizing scans
INVERTER_GM_ID = tuple(np.arange(5.0, 14.01, 0.5))
BUFFER_GM_ID = tuple(np.arange(6.0, 16.01, 1.0))
BUFFER_CURRENT_UA = tuple(range(300, 1001, 100))
FREQUENCIES = 6

# Wiring allowances of the specification that the model adds
WIRING = ("input_wiring_ff", "collector_wiring_ff", "buffer_gate_wiring_ff")

# VCE of the npn table that the arms are taken at
VCE_TABLE = 0.5

# VDS at which the widths are taken from gm/ID, about half the supply
VDS_SIZING = 0.6


class SizingError(Exception):
    pass


@dataclass
class Point:
    """The currents and sizes that the sizing chooses, in SI units"""
    i_inverter: float
    i_arm: float
    i_buffer: float
    i_bias: float
    wn: float
    wp: float
    ngn: int
    ngp: int
    rf: float
    rc: float
    rd: float
    cc: float
    c_couple_units: int
    buffer_w: float
    buffer_ng: int
    buffer_cap_units: int
    pmos_inverter_units: int
    inverter_diode_w: float
    pmos_buffer_units: int
    buffer_diode_w: float
    sink_units: int
    gm_id_inverter: float
    gm_id_buffer: float


# Read the rppd sheet resistance of a corner and its temperature coefficients from the kit
def resistor_factor(corner):
    """rppd resistance at a corner over its typical value at 27 C"""
    return _resistor_factor(corner.get("res", "typ"), float(corner["temp"]), kit_models())


@functools.lru_cache(maxsize=None)
def _resistor_factor(res, temp, kit_models):
    text = (kit_models / "cornerRES.lib").read_text()
    sheets = {}
    for name in ("typ", res):
        match = re.search(rf"^\.LIB res_{name}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        value = match and re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", match[1])
        if not value:
            raise SizingError(f"{kit_models / 'cornerRES.lib'}: no rsh_rppd in section res_{name}")
        sheets[name] = float(value[1])
    model = (kit_models / "resistors_mod.lib").read_text()
    match = re.search(r"\.model res_rppd r3_cmc(.*?)(?:\n\.ends|\n\.model)", model, re.S)
    coefficients = match and [re.search(rf"\+{name}=([\d.eE+-]+)", match[1]) for name in ("tc1", "tc2")]
    if not coefficients or not all(coefficients):
        raise SizingError(f"{kit_models / 'resistors_mod.lib'}: no tc1 and tc2 of res_rppd")
    tc1, tc2 = (float(found[1]) for found in coefficients)
    delta = temp - 27.0
    return sheets[res] / sheets["typ"] * (1 + tc1 * delta + tc2 * delta ** 2)


def kit_models():
    try:
        return kit.ngspice_folder() / "models"
    except kit.KitError as error:
        raise SizingError(str(error)) from None


def at_current(tables, device, corner, length, density, vds=None, diode=False):
    vgs = tables.vgs(device, corner, length, density, vds, diode)
    values = tables.at(device, corner, length, vgs if diode else vds, vgs)
    values["vgs_v"] = vgs
    return values


def density_at_gm_id(tables, device, corner, length, gm_id, vds):
    return tables.mos(device, corner, length, vds, gm_id)["id_per_um"]


# Choose the sizes of one design point
def choose(spec, tables, gm_id_inverter, gm_id_buffer, i_buffer, corner="tt"):
    """A Point from the design choices, sized at the typical corner"""
    sizing, block = spec["sizing"], spec["block"]
    supply = spec_module.row(spec, "op.idd_ma")
    iref = block["iref_ua"] * 1e-6
    unit_current = iref / REF_UNITS
    feed = unit_current * FEED_UNITS
    pmos_unit_current = feed / PMOS_DIODE_UNITS

    # Take the buffer units and diode at the finger width, the diode as one finger of the copies
    i_total = supply["max"] * 1e-3 / sizing["current_margin"]
    sink_units = max(1, round(sizing["arm_current_ua"] * 1e-6 / unit_current))
    i_arm = sink_units * unit_current
    finger = sizing["finger_w"]
    units = sizing["buffer_units"]
    buffer_length = sizing["buffer_l"]
    density_b = density_at_gm_id(tables, "sg13_lv_nmos", corner, buffer_length, gm_id_buffer, VDS_SIZING)
    buffer_ng = max(1, round(i_buffer / density_b / units / finger))
    pmos_buffer_units = max(1, round(i_buffer / (units * buffer_ng) / pmos_unit_current))
    buffer_diode_current = pmos_buffer_units * pmos_unit_current
    i_buffer = buffer_diode_current * units * buffer_ng
    buffer_w = buffer_ng * finger * 1e-6
    buffer_diode_w = finger * 1e-6

    # Give the inverter the rest, its diode also one finger of the copy
    length = sizing["inverter_l"]
    density_n = density_at_gm_id(tables, "sg13_lv_nmos", corner, length, gm_id_inverter, VDS_SIZING)
    density_p = density_at_gm_id(tables, "sg13_lv_pmos", corner, length, gm_id_inverter, VDS_SIZING)
    rest = i_total - 2 * i_arm - 2 * i_buffer - iref - feed - buffer_diode_current
    ngn = max(1, round(rest / density_n / finger))
    for _ in range(3):
        ngn = max(1, round(rest / (1 + 1 / ngn) / density_n / finger))
    pmos_inverter_units = max(1, round(rest / (1 + 1 / ngn) / ngn / pmos_unit_current))
    inverter_diode_current = pmos_inverter_units * pmos_unit_current
    i_inverter = inverter_diode_current * ngn
    i_bias = iref + feed + buffer_diode_current + inverter_diode_current
    if rest <= 0:
        raise SizingError(f"the arms and buffers take the whole {i_total * 1e3:.2f} mA")

    # Size the PMOS at the NMOS's gm/ID, the balanced width of the push-pull pair
    wn = ngn * finger * 1e-6
    ngp = max(1, round(equations.balanced_pmos_width(wn, density_n, density_p) * 1e6 / finger))
    wp = ngp * finger * 1e-6
    inverter_diode_w = finger * 1e-6

    vdd_low = block["vdd_range"][0]
    rd = round((vdd_low - sizing["buffer_vd_min_v"]) / (1.1 * i_buffer) / 5) * 5

    # Bound the collector load by the forward base-collector voltage at 1.1 times the arm current
    rc = math.floor(sizing["vbc_max_v"] / (1.1 * i_arm) / 5) * 5

    # Take the coupling and bypass capacitors from the loss at the low band edge
    arm = tables.npn(corner, VCE_TABLE, i_arm / sizing["hbt_units"])
    gm_arm = arm["gm_a_per_v"] * sizing["hbt_units"]
    omega_low = 2 * math.pi * block["band_ghz"][0] * 1e9
    cc = gm_arm / (omega_low * math.sqrt(10 ** (sizing["coupling_loss_db"] / 10) - 1))
    c_couple_units = max(1, math.ceil(cc / (CAP_UNIT_PF * 1e-12) - 1e-9))

    # Couple each buffer gate through ten times its gate capacitance
    gate = tables.mos("sg13_lv_nmos", corner, buffer_length, VDS_SIZING, gm_id_buffer)["cgg_per_um"]
    gate_c = gate * 1e6 * units * buffer_w + sizing["buffer_gate_wiring_ff"] * 1e-15
    buffer_cap_units = max(1, math.ceil(10 * gate_c / (BUFFER_CAP_UNIT_PF * 1e-12) - 1e-9))

    point = Point(i_inverter=i_inverter, i_arm=i_arm, i_buffer=i_buffer, i_bias=i_bias, wn=wn, wp=wp, ngn=ngn,
                  ngp=ngp, rf=0.0, rc=rc, rd=rd, cc=c_couple_units * CAP_UNIT_PF * 1e-12,
                  c_couple_units=c_couple_units, buffer_w=buffer_w, buffer_ng=buffer_ng,
                  buffer_cap_units=buffer_cap_units, pmos_inverter_units=pmos_inverter_units,
                  inverter_diode_w=inverter_diode_w, pmos_buffer_units=pmos_buffer_units,
                  buffer_diode_w=buffer_diode_w, sink_units=sink_units, gm_id_inverter=gm_id_inverter,
                  gm_id_buffer=gm_id_buffer)

    # Take RF from the match at the geometric centre of the band
    devices = small_signal(spec, tables, point, corner_by_name(spec, corner))
    centre = 2 * math.pi * math.sqrt(block["band_ghz"][0] * block["band_ghz"][1]) * 1e9
    load = devices["g_out"] + (arm_admittances(devices, point, centre)).real
    rf = equations.matched_rf(devices["gm_inverter"], 1 / load, rs=block["source_ohm"])
    point.rf = round(rf)
    if point.rf <= 0:
        raise SizingError(f"the match asks for RF = {rf:.1f} ohm")
    return point


def corner_by_name(spec, name):
    for corner in spec["corner"]:
        if corner["name"] == name:
            return corner
    raise SizingError(f"no corner {name} in the specification")


def table_corner(spec, corner, tables):
    """The tables' corner of the same process, HBT corner and temperature, which differ from it only in vdd and iref"""
    for name in tables.corners:
        known = corner_by_name(spec, name)
        if all(known.get(key, "typ") == corner.get(key, "typ") for key in ("process", "hbt")) \
                and known["temp"] == corner["temp"]:
            return name
    raise SizingError(f"the tables hold no corner with the process, HBT corner and temperature of {corner['name']}")


def density(tables, device, corner, length, vgs, vds):
    return tables.at(device, corner, length, vds, vgs)["id_per_um"]


def settle(update, start, what, count=60):
    """Fixed point of a current, by repeated substitution"""
    value = start
    for _ in range(count):
        new = update(value)
        if abs(new - value) <= 1e-6 * abs(value):
            return new
        value = 0.5 * (value + new)
    raise SizingError(f"{what} does not settle")


# Branch currents through the mirrors, each copy at its own VDS
def bias(spec, tables, point, corner):
    sizing = spec["sizing"]
    name = table_corner(spec, corner, tables)
    vdd = corner["vdd"]
    factor = resistor_factor(corner)
    iref = spec["block"]["iref_ua"] * 1e-6 * corner["params"]["iref_scale"]
    mirror_l, unit_w = MIRROR_UNIT["l"], MIRROR_UNIT["w"]
    pmos_l, pmos_w = PMOS_UNIT["l"], PMOS_UNIT["w"]
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    out = {"iref": iref, "resistor_factor": factor}

    # Reference diode, and the stack of diodes fed through an rppd that biases the feed cascode
    vgs_ref = tables.vgs(nmos, name, mirror_l, iref / (REF_UNITS * unit_w), diode=True)
    stack, resistance = CASCODES["cascode_bias_units"], CASCODES["r_cascode_bias"] * factor

    def stack_update(current):
        return (vdd - stack * tables.vgs(nmos, name, mirror_l, current / unit_w, diode=True)) / resistance

    out["cascode_bias"] = settle(stack_update, vdd / (2 * resistance), "the cascode bias current")
    out["v_cascode_gate"] = stack * tables.vgs(nmos, name, mirror_l, out["cascode_bias"] / unit_w, diode=True)

    # Feed under its cascode, whose source sits one VGS under the cascode gate
    def feed_update(feed):
        cascode = tables.vgs(nmos, name, mirror_l, feed / (CASCODES["feed_cascode_units"] * unit_w), diode=True)
        return density(tables, nmos, name, mirror_l, vgs_ref, out["v_cascode_gate"] - cascode) * FEED_UNITS * unit_w

    out["feed"] = settle(feed_update, iref * FEED_UNITS / REF_UNITS, "the feed current")
    vsg_pmos = tables.vgs(pmos, name, pmos_l, out["feed"] / (PMOS_DIODE_UNITS * pmos_w), diode=True)

    # PMOS copies into the NMOS diodes of the inverter and buffer mirrors
    def copy(units, diode_w, length, what, diode):
        def update(current):
            vgs = diode(current)[0]
            return density(tables, pmos, name, pmos_l, vsg_pmos, vdd - vgs) * units * pmos_w
        current = settle(update, out["feed"] * units / PMOS_DIODE_UNITS, what)
        return current, *diode(current)

    def plain(length, diode_w):
        def levels(current):
            vgs = tables.vgs(nmos, name, length, current / (diode_w * 1e6), diode=True)
            return vgs, vgs
        return levels

    def cascoded(length, diode_w, cascode_w):
        return lambda current: cascoded_diode(tables, name, length, current, diode_w, cascode_w, vdd)

    cascode_w = point.inverter_diode_w * CASCODES["inverter_cascode_units"]
    out["inverter_diode"], vgs_inverter, out["v_inverter_diode"] = copy(
        point.pmos_inverter_units, point.inverter_diode_w, sizing["inverter_l"], "the inverter diode current",
        cascoded(sizing["inverter_l"], point.inverter_diode_w, cascode_w))
    out["buffer_diode"], vgs_buffer, _ = copy(point.pmos_buffer_units, point.buffer_diode_w, sizing["buffer_l"],
                                              "the buffer diode current",
                                              plain(sizing["buffer_l"], point.buffer_diode_w))

    # Inverter output, where the NMOS copy and the PMOS with VSG = VSD carry the same current
    length = sizing["inverter_l"]

    def excess(level):
        return (density(tables, nmos, name, length, vgs_inverter, level) * point.wn
                - density(tables, pmos, name, length, vdd - level, vdd - level) * point.wp) * 1e6

    low = max(tables_module.DRAINS[0], vdd - tables_module.GATES[-1]) + 1e-9
    high = vdd - tables_module.GATES[0] - 1e-9
    if not excess(low) < 0 < excess(high):
        raise SizingError(f"the inverter has no output level between {low} and {high} V at {corner['name']}")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    out["v_out"] = 0.5 * (low + high)
    out["inverter"] = density(tables, nmos, name, length, vgs_inverter, out["v_out"]) * point.wn * 1e6

    # Buffers, each at the drain level that its own current sets
    width = point.buffer_w * sizing["buffer_units"] * 1e6

    def buffer_update(current):
        return density(tables, nmos, name, sizing["buffer_l"], vgs_buffer, vdd - current * point.rd * factor) * width

    out["buffer"] = settle(buffer_update, out["buffer_diode"] * width / (point.buffer_diode_w * 1e6),
                           "the buffer current")
    out["v_buffer_drain"] = vdd - out["buffer"] * point.rd * factor

    # Emitter sinks, one VBE under the base node
    units = sizing["hbt_units"]

    def arm_update(current):
        arm = tables.npn(name, VCE_TABLE, current / units)
        base = vdd - 2 * current / arm["beta"] * BIAS["r_base_supply"] * factor
        return density(tables, nmos, name, mirror_l, vgs_ref, base - arm["vbe_v"]) * point.sink_units * unit_w

    out["arm"] = settle(arm_update, iref / REF_UNITS * point.sink_units, "the arm current")
    out["idd"] = (iref + out["cascode_bias"] + out["feed"] + out["inverter_diode"] + out["buffer_diode"]
                  + out["inverter"] + 2 * out["arm"] + 2 * out["buffer"])
    return out


def cascoded_diode(tables, corner, length, current, diode_w, cascode_w, vdd):
    """Gate and drain levels of an NMOS mirror diode under a cascode whose gate is at vdd

    The cascode runs in saturation at the slow corners and in triode at the fast ones with the
    high supply. Under the tables' least VDS its current is taken as proportional to its VDS,
    which holds for a device deep in triode.
    """
    nmos, least = "sg13_lv_nmos", tables_module.DRAINS[0]
    density_d = current / (diode_w * 1e6)

    def passed(drain):
        """Cascode current less the diode's, with the diode's drain at drain; it falls as drain rises"""
        gate = tables.vgs(nmos, corner, length, density_d, vds_v=drain)
        vds = gate - drain
        if vds <= 0:
            return -current, gate
        # Hold the cascode's VGS inside the tables, which only a drain far under the solution leaves
        vgs = min(vdd - drain, tables_module.GATES[-1])
        through = density(tables, nmos, corner, length, vgs, max(vds, least)) * cascode_w * 1e6
        return (through * vds / least if vds < least else through) - current, gate

    # Bisect the diode's drain between the tables' least VDS and the diode's own VGS
    low, high = least, tables.vgs(nmos, corner, length, density_d, diode=True)
    if passed(low)[0] < 0:
        raise SizingError(f"the diode cascode can't pass {current * 1e6:.1f} uA with the diode's drain at "
                          f"{least:g} V at {corner}")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if passed(middle)[0] > 0 else (low, middle)
    drain = 0.5 * (low + high)
    return passed(drain)[1], drain


# Small-signal values of every device at a corner
def small_signal(spec, tables, point, corner):
    sizing = spec["sizing"]
    name = table_corner(spec, corner, tables)
    vdd = corner["vdd"]
    temperature = corner["temp"] + 273.15
    currents = bias(spec, tables, point, corner)
    out = {"temperature": temperature, "currents": currents}

    # Take the inverter at its output level
    current = currents["inverter"]
    v_out = currents["v_out"]
    pmos = tables.at("sg13_lv_pmos", name, sizing["inverter_l"], vdd - v_out, vdd - v_out)
    nmos = at_current(tables, "sg13_lv_nmos", name, sizing["inverter_l"], current / (point.wn * 1e6), vds=v_out)
    out["v_out"] = v_out
    out["gm_n"] = nmos["gm_per_um"] * point.wn * 1e6
    out["gm_p"] = pmos["gm_per_um"] * point.wp * 1e6
    out["gm_inverter"] = equations.push_pull_gm(out["gm_n"], out["gm_p"])
    out["g_out"] = (nmos["gds_per_um"] * point.wn + pmos["gds_per_um"] * point.wp) * 1e6
    out["gamma_n"], out["gamma_p"] = nmos["gamma"], pmos["gamma"]
    out["cgs_n"] = (nmos["cgg_per_um"] - nmos["cgd_per_um"]) * point.wn * 1e6
    out["cgs_p"] = (pmos["cgg_per_um"] - pmos["cgd_per_um"]) * point.wp * 1e6
    out["cgd"] = (nmos["cgd_per_um"] * point.wn + pmos["cgd_per_um"] * point.wp) * 1e6
    out["c_out"] = ((nmos["cdd_per_um"] - nmos["cgd_per_um"]) * point.wn
                    + (pmos["cdd_per_um"] - pmos["cgd_per_um"]) * point.wp) * 1e6

    # Take the arm units and their emitter sinks
    units = sizing["hbt_units"]
    arm = tables.npn(name, VCE_TABLE, currents["arm"] / units)
    out["gm_arm"] = arm["gm_a_per_v"] * units
    out["beta"] = arm["beta"]
    out["cpi"] = arm["cpi_f"] * units
    out["cmu"] = arm["cmu_f"] * units
    out["ccs"] = arm["ccs_f"] * units
    out["i_arm"] = currents["arm"]
    out["vbe"] = arm["vbe_v"]
    sink_width = MIRROR_UNIT["w"] * point.sink_units
    sink = at_current(tables, "sg13_lv_nmos", name, MIRROR_UNIT["l"], currents["arm"] / sink_width,
                      vds=vdd - arm["vbe_v"])
    out["gm_sink"] = sink["gm_per_um"] * sink_width
    out["gamma_sink"] = sink["gamma"]

    # Take the buffers
    width = point.buffer_w * sizing["buffer_units"] * 1e6
    vd = currents["v_buffer_drain"]
    buffer = at_current(tables, "sg13_lv_nmos", name, sizing["buffer_l"], currents["buffer"] / width, vds=vd)
    out["gm_buffer"] = buffer["gm_per_um"] * width
    out["g_buffer"] = buffer["gds_per_um"] * width
    out["gamma_buffer"] = buffer["gamma"]
    out["cgs_buffer"] = (buffer["cgg_per_um"] - buffer["cgd_per_um"]) * width
    out["cgd_buffer"] = buffer["cgd_per_um"] * width
    out["c_buffer_out"] = (buffer["cdd_per_um"] - buffer["cgd_per_um"]) * width
    out["v_buffer_drain"] = vd
    out["resistor_factor"] = currents["resistor_factor"]
    return out


def arm_admittances(devices, point, omega):
    """What the two arms load the inverter output with, at omega"""
    ce = equations.ce_input_admittance(devices["gm_arm"], devices["beta"], devices["cpi"], point.cc, omega)
    cb = equations.cb_input_admittance(devices["gm_arm"], point.cc, omega)
    return ce + cb


# Build the small-signal network of the block between its 50 ohm ports
def network(spec, point, devices, wiring=True):
    """equations.Network of balun_lna with every noise source named after its netlist device"""
    block = spec["block"]
    sizing = {key: spec["sizing"][key] if wiring else 0.0 for key in WIRING}
    temperature = devices["temperature"]
    factor = devices["resistor_factor"]
    net = equations.Network()

    def resistor(name, a, b, value):
        net.conductance(a, b, 1 / value, noise_temperature=temperature, name=name)

    # Source, input wiring and the inverter
    resistor("rs", "in", "0", block["source_ohm"])
    net.capacitor("in", "0", sizing["input_wiring_ff"] * 1e-15 + devices["cgs_p"])
    net.capacitor("in", "gn", C_GATE_UNITS * CAP_UNIT_PF * 1e-12)
    net.capacitor("gn", "0", devices["cgs_n"])
    resistor("xdut.xrgn", "gn", "0", BIAS["r_gate_inverter"] * factor)
    resistor("xdut.xrf", "in", "o1", point.rf * factor)
    net.capacitor("in", "o1", devices["cgd"])
    net.vccs("o1", "0", "gn", "0", devices["gm_n"])
    net.vccs("o1", "0", "in", "0", devices["gm_p"])
    net.conductance("o1", "0", devices["g_out"])
    net.capacitor("o1", "0", devices["c_out"])
    net.noise_current("xdut.xmin", "o1", "0",
                      equations.mos_channel_psd(devices["gm_n"], devices["gamma_n"], temperature))
    net.noise_current("xdut.xmip", "o1", "0",
                      equations.mos_channel_psd(devices["gm_p"], devices["gamma_p"], temperature))

    # Common-emitter arm, base coupled from the inverter output, emitter bypassed
    gm, beta = devices["gm_arm"], devices["beta"]
    ic = devices["i_arm"]
    net.capacitor("o1", "bce", point.c_couple_units * CAP_UNIT_PF * 1e-12)
    resistor("xdut.xrbce", "bce", "0", BIAS["r_base_ce"] * factor)
    for arm, base, emitter, collector in (("ce", "bce", "ece", "cce"), ("cb", "0", "ecb", "ccb")):
        net.conductance(base, emitter, gm / beta)
        net.capacitor(base, emitter, devices["cpi"])
        net.capacitor(base, collector, devices["cmu"])
        net.capacitor(collector, "0", devices["ccs"] + sizing["collector_wiring_ff"] * 1e-15)
        net.vccs(collector, emitter, base, emitter, gm)
        net.noise_current(f"xdut.xcore.xq{arm}*", collector, emitter, equations.shot_psd(ic))
        net.noise_current(f"xdut.xcore.xq{arm}* base", base, emitter, equations.shot_psd(ic / beta))
        net.noise_current(f"xdut.xcore.xms{arm}*", emitter, "0",
                          equations.mos_channel_psd(devices["gm_sink"], devices["gamma_sink"], temperature))
        resistor(f"xdut.xcore.xr{arm}*", collector, "0", point.rc * factor)
    net.capacitor("ece", "0", point.cc)
    net.capacitor("o1", "ecb", point.cc)

    # Buffers, gates coupled from the collectors, into the 50 ohm ports
    outputs = {spec_side: name for name, spec_side in (("outp", "cb"), ("outn", "ce"))}
    for arm, collector in (("ce", "cce"), ("cb", "ccb")):
        gate, drain = f"g{arm}", outputs[arm]
        net.capacitor(collector, gate, point.buffer_cap_units * BUFFER_CAP_UNIT_PF * 1e-12)
        resistor(f"xdut.xrg{arm}", gate, "0", BIAS["r_gate_buffer"] * factor)
        net.capacitor(gate, "0", devices["cgs_buffer"] + sizing["buffer_gate_wiring_ff"] * 1e-15)
        net.capacitor(gate, drain, devices["cgd_buffer"])
        net.vccs(drain, "0", gate, "0", devices["gm_buffer"])
        net.conductance(drain, "0", devices["g_buffer"])
        net.capacitor(drain, "0", devices["c_buffer_out"])
        net.noise_current(f"xdut.xmb{arm}*", drain, "0",
                          equations.mos_channel_psd(devices["gm_buffer"], devices["gamma_buffer"], temperature))
        resistor(f"xdut.xrd{arm}", drain, "0", point.rd * factor)
        resistor("rop" if drain == "outp" else "ron", drain, "0", block["load_ohm"])
    return net


def band(spec, count=FREQUENCIES):
    low, high = spec["block"]["band_ghz"]
    return np.linspace(low, high, count) * 1e9


def evaluate(spec, tables, point, corner, frequencies=None, wiring=True):
    """Figures of the model at one corner over the band, with or without the wiring allowance"""
    frequencies = band(spec) if frequencies is None else frequencies
    devices = small_signal(spec, tables, point, corner)
    net = network(spec, point, devices, wiring)
    rs = spec["block"]["source_ohm"]
    s11, gain, imbalance, phase, nf, stages, parts = [], [], [], [], [], [], []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        volts = net.solve(omega, {"in": 1 / rs})
        vin, outp, outn = volts["in"], volts["outp"], volts["outn"]
        zin = 1 / (1 / (rs * vin) - 1 / rs)
        s11.append(equations.s11_db(zin, rs))
        gain.append(20 * math.log10(abs(2 * (outp - outn))))
        imbalance.append(abs(20 * math.log10(abs(outp) / abs(outn))))
        phase.append(180 - abs(math.degrees(np.angle(outp / outn))))
        noise = net.noise(omega, "outp", "outn")
        nf.append(10 * math.log10(noise["total"] / noise["rs"]))
        parts.append(noise)
        stages.append({"inverter": volts["o1"] / vin, "ce arm": volts["cce"] / volts["o1"],
                       "cb arm": volts["ccb"] / volts["o1"], "ce buffer": volts["outn"] / volts["cce"],
                       "cb buffer": volts["outp"] / volts["ccb"]})
    supply = devices["currents"]["idd"]
    return {"frequency": np.asarray(frequencies), "s11_db": np.array(s11), "gain_db": np.array(gain),
            "imbalance_db": np.array(imbalance), "phase_deg": np.array(phase), "nf_db": np.array(nf),
            "stages": stages, "noise": parts, "devices": devices, "idd_ma": supply * 1e3,
            "s11_max_db": max(s11), "gain_min_db": min(gain), "nf_max_db": max(nf)}


# Pick worst corners and margins
def worst(values, pick):
    """(corner, value) of the greatest (pick=max) or least (pick=min) value; a non-finite value is the worst"""
    if not values:
        raise SizingError("no corner to pick a worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            return name, value
    name = pick(values, key=values.get)
    return name, values[name]


def model_margin(spec, figures):
    """Least margin in dB of the modelled S11, NF and gain (less the gain margin kept) at one corner"""
    s11 = spec_module.row(spec, "sp.s11_max_db")
    gain = spec_module.row(spec, "sp.gain_min_db")
    nf = spec_module.row(spec, "noise.nf_max_db")
    margins = (s11["max"] - figures["s11_max_db"],
               figures["gain_min_db"] - gain["min"] - spec["sizing"]["gain_margin_db"],
               nf["max"] - figures["nf_max_db"])
    return min(margins) if all(math.isfinite(value) for value in margins) else -math.inf


def supply_margin(spec, tables, point):
    """Margin of the supply current at its worst corner that the tables reach, in tenths of the limit"""
    row = spec_module.row(spec, "op.idd_ma")
    currents = {}
    for corner in spec["corner"]:
        try:
            table_corner(spec, corner, tables)
        except SizingError:
            continue
        currents[corner["name"]] = bias(spec, tables, point, corner)["idd"] * 1e3
    name, value = worst(currents, max)
    return spec_module.margin(row, value) / (0.1 * row["max"]), name, value


def score(spec, tables, choice):
    """Least margin over the sizing corners of one choice, or -inf where it can't be sized"""
    try:
        point = choose(spec, tables, *choice)
        margins = [model_margin(spec, evaluate(spec, tables, point, corner_by_name(spec, name)))
                   for name in spec["sizing"]["corners"]]
        margins.append(supply_margin(spec, tables, point)[0])
    except (SizingError, tables_module.TablesError, equations.EquationError):
        return -math.inf
    return min(margins)


def search(spec, tables, log=print):
    """Scan the inverter gm/ID and buffer current, then the buffer gm/ID, then both again"""
    best = (10.0, 10.0, 400e-6)
    best_score = score(spec, tables, best)
    evaluations = 1
    for round_ in range(2):
        for gm_id_inverter in INVERTER_GM_ID:
            for current in BUFFER_CURRENT_UA:
                choice = (float(gm_id_inverter), best[1], current * 1e-6)
                value = score(spec, tables, choice)
                evaluations += 1
                if value > best_score:
                    best, best_score = choice, value
        for gm_id_buffer in BUFFER_GM_ID:
            choice = (best[0], float(gm_id_buffer), best[2])
            value = score(spec, tables, choice)
            evaluations += 1
            if value > best_score:
                best, best_score = choice, value
        log(f"astavi size: round {round_ + 1}: inverter gm/ID {best[0]:g}, buffer gm/ID {best[1]:g}, "
            f"buffer current {best[2] * 1e6:.0f} uA, least model margin {best_score:.2f} dB")
    if not math.isfinite(best_score):
        raise SizingError("no choice of the scan could be sized")
    return best, best_score, evaluations


# Write the design point in the format of designs/balun_lna.toml
def design_text(spec, point, source):
    """The first point as a design point, in the format that design.text writes"""
    sizing, block = spec["sizing"], spec["block"]

    def um(value):
        return round(value * 1e6, 4)

    couple = point.c_couple_units
    point_fields = {
        "block": {"name": block["name"], "kit": block["kit"], "iref_ua": block["iref_ua"]},
        "mirror_unit": dict(MIRROR_UNIT),
        "pmos_unit": dict(PMOS_UNIT),
        "bias": {"ref_units": REF_UNITS, "feed_units": FEED_UNITS, "pmos_diode_units": PMOS_DIODE_UNITS,
                 "pmos_inverter_units": point.pmos_inverter_units, "pmos_buffer_units": point.pmos_buffer_units,
                 "inverter_diode_w": um(point.inverter_diode_w), "inverter_diode_ng": 1,
                 "buffer_diode_w": um(point.buffer_diode_w), "buffer_diode_ng": 1, **CASCODES, **BIAS,
                 **ROW_DUMMIES},
        "inverter": {"wn": um(point.wn), "ngn": point.ngn, "wp": um(point.wp), "ngp": point.ngp,
                     "l": sizing["inverter_l"], "rf": point.rf, "c_gate_units": C_GATE_UNITS},
        "balun": {"ce_units": sizing["hbt_units"], "cb_units": sizing["hbt_units"], "nx": 1,
                  "ce_sink_units": point.sink_units, "cb_sink_units": point.sink_units, "rc": point.rc,
                  "rc_units": RC_UNITS, "rc_w": RC_W, "c_couple_units": couple, "c_bypass_units": couple,
                  "c_base_ce_units": couple, "hbt_dummies": HBT_DUMMIES, "rc_dummies": RC_DUMMIES,
                  "sink_dummies": SINK_DUMMIES},
        "buffer": {"ce_units": sizing["buffer_units"], "cb_units": sizing["buffer_units"], "w": um(point.buffer_w),
                   "ng": point.buffer_ng, "l": sizing["buffer_l"], "rd": point.rd, "rd_w": RD_W,
                   "c_couple_units": point.buffer_cap_units, "c_couple_unit_pf": BUFFER_CAP_UNIT_PF,
                   "dummies": BUFFER_DUMMIES},
        "ports": {"outp": "cb", "outn": "ce"},
        "capacitor": {"unit_pf": CAP_UNIT_PF},
        "resistor": {"w_bias": W_BIAS, "w_signal": W_SIGNAL},
    }
    return design_module.text(point_fields, [
        f"Design point of balun_lna, the first sizing, written by astavi size from {source}", "",
        "Widths and lengths are in um, resistances in ohm, capacitances in pF and",
        "currents in uA. Every *_units field is the number of repeated instances of",
        "one unit device, so each array can be changed alone."])


# Simulate the first point with the benches of the sign-off
STAGES = """
* Print the branch currents per unit and the stage gains
let inverter_ua = 1e6*@n.xdut.xmin.nsg13_lv_nmos[ids]
let arm_ce_unit_ua = 1e6*@q.xdut.xcore.xqce1.qnpn13g2[ic]
let arm_cb_unit_ua = 1e6*@q.xdut.xcore.xqcb1.qnpn13g2[ic]
let buffer_ce_unit_ua = 1e6*@n.xdut.xmbce1.nsg13_lv_nmos[ids]
let buffer_cb_unit_ua = 1e6*@n.xdut.xmbcb1.nsg13_lv_nmos[ids]
let v_out_v = v(xdut.o1)
let v_inverter_diode_v = v(xdut.nid)
print inverter_ua arm_ce_unit_ua arm_cb_unit_ua buffer_ce_unit_ua buffer_cb_unit_ua v_out_v v_inverter_diode_v
ac lin 6 0.5e9 3e9
let gain_inverter = mag(v(xdut.o1)/v(in))
let gain_ce_arm = mag(v(xdut.cce)/v(xdut.o1))
let gain_cb_arm = mag(v(xdut.ccb)/v(xdut.o1))
let gain_ce_buffer = mag(v(outn)/v(xdut.cce))
let gain_cb_buffer = mag(v(outp)/v(xdut.ccb))
let gain_inverter_low = gain_inverter[0]
let gain_inverter_high = gain_inverter[5]
let gain_ce_arm_low = gain_ce_arm[0]
let gain_ce_arm_high = gain_ce_arm[5]
let gain_cb_arm_low = gain_cb_arm[0]
let gain_cb_arm_high = gain_cb_arm[5]
let gain_ce_buffer_low = gain_ce_buffer[0]
let gain_ce_buffer_high = gain_ce_buffer[5]
let gain_cb_buffer_low = gain_cb_buffer[0]
let gain_cb_buffer_high = gain_cb_buffer[5]
print gain_inverter_low gain_inverter_high gain_ce_arm_low gain_ce_arm_high gain_cb_arm_low gain_cb_arm_high
print gain_ce_buffer_low gain_ce_buffer_high gain_cb_buffer_low gain_cb_buffer_high
"""
STAGE_FIGURES = ("idd_ma", "vce_max_v", "iref_headroom_v", "v_cascode_gate_v", "v_inverter_diode_v", "inverter_ua", "arm_ce_unit_ua", "arm_cb_unit_ua", "buffer_ce_unit_ua",
                 "buffer_cb_unit_ua", "v_out_v") + tuple(
    f"gain_{stage}_{edge}" for stage in ("inverter", "ce_arm", "cb_arm", "ce_buffer", "cb_buffer")
    for edge in ("low", "high"))


def bench_deck(bench, corner, options, extra=""):
    """A bench of the sign-off at one corner, with extra control lines before its .endc"""
    lines = Path(bench).read_text().splitlines()
    if not lines or ".control" not in lines or ".endc" not in lines:
        raise SizingError(f"{bench}: no .control block")
    body = lines[1:]
    end = body.index(".endc")
    body = body[:end] + extra.strip("\n").splitlines() + body[end:]
    try:
        head = [f"* astavi size: {Path(bench).stem} at {corner['name']}"] + kit.corner_lines(corner, options)
    except kit.KitError as error:
        raise SizingError(str(error)) from None
    head.append(".include cells.spice")
    return "\n".join(head + body) + "\n"


def printed(text, names, where):
    """Named figures that ngspice printed, each exactly once, or raise SizingError"""
    try:
        found = kit.printed(text, names, where)
    except kit.KitError as error:
        raise SizingError(str(error)) from None
    return {name: found[name] for name in names}


def run_ngspice(folder, deck, cells, timeout=600):
    """Run one deck in its own folder, return its output"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    try:
        run = kit.run_ngspice(folder, "run.sp", "run.log", timeout)
    except kit.KitError as error:
        raise SizingError(str(error)) from None
    if run.returncode != 0:
        raise SizingError(f"{folder}: ngspice exited {run.returncode}, see {folder / 'run.log'}")
    return run.stdout


def simulate(corner, cells, folder, benches, options):
    """op with the stage gains, ac, sp and noise of the first point at one corner"""
    name = corner["name"]
    out = {}
    out["op"] = operating_point(corner, cells, folder, benches, options)
    text = run_ngspice(folder / "ac", bench_deck(benches / "ac.sp", corner, options), cells)
    out["ac"] = printed(text, ("gain_min_db",), f"ac at {name}")
    run_ngspice(folder / "sp", bench_deck(benches / "sp.sp", corner, options), cells)
    try:
        band_data = rf.read_sdata(folder / "sp" / "band.dat")
        out["sp"] = rf.figures(band_data, rf.read_sdata(folder / "sp" / "wide.dat"))
        out["sp"]["s11_top_db"] = float(rf.db(band_data[1][-1, 0, 0]))
    except rf.RfError as error:
        raise SizingError(f"sp at {name}: {error}") from None
    run_ngspice(folder / "noise", bench_deck(benches / "noise.sp", corner, options), cells)
    try:
        result = noise_module.figures(noise_module.read_raw(folder / "noise" / "noise.raw"))
    except noise_module.NoiseError as error:
        raise SizingError(f"noise at {name}: {error}") from None
    out["noise"] = {"nf_max_db": result["nf_max_db"], "nf_worst_ghz": result["nf_worst_ghz"]}
    out["shares"] = dict(noise_module.arrays(dict(result["shares"])))
    return out


def operating_point(corner, cells, folder, benches, options):
    """The op bench alone at one corner"""
    text = run_ngspice(folder / "op", bench_deck(benches / "op.sp", corner, options, STAGES), cells)
    return printed(text, STAGE_FIGURES, f"op at {corner['name']}")


def flat(figures):
    """The figures of one corner by bench, {bench: {name: value}}, as {bench.name: value}"""
    return {f"{bench}.{name}": value for bench in spec_module.SIMULATED for name, value in figures.get(bench, {}).items()}


def share_table(model, simulated, shown=8):
    """Per-device shares of the output noise power at the top of the band, model beside simulation"""
    last = model["noise"][-1]
    total = last["total"]
    merged = {}
    for name, power in last.items():
        if name == "total":
            continue
        device = name.split(" ")[0]
        merged[device] = merged.get(device, 0.0) + 100 * power / total
    names = sorted(set(merged) | set(simulated), key=lambda key: -max(merged.get(key, 0), simulated.get(key, 0)))
    rows = ["| device | model (%) | ngspice (%) |", "|---|---|---|"]
    for name in names[:shown]:
        model_text = f"{merged[name]:.1f}" if name in merged else "not modelled"
        sim_text = f"{simulated[name]:.1f}" if name in simulated else "not listed"
        rows.append(f"| {name} | {model_text} | {sim_text} |")
    return rows


def report(spec, source, point, choice, search_score, evaluations, models, wired, simulated, misses, tables_folder):
    sizing = spec["sizing"]
    corners = sizing["corners"]
    first = corners[0]
    lines = [
        "# First sizing of balun_lna",
        "",
        f"This report is written by `astavi size {source}` with the tables in {tables_folder}. The sizing takes",
        "the equations of astavi/equations.py with the kit's gm/ID and gm/IC tables, and the figures beside",
        "them come from ngspice runs of the first point with the sign-off's op, ac, sp and noise benches",
        f"on the schematic, at {', '.join(corners)}.",
        "",
        "## Choices",
        "",
        f"The scan of {evaluations} choices of inverter gm/ID, buffer gm/ID and buffer current kept inverter",
        f"gm/ID {choice[0]:g}, buffer gm/ID {choice[1]:g} and a buffer current of {choice[2] * 1e6:.0f} uA, with",
        f"a least model margin of {search_score:.2f} over S11, NF and the gain less {sizing['gain_margin_db']:g} dB",
        "(in dB) and the supply current at its worst corner (in tenths of its limit).",
        f"The model carries {sizing['collector_wiring_ff']:g} fF of wiring on each collector, "
        f"{sizing['buffer_gate_wiring_ff']:g} fF on each buffer gate and {sizing['input_wiring_ff']:g} fF on the input.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| inverter Wn, Wp at L = {sizing['inverter_l']:g} um | {point.wn * 1e6:g} um, {point.wp * 1e6:g} um |",
        f"| RF from the match | {point.rf:g} ohm |",
        f"| RC, RD | {point.rc:g} ohm, {point.rd:g} ohm |",
        f"| Cc = Cb | {point.cc * 1e12:g} pF |",
        f"| buffer units | {sizing['buffer_units']} x {point.buffer_w * 1e6:g} um on {point.buffer_ng} fingers |",
        f"| emitter sinks | {point.sink_units} mirror units each |",
        "",
        f"## Branch currents at {first}",
        "",
        "The mirror ratios give the currents that the sizing aims at. The model puts every copy at its own VDS",
        "through the tables, so its column differs from the first where a copy sits at another VDS than its",
        "diode. Each diode is one finger of its copies. The tables are of ten-finger devices, so a device on",
        "fewer fingers (the buffer units and the PMOS mirror units) differs from them somewhat.",
        "",
        "| branch | mirror ratios (uA) | model (uA) | ngspice (uA) |",
        "|---|---|---|---|",
    ]
    op = simulated[first]["op"]
    scale = corner_by_name(spec, first)["params"]["iref_scale"]
    units, buffer_units = sizing["hbt_units"], sizing["buffer_units"]
    currents = models[first]["devices"]["currents"]
    nominal = (point.i_inverter + 2 * point.i_arm + 2 * point.i_buffer + point.i_bias) * scale
    lines += [
        f"| inverter | {point.i_inverter * scale * 1e6:.0f} | {currents['inverter'] * 1e6:.0f} | {op['inverter_ua']:.0f} |",
        f"| CE arm | {point.i_arm * scale * 1e6:.0f} | {currents['arm'] * 1e6:.0f} | {op['arm_ce_unit_ua'] * units:.0f} |",
        f"| CB arm | {point.i_arm * scale * 1e6:.0f} | {currents['arm'] * 1e6:.0f} | {op['arm_cb_unit_ua'] * units:.0f} |",
        f"| CE buffer | {point.i_buffer * scale * 1e6:.0f} | {currents['buffer'] * 1e6:.0f} | "
        f"{op['buffer_ce_unit_ua'] * buffer_units:.0f} |",
        f"| CB buffer | {point.i_buffer * scale * 1e6:.0f} | {currents['buffer'] * 1e6:.0f} | "
        f"{op['buffer_cb_unit_ua'] * buffer_units:.0f} |",
        f"| supply current with iref | {nominal * 1e6:.0f} | {currents['idd'] * 1e6:.0f} | {op['idd_ma'] * 1e3:.0f} |",
        "",
        "The cascodes set two levels of the bias. The model takes the feed cascode's gate as the stack of",
        "diodes at the current that the rppd from vdd leaves them, without the upper diode's body effect,",
        "and the inverter mirror diode's drain from the triode current of the device above it.",
        "",
        "| level | model (V) | ngspice (V) |",
        "|---|---|---|",
        f"| feed cascode gate | {currents['v_cascode_gate']:.3f} | {op['v_cascode_gate_v']:.3f} |",
        f"| inverter mirror diode drain | {currents['v_inverter_diode']:.3f} | {op['v_inverter_diode_v']:.3f} |",
        "",
        "## Figures at each corner",
        "",
        "The model and ngspice lines are on the schematic without wiring. The line with wiring adds the",
        "allowance of the specification, which the scan sized for.",
        "",
        "| corner | inverter out (V) | S11 max (dB) | gain min (dB) | NF max (dB) | gain imbalance (dB) | phase imbalance (deg) "
        f"| S11 at {spec['block']['band_ghz'][1]:g} GHz (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in corners:
        sim = simulated[name]
        for label, model in (("model", models[name]), ("model with wiring", wired[name])):
            lines.append(
                f"| {name} {label} | {model['devices']['v_out']:.3f} | {model['s11_max_db']:.2f} | "
                f"{model['gain_min_db']:.2f} | {model['nf_max_db']:.2f} | {max(model['imbalance_db']):.3f} | "
                f"{max(model['phase_deg']):.2f} | {model['s11_db'][-1]:.2f} |")
            if label == "model":
                lines.append(
                    f"| {name} ngspice | {sim['op']['v_out_v']:.3f} | {sim['sp']['s11_max_db']:.2f} | "
                    f"{sim['sp']['gain_min_db']:.2f} | {sim['noise']['nf_max_db']:.2f} | "
                    f"{sim['sp']['gain_imbalance_db']:.3f} | {sim['sp']['phase_imbalance_deg']:.2f} | "
                    f"{sim['sp']['s11_top_db']:.2f} |")
    lines += ["", "## Stage gains", "",
              "Magnitudes of each stage's voltage gain at the band edges, from the model without wiring and from",
              "ngspice (.ac of the op bench's circuit).",
              "", "| corner | edge | inverter | CE arm | CB arm | CE buffer | CB buffer |", "|---|---|---|---|---|---|---|"]
    for name in corners:
        for edge, index in (("low", 0), ("high", -1)):
            stages = models[name]["stages"][index]
            model = " | ".join(f"{abs(stages[key]):.2f}" for key in ("inverter", "ce arm", "cb arm", "ce buffer", "cb buffer"))
            sim = " | ".join(f"{simulated[name]['op'][f'gain_{key}_{edge}']:.2f}"
                             for key in ("inverter", "ce_arm", "cb_arm", "ce_buffer", "cb_buffer"))
            lines.append(f"| {name} model | {edge} | {model} |")
            lines.append(f"| {name} ngspice | {edge} | {sim} |")
    for name in corners:
        lines += ["", f"## Noise at {name}", "",
                  f"Shares of the output noise power at {spec['block']['band_ghz'][1]:g} GHz. The model takes each",
                  "MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,",
                  "and every resistor, and leaves out the HBTs' base resistance.", ""]
        lines += share_table(models[name], simulated[name]["shares"])
    lines += ["", f"## Rows at {first}", "",
              "| row | figure | limit | ngspice | met |", "|---|---|---|---|---|"]
    sim = simulated[first]
    for row in spec_module.simulated_rows(spec):
        value = flat(sim).get(row["figure"], math.nan)
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        met = "yes" if spec_module.margin(row, value) >= 0 else "no (miss)"
        lines.append(f"| {row['name']} | {row['figure']} | {limit} | {value:.4g} | {met} |")
    skipped = [row["name"] for row in spec["row"] if row not in spec_module.simulated_rows(spec)]
    lines += ["", f"The rows {', '.join(skipped)} are not checked by the first sizing, because their benches",
              "(tran, twotone) or their mismatch samples are not run here.",
              "", f"Rows missed at {first}: {len(misses)}."]
    for row, value in misses:
        lines.append(f"- {row['name']}: {value:.4g}")
    return "\n".join(lines) + "\n"


def supply_report(spec, modelled, supplies):
    """Supply current and VCE of the first point at every corner of the specification"""
    row = spec_module.row(spec, "op.idd_ma")
    lines = ["", "## Supply current at every corner", "",
             "The op bench runs at every corner of the specification. The model reaches the corners whose process,",
             "HBT corner and temperature the tables hold.", "",
             "| corner | model (mA) | ngspice (mA) | VCE max (V) | within the limit |", "|---|---|---|---|---|"]
    for corner in spec["corner"]:
        name = corner["name"]
        model = f"{modelled[name]:.2f}" if name in modelled else "not reached"
        value = supplies[name]["idd_ma"]
        met = "yes" if spec_module.margin(row, value) >= 0 else "no (miss)"
        lines.append(f"| {name} | {model} | {value:.2f} | {supplies[name]['vce_max_v']:.3f} | {met} |")
    name, value = worst({key: supplies[key]["idd_ma"] for key in supplies}, max)
    lines += ["", f"The largest supply current is {value:.2f} mA at {name}, against at most {row['max']:g} mA."]
    return "\n".join(lines) + "\n"


def spice_options(config):
    """The [spice] options of the sign-off configuration, which every bench run takes"""
    from . import config as config_module
    try:
        table = config_module.read_toml(config)
    except config_module.ConfigError as error:
        raise SizingError(str(error)) from None
    return table.get("spice", {}).get("options", "")


def run(spec_path, tables_folder, out, config, jobs=3, log=print):
    """Size, write first.toml, simulate it and write the report; return the rows missed at the first corner"""
    from concurrent.futures import ThreadPoolExecutor

    from . import netlist

    spec = spec_module.load(spec_path)
    options = spice_options(config)
    tables = tables_module.load(tables_folder)
    log(f"astavi size: scanning the design choices of {spec_path}")
    choice, search_score, evaluations = search(spec, tables, log)
    point = choose(spec, tables, *choice)

    # Write the design point and check that it reads back as one
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    design_path = out / "first.toml"
    design_path.write_text(design_text(spec, point, spec_path))
    try:
        design = design_module.load(design_path)
    except design_module.DesignError as error:
        raise SizingError(f"the first point does not read back: {error}") from None
    log(f"astavi size: wrote {design_path}")
    written = point_from_design(design, spec)
    written.gm_id_inverter, written.gm_id_buffer = point.gm_id_inverter, point.gm_id_buffer
    point = written
    names = spec["sizing"]["corners"]
    models = {name: evaluate(spec, tables, point, corner_by_name(spec, name), wiring=False) for name in names}
    wired = {name: evaluate(spec, tables, point, corner_by_name(spec, name)) for name in names}
    cells_folder = out / "first" / "netlist"
    cells = "".join(path.read_text() for path in netlist.write(design, cells_folder))

    # Simulate the first point, one ngspice at a time for each corner
    benches = Path(config).resolve().parent.parent / "benches"
    corners = [corner_by_name(spec, name) for name in spec["sizing"]["corners"]]
    log(f"astavi size: simulating {design_path} at {', '.join(spec['sizing']['corners'])}")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: simulate(corner, cells, out / "first" / corner["name"], benches,
                                                        options), corners))
        others = [corner for corner in spec["corner"] if corner["name"] not in names]
        points = list(pool.map(lambda corner: operating_point(corner, cells, out / "first" / corner["name"], benches,
                                                              options), others))
    simulated = {corner["name"]: result for corner, result in zip(corners, results)}
    supplies = {corner["name"]: result["op"] for corner, result in zip(corners, results)}
    supplies.update({corner["name"]: result for corner, result in zip(others, points)})
    modelled = {}
    for corner in spec["corner"]:
        try:
            modelled[corner["name"]] = bias(spec, tables, point, corner)["idd"] * 1e3
        except SizingError:
            continue
    misses = spec_module.row_misses(spec, flat(simulated[corners[0]["name"]]))
    report_path = out / "first.md"
    report_path.write_text(report(spec, spec_path, point, choice, search_score, evaluations, models, wired,
                                  simulated, misses, tables_folder) + supply_report(spec, modelled, supplies))
    log(f"astavi size: wrote {report_path}")
    for name in spec["sizing"]["corners"]:
        model, sim = models[name], simulated[name]
        log(f"astavi size: {name}: S11 {model['s11_max_db']:.2f} / {sim['sp']['s11_max_db']:.2f} dB, "
            f"gain {model['gain_min_db']:.2f} / {sim['sp']['gain_min_db']:.2f} dB, "
            f"NF {model['nf_max_db']:.2f} / {sim['noise']['nf_max_db']:.2f} dB, "
            f"idd {model['idd_ma']:.2f} / {sim['op']['idd_ma']:.2f} mA (model / ngspice)")
    for row, value in misses:
        log(f"astavi size: row {row['name']} missed at {corners[0]['name']}: {value:.4g}")
    return misses


def point_from_design(design, spec):
    """The Point of a design point as written, with its branch currents from the mirror ratios"""
    bias, inverter, balun, buffer = design["bias"], design["inverter"], design["balun"], design["buffer"]
    iref = design["block"]["iref_ua"] * 1e-6
    unit = iref / bias["ref_units"]
    feed = unit * bias["feed_units"]
    pmos_unit = feed / bias["pmos_diode_units"]
    inverter_diode = bias["pmos_inverter_units"] * pmos_unit
    buffer_diode = bias["pmos_buffer_units"] * pmos_unit
    if balun["ce_units"] != balun["cb_units"] or buffer["ce_units"] != buffer["cb_units"]:
        raise SizingError("the model takes arms and buffers of equal unit counts")
    if balun["ce_sink_units"] != balun["cb_sink_units"] or balun["c_couple_units"] != balun["c_bypass_units"]:
        raise SizingError("the model takes equal emitter sinks and Cc = Cb")
    if design["mirror_unit"] != MIRROR_UNIT or design["capacitor"]["unit_pf"] != CAP_UNIT_PF:
        raise SizingError("the model takes the drawn mirror unit and 5 pF capacitor units")
    if (spec["sizing"]["hbt_units"], spec["sizing"]["buffer_units"]) != (balun["ce_units"], buffer["ce_units"]):
        raise SizingError("the unit counts of the design point differ from the specification's [sizing]")
    return Point(
        i_inverter=inverter_diode * inverter["wn"] / bias["inverter_diode_w"],
        i_arm=unit * balun["ce_sink_units"],
        i_buffer=buffer_diode * buffer["ce_units"] * buffer["w"] / bias["buffer_diode_w"],
        i_bias=iref + feed + inverter_diode + buffer_diode,
        wn=inverter["wn"] * 1e-6, wp=inverter["wp"] * 1e-6, ngn=inverter["ngn"], ngp=inverter["ngp"],
        rf=inverter["rf"], rc=balun["rc"], rd=buffer["rd"], cc=balun["c_couple_units"] * CAP_UNIT_PF * 1e-12,
        c_couple_units=balun["c_couple_units"], buffer_w=buffer["w"] * 1e-6, buffer_ng=buffer["ng"],
        buffer_cap_units=buffer["c_couple_units"], pmos_inverter_units=bias["pmos_inverter_units"],
        inverter_diode_w=bias["inverter_diode_w"] * 1e-6, pmos_buffer_units=bias["pmos_buffer_units"],
        buffer_diode_w=bias["buffer_diode_w"] * 1e-6, sink_units=balun["ce_sink_units"], gm_id_inverter=math.nan,
        gm_id_buffer=math.nan)
