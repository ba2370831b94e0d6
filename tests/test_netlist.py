"""Tests of the design point reader and the netlister"""
import json
import os
import re
from pathlib import Path

import pytest

from astavi import design, netlist
from conftest import DESIGN, run_astavi, with_fields


def instances(text, prefix):
    return [line for line in text.splitlines() if re.match(rf"x{prefix}\d*\s", line)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = run_astavi("netlist", DESIGN, "--out", folder)
    assert result.returncode == 0, result.stderr
    return {path.stem: path.read_text() for path in folder.glob("*.spice")}


def fails_and_writes_nothing(path, message, tmp_path):
    out = tmp_path / "out"
    result = run_astavi("netlist", path, "--out", out)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_missing_design_fails_and_writes_nothing(tmp_path):
    fails_and_writes_nothing(tmp_path / "none.toml", "no such design file", tmp_path)


def test_garbled_design_fails_and_writes_nothing(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[block\nname = balun_lna\n")
    fails_and_writes_nothing(garbled, "not a readable TOML design point", tmp_path)


def test_missing_field_fails(tmp_path):
    path = with_fields(tmp_path, {("balun", "cb_units"): None})
    with pytest.raises(design.DesignError, match="has no field cb_units"):
        design.load(path)


def test_point_without_reference_current_writes_no_netlist(tmp_path):
    # Every bench takes its reference current from the point, so a point without one is refused
    path = with_fields(tmp_path, {("block", "iref_ua"): None})
    fails_and_writes_nothing(path, "has no field iref_ua", tmp_path)


def test_parameters_of_the_benches_follow_the_point(tmp_path):
    point = design.load(DESIGN)
    lower = 0.8 * point["block"]["iref_ua"]
    path = with_fields(tmp_path, {("block", "iref_ua"): f"{lower:g}"})
    written = netlist.write(design.load(path), tmp_path / "netlist")
    found = [line for path in written for line in path.read_text().splitlines() if line.startswith(".param")]
    print(f"iref_ua = {lower:g}: {found}")
    assert found == [f".param iref_nom={lower:g}u"]
    assert (tmp_path / "netlist" / netlist.PARAMETERS) in written


def test_kit_nokit_fails(tmp_path):
    path = with_fields(tmp_path, {("block", "kit"): '"nokit"'})
    fails_and_writes_nothing(path, "'nokit' is not on this machine", tmp_path)


@pytest.mark.parametrize("section, field, value", [
    ("balun", "ce_units", "0"), ("balun", "ce_units", "2.5"), ("balun", "rc", "0"), ("balun", "rc", '"800"'),
    ("balun", "hbt_dummies", "-1"), ("balun", "hbt_dummies", "1.5"), ("inverter", "ngn", "20.5"),
    ("inverter", "ngn", "0"), ("inverter", "ngp", "0.25"), ("buffer", "ng", "2.0"), ("balun", "nx", "1.5"),
    ("bias", "inverter_diode_ng", "0.5"), ("capacitor", "unit_pf", "nan"), ("block", "iref_ua", "true"),
])
def test_bad_values_fail(tmp_path, section, field, value):
    path = with_fields(tmp_path, {(section, field): value})
    with pytest.raises(design.DesignError, match=rf"\[{section}\] {field}") as error:
        design.load(path)
    print(error.value)


def test_fractional_fingers_write_no_netlist(tmp_path):
    path = with_fields(tmp_path, {("inverter", "ngn"): "20.5"})
    fails_and_writes_nothing(path, "[inverter] ngn must be a whole number of at least 1", tmp_path)


def test_every_count_field_is_a_whole_number():
    # A new *_units, *_ng or *_dummies field must be listed with its least value
    for section, names in design.REQUIRED.items():
        for name in names:
            if name.endswith(("units", "dummies", "ng", "ngn", "ngp", "nx")):
                assert name in design.INTEGERS.get(section, {}), f"[{section}] {name} is not a whole-number field"
    print("every count field of the design point is a whole-number field")


@pytest.mark.parametrize("length, passes", [(design.MOS_MIN_L - 0.001, False), (design.MOS_MIN_L, True),
                                            (0.104, False)])
def test_mos_length_limit(tmp_path, length, passes):
    path = with_fields(tmp_path, {("inverter", "l"): f"{length:.3f}"})
    if passes:
        design.load(path)
        return
    with pytest.raises(design.DesignError, match="under the kit's least MOS length of 0.13 um") as error:
        design.load(path)
    print(error.value)
    assert "[inverter] l" in str(error.value)


@pytest.mark.parametrize("offset, passes", [(-0.001, False), (0.0, True)])
def test_finger_width_limit(tmp_path, offset, passes):
    # Give the buffer unit fingers just under or at the kit's least width
    point = design.load(DESIGN)
    width = (design.MOS_MIN_W + offset) * point["buffer"]["ng"]
    path = with_fields(tmp_path, {("buffer", "w"): f"{width:.4f}"})
    if passes:
        design.load(path)
        return
    with pytest.raises(design.DesignError, match=r"\[buffer\] w = .* under the kit's least of 0.15 um") as error:
        design.load(path)
    print(error.value)


def test_short_rppd_fails_with_its_field(tmp_path):
    path = with_fields(tmp_path, {("buffer", "rd"): "20"})
    with pytest.raises(design.DesignError, match=r"\[buffer\] rd, the buffer drain load: .* under the kit's least"):
        design.load(path)


@pytest.mark.parametrize("width, passes", [(design.RPPD_MIN_W - 0.001, False), (design.RPPD_MIN_W, True)])
def test_rppd_width_limit(tmp_path, width, passes):
    path = with_fields(tmp_path, {("resistor", "w_bias"): f"{width:.3f}"})
    if passes:
        design.load(path)
        return
    with pytest.raises(design.DesignError, match=r"\[resistor\] w_bias .* least rppd width"):
        design.load(path)


def side_pf(side_um):
    return side_um ** 2 * design.MIM_DENSITY


# Just outside and at the kit's sides: the side is rounded to the 5 nm grid
@pytest.mark.parametrize("capacitance, passes", [
    (side_pf(design.CMIM_MAX_SIDE + 0.005), False), (side_pf(design.CMIM_MAX_SIDE), True),
    (side_pf(design.CMIM_MIN_SIDE - 0.005), False), (side_pf(design.CMIM_MIN_SIDE), True),
])
def test_cmim_side_limits(tmp_path, capacitance, passes):
    print(f"cap_cmim of {capacitance:.6f} pF, side {design.cmim_side(capacitance) if passes else 'out of range'}")
    path = with_fields(tmp_path, {("buffer", "c_couple_unit_pf"): f"{capacitance!r}"})
    if passes:
        design.load(path)
        return
    with pytest.raises(design.DesignError, match=r"\[buffer\] c_couple_unit_pf, the buffer coupling unit: cap_cmim"):
        design.load(path)


def test_kit_limits_match_the_kit():
    # Read the PCell limits from the kit's technology file
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib"
    params = json.loads((tech / "sg13g2_tech_mod.json").read_text())["pcells"]

    def um(name):
        return float(params[name].rstrip("u"))

    print(f"kit: nmos_minL {params['nmos_minL']}, nmos_minW {params['nmos_minW']}, rppd_minW {params['rppd_minW']}, "
          f"cmim_minLW {params['cmim_minLW']}")
    assert um("nmos_minL") == um("pmos_minL") == design.MOS_MIN_L
    assert um("nmos_minW") == um("pmos_minW") == design.MOS_MIN_W
    assert um("rppd_minW") == design.RPPD_MIN_W and um("rppd_minL") == design.RPPD_MIN_L
    assert um("cmim_minLW") == design.CMIM_MIN_SIDE


def test_swapped_ports_must_name_both_arms(tmp_path):
    path = with_fields(tmp_path, {("ports", "outn"): '"cb"'})
    with pytest.raises(design.DesignError, match="outp and outn"):
        design.load(path)


def test_array_fields_give_the_instance_counts(built):
    point = design.load(DESIGN)
    balun, buf, bias = point["balun"], point["buffer"], point["bias"]
    expected = {
        ("balun_core", "qce"): balun["ce_units"],
        ("balun_core", "qcb"): balun["cb_units"],
        ("balun_core", "qdum"): balun["hbt_dummies"],
        ("balun_core", "msce"): balun["ce_sink_units"],
        ("balun_core", "mscb"): balun["cb_sink_units"],
        ("balun_core", "msdum"): balun["sink_dummies"],
        ("balun_core", "rce"): balun["rc_units"],
        ("balun_core", "rcb"): balun["rc_units"],
        ("balun_core", "rdum"): balun["rc_dummies"],
        ("balun_lna", "mref"): bias["ref_units"],
        ("balun_lna", "mfeed"): bias["feed_units"],
        ("balun_lna", "mfc"): bias["feed_cascode_units"],
        ("balun_lna", "mcs"): bias["cascode_bias_units"],
        ("balun_lna", "mic"): bias["inverter_cascode_units"],
        ("balun_lna", "mid"): 1,
        ("balun_lna", "mpd"): bias["pmos_diode_units"],
        ("balun_lna", "mpi"): bias["pmos_inverter_units"],
        ("balun_lna", "mpb"): bias["pmos_buffer_units"],
        ("balun_lna", "mbce"): buf["ce_units"],
        ("balun_lna", "mbcb"): buf["cb_units"],
        ("balun_lna", "ccb"): balun["c_couple_units"],
        ("balun_lna", "cbe"): balun["c_bypass_units"],
    }
    for (cell, prefix), count in expected.items():
        found = len(instances(built[cell], prefix))
        print(f"{cell} {prefix}: {found} instances, design point {count}")
        assert found == count


@pytest.mark.parametrize("field", ["feed_cascode_units", "cascode_bias_units", "r_cascode_bias",
                                   "inverter_cascode_units"])
def test_point_without_a_bias_cascode_field_writes_no_netlist(tmp_path, field):
    path = with_fields(tmp_path, {("bias", field): None})
    fails_and_writes_nothing(path, f"[bias] has no field {field}", tmp_path)


@pytest.mark.parametrize("units", [1, 3])
def test_cascode_bias_stack_follows_its_count(tmp_path, units):
    # Each diode of the stack ties its drain to its gate, and the stack runs from ncas down to vss
    path = with_fields(tmp_path, {("bias", "cascode_bias_units"): str(units)})
    stack = [line.split() for line in netlist.block(design.load(path)) if re.match(r"xmcs\d+\s", line)]
    print(f"{units} stacked diodes: {[words[:4] for words in stack]}")
    assert len(stack) == units
    assert [words[1] == words[2] for words in stack] == [True] * units
    assert stack[0][1] == "ncas" and stack[-1][3] == "vss"
    assert [words[3] for words in stack[:-1]] == [words[1] for words in stack[1:]]


def test_cascodes_sit_on_their_nodes(built):
    # The feed cascode passes the feed's current into pb, and the inverter diode's device has its gate at vdd
    lines = {line.split()[0]: line.split() for line in built["balun_lna"].splitlines() if line.startswith("x")}
    print(lines["xmfc1"][:5], lines["xmfeed1"][:5], lines["xmic1"][:5], lines["xmid"][:5])
    assert lines["xmfc1"][1:4] == ["pb", "ncas", "nfd"]
    assert lines["xmfeed1"][1:4] == ["nfd", "iref", "vss"]
    assert lines["xmic1"][1:4] == ["ninv", "vdd", "nid"]
    assert lines["xmid"][1:4] == ["nid", "ninv", "vss"]
    assert lines["xrcas"][1:3] == ["vdd", "ncas"]


def test_one_arm_changes_alone(tmp_path):
    ce_units = design.load(DESIGN)["balun"]["ce_units"]
    path = with_fields(tmp_path, {("balun", "cb_units"): "2"})
    point = design.load(path)
    text = "\n".join(netlist.core(point))
    print(f"qcb {len(instances(text, 'qcb'))}, qce {len(instances(text, 'qce'))}")
    assert len(instances(text, "qcb")) == 2
    assert len(instances(text, "qce")) == ce_units


def test_no_multiplier_on_any_instance(built):
    for cell, text in built.items():
        for line in text.splitlines():
            if line.startswith("x"):
                assert not re.search(r"\bm\s*=", line, re.I), f"{cell}: {line}"
    print(f"no m= in {', '.join(built)}")


def test_no_ideal_element_in_the_block(built):
    kit = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "cap_cmim", "balun_core")
    for cell, text in built.items():
        for line in text.splitlines():
            if not line or line[0] in "*.":
                continue
            model = [token for token in line.split() if "=" not in token][-1]
            assert line.startswith("x") and model in kit, f"{cell}: {line}"
    print("every element is a kit device or balun_core")


def test_port_swap_moves_the_outputs(tmp_path):
    path = with_fields(tmp_path, {("ports", "outp"): '"ce"', ("ports", "outn"): '"cb"'})
    point = design.load(path)
    text = "\n".join(netlist.block(point))
    assert re.search(r"^xmbce1 outp gce ", text, re.M)
    assert re.search(r"^xmbcb1 outn gcb ", text, re.M)


def test_rppd_length_matches_a_hand_calculation():
    # 800 ohm at w = 2 um: body 800 - 35 = 765 ohm, 765 * 2.006 / 260 = 5.902 um
    assert design.rppd_length(800, 2.0) == pytest.approx(5.9, abs=0.005)
    with pytest.raises(design.DesignError):
        design.rppd_length(40, 2.0)


def test_cmim_side_matches_a_hand_calculation():
    # 5 pF at 1.5 fF/um2 is 3333 um2, a square of 57.735 um
    assert design.cmim_side(5.0) == pytest.approx(57.735, abs=0.005)
    with pytest.raises(design.DesignError):
        design.cmim_side(10.0)
