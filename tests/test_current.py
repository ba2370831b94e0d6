"""Tests of the current-density check of the bias wires"""
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from astavi import bias, design, kit
from astavi.checks import current
from astavi.layout import LAYERS
from conftest import DESIGN, LIMITS, ROOT, project_copy, simulate


CASES = ROOT / "tests" / "cases"


def wire(name, metal, width, branch, share=1.0, **extra):
    return {"wire": name, "net": "n", "metal": metal, "width_um": width, "branch": branch, "share": share, **extra}


def write_table(folder, wires, cell="balun_lna"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.wires.json"
    path.write_text(json.dumps({"cell": cell, "wires": wires}, indent=1))
    print(f"wrote {path} with {len(wires)} wires")
    return path


def run_check(project, gds, *extra, path=None):
    """Run the check as a user would, in the project copy, and print what it says"""
    command = [sys.executable, "-m", "astavi.checks.current", str(gds), str(DESIGN), "--cells", "balun_lna",
               "--out", str(gds / "run"), *map(str, extra)]
    environment = dict(os.environ) if path is None else dict(os.environ, PATH=str(path))
    print(f"running {' '.join(command[1:])} in {project}")
    result = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout.strip()[-3000:])
    print(result.stderr.strip()[-2000:])
    return result


def branches_of(stdout):
    return {match[1]: float(match[2]) for match in re.finditer(r"^branch (\w+) = (\S+) mA$", stdout, re.M)}


def failed(stdout):
    """Names of the wires that the check printed a miss for"""
    return {match[1] for match in re.finditer(r"^FAIL balun_lna (.+?): ", stdout, re.M)}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return project_copy(tmp_path_factory.mktemp("current") / "project", DESIGN)


@pytest.fixture(scope="module")
def branches(project, tmp_path_factory):
    """Every branch current at ff_hot, from a run on a table whose wires are wide enough for any of them"""
    gds = tmp_path_factory.mktemp("wide")
    write_table(gds, [wire(f"{name} trunk", "topmetal2", 100.0, name) for name in current.BRANCHES])
    result = run_check(project, gds, "--table", gds / "table.md")
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith(f"CURRENT CHECK PASS {len(current.BRANCHES)} wires")
    found = branches_of(result.stdout)
    assert set(found) == set(current.BRANCHES)

    # Check that the page names the command that made it and holds every wire
    page = (gds / "table.md").read_text()
    assert "python3 -m astavi.checks.current " in page and "--table" in page
    assert sum(1 for line in page.splitlines() if " trunk | balun_lna |" in line) == len(current.BRANCHES)
    return found


@pytest.fixture(scope="module")
def op_bench(project):
    return simulate(project, "op", current.CORNER)


