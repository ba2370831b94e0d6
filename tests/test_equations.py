"""Tests of the balun LNA equations"""
import cmath
import math
import os
import re
import subprocess

import numpy as np
import pytest

from astavi import equations
from astavi import kit as kit_module
from astavi.equations import EquationError
from conftest import have

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")

# ngspice runs at 27 C unless told otherwise
ROOM = 300.15

# Ideal feedback inverter near the probe point: gm of both devices, their output resistance, RF
GM = 0.065
RO = 240.0
RF = 300.0
LOADS = (206.0, 100.0)
CGS = 200e-15
CGD = 100e-15
CL = 40e-15

# One arm of the balun: an HBT at 0.3 mA, its coupling and bypass, its collector
GM_HBT = 0.0116
BETA = 100.0
ALPHA = BETA / (BETA + 1)
CPI = 60e-15
CB = 10e-12
CC = 10e-12
RC = 800.0
C_COLLECTOR = 100e-15

# Kit inverter of the probe point, biased for about 5 mA at tt
KIT_VDD = 1.2
KIT_VBN = 0.72
KIT_RBN = 10e6
KIT_REPLICA_VDS = 0.6
WN = 80e-6
WP = 160e-6
KIT_PARAMETERS = ("gm", "gds", "ids", "cgg", "cgd", "cdd", "cdg", "cgsol", "cgdol", "cjd")


def relative(found, expected):
    return abs(found - expected) / abs(expected)


def degrees(value):
    return math.degrees(cmath.phase(value))


def phase_gap(found, expected):
    """Difference of the phases of two complex numbers in degrees, wrapped to +-180"""
    return (degrees(found) - degrees(expected) + 180) % 360 - 180


def spice(value):
    return f"{value:.17g}"


def printed(text):
    """Values that ngspice's print wrote as 'name = value' or 'name = real,imaginary'"""
    values = {}
    for name, real, imaginary in re.findall(r"^(\S+) = (\S+?)(?:,(\S+))?$", text, re.M):
        value = complex(float(real), float(imaginary)) if imaginary else float(real)
        assert name not in values or values[name] == value, f"ngspice printed {name} twice with other values"
        values[name] = value
    return values


def value(values, name):
    assert name in values, f"ngspice printed no {name}; it printed {', '.join(sorted(values)) or 'nothing'}"
    found = values[name]
    assert cmath.isfinite(found), f"ngspice printed {name} = {found}"
    return found


def run_ngspice(folder, title, body, control, kit=False):
    """Run a deck in batch mode with one thread and return what its print lines wrote"""
    assert have("ngspice"), "ngspice is not on the PATH, so the equations cannot be compared with a simulation"
    folder.mkdir(parents=True, exist_ok=True)
    text = f"* {title}\n{body.strip()}\n.control\n{control.strip()}\n.endc\n.end\n"
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        assert os.path.isfile(SPICEINIT), f"{SPICEINIT}: the kit's ngspice init file is missing"
        environment.update(PDK_ROOT=os.path.dirname(KIT), PDK=os.path.basename(KIT))
    kit_module.init_file(folder, kit)
    print(f"running ngspice -b deck.sp in {folder} ({title})")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, f"ngspice exited {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    return printed(run.stdout)


# Push-pull transconductance (Section II)

def test_push_pull_hand():
    # 30 mS + 25 mS = 55 mS
    assert equations.push_pull_gm(30e-3, 25e-3) == pytest.approx(30e-3 + 25e-3, rel=1e-15)

    # kp wp / (kn wn) = (100 uA/V2 * 160 um) / (400 uA/V2 * 80 um) = 0.5, sqrt 0.70711, efficiency 1.70711
    kn, wn, kp, wp = 400e-6, 80e-6, 100e-6, 160e-6
    expected = 1 + math.sqrt((kp * wp) / (kn * wn))
    found = equations.efficiency(kn, wn, kp, wp)
    print(f"efficiency {found:.5f}, from the square law {expected:.5f}")
    assert found == pytest.approx(expected, rel=1e-15)
    assert 1.70710 < found < 1.70712

    # Wp = Wn Kn / Kp = 80 um * 400 / 100 = 320 um, where the efficiency is 1 + sqrt(1) = 2
    balanced = equations.balanced_pmos_width(wn, kn, kp)
    assert balanced == pytest.approx(wn * kn / kp, rel=1e-15)
    assert equations.efficiency(kn, wn, kp, balanced) == pytest.approx(2.0, abs=4 * np.finfo(float).eps)


def test_efficiency_grows_with_the_pmos():
    # A wider PMOS gives a larger factor, in both orders of the two widths
    narrow, wide = equations.efficiency(1e-4, 1e-5, 1e-4, 1e-5), equations.efficiency(1e-4, 1e-5, 1e-4, 4e-5)
    assert narrow == pytest.approx(2.0) and wide == pytest.approx(3.0)
    assert equations.efficiency(1e-4, 4e-5, 1e-4, 1e-5) == pytest.approx(1.5)


# Feedback inverter (Section II A and its real loads)

def test_parallel_hand():
    # 240 || 206 = 240 * 206 / 446 = 110.852 ohm; an open branch changes nothing, a short wins
    assert equations.parallel(240, 206) == pytest.approx(240 * 206 / (240 + 206), rel=1e-15)
    assert equations.parallel(240, math.inf) == pytest.approx(240, rel=1e-15)
    assert equations.parallel(math.inf, math.inf) == math.inf
    assert equations.parallel(240, 0) == 0

    # 100 ohm || -j100 ohm = 1 / (0.01 + 0.01j) = 50 - 50j ohm
    assert equations.parallel(100, -100j) == pytest.approx(50 - 50j, rel=1e-15)


def test_feedback_inverter_hand():
    # Open load: Rin = 1/gm = 1/0.065 = 15.385 ohm, gain 1 - gm rf = 1 - 19.5 = -18.5
    assert equations.feedback_input_resistance(GM, RF) == pytest.approx(1 / GM, rel=1e-15)
    assert equations.feedback_gain(GM, RF) == pytest.approx(1 - GM * RF, rel=1e-15)

    # rl = 206: RL = 240 || 206 = 110.852 ohm
    load = RO * 206 / (RO + 206)
    # Rin = (300 + 110.852) / (1 + 0.065 * 110.852) = 410.852 / 8.2054 = 50.071 ohm
    resistance = (RF + load) / (1 + GM * load)
    assert equations.feedback_input_resistance(GM, RF, 206, RO) == pytest.approx(resistance, rel=1e-14)
    assert 50.07 < resistance < 50.072
    # gain = (1 - 19.5) * 110.852 / 410.852 = -18.5 * 0.26981 = -4.9915
    gain = (1 - GM * RF) * load / (load + RF)
    assert equations.feedback_gain(GM, RF, 206, RO) == pytest.approx(gain, rel=1e-14)
    # matched rf = 50 * 8.2054 - 110.852 = 410.269 - 110.852 = 299.417 ohm
    rf = 50 * (1 + GM * load) - load
    assert equations.matched_rf(GM, 206, RO) == pytest.approx(rf, rel=1e-14)
    # matched gain = -(0.065 - 0.02) * 110.852 = -0.045 * 110.852 = -4.9883
    assert equations.matched_gain(GM, 206, RO) == pytest.approx(-(GM - 1 / 50) * load, rel=1e-14)

    # rl = 100: RL = 240 || 100 = 70.588 ohm, Rin = 370.588 / 5.5882 = 66.316 ohm,
    # matched rf = 50 * 5.5882 - 70.588 = 208.824 ohm, matched gain = -0.045 * 70.588 = -3.1765
    load = RO * 100 / (RO + 100)
    assert equations.feedback_input_resistance(GM, RF, 100, RO) == pytest.approx((RF + load) / (1 + GM * load))
    assert equations.matched_rf(GM, 100, RO) == pytest.approx(50 * (1 + GM * load) - load)
    assert equations.matched_gain(GM, 100, RO) == pytest.approx(-(GM - 1 / 50) * load)


