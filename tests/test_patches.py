"""Tests of the deliberate-bug patches and their generator"""
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import make_patches

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "make_patches.py"
DESIGN = "designs/balun_lna.toml"
CORE = "astavi/layout/balun_core.py"
ROWS = tomllib.loads((ROOT / make_patches.TABLE).read_text())["patch"]
PATHS = [row["path"] for row in ROWS]


def generate(root, *args):
    """Run the generator on a copy of the project"""
    print(f"running make_patches.py --root {root} {' '.join(args)}")
    done = subprocess.run([sys.executable, str(SCRIPT), "--root", str(root), *args], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def dry_run(folder, patch):
    """(exit status, output) of patch --dry-run in folder"""
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)
    return done.returncode, (done.stdout + done.stderr).strip()


def project(folder, patches=True):
    """A copy of the files that the table reads, with the table and, when asked, the committed patches"""
    for name in (DESIGN, CORE, str(make_patches.TABLE)):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patches:
        for name in make_patches.FOLDERS:
            shutil.copytree(ROOT / name, folder / name)
    return folder


def set_value(path, key, value):
    """Set the value of a key that occurs once in the file, keeping its comment"""
    text, count = re.subn(rf"^({key}\s*=\s*)\S+", rf"\g<1>{value}", path.read_text(), count=1, flags=re.M)
    assert count == 1, f"{key} is not in {path}"
    print(f"{path.name}: {key} = {value}")
    path.write_text(text)


# Keep the committed patches equal to the table

def test_committed_patches_match_the_table():
    built = make_patches.build(ROOT)
    files = sorted(str(path.relative_to(ROOT)) for name in make_patches.FOLDERS
                   for path in (ROOT / name).glob("*.patch"))
    print(f"table: {len(built)} patches, folders: {len(files)} files")
    assert sorted(built) == files, f"orphans {sorted(set(files) - set(built))}, missing {sorted(set(built) - set(files))}"
    for path, (text, summary) in built.items():
        same = (ROOT / path).read_text() == text
        print(f"{path}: {summary}, {'same' if same else 'differs'}")
        assert same, f"{path} differs from the table, run make patches"


@pytest.mark.parametrize("path", PATHS)
def test_generated_patch_applies(tmp_path, path):
    text = make_patches.build(ROOT)[path][0]
    folder = project(tmp_path / "copy", patches=False)
    (tmp_path / "x.patch").write_text(text)
    status, output = dry_run(folder, tmp_path / "x.patch")
    print(f"{path}: exit {status}, {output}")
    assert status == 0 and "fuzz" not in output and "offset" not in output, output


# Follow a design point that refine rewrote

def test_regenerated_patches_follow_a_changed_design_point(tmp_path):
    folder = project(tmp_path / "copy")
    point = tomllib.loads((ROOT / DESIGN).read_text())
    rf = point["inverter"]["rf"] + 17
    set_value(folder / DESIGN, "rf", f"{rf:.1f}")
    for key in ("ce_sink_units", "cb_sink_units"):
        set_value(folder / DESIGN, key, point["balun"][key] + 1)

    # Apply the committed patches, of which the RF ones cannot apply
    broken = []
    for path in PATHS:
        status, output = dry_run(folder, ROOT / path)
        print(f"committed {path}: exit {status}, {output}")
        if status != 0 or "fuzz" in output:
            broken.append(path)
    assert {"tests/draw/rf_halved.patch", "tests/draw/rf_fifth_up.patch"} <= set(broken)

    # Regenerate on the copy and apply every patch there
    assert generate(folder).returncode == 0
    for path in PATHS:
        status, output = dry_run(folder, folder / path)
        print(f"regenerated {path}: exit {status}, {output}")
        assert status == 0 and "fuzz" not in output, output
    halved = (folder / "tests/draw/rf_halved.patch").read_text()
    assert f"from\n{rf:g} to {rf / 2:g} ohm" in halved and f"\n+rf = {rf / 2:g}\n" in halved
    assert generate(folder, "--check").returncode == 0


# Scale integers and floats

def one_row(folder, field, scale, header="Deliberate test bug: {from} to {to}."):
    """Write a table of one row on the design point, return its patch path"""
    (folder / make_patches.TABLE).write_text(
        f'[[patch]]\npath = "tests/draw/one.patch"\nfile = "{DESIGN}"\nheader = "{header}"\n'
        f'[[patch.change]]\nfield = "{field}"\nscale = {scale}\n')
    return folder / "tests/draw/one.patch"


