"""Tests of the patched-copy runs"""
import json
import re
import shutil
import subprocess

import pytest

from astavi import patched
from astavi.patched import CLEAN, PatchedError
from conftest import ROOT

CONFIG = "signoff/balun_lna.toml"
DRAWN = sorted((ROOT / "tests" / "draw").glob("*.patch"))
PATCHES = DRAWN + sorted((ROOT / "tests" / "misses").glob("*.patch")) + sorted((ROOT / "tests" / "faults").glob("*.patch"))


def write_report(tmp_path, found, name="report.json"):
    """A signoff report whose spec check has these items, each a dict or a (name, status, text)"""
    found = [entry if isinstance(entry, dict) else dict(zip(("name", "status", "text"), entry)) for entry in found]
    statuses = {entry.get("status") for entry in found}
    report = {"version": 1, "checks": {"spec": {"status": "fail" if "fail" in statuses else "pass",
                                                "seconds": 1.0, "items": found}}}
    path = tmp_path / name
    path.write_text(json.dumps(report, indent=1))
    return path


def judged(*entries):
    """Items as items() returns them, from (name, status, text)"""
    return {name: (status, text) for name, status, text in entries}


def header(patch):
    """The lines of a patch before its first file, joined into one line"""
    lines = []
    for line in patch.read_text().splitlines():
        if line.startswith("--- "):
            break
        lines.append(line)
    return " ".join(" ".join(lines).split())


def rows(text, heading):
    """Cells of the rows of the Markdown table under this heading row"""
    lines = text.splitlines()
    start = lines.index(heading) + 2
    end = next((n for n in range(start, len(lines)) if not lines[n].startswith("|")), len(lines))
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[start:end]]


# Read a good report

def test_items_of_a_good_report(tmp_path):
    found = [{"name": "s11", "status": "fail", "text": "balun_lna has no layout yet; missed on the schematic",
              "pending": "the sp bench is not written yet"},
             ("s11/schematic", "fail", "-9.5 dB (at most -10) at x_ss_cold_iref_high"),
             ("gain_ac", "fail", "balun_lna has no layout yet; met on the schematic"),
             ("gain_ac/schematic", "pass", "15.3 dB (at least 14) at x_ss_wcs_hot_low_iref_low")]
    path = write_report(tmp_path, found)
    out = patched.items(path)
    print(f"items of a good report: {out}")
    expected = {}
    for entry in json.loads(path.read_text())["checks"]["spec"]["items"]:
        expected[entry["name"]] = (entry["status"], entry["text"])
    assert out == expected
    assert list(out) == [entry["name"] for entry in json.loads(path.read_text())["checks"]["spec"]["items"]]


# Refuse a missing or garbled report

def garbled(tmp_path, case):
    """A report path for one of the garbled cases"""
    path = tmp_path / "report.json"
    good = ("gain_ac/schematic", "pass", "15.3 dB")
    if case == "missing":
        return path
    if case == "not JSON":
        path.write_text('{"checks": {"spec": {"items": [')
        return path
    if case == "no spec check":
        path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "items": []}}}))
        return path
    if case == "items not a list":
        path.write_text(json.dumps({"checks": {"spec": {"status": "fail", "items": None}}}))
        return path
    found = {"item without text": [good, {"name": "s11/schematic", "status": "fail"}],
             "item given twice": [good, ("s11/schematic", "fail", "-9.5 dB"), ("s11/schematic", "pass", "-11 dB")],
             "status neither pass nor fail": [good, ("s11/schematic", "skip", "not run")],
             "empty item list": []}[case]
    return write_report(tmp_path, found)


@pytest.mark.parametrize("case, message", [
    ("missing", "wrote no report"),
    ("not JSON", "not JSON"),
    ("no spec check", "no spec check"),
    ("items not a list", "items"),
    ("item without text", "unreadable item.*s11/schematic"),
    ("item given twice", "s11/schematic is given twice"),
    ("status neither pass nor fail", "s11/schematic is 'skip', neither pass nor fail"),
    ("empty item list", "no items"),
])
def test_items_refuses(tmp_path, case, message):
    path = garbled(tmp_path, case)
    print(f"items of a report, {case}: expecting {message!r}")
    with pytest.raises(PatchedError) as error:
        patched.items(path)
    print(f"refused: {error.value}")
    assert str(path) in str(error.value)
    assert re.search(message, str(error.value)), f"{error.value} does not say {message!r}"