def test_matched_inverter_closes_on_itself():
    # The matched rf put back into the general forms gives rs and the matched gain
    for load in LOADS:
        rf = equations.matched_rf(GM, load, RO)
        assert equations.feedback_input_resistance(GM, rf, load, RO) == pytest.approx(50, rel=1e-12)
        assert equations.feedback_gain(GM, rf, load, RO) == pytest.approx(equations.matched_gain(GM, load, RO),
                                                                           rel=1e-12)


def test_matched_rf_limit():
    # rf = rs (1 + gm RL) - RL reaches zero at gm = 1/rs - 1/RL = 0.02 - 1/110.852 = 0.010979 S
    load = RO * 206 / (RO + 206)
    limit = 1 / 50 - 1 / load
    assert equations.matched_rf(limit * 1.001, 206, RO) > 0
    with pytest.raises(EquationError, match="no feedback resistance"):
        equations.matched_rf(limit * 0.999, 206, RO)
    with pytest.raises(EquationError, match="no feedback resistance"):
        equations.matched_gain(limit * 0.999, 206, RO)
    with pytest.raises(EquationError, match="finite load"):
        equations.matched_rf(GM, math.inf)


def test_inverter_admittances_hand():
    # At 3 GHz: w = 1.88496e10 rad/s
    omega = 2 * math.pi * 3e9
    # yf = 1/300 + j w 100 fF = 3.3333e-3 + j1.8850e-3 S
    feedback = 1 / RF + 1j * omega * CGD
    # yl = 1/240 + 1/206 + j w 40 fF = 9.0210e-3 + j7.5398e-4 S
    load = 1 / RO + 1 / 206 + 1j * omega * CL
    # yin = j w 200 fF + yf (yl + gm) / (yf + yl) = 2.1339e-2 + j1.0709e-2 S, 1/yin = 37.43 - j18.79 ohm
    yin = 1j * omega * CGS + feedback * (load + GM) / (feedback + load)
    # gain = (yf - gm) / (yf + yl) = -4.7425 + j1.1656
    gain = (feedback - GM) / (feedback + load)
    found_yin, found_gain = equations.inverter_admittances(GM, RF, load, omega, CGS, CGD)
    print(f"yin {found_yin:.5g} S, gain {found_gain:.5g}")
    assert found_yin == pytest.approx(yin, rel=1e-14)
    assert found_gain == pytest.approx(gain, rel=1e-14)
    assert 37.43 < (1 / yin).real < 37.44

    # At low frequency they fall back to the resistive forms
    yin, gain = equations.inverter_admittances(GM, RF, 1 / RO + 1 / 206, 0.0)
    assert 1 / yin == pytest.approx(equations.feedback_input_resistance(GM, RF, 206, RO), rel=1e-12)
    assert gain == pytest.approx(equations.feedback_gain(GM, RF, 206, RO), rel=1e-12)


def test_reflection_hand():
    # 100 ohm on 50 ohm: (100 - 50) / (100 + 50) = 1/3, 20 log10(1/3) = -9.542 dB
    assert equations.reflection(100) == pytest.approx(1 / 3, rel=1e-15)
    assert equations.s11_db(100) == pytest.approx(20 * math.log10(1 / 3), rel=1e-15)
    # 37.43 - j18.79 ohm: (-12.57 - j18.79) / (87.43 - j18.79), |.| = 0.2527, -11.95 dB
    z = 37.434738957957364 - 18.786818876824057j
    assert equations.reflection(z) == pytest.approx((z - 50) / (z + 50), rel=1e-15)
    assert -11.95 < equations.s11_db(z) < -11.94
    # An open reflects fully, a match not at all
    assert equations.reflection(math.inf) == 1
    assert equations.s11_db(50) == -math.inf
    # 75 ohm against a 75 ohm reference
    assert equations.reflection(75, rs=75) == 0


def inverter_circuit(tag, rf, load, capacitive=False, source=False):
    """Lines of an ideal feedback inverter: G element, ro and rl to ground, optional capacitances"""
    drive = (f"vs_{tag} src_{tag} 0 dc 0 ac 1\nrs_{tag} src_{tag} in_{tag} 50" if source
             else f"vin_{tag} in_{tag} 0 dc 0 ac 1")
    lines = [drive,
             f"rf_{tag} in_{tag} o_{tag} {spice(rf)}",
             f"g_{tag} o_{tag} 0 in_{tag} 0 {spice(GM)}",
             f"ro_{tag} o_{tag} 0 {spice(RO)}",
             f"rl_{tag} o_{tag} 0 {spice(load)}"]
    if capacitive:
        lines += [f"cgs_{tag} in_{tag} 0 {spice(CGS)}", f"cgd_{tag} in_{tag} o_{tag} {spice(CGD)}",
                  f"cl_{tag} o_{tag} 0 {spice(CL)}"]
    return "\n".join(lines)


@pytest.mark.parametrize("load", LOADS)
def test_feedback_inverter_against_ngspice(tmp_path, load):
    # Run the inverter with RF and with the matched rf at 1 kHz
    matched = equations.matched_rf(GM, load, RO)
    print(f"rl {load:g} ohm: matched rf {matched:.3f} ohm")
    body = inverter_circuit("given", RF, load) + "\n" + inverter_circuit("matched", matched, load)
    control = ["ac lin 1 1k 1k"]
    for tag in ("given", "matched"):
        control += [f"let yin_{tag} = -i(vin_{tag})/v(in_{tag})", f"let gain_{tag} = v(o_{tag})/v(in_{tag})",
                    f"print yin_{tag} gain_{tag}"]
    values = run_ngspice(tmp_path, "ideal feedback inverter", body, "\n".join(control))

    # Compare the input resistance and the gain within 0.5 %
    resistance = (1 / value(values, "yin_given")).real
    expected = equations.feedback_input_resistance(GM, RF, load, RO)
    print(f"Rin: ngspice {resistance:.4f} ohm, equation {expected:.4f} ohm")
    assert relative(resistance, expected) < 0.005
    gain = value(values, "gain_given")
    print(f"gain: ngspice {gain:.5g}, equation {equations.feedback_gain(GM, RF, load, RO):.5g}")
    assert relative(gain, equations.feedback_gain(GM, RF, load, RO)) < 0.005

    # Check that the matched rf gives 50 ohm and the matched gain
    resistance = (1 / value(values, "yin_matched")).real
    gain = value(values, "gain_matched")
    print(f"matched: Rin {resistance:.4f} ohm, gain {gain:.5g} against {equations.matched_gain(GM, load, RO):.5g}")
    assert relative(resistance, 50) < 0.005
    assert relative(gain, equations.matched_gain(GM, load, RO)) < 0.005


