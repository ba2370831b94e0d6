"""Tests of the saturation check and the current-spread study"""
import math

import pytest

from astavi import bias, config, design, netlist, simulate
from conftest import DESIGN, ROOT, load_study


STUDY = load_study("current_spread")


@pytest.fixture
def point():
    return design.load(DESIGN)


def test_a_headroom_one_millivolt_under_the_margin_is_a_miss():
    # Sit one device 1 mV under a 50 mV margin and another 1 mV over it
    rows = {("ss_cold", "under"): (0.300, 0.251), ("ss_cold", "over"): (0.300, 0.249)}
    misses = bias.saturation_misses(rows, margin=0.050)
    print(f"margin 50 mV: {misses}")
    assert [(corner, device) for corner, device, _ in misses] == [("ss_cold", "under")]
    assert misses[0][2] == pytest.approx(0.049)

    # Take the same step around the default margin of zero
    rows = {("tt", "under"): (0.200, 0.201), ("tt", "over"): (0.200, 0.199)}
    misses = bias.saturation_misses(rows)
    print(f"margin 0: {misses}")
    assert [(corner, device) for corner, device, _ in misses] == [("tt", "under")]


@pytest.mark.parametrize("order", ["deeper first", "deeper last"])
def test_the_least_headroom_comes_first(order):
    pairs = [(("ff_hot", "deep"), (0.10, 0.12)), (("ss_cold", "shallow"), (0.10, 0.105))]
    rows = dict(pairs if order == "deeper first" else pairs[::-1])
    misses = bias.saturation_misses(rows)
    print(f"{order}: {misses}")
    assert [device for _, device, _ in misses] == ["deep", "shallow"]
    assert misses[0][2] == pytest.approx(-0.020)
    assert misses[1][2] == pytest.approx(-0.005)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, (0.3,), "0.3"])
def test_a_missing_or_non_finite_value_is_a_miss(value):
    rows = {("ss_cold", "good"): (0.40, 0.10), ("ss_cold", "deep"): (0.10, 0.15)}
    rows[("ss_cold", "bad")] = value if isinstance(value, tuple) else (0.30, value)
    misses = bias.saturation_misses(rows)
    print(f"vdsat {value!r}: {misses}")
    assert misses[0] == ("ss_cold", "bad", None)
    assert [device for _, device, _ in misses] == ["bad", "deep"]


def test_an_expected_pair_that_the_rows_lack_is_a_miss():
    rows = {("ss_cold", "xmref1"): (0.40, 0.10)}
    expected = [("ss_cold", "xmref1"), ("ff_hot_low", "xmref1")]
    misses = bias.saturation_misses(rows, expected=expected)
    print(misses)
    assert misses == [("ff_hot_low", "xmref1", None)]


def test_a_device_in_triode_by_design_is_left_out_unless_its_value_is_missing():
    rows = {("ff_hot", "xmic1"): (0.05, 0.20), ("ff_hot", "xmid"): (0.05, 0.20), ("ss_cold", "xmic1"): (0.3, None)}
    misses = bias.saturation_misses(rows, by_design=("xmic1",))
    print(misses)
    assert [(corner, device) for corner, device, _ in misses] == [("ss_cold", "xmic1"), ("ff_hot", "xmid")]
    assert [(corner, device) for corner, device, _ in bias.saturation_misses(rows)][1:] == [
        ("ff_hot", "xmic1"), ("ff_hot", "xmid")]


@pytest.mark.parametrize("copies", [0, 2])
def test_the_source_substitution_needs_the_ideal_line_exactly_once(point, copies):
    lines = (ROOT / "benches" / "op.sp").read_text().splitlines()
    without = [line for line in lines if line != STUDY.IDEAL_SOURCE]
    assert len(without) == len(lines) - 1
    index = lines.index(STUDY.IDEAL_SOURCE)
    text = "\n".join(without if copies == 0 else lines[:index] + [STUDY.IDEAL_SOURCE] + lines[index:]) + "\n"
    with pytest.raises(STUDY.StudyError, match=rf"has {copies} lines 'iiref 0 irefs") as refused:
        STUDY.with_source(text, point, "op.sp")
    print(f"{copies} ideal lines: {refused.value}")


@pytest.mark.parametrize("case, gone", [("no_inverter_triode", "xmic1 "), ("no_feed_cascode", "xrcas ")])
def test_a_case_edit_refuses_a_netlist_without_its_line(point, case, gone):
    edit = next(item[4] for item in STUDY.CASES if item[0] == case)
    edits, _, _ = edit(point)
    lines = [line for line in netlist.block(point) if not line.startswith(gone)]
    assert len(lines) < len(netlist.block(point))
    with pytest.raises(STUDY.StudyError, match=rf"has 0 lines '{gone}") as refused:
        STUDY.replace(lines, edits, f"case {case}: the netlist")
    print(f"case {case} without '{gone.strip()}': {refused.value}")