# Catch pass turned fail

def test_caught_when_pass_turns_fail():
    clean = judged(("gain/schematic", "pass", "15 dB"))
    patch = judged(("gain/schematic", "fail", "11 dB"))
    found = patched.caught(clean, patch)
    print(f"pass then fail: {found}")
    assert found == {"gain/schematic": patch["gain/schematic"][1]}


@pytest.mark.parametrize("before, after", [("fail", "pass"), ("pass", "pass"), ("fail", "fail")])
def test_not_caught(before, after):
    clean = judged(("gain/schematic", before, "15 dB"))
    patch = judged(("gain/schematic", after, "11 dB"))
    found = patched.caught(clean, patch)
    print(f"{before} then {after}: {found}")
    assert found == {}


@pytest.mark.parametrize("first, second", [("gain/schematic", "phase/schematic"),
                                           ("phase/schematic", "gain/schematic")])
def test_caught_with_swapped_roles(first, second):
    one = judged((first, "pass", "clean figure of the first"), (second, "fail", "clean figure of the second"))
    other = judged((first, "fail", "patched figure of the first"), (second, "pass", "patched figure of the second"))
    forward = patched.caught(one, other)
    backward = patched.caught(other, one)
    print(f"{first} then {second}: forward {forward}, backward {backward}")
    assert forward == {first: other[first][1]}
    assert backward == {second: one[second][1]}


@pytest.mark.parametrize("clean_names, patch_names, named", [
    (["gain/schematic"], ["gain/schematic", "phase/schematic"], ["phase/schematic"]),
    (["gain/schematic", "phase/schematic"], ["gain/schematic"], ["phase/schematic"]),
    (["gain/schematic"], ["phase/schematic"], ["gain/schematic", "phase/schematic"]),
])
def test_caught_refuses_other_items(clean_names, patch_names, named):
    clean = {name: ("pass", "1 dB") for name in clean_names}
    patch = {name: ("fail", "2 dB") for name in patch_names}
    with pytest.raises(PatchedError) as error:
        patched.caught(clean, patch)
    print(f"items {clean_names} and {patch_names}: {error.value}")
    for name in named:
        assert name in str(error.value)


# Mask failing schematic items

def test_masked_schematic_item():
    clean = judged(("phase/schematic", "fail", "7 deg"), ("phase", "fail", "no layout yet; missed on the schematic"))
    patch = judged(("phase/schematic", "fail", "9 deg"), ("phase", "fail", "no layout yet; missed, other words"))
    forward = patched.masked(clean, patch)
    backward = patched.masked(patch, clean)
    print(f"masked: forward {forward}, backward {backward}")
    assert forward == {"phase/schematic": (clean["phase/schematic"][1], patch["phase/schematic"][1])}
    assert backward == {"phase/schematic": (patch["phase/schematic"][1], clean["phase/schematic"][1])}


@pytest.mark.parametrize("name, before, after", [
    ("phase/schematic", ("fail", "7 deg"), ("fail", "7 deg")),
    ("phase/schematic", ("pass", "3 deg"), ("pass", "4 deg")),
    ("phase/schematic", ("pass", "3 deg"), ("fail", "9 deg")),
    ("phase/schematic", ("fail", "9 deg"), ("pass", "3 deg")),
    ("phase", ("fail", "no layout yet; met on the schematic"), ("fail", "no layout yet; missed on the schematic")),
])
def test_not_masked(name, before, after):
    clean, patch = {name: before}, {name: after}
    found = patched.masked(clean, patch), patched.masked(patch, clean)
    print(f"{name} {before} then {after}: {found}")
    assert found == ({}, {})


# Read the title of a patch

@pytest.mark.parametrize("patch", DRAWN, ids=[patch.stem for patch in DRAWN])
def test_title_of_a_drawn_patch(patch):
    match = re.match(r"Deliberate test bug[^:]*:\s*(.*?)\.(?:\s|$)", header(patch))
    assert match, f"{patch.name} has no 'Deliberate test bug ...: sentence.' in its first lines"
    found = patched.title(patch)
    print(f"{patch.name}: {found}")
    assert found == match[1]


