"""Tests of the op bench against hand calculations and device currents"""
import math

import pytest

from astavi import bias, design
from conftest import DESIGN, have, project_copy, simulate, with_fields

pytestmark = pytest.mark.skipif(not (have("signoff") and have("ngspice")),
                                reason="signoff and ngspice are needed")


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


@pytest.mark.xfail(strict=True, reason="at 40 uA the op bench reads 6.43 mA against 5.62 mA from the mirror ratios, "
                                       "14 % over, because the copies' excess over their ratios grows as the current "
                                       "falls (buffer copy 7.9 to 12.8 %, feed 11.8 to 14.6 % from 50 to 40 uA)")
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


def test_vce_matches_a_hand_calculation(nominal):
    # Take VCE = VBE - I * RC with the base at vdd, and VBE of one Nx = 1 unit scaled from
    # the plan's 0.88 V at 1 mA and 27 C by kT/q times the log of the current ratio
    point = design.load(DESIGN)
    arm = bias.branch_currents(point)["cb_arm"]
    vbe = 0.88 - 0.02569 * math.log(1.0 / (arm / point["balun"]["cb_units"]))
    hand = vbe - arm * 1e-3 * point["balun"]["rc"]
    print(f"VCE at tt: hand {hand:.3f} V (VBE {vbe:.3f} V), op bench {nominal['vce_max_v']:.3f} V")
    assert nominal["vce_max_v"] == pytest.approx(hand, rel=0.10)
