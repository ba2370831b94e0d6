"""Tests of the op bench against hand calculations and device currents"""
import math
import re
import subprocess
import tomllib

import pytest

from astavi import bias, design
from conftest import DESIGN, ROOT, bench_limit, project_copy, simulate, with_fields

# Fail, not skip, where signoff or ngspice is missing
pytestmark = pytest.mark.usefixtures("signoff_on_path")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(project_copy(tmp_path_factory.mktemp("nominal") / "project", DESIGN))


# Compare the op bench with iref times the drawn ratios. The copies carry more than their ratios,
# because they sit at other drain levels than their diodes, and the op bench prints that excess.
def test_supply_current_matches_the_mirror_ratios(nominal):
    hand = bias.supply_current(design.load(DESIGN))
    print(f"idd at tt: hand {hand:.3f} mA, op bench {nominal['idd_ma']:.3f} mA; copy excess: buffer "
          f"{nominal['buffer_copy_excess_pct']:.1f} %, feed {nominal['feed_copy_excess_pct']:.1f} %")
    assert nominal["idd_ma"] == pytest.approx(hand, rel=0.10)


def test_reference_current_comes_from_the_design_point(tmp_path, nominal):
    # Lower the point's reference current by a fifth, which the op bench's reference branch must carry
    point = design.load(DESIGN)
    iref = point["block"]["iref_ua"]
    lower = 0.8 * iref
    path = with_fields(tmp_path, {("block", "iref_ua"): f"{lower:g}"})
    lowered = simulate(project_copy(tmp_path / "project", path), required=["iref_ua", "idd_ma"])
    print(f"reference current at tt: point {iref:g} uA, op bench {nominal['iref_ua']:.4f} uA; point {lower:g} uA, "
          f"op bench {lowered['iref_ua']:.4f} uA; idd {nominal['idd_ma']:.3f} and {lowered['idd_ma']:.3f} mA")
    assert nominal["iref_ua"] == pytest.approx(iref, rel=1e-6)
    assert lowered["iref_ua"] == pytest.approx(lower, rel=1e-6)
    assert lowered["idd_ma"] / nominal["idd_ma"] == pytest.approx(lower / iref, rel=0.10)


def test_supply_current_matches_the_mirror_ratios_at_a_lower_reference(tmp_path):
    # Hold the hand check of the mirror ratios at four fifths of the point's reference current
    lower = 0.8 * design.load(DESIGN)["block"]["iref_ua"]
    path = with_fields(tmp_path, {("block", "iref_ua"): f"{lower:g}"})
    figures = simulate(project_copy(tmp_path / "project", path))
    hand = bias.supply_current(design.load(path))
    print(f"idd at tt with iref {lower:g} uA: hand {hand:.3f} mA, op bench {figures['idd_ma']:.3f} mA; copy excess: "
          f"buffer {figures['buffer_copy_excess_pct']:.1f} %, feed {figures['feed_copy_excess_pct']:.1f} %")
    assert figures["idd_ma"] == pytest.approx(hand, rel=0.10)


