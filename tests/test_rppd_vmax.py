"""Tests of the rppd vmax study"""
import math
import shutil

import pytest

from astavi import config, design, kit, netlist
from conftest import DESIGN, ROOT, have, load_study

CASES = ROOT / "tests" / "cases" / "rppd_vmax"
CARD = CASES / "resistor_card.lib"
SOURCE = CASES / "r3_model.va"


STUDY = load_study("rppd_vmax")


def changed(tmp_path, path, old, new):
    """A copy of a case file with one piece of text replaced"""
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    print(f"{path.name}: {old!r} -> {new!r}")
    return copy


def resistor():
    return {"name": "xdut.xrtest", "label": "xrtest", "cell": "balun_lna", "local": ["a", "b"],
            "ends": ["xdut.a", "vdd"], "substrate": "0",
            "internal": ["n.xdut.xrtest.nr1#i1", "n.xdut.xrtest.nr1#i2"]}


def test_vmax_is_read_from_the_card_that_sets_it():
    found = STUDY.read_vmax(CARD, SOURCE)
    print(found)
    assert found["vmax"] == 1.5 and found["from_card"]
    assert found["model"] == "res_test" and found["element"] == "nr1"
    assert found["control"] == 2
    assert found["defaults"] == {"vmax": 4.2e9, "lmax": 5.0e6, "wmax": 6.0e6, "jmax": 50.0}
    assert "jmax" in found["set"] and "lmax" not in found["set"]
    assert [warning for _, warning in found["uses"]] == [True, True]


def test_vmax_falls_back_to_the_model_default_when_the_card_sets_none(tmp_path):
    card = changed(tmp_path, CARD, "+vmax=1.5\n", "")
    found = STUDY.read_vmax(card, SOURCE)
    print(found["where"])
    assert found["vmax"] == 4.2e9 and not found["from_card"]


def test_a_use_of_vmax_in_an_equation_is_reported(tmp_path):
    source = changed(tmp_path, SOURCE, "vmax_a   =  0.0;", "vmax_a   =  vmax;")
    found = STUDY.read_vmax(CARD, source)
    print(found["uses"])
    assert [warning for _, warning in found["uses"]] == [False, True, True]


@pytest.mark.parametrize("which", ["card", "source"])
def test_a_missing_file_fails(tmp_path, which):
    card, source = (tmp_path / "none.lib", SOURCE) if which == "card" else (CARD, tmp_path / "none.va")
    with pytest.raises(STUDY.StudyError, match="no such file") as error:
        STUDY.read_vmax(card, source)
    print(error.value)


@pytest.mark.parametrize("file, old, new, message", [
    ("card", "+vmax=1.5", "+vmax=1.5.2", "is not a number"),
    ("card", "+vmax=1.5", "+vmax=high", "is not a number"),
    ("card", "+vmax=1.5", "+vmax=", "is not a number"),
    ("card", "+vmax=1.5", "+vmax=1e999", "is not finite"),
    ("card", "+vmax=1.5", "+vmax=-1", "not positive"),
    ("card", "+rsh=250", "+rsh 250", "garbled item"),
    ("card", ".subckt rppd 1 2 bn", ".subckt rpoly 1 2 bn", "0 subcircuits rppd"),
    ("source", "4.2e09  ,\"V\"", "4.2e0x9 ,\"V\"", "is not a number"),
    ("source", "`MPRoz( vmax", "`MPRoz( vmix", "0 declarations of the parameter vmax"),
    ("source", "module r3_cmc(n1,nc,n2,dt);", "module r3_cmc(n1,n2,dt);", "do not fit"),
])
def test_a_garbled_card_or_source_fails(tmp_path, file, old, new, message):
    card = changed(tmp_path, CARD, old, new) if file == "card" else CARD
    source = changed(tmp_path, SOURCE, old, new) if file == "source" else SOURCE
    with pytest.raises(STUDY.StudyError, match=message) as error:
        STUDY.read_vmax(card, source)
    print(error.value)


def test_the_model_file_is_the_one_that_every_resistor_corner_includes(tmp_path):
    models = kit.ngspice_folder() / "models"
    print(STUDY.model_file(models))
    assert STUDY.model_file(models).is_file()

    # Refuse corners that include different files, and a missing corner file
    text = (models / "cornerRES.lib").read_text()
    assert "resistors_mod.lib\n.ENDL res_wcs" in text
    moved = text.replace("resistors_mod.lib\n.ENDL res_wcs", "other.lib\n.ENDL res_wcs")
    (tmp_path / "cornerRES.lib").write_text(moved)
    with pytest.raises(STUDY.StudyError, match="include different files"):
        STUDY.model_file(tmp_path)
    (tmp_path / "cornerRES.lib").unlink()
    with pytest.raises(STUDY.StudyError, match="no such file"):
        STUDY.model_file(tmp_path)


def test_the_kit_leaves_vmax_at_the_model_default():
    found = STUDY.read_vmax(STUDY.model_file(kit.ngspice_folder() / "models"), kit.root() / STUDY.MODEL_SOURCE)
    print(found["vmax"], found["where"])
    assert found["vmax"] == 9.9e9 and not found["from_card"]
    assert found["control"] == 2
    assert found["uses"] and all(warning for _, warning in found["uses"])


