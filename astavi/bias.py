"""Branch currents of balun_lna from the mirror ratios"""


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
