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
             "buffer_diode_ng", "r_gate_inverter", "r_base_ce", "r_base_supply",
             "r_gate_buffer", "c_base_units"),
    "inverter": ("wn", "ngn", "wp", "ngp", "l", "rf", "c_gate_units"),
    "balun": ("ce_units", "cb_units", "nx", "ce_sink_units", "cb_sink_units", "rc", "rc_units",
              "rc_w", "c_couple_units", "c_bypass_units", "c_base_ce_units", "hbt_dummies",
              "rc_dummies", "sink_dummies"),
    "buffer": ("ce_units", "cb_units", "w", "ng", "l", "rd", "rd_w", "c_couple_units",
               "c_couple_unit_pf"),
    "ports": ("outp", "outn"),
    "capacitor": ("unit_pf",),
    "resistor": ("w_bias", "w_signal"),
}

# Sheet resistance and head resistance of rppd at the typical corner
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_DW = 0.006
MIM_DENSITY = 1.5e-3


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
    for section, names in REQUIRED.items():
        for name in names:
            value = design[section][name]
            if section in ("block", "ports") and name in ("name", "kit", "outp", "outn"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{path}: [{section}] {name} must be a number, not {value!r}")
            if name.endswith("dummies"):
                if not isinstance(value, int) or value < 0:
                    raise DesignError(f"{path}: [{section}] {name} must be a whole number")
            elif name.endswith(("units", "ng", "nx")):
                if not isinstance(value, int) or value < 1:
                    raise DesignError(f"{path}: [{section}] {name} must be a whole number of at least 1")
            elif value <= 0:
                raise DesignError(f"{path}: [{section}] {name} must be positive")
    if sorted((design["ports"]["outp"], design["ports"]["outn"])) != ["cb", "ce"]:
        raise DesignError(f"{path}: [ports] outp and outn must name the arms 'cb' and 'ce'")
    return design


def rppd_length(resistance, width):
    """Drawn length in um of an rppd of this resistance and width, on a 5 nm grid"""
    body = resistance - 2 * RPPD_HEAD / width
    length = round(body * (width + RPPD_DW) / RPPD_SHEET / 0.005) * 0.005
    if length < 0.5:
        raise DesignError(f"rppd of {resistance} ohm at w = {width} um would be shorter than 0.5 um")
    return length


def cmim_side(capacitance_pf):
    """Side in um of a square cap_cmim of this capacitance, on a 5 nm grid"""
    side = round(math.sqrt(capacitance_pf * 1e-12 / (MIM_DENSITY * 1e-12)) / 0.005) * 0.005
    if not 1.14 <= side <= 75.0:
        raise DesignError(f"cap_cmim of {capacitance_pf} pF needs a side of {side:.2f} um, out of 1.14 to 75 um")
    return side