@pytest.mark.parametrize("load", LOADS)
def test_inverter_admittances_against_ngspice(tmp_path, load):
    # Run the capacitive inverter at 3 GHz, driven by a voltage and from 50 ohm
    body = (inverter_circuit("voltage", RF, load, capacitive=True) + "\n"
            + inverter_circuit("port", RF, load, capacitive=True, source=True))
    control = """ac lin 1 3g 3g
let yin = -i(vin_voltage)/v(in_voltage)
let gain = v(o_voltage)/v(in_voltage)
let gamma = 2*v(in_port)/v(src_port)-1
print yin gain gamma"""
    values = run_ngspice(tmp_path, "ideal feedback inverter with capacitances", body, control)

    # Compare admittance and gain within 0.5 %, and the reflection within 0.5 % and 0.05 dB
    omega = 2 * math.pi * 3e9
    yin, gain = equations.inverter_admittances(GM, RF, 1 / RO + 1 / load + 1j * omega * CL, omega, CGS, CGD)
    found = value(values, "yin"), value(values, "gain"), value(values, "gamma")
    print(f"yin: ngspice {found[0]:.5g} S, equation {yin:.5g} S")
    print(f"gain: ngspice {found[1]:.5g}, equation {gain:.5g}")
    assert relative(found[0], yin) < 0.005
    assert relative(found[1], gain) < 0.005
    gamma = equations.reflection(1 / yin)
    print(f"S11: ngspice {20 * math.log10(abs(found[2])):.3f} dB, equation {equations.s11_db(1 / yin):.3f} dB")
    assert relative(found[2], gamma) < 0.005
    assert abs(20 * math.log10(abs(found[2])) - equations.s11_db(1 / yin)) < 0.05


# Common-source and common-gate stages (Section II B) and the buffer

def test_cs_cg_hand():
    gm, rd, ro, gmb = 0.04, 500.0, 2000.0, 0.006
    # rd || ro = 500 * 2000 / 2500 = 400 ohm
    load = rd * ro / (rd + ro)
    # CS: -0.04 * 400 = -16
    assert equations.cs_gain(gm, rd, ro) == pytest.approx(-gm * load, rel=1e-15)
    assert equations.cs_gain(gm, rd) == pytest.approx(-gm * rd, rel=1e-15)
    # CG: (0.04 + 0.006 + 0.0005) * 400 = 0.0465 * 400 = 18.6
    assert equations.cg_gain(gm, rd, gmb, ro) == pytest.approx((gm + gmb + 1 / ro) * load, rel=1e-15)
    # CG without ro: (0.04 + 0.006) * 500 = 23
    assert equations.cg_gain(gm, rd, gmb) == pytest.approx((gm + gmb) * rd, rel=1e-15)
    # Equal amplitude: 0.04 - 0.006 - 0.0005 = 0.0335 S; without ro 0.034 S
    assert equations.equal_amplitude_gm(gm, gmb, ro) == pytest.approx(gm - gmb - 1 / ro, rel=1e-15)
    assert equations.equal_amplitude_gm(gm, gmb) == pytest.approx(gm - gmb, rel=1e-15)
    assert equations.cg_gain(equations.equal_amplitude_gm(gm, gmb, ro), rd, gmb, ro) == pytest.approx(
        -equations.cs_gain(gm, rd, ro), rel=1e-14)


def test_equal_amplitude_limit():
    # gmb + 1/ro must stay below gm_cs: 0.006 + 0.0005 = 0.0065 S
    assert equations.equal_amplitude_gm(0.0065 * 1.001, 0.006, 2000) > 0
    with pytest.raises(EquationError, match="not below gm_cs"):
        equations.equal_amplitude_gm(0.0065 * 0.999, 0.006, 2000)


def test_buffer_gain_hand():
    omega = 2 * math.pi * 3e9
    # y = 1/150 + 1/50 + 1/3000 + j w 200 fF = 0.027 + j3.7699e-3 S
    admittance = 1 / 150 + 1 / 50 + 1 / 3000 + 1j * omega * 200e-15
    # gain = -0.03 / y = -1.0899 + j0.15217, |gain| = 1.1004
    expected = -0.03 / admittance
    assert equations.buffer_gain(0.03, 150, 50, 3000, 200e-15, omega) == pytest.approx(expected, rel=1e-14)
    assert 1.1004 < abs(expected) < 1.1005
    # At DC without ro: -0.03 * (150 || 50) = -0.03 * 37.5 = -1.125
    assert equations.buffer_gain(0.03, 150) == pytest.approx(-0.03 * 37.5, rel=1e-14)


def test_stages_against_ngspice(tmp_path):
    gm, rd, ro, gmb = 0.04, 500.0, 2000.0, 0.006
    matched = equations.equal_amplitude_gm(gm, gmb, ro)

    # Run CS, CG, the equal-amplitude CG at 1 kHz and the buffer at 3 GHz
    cg = "\n".join(f"""vs_{tag} s_{tag} 0 dc 0 ac 1
gm_{tag} d_{tag} s_{tag} 0 s_{tag} {spice(transconductance)}
gmb_{tag} d_{tag} s_{tag} 0 s_{tag} {spice(gmb)}
ro_{tag} d_{tag} s_{tag} {spice(ro)}
rd_{tag} d_{tag} 0 {spice(rd)}""" for tag, transconductance in (("cg", gm), ("equal", matched)))
    body = f"""vin_cs g_cs 0 dc 0 ac 1
gm_cs d_cs 0 g_cs 0 {spice(gm)}
ro_cs d_cs 0 {spice(ro)}
rd_cs d_cs 0 {spice(rd)}
{cg}
vin_buffer g_buffer 0 dc 0 ac 1
gm_buffer d_buffer 0 g_buffer 0 0.03
rd_buffer d_buffer 0 150
rload_buffer d_buffer 0 50
ro_buffer d_buffer 0 3000
c_buffer d_buffer 0 200f"""
    control = """ac lin 1 1k 1k
let cs = v(d_cs)/v(g_cs)
let cg = v(d_cg)/v(s_cg)
let equal = v(d_equal)/v(s_equal)
print cs cg equal
ac lin 1 3g 3g
let buffer = v(d_buffer)/v(g_buffer)
print buffer"""
    values = run_ngspice(tmp_path, "ideal common-source and common-gate stages", body, control)

    # Compare each gain within 0.5 % and its sign within 0.5 degree
    omega = 2 * math.pi * 3e9
    cases = (("cs", equations.cs_gain(gm, rd, ro)), ("cg", equations.cg_gain(gm, rd, gmb, ro)),
             ("equal", equations.cg_gain(matched, rd, gmb, ro)),
             ("buffer", equations.buffer_gain(0.03, 150, 50, 3000, 200e-15, omega)))
    for name, expected in cases:
        found = value(values, name)
        print(f"{name}: ngspice {found:.5g}, equation {expected:.5g}")
        assert relative(found, expected) < 0.005
        assert abs(phase_gap(found, expected)) < 0.5
    assert relative(abs(value(values, "equal")), abs(value(values, "cs"))) < 0.005