@pytest.mark.parametrize("vmax", [1.5, 9.9e9])
def test_a_voltage_just_past_vmax_is_past_and_one_just_under_is_not(vmax):
    over, under = vmax * (1 + 1e-9), vmax * (1 - 1e-9)
    print(f"vmax {vmax}: {over!r} and {under!r}")
    assert STUDY.exceeded(over, vmax)
    assert STUDY.exceeded(-over, vmax)
    assert not STUDY.exceeded(under, vmax)
    assert not STUDY.exceeded(vmax, vmax)


def test_a_non_finite_voltage_cannot_be_compared():
    with pytest.raises(STUDY.StudyError):
        STUDY.exceeded(math.nan, 1.5)


@pytest.mark.parametrize("order", ["greater first", "greater last"])
def test_the_worst_corner_is_the_one_with_the_greater_voltage(order):
    pairs = [("ff_hot", 1.32), ("ss_cold", 1.08)]
    by_corner = dict(pairs if order == "greater first" else pairs[::-1])
    print(order, by_corner)
    assert STUDY.worst_corner(by_corner, "xrtest") == ("ff_hot", 1.32)


@pytest.mark.parametrize("value", [None, math.nan])
def test_the_worst_corner_refuses_a_missing_voltage(value):
    with pytest.raises(STUDY.StudyError, match="no usable voltage at ss_cold"):
        STUDY.worst_corner({"ff_hot": 1.32, "ss_cold": value}, "xrtest")


def test_the_greatest_node_of_a_resistor_is_found():
    voltages = {"xdut.a": 0.7, "vdd": 1.2, "n.xdut.xrtest.nr1#i1": 0.71, "n.xdut.xrtest.nr1#i2": 1.19}
    found = STUDY.greatest(resistor(), voltages, "test")
    print(found)
    assert found == (1.2, "vdd")


@pytest.mark.parametrize("node", ["xdut.a", "vdd", "n.xdut.xrtest.nr1#i2"])
@pytest.mark.parametrize("value", ["missing", math.nan, "1.2"])
def test_a_missing_terminal_voltage_fails_and_never_counts_as_zero(node, value):
    voltages = {"xdut.a": 0.7, "vdd": 1.2, "n.xdut.xrtest.nr1#i1": 0.71, "n.xdut.xrtest.nr1#i2": 1.19}
    if value == "missing":
        del voltages[node]
    else:
        voltages[node] = value
    with pytest.raises(STUDY.StudyError, match=node.replace(".", r"\.")) as error:
        STUDY.greatest(resistor(), voltages, "test")
    print(error.value)


def test_a_substrate_off_ground_must_be_read():
    part = dict(resistor(), substrate="xdut.sub")
    voltages = {"xdut.a": 0.7, "vdd": 1.2, "n.xdut.xrtest.nr1#i1": 0.71, "n.xdut.xrtest.nr1#i2": 1.19}
    with pytest.raises(STUDY.StudyError, match="no voltage of xdut.sub"):
        STUDY.greatest(part, voltages, "test")
    voltages["xdut.sub"] = 0.2
    value, node = STUDY.greatest(part, voltages, "test")
    print(value, node)
    assert value == pytest.approx(1.0) and node == "vdd"


def test_every_rppd_of_the_design_point_is_found_with_its_nodes():
    point = design.load(DESIGN)
    cells = "\n".join(netlist.parameters(point) + netlist.core(point) + netlist.block(point)) + "\n"
    bench = (ROOT / "benches" / "op.sp").read_text()
    found = {part["name"]: part for part in STUDY.resistors(cells, bench, 2, "nr1")}
    print(sorted(found))
    balun = point["balun"]
    assert len(found) == 2 * balun["rc_units"] + balun["rc_dummies"] + 9
    assert found["xdut.xcore.xrce2"]["ends"] == ["xdut.xcore.rce_1", "xdut.cce"]
    assert found["xdut.xcore.xrce2"]["substrate"] == "0"
    assert found["xdut.xrf"]["ends"] == ["in", "xdut.o1"]
    assert found["xdut.xrdcb"]["ends"] == ["vdd", "outp"]
    assert found["xdut.xrcas"]["internal"] == ["n.xdut.xrcas.nr1#i1", "n.xdut.xrcas.nr1#i2"]


def test_the_warnings_of_a_log_are_counted_by_their_place():
    counted = STUDY.warnings((CASES / "batch_log.txt").read_text())
    print(counted)
    assert counted["total"] == 6
    assert counted["before"] == 4
    assert counted["devices"] == ["xdut.xcore.xrce1", "xdut.xrbb", "xdut.xrcas", "xdut.xrf", "xdut.xrgn"]


def test_the_study_runs_at_one_hot_corner(tmp_path, monkeypatch):
    assert have("ngspice"), "ngspice is not on the PATH, so the study cannot run"
    monkeypatch.chdir(ROOT)
    corner = "x_ss_wcs_hot_high_iref_high"
    known = len(config.read(STUDY.CONFIG))
    out = tmp_path / "rppd_vmax.md"
    code = STUDY.main([str(DESIGN.relative_to(ROOT)), str(out), "--corners", corner,
                       "--folder", str(tmp_path / "runs")])
    assert code == 0
    text = out.read_text()
    print(text[-2000:])
    assert "`make study-vmax`" in text
    rows = [line for line in text.splitlines() if line.startswith("| x")]
    assert len(rows) == 16 and all(line.endswith("| no |") for line in rows[:15])
    assert f"| {corner} | 1.320 |" in text
    assert f"1 of the {known} corners" in text
    shutil.rmtree(tmp_path / "runs")