@pytest.mark.parametrize("text, error", [
    ("Fault of the draw: the inverter length grows.\n", PatchedError),
    ("A study.\nDeliberate test bug: the inverter length grows.\n", PatchedError),
    ("Deliberate test bug without a colon. The inverter length grows.\n", PatchedError),
])
def test_title_refuses(tmp_path, text, error):
    patch = tmp_path / "inverter_l.patch"
    patch.write_text(text + "--- a/designs/balun_lna.toml\n+++ b/designs/balun_lna.toml\n")
    print(f"title of a header {text.strip()!r}")
    with pytest.raises(error) as raised:
        patched.title(patch)
    print(f"refused: {raised.value}")
    assert str(patch) in str(raised.value)


# Write the tables

def results_of_four_patches():
    """Results as main() gathers them: the unpatched copy first, then four patches"""
    clean = judged(("gain", "fail", "no layout yet; met on the schematic"),
                   ("gain/schematic", "pass", "15.3 dB (at least 14)"),
                   ("noise/schematic", "pass", "4.2 dB (at most 4.5)"),
                   ("phase", "fail", "no layout yet; missed on the schematic"),
                   ("phase/schematic", "fail", "5.5 deg (at most 5)"),
                   ("imbalance/schematic", "pass", "0.12 dB (at most 0.5)"))
    copies = {
        "halved": ("the feedback resistor is halved",
                   {**clean, "gain/schematic": ("fail", "11.6 dB (at least 14)"),
                    "noise/schematic": ("fail", "6.0 dB (at most 4.5)")}),
        "wider": ("the buffer grows", {**clean, "imbalance/schematic": ("pass", "0.11 dB (at most 0.5)")}),
        "longer": ("the inverter length grows",
                   {**clean, "phase/schematic": ("fail", "6.1 deg (at most 5)"),
                    "phase": ("fail", "no layout yet; missed on the schematic, again")}),
        "fewer": ("the arm has 4 of its 8 units",
                  {**clean, "imbalance/schematic": ("fail", "0.58 dB (at most 0.5)")}),
    }
    results = {CLEAN: ("", {}, clean)}
    for name, (text, items) in copies.items():
        results[name] = (text, patched.caught(clean, items), items)
    return results


def test_table():
    results = results_of_four_patches()
    shown = ["imbalance/schematic"]
    text = patched.table(results, CONFIG, shown)
    print(text)
    clean = results[CLEAN][2]

    # Name each catch once
    caught_rows = rows(text, "| Patch | Change | Caught by | Figure |")
    assert CLEAN not in [row[0] for row in caught_rows]
    for patch, (title, found, _) in results.items():
        if patch == CLEAN:
            continue
        mine = [row for row in caught_rows if row[0] == patch]
        print(f"{patch}: {len(mine)} rows for {len(found)} catches")
        assert all(row[1] == title for row in mine)
        if found:
            assert sorted(row[2:] for row in mine) == sorted([item, figure] for item, figure in found.items())
        else:
            assert [row[2:] for row in mine] == [["no row", ""]]
    assert len(caught_rows) == sum(max(1, len(found)) for patch, (_, found, _) in results.items() if patch != CLEAN)
    assert any(not found for patch, (_, found, _) in results.items() if patch != CLEAN)
    assert any(len(found) > 1 for _, (_, found, _) in results.items())

    # List masked rows with figures
    hidden = rows(text, "| Patch | Item | Unpatched | Patched |")
    expected = [[patch, item, clean[item][1], items[item][1]] for patch, (_, _, items) in results.items()
                if patch != CLEAN for item in items
                if "/" in item and clean[item][0] == items[item][0] == "fail" and clean[item][1] != items[item][1]]
    assert expected and hidden == expected
    assert not [row for row in hidden if "/" not in row[1]]

    # Show items on every copy
    figures = rows(text, "| Copy | Item | Status | Figure |")
    assert figures == [[patch, item, *items[item]] for patch, (_, _, items) in results.items() for item in shown]
    assert figures[0][0] == CLEAN


def test_table_without_masked_or_shown_rows():
    results = results_of_four_patches()
    del results["longer"]
    text = patched.table(results, CONFIG, [])
    print(text)
    assert "| Patch | Item | Unpatched | Patched |" not in text
    assert "| Copy | Item | Status | Figure |" not in text


# Refuse bad arguments before any run