# Balun arms (CE with a bypassed emitter, CB behind a coupling capacitor)

def test_arms_hand():
    omega = 2 * math.pi * 500e6
    # alpha = 100/101 = 0.990099, gm/alpha = 0.011716 S, j w cb = j0.0314159 S
    bypass = 1j * omega * CB
    # CE: 0.0116 * j0.031416 / (j0.031416 + 0.011716) = 1.01837e-2 + j3.7978e-3 S, 20.45 degrees
    ce = GM_HBT * bypass / (bypass + GM_HBT / ALPHA)
    assert equations.ce_transadmittance(GM_HBT, CB, omega, ALPHA) == pytest.approx(ce, rel=1e-14)
    # CB with the emitter's conductance gm/alpha: -alpha (gm/alpha) jwcc / (jwcc + gm/alpha), the CE value negated
    cb = -ALPHA * (GM_HBT / ALPHA) * bypass / (bypass + GM_HBT / ALPHA)
    assert equations.cb_transadmittance(GM_HBT / ALPHA, CC, omega, ALPHA) == pytest.approx(cb, rel=1e-14)
    assert cb == pytest.approx(-ce, rel=1e-14)
    # Collector: 1 + j w 800 * 100 fF = 1 + j0.25133
    pole = 1 + 1j * omega * RC * C_COLLECTOR
    # CE: -y 800 / pole = -8.3811 - j0.93184, -173.66 degrees: it inverts
    ce_gain = equations.collector_gain(ce, RC, C_COLLECTOR, omega)
    assert ce_gain == pytest.approx(-ce * RC / pole, rel=1e-14)
    assert abs(degrees(ce_gain)) > 170
    # CB: +8.3811 + j0.93184, 6.34 degrees: it does not invert
    cb_gain = equations.collector_gain(cb, RC, C_COLLECTOR, omega)
    assert cb_gain == pytest.approx(-cb * RC / pole, rel=1e-14)
    assert abs(degrees(cb_gain)) < 10
    # ypi = 0.0116/100 + j w 60 fF = 1.16e-4 + j1.8850e-4 S
    base = GM_HBT / BETA + 1j * omega * CPI
    # CE base: ypi jwcb / (jwcb + ypi + gm) = 4.0309e-5 + j2.0231e-4 S
    assert equations.ce_input_admittance(GM_HBT, BETA, CPI, CB, omega) == pytest.approx(
        base * bypass / (bypass + base + GM_HBT), rel=1e-14)
    # The same as the degenerated-base impedance 1/ypi + (1/jwcb) (1 + gm/ypi)
    assert 1 / equations.ce_input_admittance(GM_HBT, BETA, CPI, CB, omega) == pytest.approx(
        1 / base + (1 / bypass) * (1 + GM_HBT / base), rel=1e-12)
    # CB emitter: 0.011716 * j0.031416 / (0.011716 + j0.031416) = 1.02855e-2 + j3.8358e-3 S
    assert equations.cb_input_admittance(GM_HBT / ALPHA, CC, omega) == pytest.approx(
        (GM_HBT / ALPHA) * bypass / (GM_HBT / ALPHA + bypass), rel=1e-14)

    # An ideal bypass or coupling leaves gm, and DC passes nothing
    assert equations.ce_transadmittance(GM_HBT, math.inf, omega) == GM_HBT
    assert equations.cb_transadmittance(GM_HBT, math.inf, omega) == -GM_HBT
    assert equations.ce_transadmittance(GM_HBT, CB, 0.0) == 0
    assert equations.ce_input_admittance(GM_HBT, BETA, CPI, math.inf, 0.0) == pytest.approx(GM_HBT / BETA)


@pytest.mark.parametrize("frequency", (30e6, 500e6, 3e9))
def test_arms_against_ngspice(tmp_path, frequency):
    resistance = BETA / GM_HBT

    # Build each arm with a G element and r_pi, once into a 0 V source and once into its collector load
    def ce(tag, collector, cpi=0.0):
        lines = [f"vb_{tag} b_{tag} 0 dc 0 ac 1", f"g_{tag} c_{tag} e_{tag} b_{tag} e_{tag} {spice(GM_HBT)}",
                 f"rpi_{tag} b_{tag} e_{tag} {spice(resistance)}", f"cb_{tag} e_{tag} 0 {spice(CB)}", collector(tag)]
        return "\n".join(lines + ([f"cpi_{tag} b_{tag} e_{tag} {spice(cpi)}"] if cpi else []))

    def cb(tag, collector):
        return "\n".join([f"vo_{tag} o_{tag} 0 dc 0 ac 1", f"cc_{tag} o_{tag} e_{tag} {spice(CC)}",
                          f"g_{tag} c_{tag} e_{tag} 0 e_{tag} {spice(GM_HBT)}",
                          f"rpi_{tag} 0 e_{tag} {spice(resistance)}", collector(tag)])

    def meter(tag):
        return f"vm_{tag} c_{tag} 0 0"

    def load(tag):
        return f"rc_{tag} c_{tag} 0 {spice(RC)}\nccol_{tag} c_{tag} 0 {spice(C_COLLECTOR)}"

    body = "\n".join([ce("ce", meter), ce("ceload", load), ce("cepi", meter, CPI), cb("cb", meter),
                      cb("cbload", load)])
    control = f"""ac lin 1 {spice(frequency)} {spice(frequency)}
let yce = -i(vm_ce)/v(b_ce)
let yince = -i(vb_ce)/v(b_ce)
let yincepi = -i(vb_cepi)/v(b_cepi)
let gce = v(c_ceload)/v(b_ceload)
let ycb = -i(vm_cb)/v(o_cb)
let yincb = -i(vo_cb)/v(o_cb)
let gcb = v(c_cbload)/v(o_cbload)
print yce yince yincepi gce ycb yincb gcb"""
    values = run_ngspice(tmp_path, f"ideal balun arms at {frequency / 1e6:g} MHz", body, control)

    # Compare magnitude within 0.5 % and phase within 0.5 degree
    omega = 2 * math.pi * frequency
    y_ce = equations.ce_transadmittance(GM_HBT, CB, omega, ALPHA)
    y_cb = equations.cb_transadmittance(GM_HBT / ALPHA, CC, omega, ALPHA)
    cases = (("yce", y_ce), ("ycb", y_cb),
             ("yince", equations.ce_input_admittance(GM_HBT, BETA, 0.0, CB, omega)),
             ("yincepi", equations.ce_input_admittance(GM_HBT, BETA, CPI, CB, omega)),
             ("yincb", equations.cb_input_admittance(GM_HBT / ALPHA, CC, omega)),
             ("gce", equations.collector_gain(y_ce, RC, C_COLLECTOR, omega)),
             ("gcb", equations.collector_gain(y_cb, RC, C_COLLECTOR, omega)))
    for name, expected in cases:
        found = value(values, name)
        print(f"{name}: ngspice {abs(found):.5g} at {degrees(found):.2f} deg, "
              f"equation {abs(expected):.5g} at {degrees(expected):.2f} deg")
        assert relative(abs(found), abs(expected)) < 0.005
        assert abs(phase_gap(found, expected)) < 0.5

    # Check that the CE collector inverts, the CB collector does not, and they stay 180 degrees apart
    ce_gain, cb_gain = value(values, "gce"), value(values, "gcb")
    assert abs(degrees(ce_gain)) > 90 and abs(degrees(cb_gain)) < 90
    assert abs(abs(phase_gap(ce_gain, cb_gain)) - 180) < 0.5
    assert relative(abs(ce_gain), abs(cb_gain)) < 0.005