def changed_lines(patch):
    return [line for line in patch.read_text().splitlines() if line[:1] in "-+" and line[:3] not in ("---", "+++")]


def test_scaled_integer(tmp_path):
    folder = project(tmp_path / "copy", patches=False)
    set_value(folder / DESIGN, "cb_units", 8)
    patch = one_row(folder, "balun.cb_units", 0.25)
    assert generate(folder).returncode == 0
    lines = changed_lines(patch)
    print(lines)
    assert lines[0].startswith("-cb_units = 8 ") and lines[1] == lines[0].replace("-cb_units = 8", "+cb_units = 2")
    assert patch.read_text().startswith("Deliberate test bug: 8 to 2.\nGenerated by")


def test_scaled_float(tmp_path):
    folder = project(tmp_path / "copy", patches=False)
    width = tomllib.loads((folder / DESIGN).read_text())["buffer"]["w"]
    patch = one_row(folder, "buffer.w", 1.2)
    assert generate(folder).returncode == 0
    lines = changed_lines(patch)
    expected = f"{width * 1.2:.6g}"
    print(f"buffer w {width:g} at scale 1.2: {lines}, expecting {expected}")
    assert len(lines) == 2 and lines[0].startswith("-w = ") and float(lines[0][5:]) == width
    assert lines[1] == f"+w = {expected}"
    assert float(expected) == pytest.approx(width * 1.2, rel=1e-6)


# Refuse a bad table or a change that cannot be made

ROW = '[[patch]]\npath = "tests/draw/{name}.patch"\nfile = "{file}"\nheader = "{header}"\n'
GOOD = ROW.format(name="good", file=DESIGN, header="Deliberate test bug: RF grows.") + \
    '[[patch.change]]\nfield = "inverter.rf"\nscale = 1.2\n'


def bad_row(change, file=DESIGN, header="Deliberate test bug: a change."):
    return ROW.format(name="bad", file=file, header=header) + "[[patch.change]]\n" + change


@pytest.mark.parametrize("case, table, edit, message", [
    ("absent field", bad_row('field = "balun.no_such_key"\nto = 1\n'), None, r"\[balun\] has no key no_such_key"),
    ("key twice", bad_row('field = "balun.nx"\nto = 2\n'), "nx", r"\[balun\] key nx occurs 2 times"),
    ("unknown section", bad_row('field = "nosection.nx"\nto = 2\n'), None, r"no section \[nosection\]"),
    ("line twice", bad_row('field = "self.draw_ring()"\nto = ""\n', file=CORE), "draw_ring", r"occurs 2 times, not once"),
    ("line absent", bad_row('field = "self.draw_nothing()"\nto = ""\n', file=CORE), None, r"occurs 0 times, not once"),
    ("unchanged", bad_row('field = "ports.outp"\nto = "{outp}"\n'), None, r"\[ports\] outp stays"),
    ("bad TOML", "[[patch]\npath = \n", None, r"not readable TOML"),
    ("neither to nor scale", bad_row('field = "balun.nx"\n'), None, r"needs exactly one of to and scale"),
    ("header", bad_row('field = "balun.nx"\nto = 2\n', header="A test bug: nx grows."), None,
     r"must start with 'Deliberate test bug'"),
])
def test_refusal(tmp_path, case, table, edit, message):
    folder = project(tmp_path / "copy", patches=False)
    outp = tomllib.loads((folder / DESIGN).read_text())["ports"]["outp"]
    (folder / make_patches.TABLE).write_text(GOOD + table.replace("{outp}", outp))
    if edit == "nx":
        text = (folder / DESIGN).read_text()
        (folder / DESIGN).write_text(text.replace("\nnx = ", "\nnx = 1\nnx = ", 1))
    if edit == "draw_ring":
        (folder / CORE).write_text((folder / CORE).read_text() + "        self.draw_ring()\n")
    print(f"{case}: expecting {message!r}")
    done = generate(folder)
    errors = done.stderr.strip().splitlines()
    assert done.returncode == 1
    assert len(errors) == 1 and re.search(message, errors[0]), done.stderr
    assert not (folder / "tests/draw").exists(), "a patch was written"
