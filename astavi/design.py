"""Design point reading"""
import math
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)

# Fields that every design point must hold, by section
REQUIRED = {
    "block": ("name", "kit", "iref_ua"),
    "mirror_unit": ("w", "l", "ng"),
    "pmos_unit": ("w", "l", "ng"),
    "bias": ("ref_units", "feed_units", "pmos_diode_units", "pmos_inverter_units",
             "pmos_buffer_units", "inverter_diode_w", "inverter_diode_ng", "buffer_diode_w",
             "buffer_diode_ng", "feed_cascode_units", "cascode_bias_units", "r_cascode_bias",
             "inverter_cascode_units", "r_gate_inverter", "r_base_ce", "r_base_supply",
             "r_gate_buffer", "c_base_units", "pmos_dummies", "mirror_dummies", "diode_dummies"),
    "inverter": ("wn", "ngn", "wp", "ngp", "l", "rf", "c_gate_units"),
    "balun": ("ce_units", "cb_units", "nx", "ce_sink_units", "cb_sink_units", "rc", "rc_units",
              "rc_w", "c_couple_units", "c_bypass_units", "c_base_ce_units", "hbt_dummies",
              "rc_dummies", "sink_dummies"),
    "buffer": ("ce_units", "cb_units", "w", "ng", "l", "rd", "rd_w", "c_couple_units",
               "c_couple_unit_pf", "dummies"),
    "ports": ("outp", "outn"),
    "capacitor": ("unit_pf",),
    "resistor": ("w_bias", "w_signal"),
}

# Notes that a written design point carries beside its fields
NOTES = {
    ("bias", "ref_units"): "reference diode at the iref port",
    ("bias", "feed_units"): "NMOS copy that feeds the PMOS diode",
    ("bias", "inverter_diode_w"): "NMOS diode of the inverter mirror, ratio wn / inverter_diode_w",
    ("bias", "buffer_diode_w"): "NMOS diode of the buffer mirror",
    ("bias", "feed_cascode_units"): "mirror units of the cascode above the feed",
    ("bias", "cascode_bias_units"): "stacked mirror-unit diodes at the feed cascode's gate",
    ("bias", "r_cascode_bias"): "rppd from vdd to that stack",
    ("bias", "inverter_cascode_units"): "inverter-diode units above that diode, gate at vdd",
    ("bias", "r_base_supply"): "rppd from vdd to the decoupled base node",
    ("bias", "c_base_units"): "cap_cmim units on the base node",
    ("bias", "pmos_dummies"): "PMOS-unit dummies at the ends of the PMOS mirror row, on vdd",
    ("bias", "mirror_dummies"): "mirror-unit dummies at the ends of the NMOS bias row, on vss",
    ("bias", "diode_dummies"): "inverter-diode dummies at the ends of the diode row, on vss",
    ("inverter", "c_gate_units"): "cap_cmim units from in to the NMOS gate",
    ("balun", "ce_units"): "npn13G2 units of the common-emitter arm",
    ("balun", "cb_units"): "npn13G2 units of the common-base arm",
    ("balun", "ce_sink_units"): "mirror units of the CE emitter sink",
    ("balun", "cb_sink_units"): "mirror units of the CB emitter sink",
    ("balun", "rc"): "collector load of each arm",
    ("balun", "rc_units"): "series rppd units of each collector load",
    ("balun", "c_couple_units"): "Cc, cap_cmim units from the inverter output to the CB emitter",
    ("balun", "c_bypass_units"): "Cb, cap_cmim units from the CE emitter to vss",
    ("balun", "c_base_ce_units"): "cap_cmim units from the inverter output to the CE base",
    ("balun", "hbt_dummies"): "npn13G2 dummies of the arm array, all terminals on vss",
    ("balun", "rc_dummies"): "rppd dummies beside the collector loads",
    ("balun", "sink_dummies"): "mirror-unit dummies beside the emitter sinks",
    ("buffer", "ce_units"): "NMOS units of the buffer on the CE side",
    ("buffer", "cb_units"): "NMOS units of the buffer on the CB side",
    ("buffer", "c_couple_units"): "cap_cmim units from each collector to its buffer gate",
    ("buffer", "dummies"): "buffer-unit dummies of each buffer, half at each end of its row, on vss",
    ("capacitor", "unit_pf"): "value of one cap_cmim unit where a field gives only units",
    ("resistor", "w_bias"): "width of the large bias resistors",
    ("resistor", "w_signal"): "width of RF",
    ("ports", "outp"): "the non-inverting output is the CB side in the drawn block",
}
SECTION_NOTES = {
    "mirror_unit": "NMOS unit of the reference diode, the emitter sinks and the mirror feed",
    "pmos_unit": "PMOS unit of the bias mirror",
}