def test_supply_current_sense(tmp_path, nominal):
    # Halve the reference diode, which must double the mirrored branches
    units = design.load(DESIGN)["bias"]["ref_units"]
    path = with_fields(tmp_path, {("bias", "ref_units"): str(max(1, units // 2))})
    ratio = units / max(1, units // 2)
    doubled = simulate(project_copy(tmp_path / "project", path))
    print(f"idd at tt: nominal {nominal['idd_ma']:.3f} mA, reference diode of {max(1, units // 2)} units "
          f"{doubled['idd_ma']:.3f} mA")
    assert 0.8 * ratio < doubled["idd_ma"] / nominal["idd_ma"] < 1.1 * ratio


@pytest.fixture(scope="module", params=["ce", "cb"])
def one_arm_lighter(request, tmp_path_factory):
    """The op figures with the sinks of one arm at three quarters of the other's units"""
    balun = design.load(DESIGN)["balun"]
    units = max(balun["ce_sink_units"], balun["cb_sink_units"])
    sinks = {"ce": units, "cb": units, request.param: units * 3 // 4}
    tmp_path = tmp_path_factory.mktemp(f"lighter_{request.param}")
    path = with_fields(tmp_path, {("balun", "ce_sink_units"): str(sinks["ce"]),
                                  ("balun", "cb_sink_units"): str(sinks["cb"])})
    return request.param, sinks, simulate(project_copy(tmp_path / "project", path))


def test_arm_ratio_against_the_sink_ratio(one_arm_lighter):
    _, sinks, figures = one_arm_lighter
    expected = sinks["ce"] / sinks["cb"]
    print(f"sinks {sinks}: CE to CB current ratio: op bench {figures['ce_cb_ratio']:.4f}, sink ratio {expected:.4f}")
    assert figures["ce_cb_ratio"] == pytest.approx(expected, rel=0.03)


def test_vce_max_is_the_larger_arm(one_arm_lighter):
    # The arm with fewer sink units drops less across its load, so its collector and VCE are higher
    lighter, sinks, figures = one_arm_lighter
    other = "cb" if lighter == "ce" else "ce"
    print(f"sinks {sinks}: VCE CE {figures['vce_ce_v']:.4f} V, CB {figures['vce_cb_v']:.4f} V, "
          f"max {figures['vce_max_v']:.4f} V")
    assert figures[f"vce_{lighter}_v"] > figures[f"vce_{other}_v"] + 0.02
    assert figures["vce_max_v"] == figures[f"vce_{lighter}_v"]


def test_sinks_saturated_at_ss_cold(tmp_path):
    figures = simulate(project_copy(tmp_path / "project", DESIGN), corner="ss_cold")
    for arm in ("ce", "cb"):
        vds, vdsat = figures[f"vds_sink_{arm}_v"], figures[f"vdsat_sink_{arm}_v"]
        print(f"{arm} sink at ss_cold: VDS {vds:.3f} V, VDSAT {vdsat:.3f} V")
        assert vds > vdsat + 0.05


def test_iref_headroom_is_vdd_less_the_reference_diode(nominal):
    # Take the reference diode's VGS from the headroom, which must lie in the range of an NMOS VGS
    vgs = 1.2 - nominal["iref_headroom_v"]
    print(f"iref headroom at tt {nominal['iref_headroom_v']:.4f} V, reference diode VGS {vgs:.4f} V")
    assert 0.25 < vgs < 0.6


def test_cascode_gate_matches_a_hand_calculation(nominal):
    # Stack N diodes of the reference diode's unit, each at the stack current (vdd - v) / R, and shift
    # each diode's VGS from the reference unit's by n kT/q times the log of the current ratio, with
    # n = 1.5 for moderate inversion. The upper diode's body effect is left out, so the hand value reads low.
    point = design.load(DESIGN)
    bias = point["bias"]
    units = bias["cascode_bias_units"]
    unit_current = point["block"]["iref_ua"] * 1e-6 / bias["ref_units"]
    vgs_ref = 1.2 - nominal["iref_headroom_v"]
    level = units * vgs_ref
    for _ in range(50):
        current = (1.2 - level) / bias["r_cascode_bias"]
        level = units * (vgs_ref + 1.5 * 0.02569 * math.log(current / unit_current))
    print(f"cascode gate at tt: hand {level:.4f} V ({units} x VGS at {current * 1e6:.1f} uA), "
          f"op bench {nominal['v_cascode_gate_v']:.4f} V")
    assert nominal["v_cascode_gate_v"] == pytest.approx(level, rel=0.06)


def test_vce_matches_a_hand_calculation(nominal):
    # Take VCE = VBE - I * RC with the base at vdd, and VBE of one Nx = 1 unit scaled from
    # the plan's 0.88 V at 1 mA and 27 C by kT/q times the log of the current ratio
    point = design.load(DESIGN)
    arm = bias.branch_currents(point)["cb_arm"]
    vbe = 0.88 - 0.02569 * math.log(1.0 / (arm / point["balun"]["cb_units"]))
    hand = vbe - arm * 1e-3 * point["balun"]["rc"]
    print(f"VCE at tt: hand {hand:.3f} V (VBE {vbe:.3f} V), op bench {nominal['vce_max_v']:.3f} V")
    assert nominal["vce_max_v"] == pytest.approx(hand, rel=0.10)


@pytest.mark.xfail(strict=True, reason="the refinement holds no bound on the forward base-collector voltage: with RC "
                                       "at 809 ohm the CB arm's VBC is 0.362 V at x_ff_wcs_hot_high_iref_high, past "
                                       "the 0.27 V that the first sizing holds at the typical resistor")
def test_forward_base_collector_voltage_within_the_sizing_bound(tmp_path):
    # Take VBC = v(base) - v(collector), the collector at the sink's VDS plus VCE
    bound = tomllib.loads((ROOT / "specs" / "balun_lna.toml").read_text())["sizing"]["vbc_max_v"]
    figures = simulate(project_copy(tmp_path / "project", DESIGN), corner="x_ff_wcs_hot_high_iref_high")
    vbc = {arm: figures["v_base_v"] - figures[f"vce_{arm}_v"] - figures[f"vds_sink_{arm}_v"] for arm in ("ce", "cb")}
    print(f"forward VBC at x_ff_wcs_hot_high_iref_high: CE {vbc['ce']:.3f} V, CB {vbc['cb']:.3f} V, bound {bound:g} V")
    assert max(vbc.values()) <= bound


def test_supply_current_holds_over_mismatch_at_ff_hot(tmp_path):
    # Run the op bench over the 40 fixed-seed samples at the corner of the largest supply current
    project = project_copy(tmp_path / "project", DESIGN)
    command = ["signoff", "sim", "signoff/balun_lna.toml", "op", "--corner", "ff_hot", "--schematic", "--samples", "40"]
    print(f"running {' '.join(command)} in {project}")
    run = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=900)
    found = re.search(r"^op ff_hot mismatch: .*?\bidd_ma=([-+.\deE]+)\.\.([-+.\deE]+)\(sigma ([-+.\deE]+)\)", run.stdout,
                      re.M)
    assert found, run.stdout[-2000:] + run.stderr[-2000:]
    least, most, sigma = (float(value) for value in found.groups())
    side, limit = bench_limit("op", "idd_ma")
    print(f"idd at ff_hot over 40 samples: {least:.3f} to {most:.3f} mA, sigma {sigma:.3f} mA, {side} {limit} mA")
    assert side == "max" and least <= most and most <= limit