# Noise (per device)

def test_noise_psd_hand():
    k = 1.380649e-23
    # 4kT/R at 300 K and 1 kohm: 4 * 1.380649e-23 * 300 / 1000 = 1.65678e-23 A2/Hz
    assert equations.thermal_psd(1000, 300) == pytest.approx(4 * k * 300 / 1000, rel=1e-15)
    # 4kT gamma gm: 4 * 1.380649e-23 * 300 * 2/3 * 0.05 = 5.5226e-22 A2/Hz
    assert equations.mos_channel_psd(0.05, 2 / 3, 300) == pytest.approx(4 * k * 300 * 2 / 3 * 0.05, rel=1e-15)
    # 2qI at 1 mA: 2 * 1.602176634e-19 * 1e-3 = 3.2044e-22 A2/Hz, either sign of the current
    assert equations.shot_psd(1e-3) == pytest.approx(2 * 1.602176634e-19 * 1e-3, rel=1e-15)
    assert equations.shot_psd(-1e-3) == equations.shot_psd(1e-3)


def test_noise_factor_hand():
    # F = 3e-18 / 1e-18 = 3, 10 log10(3) = 4.771 dB
    parts = {"rs": 1e-18, "r1": 2e-18, "total": 3e-18}
    assert equations.noise_factor(parts, "rs") == pytest.approx(3.0, rel=1e-15)
    assert equations.noise_figure_db(3.0) == pytest.approx(10 * math.log10(3), rel=1e-15)
    assert equations.noise_figure_db(1.0) == 0


def test_network_hand():
    # 100 ohm || 300 ohm = 75 ohm; each resistor's current noise 4kT/R sees 75 ohm
    network = equations.Network()
    network.conductance("a", "0", 1 / 100, noise_temperature=300, name="r1")
    network.conductance("a", "0", 1 / 300, noise_temperature=300, name="r2")
    parts = network.noise(0.0, "a", "0")
    k = 1.380649e-23
    # r1: 4kT/100 * 75^2 = 1.6568e-22 * 5625 = 9.3194e-19 V2/Hz; r2: 4kT/300 * 5625 = 3.1065e-19 V2/Hz
    assert parts["r1"] == pytest.approx(4 * k * 300 / 100 * 75 ** 2, rel=1e-12)
    assert parts["r2"] == pytest.approx(4 * k * 300 / 300 * 75 ** 2, rel=1e-12)
    # Together 4kT * 75 ohm, the noise of the parallel resistance
    assert parts["total"] == pytest.approx(4 * k * 300 * 75, rel=1e-12)

    # 1 A into a over 100 ohm gives 100 V; the VCCS draws 0.01 * 100 = 1 A out of b, so b sits at -200 V
    network = equations.Network()
    network.conductance("a", "0", 1 / 100)
    network.vccs("b", "0", "a", "0", 0.01)
    network.conductance("b", "0", 1 / 200)
    assert network.solve(0.0, {"a": 1.0}) == pytest.approx({"0": 0, "a": 100, "b": -200})
    # The same ampere flowing from ground through a source into a
    assert network.transfer(0.0, "0", "a", "b", "0") == pytest.approx(-200)
    assert network.transfer(0.0, "a", "0", "b", "a") == pytest.approx(200 - (-100))

    # 0.01 S and 1 nF at 1e7 rad/s: 1 / (0.01 + j0.01) = 50 - j50 ohm
    network = equations.Network()
    network.conductance("a", "0", 0.01)
    network.capacitor("a", "0", 1e-9)
    assert network.transfer(1e7, "0", "a", "a", "0") == pytest.approx(50 - 50j, rel=1e-12)
    network.admittance("a", "0", -1e-2j)
    assert network.transfer(1e7, "0", "a", "a", "0") == pytest.approx(100, rel=1e-12)
    # A zero capacitance is an open
    network.capacitor("a", "0", 0.0)
    assert network.transfer(1e7, "0", "a", "a", "0") == pytest.approx(100, rel=1e-12)


def test_network_noise_against_ngspice(tmp_path):
    body = """vs src 0 dc 0 ac 1
rs src in 50
r1 in 0 1k
g1 o 0 in 0 0.05
r2 o 0 500
r3 in o 300
c1 o 0 1p
r4 o x 100
r5 x 0 200"""
    control = """noise v(x) vs lin 1 100meg 100meg 1
setplot noise1
print all"""
    values = run_ngspice(tmp_path, "resistor network with a VCCS", body, control)

    # Build the same network; the ideal source shorts rs to ground
    network = equations.Network()
    for name, a, b, resistance in (("rs", "in", "0", 50), ("r1", "in", "0", 1e3), ("r2", "o", "0", 500),
                                   ("r3", "in", "o", 300), ("r4", "o", "x", 100), ("r5", "x", "0", 200)):
        network.conductance(a, b, 1 / resistance, noise_temperature=ROOM, name=name)
    network.vccs("o", "0", "in", "0", 0.05)
    network.capacitor("o", "0", 1e-12)
    parts = network.noise(2 * math.pi * 100e6, "x", "0")

    # Compare every resistor's part and the total within 1 %
    for name in ("rs", "r1", "r2", "r3", "r4", "r5"):
        found = value(values, f"onoise_{name}") ** 2
        print(f"{name}: ngspice {found:.5g} V2/Hz, network {parts[name]:.5g} V2/Hz")
        assert relative(parts[name], found) < 0.01
    total = value(values, "onoise_spectrum") ** 2
    print(f"total: ngspice {total:.5g} V2/Hz, network {parts['total']:.5g} V2/Hz")
    assert relative(parts["total"], total) < 0.01


NOISE_GAMMA = 1.2
NOISE_LOAD = 1 / 206


