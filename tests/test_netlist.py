"""Tests of the design point reader and the netlister"""
import re

import pytest

from astavi import design, netlist
from conftest import DESIGN, changed_design, run_astavi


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
    path = changed_design(tmp_path, r"^cb_units = 8.*$", "")
    with pytest.raises(design.DesignError, match="has no field cb_units"):
        design.load(path)


def test_kit_nokit_fails(tmp_path):
    path = changed_design(tmp_path, r'^kit = "ihp-sg13g2"', 'kit = "nokit"')
    fails_and_writes_nothing(path, "'nokit' is not on this machine", tmp_path)


@pytest.mark.parametrize("field, value", [("ce_units", "0"), ("ce_units", "2.5"), ("rc", "-800"),
                                          ("rc", '"800"'), ("hbt_dummies", "-1")])
def test_bad_values_fail(tmp_path, field, value):
    path = changed_design(tmp_path, rf"^{field} = \S+", f"{field} = {value}")
    with pytest.raises(design.DesignError, match=field):
        design.load(path)


def test_swapped_ports_must_name_both_arms(tmp_path):
    path = changed_design(tmp_path, r'^outn = "ce"', 'outn = "cb"')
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


def test_one_arm_changes_alone(tmp_path):
    path = changed_design(tmp_path, r"^cb_units = 8", "cb_units = 2")
    point = design.load(path)
    text = "\n".join(netlist.core(point))
    print(f"qcb {len(instances(text, 'qcb'))}, qce {len(instances(text, 'qce'))}")
    assert len(instances(text, "qcb")) == 2
    assert len(instances(text, "qce")) == 8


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
    path = changed_design(tmp_path, r'^outp = "cb"', 'outp = "ce"')
    path.write_text(path.read_text().replace('outn = "ce"', 'outn = "cb"'))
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