# Text fields; every other field is a number
TEXTS = {("block", "name"), ("block", "kit"), ("ports", "outp"), ("ports", "outn")}

# Whole-number fields of each section, with the least value of each
INTEGERS = {
    "mirror_unit": {"ng": 1},
    "pmos_unit": {"ng": 1},
    "bias": {"ref_units": 1, "feed_units": 1, "pmos_diode_units": 1, "pmos_inverter_units": 1,
             "pmos_buffer_units": 1, "inverter_diode_ng": 1, "buffer_diode_ng": 1, "feed_cascode_units": 1,
             "cascode_bias_units": 1, "inverter_cascode_units": 1, "c_base_units": 1, "pmos_dummies": 0,
             "mirror_dummies": 0, "diode_dummies": 0},
    "inverter": {"ngn": 1, "ngp": 1, "c_gate_units": 1},
    "balun": {"ce_units": 1, "cb_units": 1, "nx": 1, "ce_sink_units": 1, "cb_sink_units": 1, "rc_units": 1,
              "c_couple_units": 1, "c_bypass_units": 1, "c_base_ce_units": 1, "hbt_dummies": 0,
              "rc_dummies": 0, "sink_dummies": 0},
    "buffer": {"ce_units": 1, "cb_units": 1, "ng": 1, "c_couple_units": 1, "dummies": 0},
}

# MOS devices as (width, fingers, length) fields; a diode takes its length from the devices it feeds
MOS = {
    "mirror unit": (("mirror_unit", "w"), ("mirror_unit", "ng"), ("mirror_unit", "l")),
    "PMOS unit": (("pmos_unit", "w"), ("pmos_unit", "ng"), ("pmos_unit", "l")),
    "inverter NMOS": (("inverter", "wn"), ("inverter", "ngn"), ("inverter", "l")),
    "inverter PMOS": (("inverter", "wp"), ("inverter", "ngp"), ("inverter", "l")),
    "inverter mirror diode": (("bias", "inverter_diode_w"), ("bias", "inverter_diode_ng"), ("inverter", "l")),
    "buffer mirror diode": (("bias", "buffer_diode_w"), ("bias", "buffer_diode_ng"), ("buffer", "l")),
    "buffer unit": (("buffer", "w"), ("buffer", "ng"), ("buffer", "l")),
}

# rppd devices as (resistance, series units or None, width) fields
RESISTORS = {
    "collector load": (("balun", "rc"), ("balun", "rc_units"), ("balun", "rc_w")),
    "feedback resistor": (("inverter", "rf"), None, ("resistor", "w_signal")),
    "buffer drain load": (("buffer", "rd"), None, ("buffer", "rd_w")),
    "inverter gate resistor": (("bias", "r_gate_inverter"), None, ("resistor", "w_bias")),
    "CE base resistor": (("bias", "r_base_ce"), None, ("resistor", "w_bias")),
    "base supply resistor": (("bias", "r_base_supply"), None, ("resistor", "w_bias")),
    "buffer gate resistor": (("bias", "r_gate_buffer"), None, ("resistor", "w_bias")),
    "cascode bias resistor": (("bias", "r_cascode_bias"), None, ("resistor", "w_bias")),
}

# cap_cmim unit values in pF
CAPACITORS = {"capacitor unit": ("capacitor", "unit_pf"), "buffer coupling unit": ("buffer", "c_couple_unit_pf")}

# Limits of the kit: the PCell limits nmos_minL, pmos_minL, nmos_minW and pmos_minW (a finger's width),
# rppd_minW and rppd_minL, and the cap_cmim side from the rules MIM.a (least width) and MIM.g (largest
# area, 5625 um2)
MOS_MIN_L = 0.13
MOS_MIN_W = 0.15
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5
CMIM_MIN_SIDE = 1.14
CMIM_MAX_SIDE = 75.0

# Sheet resistance and head resistance of rppd at the typical corner
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_DW = 0.006
MIM_DENSITY = 1.5e-3

# Slack on a kit limit for values read from decimal text
EPSILON = 1e-9


class DesignError(Exception):
    pass


