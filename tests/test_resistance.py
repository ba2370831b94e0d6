"""Tests of the resistance check of the signal wires"""
import json
import re
import subprocess
import sys

import pytest

from astavi.checks import resistance
from astavi.layout import build
from conftest import DESIGN, ROOT


def metal(name, length, width):
    return {"metal": name, "length_um": length, "width_um": width}


def via(name, cuts):
    return {"via": name, "cuts": cuts}


def at(ohms, name="metal3", value="maximum", width=2.0):
    """A metal piece of a given resistance at the target or maximum values, from the check's own sheets"""
    return metal(name, ohms / getattr(resistance.SHEETS[name], value) * width, width)


def paths(inp, outp, outn):
    return [{"net": "in", "path": "input", "pieces": inp}, {"net": "outp", "path": "upper output", "pieces": outp},
            {"net": "outn", "path": "lower output", "pieces": outn}]


def write_table(folder, entries, cell="balun_lna"):
    path = folder / "balun_lna.wires.json"
    path.write_text(json.dumps({"cell": cell, "wires": [], "paths": entries}, indent=1))
    print(f"wrote {path} with {len(entries) if isinstance(entries, list) else 'no list of'} paths")
    return path


def run_check(path, *extra):
    """Run the check as a user would and print what it says"""
    command = [sys.executable, "-m", "astavi.checks.resistance", str(path), *map(str, extra)]
    print(f"running {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout.strip()[-3000:])
    print(result.stderr.strip()[-2000:])
    return result


def failed(stdout):
    """Nets that the check printed a miss for"""
    return {match[1] for match in re.finditer(r"^FAIL (.+?): ", stdout, re.M)}


def printed_totals(stdout):
    """Each path's printed total as {net: (target, maximum)}"""
    found = re.findall(r"^path (\w+) .*?\n(?:  piece .*\n)*  total = (\S+) ohm at target, (\S+) ohm at maximum",
                       stdout, re.M)
    return {net: (float(target), float(maximum)) for net, target, maximum in found}


def last_line(result):
    return result.stdout.rstrip().splitlines()[-1]


def test_hand_calculation(tmp_path):
    # Take the values from the tables of SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14:
    # 20 um of Metal3 at 2 um wide is 10 squares of 88 and 103 mOhm, and 40 via2 cuts of 9 and 20 ohm each
    # are in parallel
    wire, cuts = metal("metal3", 20.0, 2.0), via("via2", 40)
    assert resistance.squares(wire) == 10.0
    assert resistance.piece_resistance(wire) == pytest.approx((0.88, 1.03), rel=1e-12)
    assert resistance.piece_resistance(cuts) == pytest.approx((0.225, 0.5), rel=1e-12)
    assert resistance.path_resistance([wire, cuts]) == pytest.approx((1.105, 1.53), rel=1e-12)

    # Print them through the command line, which must show the same figures and the outputs' difference
    result = run_check(write_table(tmp_path, paths([wire, cuts], [wire], [cuts])))
    pieces = re.findall(r"^  piece (.+?) = (\S+) ohm at target, (\S+) ohm at maximum$", result.stdout, re.M)
    assert ("metal3 20 x 2 um, 10 squares", "0.880000", "1.030000") in pieces
    assert ("via2 40 cuts", "0.225000", "0.500000") in pieces
    totals = printed_totals(result.stdout)
    print(f"printed totals {totals}")
    assert totals == {"in": (1.105, 1.53), "outp": (0.88, 1.03), "outn": (0.225, 0.5)}
    difference = re.search(r"^difference of outp and outn = (\S+) ohm at target", result.stdout, re.M)
    assert float(difference[1]) == pytest.approx(0.88 - 0.225, abs=1e-6)

    # Fail the input and the upper output at the maximum values, and the outputs' difference
    assert result.returncode == 1
    assert failed(result.stdout) == {"in", "outp", "outp and outn"}
    assert last_line(result) == "RESISTANCE CHECK FAIL 3 misses"


def test_every_kit_value_of_one_cut_and_one_square(tmp_path):
    # Print one square of every metal and one cut of every via, in the order of the document's tables
    expected = {"metal1": (0.110, 0.135), "metal2": (0.088, 0.103), "metal3": (0.088, 0.103),
                "metal4": (0.088, 0.103), "metal5": (0.088, 0.103), "topmetal1": (0.018, 0.021),
                "topmetal2": (0.011, 0.0145), "via1": (9.0, 20.0), "via2": (9.0, 20.0), "via3": (9.0, 20.0),
                "via4": (9.0, 20.0), "topvia1": (2.2, 4.0), "topvia2": (1.1, 2.2)}
    for name, value in expected.items():
        piece = metal(name, 3.0, 3.0) if name in resistance.SHEETS else via(name, 1)
        found = resistance.piece_resistance(piece)
        print(f"{name}: {found.target:g} and {found.maximum:g} ohm, the document gives {value}")
        assert found == pytest.approx(value, rel=1e-12)
    assert set(expected) == set(resistance.SHEETS) | set(resistance.CUTS)


LIMITED = [("in", "IN_LIMIT_OHM"), ("outp", "OUT_LIMIT_OHM"), ("outn", "OUT_LIMIT_OHM")]


@pytest.mark.parametrize("net, constant", LIMITED)
def test_path_at_its_limit_passes_and_just_past_it_fails(tmp_path, net, constant):
    limit = getattr(resistance, constant)
    assert resistance.LIMITS[net] == limit

    # Draw every path at its limit at the maximum values, which passes
    entries = {name: [at(resistance.LIMITS[name])] for name in resistance.LIMITS}
    result = run_check(write_table(tmp_path, paths(entries["in"], entries["outp"], entries["outn"])))
    assert result.returncode == 0
    assert last_line(result) == "RESISTANCE CHECK PASS 3 paths"
    assert printed_totals(result.stdout)[net][1] == pytest.approx(limit, abs=1e-6)

    # Take the one path a milliohm past it, which is still well under it at the target values
    entries[net] = [at(limit + 0.001)]
    result = run_check(write_table(tmp_path, paths(entries["in"], entries["outp"], entries["outn"])))
    target, maximum = printed_totals(result.stdout)[net]
    print(f"{net} past its limit of {limit:g} ohm: {target:.6f} ohm at target, {maximum:.6f} ohm at maximum")
    assert target < limit < maximum
    assert result.returncode == 1
    assert failed(result.stdout) == {net}
    assert last_line(result) == "RESISTANCE CHECK FAIL 1 miss"


@pytest.mark.parametrize("longer", ["outp", "outn"])
@pytest.mark.parametrize("extra, code", [(0.0, 0), (1.0, 0), (1.01, 1)])
def test_outputs_that_differ_fail_in_either_order(tmp_path, longer, extra, code):
    # Lengthen one output by a piece of a share of the limit at the target values
    base = [at(0.5, "metal2", "target")]
    added = base + [at(extra * resistance.MIRROR_LIMIT_OHM, "metal3", "target")] if extra else base
    outputs = {"outp": base, "outn": base, longer: added}
    result = run_check(write_table(tmp_path, paths([at(0.1)], outputs["outp"], outputs["outn"])))
    totals = printed_totals(result.stdout)
    difference = totals[longer][0] - totals["outn" if longer == "outp" else "outp"][0]
    print(f"{longer} longer by {extra:g} of the limit: {difference:.6f} ohm at target")
    assert difference == pytest.approx(extra * resistance.MIRROR_LIMIT_OHM, abs=2e-6)
    assert result.returncode == code
    if code:
        assert failed(result.stdout) == {"outp and outn"}
        assert re.search(rf"^FAIL outp and outn: {longer} is ", result.stdout, re.M)
        assert last_line(result) == "RESISTANCE CHECK FAIL 1 miss"
    else:
        assert last_line(result) == "RESISTANCE CHECK PASS 3 paths"


def garbled(change):
    """The three paths of a passing table, with one change"""
    entries = paths([at(0.1), via("via1", 100)], [at(0.2)], [at(0.2)])
    change(entries)
    return entries


def piece_of(net, **values):
    return lambda entries: next(entry for entry in entries if entry["net"] == net)["pieces"][0].update(values)


GARBLED = {
    "unknown metal": piece_of("outp", metal="metal6"),
    "unknown via": lambda entries: entries[0]["pieces"][1].update(via="via9"),
    "a contact": lambda entries: entries[0]["pieces"][1].update(via="cont"),
    "zero length": piece_of("in", length_um=0),
    "negative length": piece_of("in", length_um=-2.0),
    "zero width": piece_of("outn", width_um=0.0),
    "negative width": piece_of("outn", width_um=-1.0),
    "length as text": piece_of("in", length_um="2.0"),
    "length not a number": piece_of("in", length_um=float("nan")),
    "no cuts": lambda entries: entries[0]["pieces"][1].update(cuts=0),
    "cuts in part": lambda entries: entries[0]["pieces"][1].update(cuts=2.5),
    "metal and via in one piece": piece_of("in", via="via1"),
    "no width": lambda entries: entries[1]["pieces"][0].pop("width_um"),
    "no pieces": lambda entries: entries[1].update(pieces=[]),
    "no path name": lambda entries: entries[1].update(path=""),
    "missing net": lambda entries: entries.pop(2),
    "duplicate net": lambda entries: entries.append(dict(entries[0])),
    "unknown net": lambda entries: entries.append({"net": "vdd", "path": "rail", "pieces": [at(0.1)]}),
    "no paths": lambda entries: entries.clear(),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_can_not_run(tmp_path, case):
    # Check first that the table passes without the change
    assert run_check(write_table(tmp_path, garbled(lambda entries: None))).returncode == 0
    result = run_check(write_table(tmp_path, garbled(GARBLED[case])))
    assert result.returncode == 2
    assert last_line(result).startswith("RESISTANCE CHECK FAIL can't run: ")
    assert "total = " not in result.stdout


def test_missing_unreadable_and_foreign_tables_can_not_run(tmp_path):
    cases = {"no such wire table": tmp_path / "nowhere.wires.json"}
    garbled_json = tmp_path / "garbled.wires.json"
    garbled_json.write_text('{"cell": "balun_lna", "paths": [{"net": "in",')
    cases["not readable JSON"] = garbled_json
    cases["no list of paths"] = tmp_path / "balun_lna.wires.json"
    cases["no list of paths"].write_text(json.dumps({"cell": "balun_lna", "wires": []}))
    core = tmp_path / "core"
    core.mkdir()
    cases["the table is of cell 'balun_core'"] = write_table(core, garbled(lambda entries: None), cell="balun_core")
    for message, path in cases.items():
        result = run_check(path)
        assert result.returncode == 2
        assert last_line(result).startswith("RESISTANCE CHECK FAIL can't run: ")
        assert message in result.stdout


def test_page_that_can_not_be_written_can_not_run(tmp_path):
    result = run_check(write_table(tmp_path, garbled(lambda entries: None)), "--table", tmp_path / "no" / "page.md")
    assert result.returncode == 2
    assert "the page can't be written" in last_line(result)


def test_generated_table_passes(tmp_path):
    # Draw the block from the design point and check its paths, printing the page
    build(DESIGN, tmp_path)
    table = tmp_path / "balun_lna.wires.json"
    page = tmp_path / "resistance.md"
    result = run_check(table, "--table", page)
    text = page.read_text()
    print(text)

    # Hold every row of the page to the check's own sums of the pieces that the generator wrote
    loaded = resistance.read_paths(table)
    assert [entry["net"] for entry in loaded] == list(resistance.LIMITS)
    assert "python3 -m astavi.checks.resistance " in text and "--table" in text
    for entry in loaded:
        total = resistance.path_resistance(entry["pieces"])
        row = f"| {entry['net']} | {entry['path']} | {total.target:.4f} | {total.maximum:.4f} |"
        assert row in text, row
    assert result.returncode == 0
    assert last_line(result) == "RESISTANCE CHECK PASS 3 paths"


def test_table_goes_into_the_document_between_its_markers(tmp_path):
    build(DESIGN, tmp_path)
    document = tmp_path / "block.md"
    document.write_text(f"# Block\n\n{resistance.BEGIN}\nold\n{resistance.END}\n")
    result = run_check(tmp_path / "balun_lna.wires.json", "--into", document)
    text = document.read_text()
    print(text)
    assert result.returncode == 0 and "old" not in text and "| in |" in text
    document.write_text("# Block without markers\n")
    result = run_check(tmp_path / "balun_lna.wires.json", "--into", document)
    assert result.returncode == 2 and "no single pair" in last_line(result)