def test_least_width_and_cuts_at_their_limits(project, branches, tmp_path):
    # Wide wire: the supply on metal3, least width current over density
    supply = branches["supply"]
    wide = current.METALS["metal3"]
    wide_least = supply / wide.density_ma_um
    assert wide_least > wide.knee_um

    # Fixed-current metals: a current 1 % past the fixed current needs current over density, one 1 % under
    # it the metal's least width
    wires = [wire("wide at least", "metal3", wide_least, "supply"),
             wire("wide narrow", "metal3", wide_least - 0.005, "supply")]
    for metal in ("metal1", "metal2"):
        rule = current.METALS[metal]
        past = 1.01 * rule.fixed_ma / branches["buffer_ce"]
        under = 0.99 * rule.fixed_ma / branches["buffer_ce"]
        least = past * branches["buffer_ce"] / rule.density_ma_um
        print(f"{metal}: {1.01 * rule.fixed_ma:.4f} mA needs {least:.4f} um, {0.99 * rule.fixed_ma:.4f} mA needs "
              f"{rule.least_um} um")
        assert least > rule.knee_um
        wires += [wire(f"{metal} past at least", metal, least, "buffer_ce", past),
                  wire(f"{metal} past narrow", metal, least - 0.005, "buffer_ce", past),
                  wire(f"{metal} under at least", metal, rule.least_um, "buffer_ce", under),
                  wire(f"{metal} under narrow", metal, rule.least_um - 0.005, "buffer_ce", under)]

    # Via cuts: the supply through via2, at its least count and one under
    cuts = -(-supply // current.VIAS["via2"])
    print(f"supply {supply:.4f} mA: wide least {wide_least:.4f} um, {cuts:.0f} via2 cuts")
    wires += [wire("cuts at least", "metal3", 100.0, "supply", cuts=int(cuts), via="via2"),
              wire("cuts short", "metal3", 100.0, "supply", cuts=int(cuts) - 1, via="via2")]

    result = run_check(project, write_table(tmp_path, wires).parent)
    assert result.returncode == 1
    assert failed(result.stdout) == {"wide narrow", "metal1 past narrow", "metal2 past narrow",
                                     "metal1 under narrow", "metal2 under narrow", "cuts short"}
    assert result.stdout.rstrip().endswith("CURRENT CHECK FAIL 6 misses")


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_least_margin_row_comes_first_in_either_order(branches, order):
    pair = [wire("wide", "metal2", 2.0, "arm_ce"), wire("narrow", "metal2", 1.0, "arm_ce")]
    if order == "narrow first":
        pair.reverse()
    for entry in pair:
        entry["cell"] = "balun_lna"
    rows = current.judge(pair, branches)
    print(f"{order}: " + ", ".join(f"{row['wire']} {row['margin']:.3f}" for row in rows))
    assert [row["wire"] for row in rows] == ["narrow", "wide"]
    assert rows[0]["margin"] < rows[1]["margin"]


@pytest.mark.parametrize("order", ["more cuts first", "fewer cuts first"])
def test_equal_widths_put_the_fewer_cuts_first(branches, order):
    pair = [wire("more", "metal2", 2.0, "arm_ce", cuts=9, via="via1"),
            wire("fewer", "metal2", 2.0, "arm_ce", cuts=2, via="via1")]
    if order == "fewer cuts first":
        pair.reverse()
    for entry in pair:
        entry["cell"] = "balun_lna"
    rows = current.judge(pair, branches)
    print(f"{order}: " + ", ".join(f"{row['wire']} {row['cuts']} cuts" for row in rows))
    assert [row["wire"] for row in rows] == ["fewer", "more"]


GARBLED = {
    "unknown metal": lambda: [wire("a", "metal6", 1.0, "supply")],
    "unknown branch": lambda: [wire("a", "metal3", 1.0, "bandgap")],
    "unknown via": lambda: [wire("a", "metal3", 1.0, "supply", cuts=4, via="via9")],
    "via off its metal": lambda: [wire("a", "metal3", 1.0, "supply", cuts=4, via="via1")],
    "cuts without via": lambda: [wire("a", "metal3", 1.0, "supply", cuts=4)],
    "share over one": lambda: [wire("a", "metal3", 1.0, "supply", 1.5)],
    "width as text": lambda: [wire("a", "metal3", "1.0", "supply")],
    "no wires": lambda: [],
    "a wire twice": lambda: [wire("a", "metal3", 1.0, "supply"), wire("a", "metal3", 2.0, "supply")],
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_can_not_run(project, tmp_path, case):
    result = run_check(project, write_table(tmp_path, GARBLED[case]()).parent)
    assert result.returncode == 2
    assert result.stdout.rstrip().splitlines()[-1].startswith("CURRENT CHECK FAIL can't run: ")
    assert "branch supply" not in result.stdout


def test_missing_and_unreadable_tables_can_not_run(project, tmp_path):
    result = run_check(project, tmp_path)
    assert result.returncode == 2
    assert "no such wire table" in result.stdout

    (tmp_path / "balun_lna.wires.json").write_text('{"cell": "balun_lna", "wires": [{"wire": "a",')
    result = run_check(project, tmp_path)
    assert result.returncode == 2
    assert "not readable JSON" in result.stdout

    write_table(tmp_path, [wire("a", "metal3", 1.0, "supply")], cell="balun_core")
    (tmp_path / "balun_core.wires.json").rename(tmp_path / "balun_lna.wires.json")
    result = run_check(project, tmp_path)
    assert result.returncode == 2
    assert "the table is of cell 'balun_core'" in result.stdout


def test_missing_netlist_can_not_run(project, tmp_path):
    write_table(tmp_path, [wire("a", "metal3", 10.0, "supply")])
    result = run_check(project, tmp_path, "--netlist", tmp_path / "nowhere")
    assert result.returncode == 2
    assert "no such netlist" in result.stdout


def test_stale_netlist_can_not_run(project, tmp_path):
    # Drop the last CE sink unit from a copy of the netlist, which the design point still counts
    folder = tmp_path / "netlist"
    shutil.copytree(project / "build" / "netlist", folder)
    units = design.load(DESIGN)["balun"]["ce_sink_units"]
    core = folder / "balun_core.spice"
    lines = [line for line in core.read_text().splitlines() if not line.startswith(f"xmsce{units} ")]
    core.write_text("\n".join(lines) + "\n")
    write_table(tmp_path, [wire("a", "metal3", 10.0, "supply")])
    result = run_check(project, tmp_path, "--netlist", folder)
    assert result.returncode == 2
    assert f"[balun] ce_sink_units is {units}" in result.stdout


@pytest.mark.parametrize("stand_in", ["none", "ngspice_empty.sh", "ngspice_exits_1.sh"])
def test_ngspice_that_is_missing_silent_or_failing_can_not_run(project, tmp_path, stand_in):
    folder = tmp_path / "bin"
    folder.mkdir()
    if stand_in != "none":
        shutil.copy(CASES / stand_in, folder / "ngspice")
    write_table(tmp_path, [wire("a", "metal3", 10.0, "supply")])
    result = run_check(project, tmp_path, path=folder)
    assert result.returncode == 2
    assert result.stdout.rstrip().splitlines()[-1].startswith("CURRENT CHECK FAIL can't run: ")
    assert "branch supply" not in result.stdout


def test_supply_branches_match_the_op_bench(branches, op_bench):
    # The op bench counts vdd plus the reference current, which vss returns
    idd, iref = op_bench["idd_ma"], op_bench["iref_ua"] * 1e-3
    print(f"op bench at {current.CORNER}: idd {idd:.4f} mA, iref {iref:.4f} mA; check: supply "
          f"{branches['supply']:.4f} mA, ground {branches['ground']:.4f} mA")
    assert branches["supply"] == pytest.approx(idd - iref, rel=0.01)
    assert branches["ground"] == pytest.approx(idd, rel=0.01)


def ratios(branches, op_bench):
    """Each checked branch as (ideal value from the design point, factor from the op bench, tolerance)"""
    corner = next(row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["name"] == current.CORNER)
    point = design.load(DESIGN)
    hand = bias.branch_currents(point, corner["params"]["iref_scale"])
    buffer = 1 + op_bench["buffer_copy_excess_pct"] / 100
    feed = 1 + op_bench["feed_copy_excess_pct"] / 100
    return {
        "ref": (hand["reference"], 1.0, 0.005),
        "pmos_diode": (hand["feed"], feed, 0.01),
        "buffer_ce": (hand["ce_buffer"] / hand["buffer_diode"] * branches["pmos_buffer"], buffer, 0.01),
        "buffer_cb": (hand["cb_buffer"] / hand["buffer_diode"] * branches["pmos_buffer"], buffer, 0.01),
        "pmos_inverter": (hand["inverter_diode"] / hand["feed"] * branches["pmos_diode"], 1.0, 0.1),
        "pmos_buffer": (hand["buffer_diode"] / hand["feed"] * branches["pmos_diode"], 1.0, 0.1),
        "inverter": (hand["inverter"] / hand["inverter_diode"] * branches["pmos_inverter"], 1.0, 0.2),
        "arm_ce": (hand["ce_arm"], 1.0, 0.2),
        "arm_cb": (hand["cb_arm"], 1.0, 0.2),
    }


def test_mirror_branches_match_the_design_point(branches, op_bench):
    # Take the ideal ratios from the design point, and the error of the buffer and feed copies from the op
    # bench's copy excess, which is the drain-voltage error that the drawn ratios leave out. The op bench
    # prints no excess of the PMOS copies, the inverter and the sinks, which sit at other drain levels than
    # their diodes, so they are held to a tenth and a fifth, which still catch a factor of 2.
    for branch, (ideal, excess, tolerance) in ratios(branches, op_bench).items():
        print(f"{branch}: check {branches[branch]:.5f} mA, ratio {ideal:.5f} mA times {excess:.4f}, "
              f"tolerance {100 * tolerance:g} %")
        assert branches[branch] == pytest.approx(ideal * excess, rel=tolerance), branch


def bcs_sheet():
    """Sheet resistance of rppd in the kit's res_bcs section"""
    text = (kit.ngspice_folder() / "models" / "cornerRES.lib").read_text()
    section = re.search(r"^\.LIB res_bcs\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    assert section, "cornerRES.lib has no res_bcs section"
    return float(re.search(r"rsh_rppd\s*=\s*(\S+)", section[1])[1])


def test_cascode_bias_branch_matches_its_resistor(branches, op_bench):
    # Take the resistor at its design value scaled to the bcs sheet of ff_hot; its heads and temperature
    # coefficient are left out
    corner = next(row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["name"] == current.CORNER)
    resistance = design.load(DESIGN)["bias"]["r_cascode_bias"] * bcs_sheet() / design.RPPD_SHEET
    hand = 1e3 * (corner["vdd"] - op_bench["v_cascode_gate_v"]) / resistance
    print(f"cascode_bias: check {branches['cascode_bias']:.5f} mA, hand {hand:.5f} mA through {resistance:.0f} ohm")
    assert branches["cascode_bias"] == pytest.approx(hand, rel=0.03)


@pytest.mark.xfail(strict=True, reason="the check reads each width from the wire table that the generator writes and "
                                       "never measures the wire in the GDS, so a table that claims a wider wire "
                                       "than the one drawn passes")
def test_a_wire_drawn_narrower_than_its_table_says_fails(project, branches, tmp_path):
    supply = branches["supply"]
    claimed = 2 * supply / current.METALS["metal3"].density_ma_um
    drawn = claimed / 4

    # Draw the rail a quarter as wide as the table says
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("balun_lna")
    cell.shapes(layout.layer(*LAYERS["metal3"])).insert(db.DBox(0, 0, 100, drawn))
    layout.write(str(tmp_path / "balun_lna.gds"))
    print(f"drew a metal3 rail {drawn:.3f} um wide, the table says {claimed:.3f} um")
    write_table(tmp_path, [wire("vdd rail", "metal3", claimed, "supply")])
    assert run_check(project, tmp_path).returncode == 1


def test_table_goes_between_the_markers_of_a_document(tmp_path):
    document = tmp_path / "block.md"
    document.write_text(f"# Block\n\nText before.\n\n{current.BEGIN}\nold table\n{current.END}\n\nText after.\n")
    current.into(document, "# Title\n\nThe table is written by a command.\n\n| a |\n|---|\n")
    text = document.read_text()
    print(text)
    assert "old table" not in text and "# Title" not in text
    assert "| a |" in text and text.startswith("# Block") and text.rstrip().endswith("Text after.")


@pytest.mark.parametrize("body", ["no markers at all\n", f"{current.END}\n{current.BEGIN}\n",
                                  f"{current.BEGIN}\n{current.BEGIN}\n{current.END}\n"])
def test_document_without_one_pair_of_markers_fails(tmp_path, body):
    document = tmp_path / "block.md"
    document.write_text(body)
    with pytest.raises(current.CheckError, match="no single pair"):
        current.into(document, "| a |\n")
    print(f"refused: {body!r}")
    with pytest.raises(current.CheckError, match="no such document"):
        current.into(tmp_path / "none.md", "| a |\n")