def load(path):
    """Read and check a design point, or raise DesignError"""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML design point ({error})") from None

    # Check sections and fields
    for section, names in REQUIRED.items():
        if not isinstance(design.get(section), dict):
            raise DesignError(f"{path}: section [{section}] is missing")
        for name in names:
            if name not in design[section]:
                raise DesignError(f"{path}: [{section}] has no field {name}")
    kit = design["block"]["kit"]
    if kit not in KITS:
        raise DesignError(f"{path}: kit {kit!r} is not on this machine (known: {', '.join(KITS)})")

    # Check every number, and every whole number against its least value
    for section, names in REQUIRED.items():
        for name in names:
            if (section, name) in TEXTS:
                continue
            value = design[section][name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{path}: [{section}] {name} must be a number, not {value!r}")
            least = INTEGERS.get(section, {}).get(name)
            if least is None:
                if value <= 0:
                    raise DesignError(f"{path}: [{section}] {name} must be positive, not {value!r}")
            elif not isinstance(value, int) or value < least:
                raise DesignError(f"{path}: [{section}] {name} must be a whole number of at least {least}, "
                                  f"not {value!r}")
    if sorted((design["ports"]["outp"], design["ports"]["outn"])) != ["cb", "ce"]:
        raise DesignError(f"{path}: [ports] outp and outn must name the arms 'cb' and 'ce'")
    check_devices(design, path)
    return design


def check_devices(design, path):
    """Refuse a device that the kit can't draw, naming its field"""
    def value(key):
        return design[key[0]][key[1]]

    def name(key):
        return f"[{key[0]}] {key[1]}"

    # Check the MOS lengths and finger widths
    for device, (width, fingers, length) in MOS.items():
        if value(length) < MOS_MIN_L - EPSILON:
            raise DesignError(f"{path}: {name(length)} = {value(length):g} um gives the {device} a length under "
                              f"the kit's least MOS length of {MOS_MIN_L:g} um")
        finger = value(width) / value(fingers)
        if finger < MOS_MIN_W - EPSILON:
            raise DesignError(f"{path}: {name(width)} = {value(width):g} um on {value(fingers)} fingers gives the "
                              f"{device} fingers of {finger:g} um, under the kit's least of {MOS_MIN_W:g} um")

    # Check that every rppd unit can be drawn
    for device, (resistance, units, width) in RESISTORS.items():
        if value(width) < RPPD_MIN_W - EPSILON:
            raise DesignError(f"{path}: {name(width)} = {value(width):g} um gives the {device} a width under "
                              f"the kit's least rppd width of {RPPD_MIN_W:g} um")
        unit = value(resistance) / (value(units) if units else 1)
        try:
            rppd_length(unit, value(width))
        except DesignError as error:
            raise DesignError(f"{path}: {name(resistance)}, the {device}: {error}") from None

    # Check that every cap_cmim unit can be drawn
    for device, key in CAPACITORS.items():
        try:
            cmim_side(value(key))
        except DesignError as error:
            raise DesignError(f"{path}: {name(key)}, the {device}: {error}") from None


def rppd_length(resistance, width):
    """Drawn length in um of an rppd of this resistance and width, on a 5 nm grid"""
    body = resistance - 2 * RPPD_HEAD / width
    length = round(body * (width + RPPD_DW) / RPPD_SHEET / 0.005) * 0.005
    if length < RPPD_MIN_L - EPSILON:
        raise DesignError(f"rppd of {resistance:g} ohm at w = {width:g} um would be {length:.3f} um long, "
                          f"under the kit's least of {RPPD_MIN_L:g} um")
    return length


def cmim_side(capacitance_pf):
    """Side in um of a square cap_cmim of this capacitance, on a 5 nm grid"""
    side = round(math.sqrt(capacitance_pf * 1e-12 / (MIM_DENSITY * 1e-12)) / 0.005) * 0.005
    if not CMIM_MIN_SIDE - EPSILON <= side <= CMIM_MAX_SIDE + EPSILON:
        raise DesignError(f"cap_cmim of {capacitance_pf:g} pF needs a side of {side:.3f} um, out of the kit's "
                          f"{CMIM_MIN_SIDE:g} to {CMIM_MAX_SIDE:g} um")
    return side


def text(design, head):
    """A design point as TOML, the sections and fields in the order of REQUIRED, after head as comment lines"""
    lines = [f"# {line}" if line else "#" for line in head]
    for section, names in REQUIRED.items():
        lines.append("")
        if section in SECTION_NOTES:
            lines.append(f"# {SECTION_NOTES[section]}")
        lines.append(f"[{section}]")
        for name in names:
            value = design[section][name]
            if isinstance(value, str):
                field = f'{name} = "{value}"'
            elif isinstance(value, float):
                field = f"{name} = {value:.6g}" if value != int(value) else f"{name} = {value:.1f}"
            else:
                field = f"{name} = {value}"
            note = NOTES.get((section, name))
            lines.append(f"{field:<23} # {note}" if note else field)
    return "\n".join(lines) + "\n"
