"""Branch currents of balun_lna from the mirror ratios"""
import math


def branch_currents(design, iref_scale=1.0):
    """Ideal branch currents in mA: iref times the drawn mirror ratios, no output conductance"""
    bias, inverter, balun, buffer = design["bias"], design["inverter"], design["balun"], design["buffer"]
    iref = design["block"]["iref_ua"] * 1e-3 * iref_scale

    # Walk the mirror chain from the reference diode
    unit_current = iref / bias["ref_units"]
    feed = unit_current * bias["feed_units"]
    pmos_unit_current = feed / bias["pmos_diode_units"]
    inverter_diode = pmos_unit_current * bias["pmos_inverter_units"]
    buffer_diode = pmos_unit_current * bias["pmos_buffer_units"]
    buffer_ratio = buffer["w"] / bias["buffer_diode_w"]

    return {
        "reference": iref,
        "feed": feed,
        "inverter_diode": inverter_diode,
        "buffer_diode": buffer_diode,
        "inverter": inverter_diode * inverter["wn"] / bias["inverter_diode_w"],
        "ce_arm": unit_current * balun["ce_sink_units"],
        "cb_arm": unit_current * balun["cb_sink_units"],
        "ce_buffer": buffer_diode * buffer_ratio * buffer["ce_units"],
        "cb_buffer": buffer_diode * buffer_ratio * buffer["cb_units"],
    }


def supply_current(design, iref_scale=1.0):
    """Ideal supply current in mA, as the specification counts it (vdd plus the reference)"""
    return sum(branch_currents(design, iref_scale).values())


def saturation_misses(rows, margin=0.0, by_design=(), expected=()):
    """Devices whose VDS minus VDSAT lies under margin, as (corner, device, VDS - VDSAT), least first

    rows maps (corner, device) to (vds, vdsat) in V, PMOS by magnitude. A pair of expected that
    rows lacks, a missing value and a non-finite value are misses with the figure None, and come
    first. Devices of by_design are left out unless a value of theirs is missing.
    """
    found = []
    for key in dict.fromkeys(list(rows) + list(expected)):
        corner, device = key
        pair = rows.get(key)
        values = pair if isinstance(pair, (tuple, list)) and len(pair) == 2 else (None, None)
        usable = all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                     for value in values)
        if not usable:
            found.append((corner, device, None))
            continue
        headroom = values[0] - values[1]
        if headroom < margin and device not in by_design:
            found.append((corner, device, headroom))

    # Put the pairs without a figure first, then the least headroom
    return sorted(found, key=lambda miss: (miss[2] is not None, miss[2] if miss[2] is not None else 0.0))