def test_inverter_noise_factor_hand():
    parts = equations.inverter_noise_factor(GM, RF, NOISE_LOAD, 50, NOISE_GAMMA)
    # gs = 0.02 S, gf = 1/300 = 3.3333e-3 S, gl = 1/206 = 4.8544e-3 S
    gs, gf, gl = 1 / 50, 1 / RF, NOISE_LOAD
    # Source: gs (gm - gf)^2 = 0.02 * 0.061667^2 = 7.6056e-5
    source = gs * (GM - gf) ** 2
    # rf: gf (gm + gs)^2 / source = 3.3333e-3 * 0.085^2 / 7.6056e-5 = 2.4083e-5 / 7.6056e-5 = 0.31665
    assert parts["rf"] == pytest.approx(gf * (GM + gs) ** 2 / source, rel=1e-14)
    # Channel: 1.2 * 0.065 * 0.023333^2 / 7.6056e-5 = 4.2467e-5 / 7.6056e-5 = 0.55836
    assert parts["channel"] == pytest.approx(NOISE_GAMMA * GM * (gs + gf) ** 2 / source, rel=1e-14)
    # Load: 4.8544e-3 * 0.023333^2 / 7.6056e-5 = 2.6429e-6 / 7.6056e-5 = 0.034750
    assert parts["load"] == pytest.approx(gl * (gs + gf) ** 2 / source, rel=1e-14)
    # F = 1 + 0.31665 + 0.55836 + 0.03475 = 1.90977, 2.810 dB
    assert parts["source"] == 1
    assert parts["total"] == pytest.approx(1 + parts["rf"] + parts["channel"] + parts["load"], rel=1e-15)
    assert 1.9097 < parts["total"] < 1.9098
    assert equations.noise_factor(parts, "source") == parts["total"]
    print(f"inverter F {parts['total']:.5f}, NF {equations.noise_figure_db(parts['total']):.3f} dB")


def inverter_network(temperature=ROOM):
    """The feedback inverter with its source, each part a named noise source"""
    network = equations.Network()
    network.conductance("in", "0", 1 / 50, noise_temperature=temperature, name="source")
    network.conductance("in", "o", 1 / RF, noise_temperature=temperature, name="rf")
    network.vccs("o", "0", "in", "0", GM)
    network.conductance("o", "0", NOISE_LOAD, noise_temperature=temperature, name="load")
    network.noise_current("channel", "o", "0", equations.mos_channel_psd(GM, NOISE_GAMMA, temperature))
    return network


@pytest.mark.parametrize("temperature", (233.15, ROOM, 358.15))
def test_inverter_noise_factor_against_network(temperature):
    # Each part over the source's, from the nodal solution, at any one temperature
    parts = inverter_network(temperature).noise(2 * math.pi * 1e3, "o", "0")
    expected = equations.inverter_noise_factor(GM, RF, NOISE_LOAD, 50, NOISE_GAMMA)
    for name in ("rf", "channel", "load"):
        print(f"{temperature} K {name}: network {parts[name] / parts['source']:.6f}, closed form {expected[name]:.6f}")
        assert parts[name] / parts["source"] == pytest.approx(expected[name], rel=1e-9)
    assert equations.noise_factor(parts, "source") == pytest.approx(expected["total"], rel=1e-9)


def test_inverter_noise_factor_against_ngspice(tmp_path):
    # Give the channel noise as a resistor 1/(gamma gm) whose conductance a noiseless G element cancels
    body = f"""vs src 0 dc 0 ac 1
rsource src in 50
rfeedback in o {spice(RF)}
gm o 0 in 0 {spice(GM)}
rload o 0 {spice(1 / NOISE_LOAD)}
rchannel o 0 {spice(1 / (NOISE_GAMMA * GM))}
gcancel o 0 o 0 {spice(-NOISE_GAMMA * GM)}"""
    control = """noise v(o) vs lin 1 1k 1k 1
setplot noise1
print all"""
    values = run_ngspice(tmp_path, "feedback inverter noise", body, control)

    # Compare each part over the source's and the noise factor within 1 %
    expected = equations.inverter_noise_factor(GM, RF, NOISE_LOAD, 50, NOISE_GAMMA)
    source = value(values, "onoise_rsource") ** 2
    for name, element in (("rf", "rfeedback"), ("channel", "rchannel"), ("load", "rload")):
        found = value(values, f"onoise_{element}") ** 2 / source
        print(f"{name}: ngspice {found:.5f}, closed form {expected[name]:.5f}")
        assert relative(found, expected[name]) < 0.01
    factor = value(values, "onoise_spectrum") ** 2 / source
    print(f"F: ngspice {factor:.5f}, closed form {expected['total']:.5f}")
    assert relative(factor, expected["total"]) < 0.01

    # The network of the same circuit agrees with ngspice's total as well
    parts = inverter_network().noise(2 * math.pi * 1e3, "o", "0")
    assert relative(parts["total"], value(values, "onoise_spectrum") ** 2) < 0.01


# Kit transistors

@pytest.fixture(scope="module")
def kit_values(tmp_path_factory):
    """One tt run of the loaded inverter (206 and 100 ohm) and of two replicas at the inverter's current"""
    assert os.path.isdir(MODELS), f"{MODELS}: the kit's ngspice models are missing"
    lines = [f".lib {os.path.join(MODELS, 'cornerMOSlv.lib')} mos_tt",
             f"vdd vdd 0 {KIT_VDD}", f"vbn bn 0 {KIT_VBN}", "vmeas vdd vp 0"]
    for tag, load in zip("ab", LOADS):
        supply = "vp" if tag == "a" else "vdd"
        lines += [f"rbn_{tag} bn gn_{tag} {spice(KIT_RBN)}", f"cn_{tag} in_{tag} gn_{tag} 1u",
                  f"xmn_{tag} o_{tag} gn_{tag} 0 0 sg13_lv_nmos w=80u l=0.13u ng=20",
                  f"xmp_{tag} o_{tag} in_{tag} {supply} {supply} sg13_lv_pmos w=160u l=0.13u ng=40",
                  f"rf_{tag} in_{tag} o_{tag} {spice(RF)}", f"cl_{tag} o_{tag} l_{tag} 1u",
                  f"rl_{tag} l_{tag} 0 {spice(load)}", f"vs_{tag} src_{tag} 0 dc 0 ac 1",
                  f"rs_{tag} src_{tag} a_{tag} 50", f"cin_{tag} a_{tag} in_{tag} 1u"]

    # Hold each replica's drain at KIT_REPLICA_VDS with a bounded gate drive, at the current of inverter a
    lines += ["fn vdd dn vmeas 1", "xmn_r dn gn_r 0 0 sg13_lv_nmos w=80u l=0.13u ng=20",
              f"bgn gn_r 0 v = 0.7 + 0.4*tanh(100*(v(dn)-{KIT_REPLICA_VDS}))",
              "fp dp 0 vmeas 1", "xmp_r dp gp_r vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40",
              f"bgp gp_r 0 v = 0.5 + 0.4*tanh(100*(v(dp)-{KIT_VDD - KIT_REPLICA_VDS}))"]
    control = ["op", "print v(dn) v(dp) v(o_a)"]
    for tag in ("a", "b", "r"):
        for device in ("n.xmn_{}.nsg13_lv_nmos", "n.xmp_{}.nsg13_lv_pmos"):
            control += [f"print @{device.format(tag)}[{name}]" for name in KIT_PARAMETERS]
    for label, frequency in (("low", "100meg"), ("high", "3g")):
        control.append(f"ac lin 1 {frequency} {frequency}")
        for tag in "ab":
            control += [f"let zin_{tag}_{label} = v(in_{tag})/((v(src_{tag})-v(a_{tag}))/50)",
                        f"let gain_{tag}_{label} = v(o_{tag})/v(in_{tag})",
                        f"let gamma_{tag}_{label} = 2*v(a_{tag})/v(src_{tag})-1",
                        f"print zin_{tag}_{label} gain_{tag}_{label} gamma_{tag}_{label}"]
    folder = tmp_path_factory.mktemp("kit_inverter")
    return run_ngspice(folder, "feedback inverter on sg13_lv_nmos and sg13_lv_pmos at tt", "\n".join(lines),
                       "\n".join(control), kit=True)