def test_the_cases_remove_what_they_name(point):
    bias_fields = point["bias"]
    _, text, bench_edits = STUDY.cells(point, "no_feed_cascode", {}, STUDY.without_feed_cascode)
    words = [line.split() for line in text.splitlines()]
    feeds = [line for line in words if line and line[0].startswith("xmfeed")]
    print(f"no_feed_cascode: {len(feeds)} feed units, bench edits {bench_edits}")
    assert len(feeds) == bias_fields["feed_units"] and all(line[1] == "pb" for line in feeds)
    assert not any(node in line for line in words for node in ("ncas", "nfd"))
    assert not any(line and line[0].startswith(("xmfc", "xmcs", "xrcas")) for line in words)

    _, text, _ = STUDY.cells(point, "no_inverter_triode", {}, STUDY.without_inverter_triode)
    diode = [line.split() for line in text.splitlines() if line.startswith("xmid ")]
    print(f"no_inverter_triode: {diode}")
    assert len(diode) == 1 and diode[0][1:3] == ["ninv", "ninv"]
    assert "nid" not in text.split() and "xmic1" not in text


def test_the_source_is_a_mirror_of_sixteen_pmos_units_without_m(point, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folders = STUDY.write_benches(point, tmp_path)
    pmos = point["pmos_unit"]
    size = f"w={netlist.um(pmos['w'])} l={netlist.um(pmos['l'])} ng={pmos['ng']}"
    for bench in STUDY.SOURCE_BENCHES:
        lines = (folders["mirror"] / f"{bench}.sp").read_text().splitlines()
        devices = [line.split() for line in lines if "sg13_lv_pmos" in line]
        diodes = [words for words in devices if words[1:3] == ["nsd", "nsd"]]
        copies = [words for words in devices if words[1:3] == ["irefs", "nsd"]]
        print(f"{bench}: {len(diodes)} diode and {len(copies)} copy units of {size}")
        assert len(devices) == 16 and len(diodes) == 8 and len(copies) == 8
        assert all(words[3:6] == ["nsrc", "nsrc", "sg13_lv_pmos"] and " ".join(words[6:]) == size
                   for words in devices)
        assert not any("m=" in line.lower() for line in lines)
        assert STUDY.IDEAL_SOURCE not in lines
        assert "isrc nsd 0 {iref_nom*iref_scale}" in lines and "vsrc nsrc 0 {vdd}" in lines
        assert "viref irefs iref 0" in lines

    # Let the batch runner read the edited benches as it reads the project's own
    parts = simulate.bench_parts(folders["mirror"])
    assert sorted(parts) == sorted(simulate.BENCHES)


def test_the_mirror_source_delivers_the_reference_current(point, tmp_path, monkeypatch):
    # Run the op bench with the mirror source once, at tt
    monkeypatch.chdir(ROOT)
    corner = config.by_name(STUDY.CONFIG)["tt"]
    options = config.read_toml(STUDY.CONFIG).get("spice", {}).get("options", "")
    folders = STUDY.write_benches(point, tmp_path / "benches")
    printed = ["let src_vds = @n.xmsc1.nsg13_lv_pmos[vds]", "let src_vdss = @n.xmsc1.nsg13_lv_pmos[vdss]",
               "print src_vds src_vdss"]
    deck = STUDY.op_deck("test", folders["mirror"] / "op.sp", corner, options, printed)
    cells = simulate.cells([point])[0]
    figures = STUDY.run("mirror source at tt", tmp_path / "run", cells, deck,
                        ("iref_ua", "idd_ma", "iref_headroom_v", "src_vds", "src_vdss"))
    nominal = point["block"]["iref_ua"] * corner["params"]["iref_scale"]
    print(f"tt: delivered {figures['iref_ua']:.3f} uA of {nominal:g} uA, headroom {figures['iref_headroom_v']:.3f} V, "
          f"copy VDS {figures['src_vds']:.3f} V, VDSAT {figures['src_vdss']:.3f} V, idd {figures['idd_ma']:.3f} mA")

    # Allow 5 % for the copy's drain sitting higher than its diode's
    assert figures["iref_ua"] == pytest.approx(nominal, rel=0.05)
    assert figures["iref_headroom_v"] == pytest.approx(abs(figures["src_vds"]), abs=1e-6)
