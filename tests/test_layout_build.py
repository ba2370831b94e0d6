"""Tests of layout builds side by side"""
import shutil
import tempfile
import threading
from pathlib import Path

import klayout.db as db
import pytest

from astavi.layout import LayoutError, build
from conftest import DESIGN, ROOT

STAND_IN = ROOT / "tests" / "cases" / "klayout_stand_in.sh"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put the stand-in klayout on PATH, a kit folder under PDK_ROOT and one shared temporary folder in TMPDIR"""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(STAND_IN, folder / "klayout")
    (folder / "klayout").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(shutil.which('sh')).parent}")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    kit.mkdir(parents=True)
    (kit / "sg13g2.lyt").write_text("<technology/>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    outer = tmp_path / "tmp"
    outer.mkdir()
    for name in ("TMPDIR", "TMP", "TEMP"):
        monkeypatch.setenv(name, str(outer))
    monkeypatch.setattr(tempfile, "tempdir", str(outer))
    record = tmp_path / "record.txt"
    monkeypatch.setenv("KLAYOUT_RECORD", str(record))
    return outer, record


def runs(record):
    """What each stand-in run recorded, as (TMPDIR, TMP, TEMP, state)"""
    lines = record.read_text().splitlines() if record.is_file() else []
    for line in lines:
        print(f"stand-in run: {line}")
    return [tuple(line.split("\t")) for line in lines]


def at_once(count, work):
    """Run work(n) in count threads that start together; return the results or raise the first error"""
    start = threading.Barrier(count)
    results, errors = [None] * count, []

    def run(n):
        start.wait()
        try:
            results[n] = work(n)
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=run, args=(n,)) for n in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def test_each_run_gets_its_own_temporary_folder(stand_in, tmp_path, monkeypatch):
    outer, record = stand_in
    monkeypatch.setenv("KLAYOUT_HOLD", "1")
    print("two stand-in builds at once, each holding its temporary folder for 1 s")
    paths = at_once(2, lambda n: build(DESIGN, tmp_path / f"gds{n}", cells=("balun_core",)))
    assert [path.read_text() for [path] in paths] == ["stand-in GDS"] * 2

    found = runs(record)
    assert len(found) == 2
    folders = set()
    for tmpdir, tmp, temp, state in found:
        assert tmpdir == tmp == temp, "TMPDIR, TMP and TEMP differ"
        assert state == "written", f"{tmpdir} was not there to write into"
        assert Path(tmpdir).parent == outer, f"{tmpdir} is not a fresh folder in {outer}"
        assert not Path(tmpdir).exists(), f"{tmpdir} is left behind"
        folders.add(tmpdir)
    assert len(folders) == 2, "both runs had the same temporary folder"
    assert not list(outer.iterdir()), f"left in {outer}: {list(outer.iterdir())}"


def test_failed_run_removes_its_temporary_folder(stand_in, tmp_path, monkeypatch):
    outer, record = stand_in
    monkeypatch.setenv("KLAYOUT_FAIL", "1")
    with pytest.raises(LayoutError, match="stand-in failed as asked") as error:
        build(DESIGN, tmp_path / "gds")
    print(str(error.value).splitlines()[0])
    [(tmpdir, _, _, state)] = runs(record)
    assert state == "written"
    assert not Path(tmpdir).exists()
    assert not list(outer.iterdir()), f"left in {outer}: {list(outer.iterdir())}"


def test_two_builds_at_once_agree(tmp_path):
    # Repeat the pair, since runs that share a temporary folder collide only now and then
    first = None
    for number in range(1, 4):
        print(f"round {number}: drawing balun_core twice at once from {DESIGN}")
        paths = at_once(2, lambda n: build(DESIGN, tmp_path / f"round{number}" / f"gds{n}", cells=("balun_core",)))
        for [path] in paths:
            layout = db.Layout()
            layout.read(str(path))
            first = first or layout
            same = db.LayoutDiff().compare(first, layout)
            print(f"{path}: {'same as' if same else 'differs from'} the first")
            assert same, f"{path} differs from the first build"