def device_values(values, tag):
    """The op values of the NMOS and the PMOS of one inverter, as {(n or p, name): value}"""
    found = {}
    for kind, device in (("n", f"n.xmn_{tag}.nsg13_lv_nmos"), ("p", f"n.xmp_{tag}.nsg13_lv_pmos")):
        for name in KIT_PARAMETERS:
            found[kind, name] = value(values, f"@{device}[{name}]")
    return found


@pytest.mark.parametrize("tag, load", list(zip("ab", LOADS)))
def test_kit_inverter_at_100_mhz(kit_values, tag, load):
    device = device_values(kit_values, tag)
    current = device["n", "ids"]
    print(f"inverter {tag}: {current * 1e3:.3f} mA, gmn {device['n', 'gm'] * 1e3:.2f} mS, "
          f"gmp {device['p', 'gm'] * 1e3:.2f} mS")
    assert 4.5e-3 < current < 5.5e-3, "the bias has moved away from about 5 mA"

    # Take gm and ro of both devices from the op, the bias resistor as a shunt at the input
    gm = equations.push_pull_gm(device["n", "gm"], device["p", "gm"])
    ro = 1 / (device["n", "gds"] + device["p", "gds"])
    resistance = equations.parallel(equations.feedback_input_resistance(gm, RF, load, ro), KIT_RBN)
    gain = equations.feedback_gain(gm, RF, load, ro)

    # Compare within 1 %. The ac analysis linearises the devices at the same op, and at 100 MHz the
    # capacitances, which these forms leave out, move Rin and the gain by under 0.1 %.
    found_z, found_gain = value(kit_values, f"zin_{tag}_low"), value(kit_values, f"gain_{tag}_low")
    print(f"Rin: ngspice {found_z.real:.3f} ohm, equation {resistance:.3f} ohm")
    print(f"gain: ngspice {found_gain:.4g}, equation {gain:.4g}")
    assert relative(found_z.real, resistance) < 0.01
    assert relative(abs(found_gain), abs(gain)) < 0.01
    assert found_gain.real < 0 and gain < 0


@pytest.mark.parametrize("tag, load", list(zip("ab", LOADS)))
def test_kit_inverter_s11_at_3_ghz(kit_values, tag, load):
    device = device_values(kit_values, tag)
    omega = 2 * math.pi * 3e9

    # Map the op's capacitances onto the equation's cgs, cgd, output capacitance and complex gm:
    # gate row jw(Cgg vg - Cgd vd), drain row gm vg + gds vd + jw(Cdd vd - Cdg vg), with the
    # overlaps cgsol, cgdol and the drain junction cjd added to the intrinsic values
    def total(name):
        return device["n", name] + device["p", name]

    cgd = total("cgd") + total("cgdol")
    cgs = total("cgg") + total("cgsol") + total("cgdol") - cgd
    c_out = total("cdd") - total("cgd") + total("cjd")
    gm = total("gm") - 1j * omega * (total("cdg") - total("cgd"))
    load_admittance = total("gds") + 1 / load + 1j * omega * c_out
    print(f"cgs {cgs * 1e15:.1f} fF, cgd {cgd * 1e15:.1f} fF, output {c_out * 1e15:.1f} fF")
    yin, gain = equations.inverter_admittances(gm, RF, load_admittance, omega, cgs, cgd)
    yin += 1 / KIT_RBN

    # Compare S11 within 0.3 dB and the gain within 1 %
    found = value(kit_values, f"gamma_{tag}_high")
    found_db, expected_db = 20 * math.log10(abs(found)), equations.s11_db(1 / yin)
    print(f"S11: ngspice {found_db:.3f} dB, equation {expected_db:.3f} dB")
    print(f"gain: ngspice {value(kit_values, f'gain_{tag}_high'):.4g}, equation {gain:.4g}")
    assert abs(found_db - expected_db) < 0.3
    assert relative(value(kit_values, f"gain_{tag}_high"), gain) < 0.01


def test_kit_efficiency(kit_values):
    inverter, replica = device_values(kit_values, "a"), device_values(kit_values, "r")
    print(f"replica drains at {value(kit_values, 'v(dn)'):.4f} V and {value(kit_values, 'v(dp)'):.4f} V")
    assert abs(value(kit_values, "v(dn)") - KIT_REPLICA_VDS) < 0.01
    assert abs(value(kit_values, "v(dp)") - (KIT_VDD - KIT_REPLICA_VDS)) < 0.01

    # Check that the replicas carry the inverter's current
    current = inverter["n", "ids"]
    for kind in "np":
        assert relative(abs(replica[kind, "ids"]), current) < 0.001

    # Predict the factor from the replicas' gm/ID: square law k W = gm^2 / (2 ID) of each device
    kn = replica["n", "gm"] ** 2 / (2 * abs(replica["n", "ids"]) * WN)
    kp = replica["p", "gm"] ** 2 / (2 * abs(replica["p", "ids"]) * WP)
    predicted = equations.efficiency(kn, WN, kp, WP)
    found = equations.push_pull_gm(inverter["n", "gm"], inverter["p", "gm"]) / inverter["n", "gm"]
    print(f"efficiency: from the replicas' gm/ID {predicted:.4f}, inverter op {found:.4f}; "
          f"balanced PMOS width {equations.balanced_pmos_width(WN, kn, kp) * 1e6:.1f} um")
    assert relative(predicted, found) < 0.02


# Wrong inputs