@pytest.fixture
def calls(monkeypatch):
    """Calls of judge, which returns a prepared item dict without a copy or a run"""
    made = []
    clean = results_of_four_patches()[CLEAN][2]
    patch = results_of_four_patches()["halved"][2]

    def judge(root, folder, config, patch_path, jobs):
        made.append((folder.name, patch_path))
        print(f"judge {folder.name} with {patch_path}")
        return clean if patch_path is None else patch

    def run(command, cwd, log):
        raise AssertionError(f"{' '.join(command)} ran in {cwd}")

    monkeypatch.setattr(patched, "judge", judge)
    monkeypatch.setattr(patched, "run", run)
    return made


def test_main_refuses_two_patches_of_one_name(tmp_path, calls, capsys):
    patches = []
    for folder in ("draw", "misses"):
        (tmp_path / folder).mkdir()
        patches.append(tmp_path / folder / DRAWN[0].name)
        shutil.copy(DRAWN[0], patches[-1])
    status = patched.main([CONFIG, *map(str, patches), "--table", str(tmp_path / "table.md")])
    error = capsys.readouterr().err
    print(f"two patches named {DRAWN[0].name}: exit {status}, {error.strip()}, judged {calls}")
    assert status == 1
    assert "share a name" in error
    assert calls == []
    assert not (tmp_path / "table.md").exists()


def test_main_refuses_a_patch_named_like_the_clean_copy(tmp_path, calls, capsys):
    patch = tmp_path / f"{CLEAN}.patch"
    shutil.copy(DRAWN[0], patch)
    status = patched.main([CONFIG, str(patch)])
    error = capsys.readouterr().err
    print(f"a patch named {patch.name}: exit {status}, {error.strip()}, judged {calls}")
    assert status == 1
    assert CLEAN in error
    assert calls == []


def test_main_refuses_an_unknown_shown_item(tmp_path, calls, capsys):
    unknown = "nokit/schematic"
    status = patched.main([CONFIG, str(DRAWN[0]), "--show", "gain/schematic", "--show", unknown,
                           "--table", str(tmp_path / "table.md")])
    error = capsys.readouterr().err
    print(f"--show {unknown}: exit {status}, {error.strip()}, judged {calls}")
    assert status == 1
    assert unknown in error and "gain/schematic" not in error
    assert calls == [(CLEAN, None)]
    assert not (tmp_path / "table.md").exists()


def test_main_writes_the_table(tmp_path, calls, capsys):
    status = patched.main([CONFIG, str(DRAWN[0]), "--show", "gain/schematic", "--table", str(tmp_path / "table.md")])
    print(f"a known item: exit {status}, judged {calls}")
    assert status == 0
    assert calls == [(CLEAN, None), (DRAWN[0].stem, str(DRAWN[0]))]
    text = (tmp_path / "table.md").read_text()
    print(text)
    found = rows(text, "| Patch | Change | Caught by | Figure |")
    assert {row[0] for row in found} == {DRAWN[0].stem}
    assert {row[1] for row in found} == {patched.title(DRAWN[0])}


# Apply every patch

@pytest.mark.parametrize("patch", PATCHES, ids=[f"{patch.parent.name}/{patch.stem}" for patch in PATCHES])
def test_patch_applies(tmp_path, patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"{patch.name} starts with {first!r}"

    # Copy the changed files
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    targets = [line[4:].split("\t")[0] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    assert targets, f"{patch.name} changes no file"
    for target in targets:
        name = target.split("/", 1)[1]
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)

    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                          cwd=tmp_path, capture_output=True, text=True)
    print(f"{patch.parent.name}/{patch.name} on {', '.join(targets)}: exit {done.returncode}, {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout


def test_items_leave_out_the_pending_list(tmp_path):
    print("items of a report leave out pending/ items, so a patch that makes a row pass still compares")
    clean = write_report(tmp_path, [("s11/schematic", "fail", "-9.5 dB"), ("gain_sp/schematic", "pass", "15 dB")],
                         name="clean.json")
    better = write_report(tmp_path, [("s11/schematic", "pass", "-11 dB"), ("gain_sp/schematic", "fail", "11 dB"),
                                     ("pending/s11/schematic", "fail", "nothing fails under the pending row")],
                          name="better.json")
    found = patched.items(better)
    assert "pending/s11/schematic" not in found
    assert patched.caught(patched.items(clean), found) == {"gain_sp/schematic": "11 dB"}