@pytest.mark.parametrize("call, message", [
    (lambda: equations.feedback_input_resistance(GM, 0.0), "rf must be above zero"),
    (lambda: equations.feedback_input_resistance(GM, -300.0), "rf must be above zero"),
    (lambda: equations.feedback_gain(math.nan, RF), "gm must be finite"),
    (lambda: equations.feedback_gain(GM, math.inf), "rf must be finite"),
    (lambda: equations.feedback_gain(GM, RF, rl=0.0), "rl must be above zero"),
    (lambda: equations.feedback_gain(GM, RF, rl=math.nan), "rl must be finite"),
    (lambda: equations.matched_rf(GM, 206, rs=-50), "rs must be above zero"),
    (lambda: equations.push_pull_gm(0.0, 0.03), "gmn must be above zero"),
    (lambda: equations.efficiency(1e-4, 1e-5, math.nan, 1e-5), "kp must be finite"),
    (lambda: equations.balanced_pmos_width(1e-5, 1e-4, 0.0), "kp must be above zero"),
    (lambda: equations.parallel(), "at least one"),
    (lambda: equations.parallel(100, math.nan), "finite"),
    (lambda: equations.parallel(100, "50"), "must be a number"),
    (lambda: equations.inverter_admittances(complex(math.nan, 0), RF, 0.01, 1e9), "gm must be finite"),
    (lambda: equations.inverter_admittances(GM, RF, -1 / RF, 0.0), "no admittance"),
    (lambda: equations.inverter_admittances(GM, RF, 0.01, -1.0), "omega must not be negative"),
    (lambda: equations.reflection(-50), "no reflection coefficient"),
    (lambda: equations.reflection(math.nan), "z must be finite"),
    (lambda: equations.cs_gain(0.04, 0.0), "rd must be above zero"),
    (lambda: equations.cg_gain(0.04, 500, gmb=-0.001), "gmb must not be negative"),
    (lambda: equations.ce_transadmittance(GM_HBT, 0.0, 1e9), "cb must be above zero"),
    (lambda: equations.ce_transadmittance(GM_HBT, CB, 1e9, alpha=1 + 1e-12), "alpha must be"),
    (lambda: equations.cb_transadmittance(GM_HBT, CC, 1e9, alpha=0.0), "alpha must be"),
    (lambda: equations.ce_input_admittance(GM_HBT, 0.0, CPI, CB, 1e9), "beta must be above zero"),
    (lambda: equations.collector_gain(math.inf, RC, C_COLLECTOR, 1e9), "transadmittance must be finite"),
    (lambda: equations.buffer_gain(0.03, math.inf, math.inf), "no load"),
    (lambda: equations.thermal_psd(0.0, 300), "r must be above zero"),
    (lambda: equations.mos_channel_psd(0.05, 1.0, -1.0), "temperature must be above zero"),
    (lambda: equations.shot_psd(math.inf), "current must be finite"),
    (lambda: equations.inverter_noise_factor(1 / RF, RF, 0.0), "no gain"),
    (lambda: equations.inverter_noise_factor(GM, RF, -0.001), "gl must not be negative"),
    (lambda: equations.noise_factor({"total": 1e-18}, "rs"), "no 'rs'"),
    (lambda: equations.noise_factor({"rs": 1e-18}, "rs"), "no 'total'"),
    (lambda: equations.noise_factor({"rs": 2e-18, "total": 1e-18}, "rs"), "below the part"),
    (lambda: equations.noise_factor({"rs": 0.0, "total": 1e-18}, "rs"), "must be above zero"),
    (lambda: equations.noise_factor({"rs": "1e-18", "total": 1e-18}, "rs"), "must be a real number"),
    (lambda: equations.noise_factor([1e-18], "rs"), "must be a dict"),
    (lambda: equations.noise_figure_db(1 - 1e-9), "below 1"),
    (lambda: equations.noise_figure_db(math.nan), "must be finite"),
])
def test_wrong_inputs(call, message):
    with pytest.raises(EquationError, match=message):
        call()
    print(f"refused: {message}")


def test_rf_just_above_zero():
    # The smallest positive rf is accepted, zero is not
    assert equations.feedback_input_resistance(GM, 1e-300, 206, RO) > 0
    with pytest.raises(EquationError):
        equations.feedback_input_resistance(GM, 0.0, 206, RO)


def test_network_floating_node():
    # Node b hangs on a capacitor alone, which is open at DC
    network = equations.Network()
    network.conductance("a", "0", 0.01)
    network.capacitor("a", "b", 1e-12)
    with pytest.raises(EquationError, match="singular: node b"):
        network.solve(0.0, {"a": 1.0})
    # At a frequency the capacitor ties it to a
    assert network.transfer(1e9, "0", "a", "b", "0") == pytest.approx(100)


def test_network_floating_group():
    # Two nodes joined to each other but not to ground
    network = equations.Network()
    network.conductance("a", "0", 0.01)
    network.conductance("b", "c", 1.0)
    network.vccs("b", "0", "a", "0", 0.01)
    with pytest.raises(EquationError, match="singular"):
        network.transfer(0.0, "0", "a", "b", "0")


def test_network_condition_limit():
    # b and c joined by 1 S with a leak g to ground: the matrix [[1 + g, -1], [-1, 1]] has the
    # eigenvalues about 2 and g/2, so its condition number is about 4/g
    limit = equations.CONDITION_LIMIT
    for leak, singular in ((4 / limit * 2, False), (4 / limit / 2, True)):
        network = equations.Network()
        network.conductance("b", "c", 1.0)
        network.conductance("b", "0", leak)
        print(f"leak {leak:.3g} S, condition number about {4 / leak:.3g}")
        if singular:
            with pytest.raises(EquationError, match="singular"):
                network.solve(0.0, {"c": 1.0})
        else:
            # 1 A into c returns through 1 ohm and the leak: v(c) = 1/g + 1, to about 4 digits so
            # close to the limit
            assert network.solve(0.0, {"c": 1.0})["c"] == pytest.approx(1 / leak + 1, rel=1e-3)


@pytest.mark.parametrize("build, message", [
    (lambda network: network.conductance("a", "0", 0.0), "g must be above zero"),
    (lambda network: network.conductance("a", "0", -0.01), "g must be above zero"),
    (lambda network: network.conductance("a", "0", 0.01, noise_temperature=300), "needs a name"),
    (lambda network: network.conductance("a", "0", 0.01, name="r1"), "no noise_temperature"),
    (lambda network: network.conductance("a", "0", 0.01, noise_temperature=0.0, name="r"), "above zero"),
    (lambda network: network.capacitor("a", "0", math.nan), "c must be finite"),
    (lambda network: network.vccs("a", "0", "b", "0", math.nan), "gm must be finite"),
    (lambda network: network.noise_current("i1", "a", "0", -1e-20), "psd must not be negative"),
    (lambda network: network.noise_current("total", "a", "0", 1e-20), "reserved"),
    (lambda network: network.admittance("a", 0, 0.01), "non-empty string"),
    (lambda network: network.noise(0.0, "a", "0"), "no noise source"),
    (lambda network: network.solve(0.0, {"x": 1.0}), "no node 'x'"),
    (lambda network: network.solve(0.0, {"a": math.nan}), "must be finite"),
    (lambda network: network.transfer(0.0, "0", "a", "x", "0"), "no node 'x'"),
])
def test_network_wrong_inputs(build, message):
    network = equations.Network()
    network.conductance("a", "0", 0.01)
    with pytest.raises(EquationError, match=message):
        build(network)
    print(f"refused: {message}")


def test_network_duplicate_noise_name():
    network = equations.Network()
    network.conductance("a", "0", 0.01, noise_temperature=300, name="r1")
    with pytest.raises(EquationError, match="already used"):
        network.conductance("a", "0", 0.02, noise_temperature=300, name="r1")


def test_empty_network():
    with pytest.raises(EquationError, match="no node"):
        equations.Network().solve(0.0, {})
