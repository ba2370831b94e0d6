"""Shared fixtures of the tests"""
import contextlib
import importlib.util
import io
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from astavi import design, devices, netlist, optable


ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "balun_lna.toml"
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"


def run_astavi(*args, cwd=ROOT):
    """Run the astavi command line as a user would"""
    print(f"running astavi {' '.join(map(str, args))}")
    return subprocess.run([sys.executable, "-m", "astavi.cli", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=None)


def changed_design(tmp_path, pattern, replacement, name="design.toml"):
    """Copy the design point with one line changed"""
    text, count = re.subn(pattern, replacement, DESIGN.read_text(), count=1, flags=re.M)
    assert count == 1, f"pattern {pattern!r} is not in the design point"
    path = tmp_path / name
    path.write_text(text)
    return path


def with_fields(tmp_path, changes, name="design.toml", source=DESIGN):
    """Copy the design point with fields set, as {(section, field): TOML text}; None removes the field"""
    lines = Path(source).read_text().splitlines()
    for (section, field), value in changes.items():
        start = lines.index(f"[{section}]")
        end = next((n for n in range(start + 1, len(lines)) if lines[n].startswith("[")), len(lines))
        found = [n for n in range(start + 1, end) if re.match(rf"{field}\s*=", lines[n])]
        assert len(found) == 1, f"[{section}] {field} is not once in {source}"
        print(f"design point: [{section}] {field} = {value}")
        lines[found[0]] = "" if value is None else f"{field} = {value}"
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_counts(point):
    """Devices of balun_core that the design point asks for, by the PCell's name"""
    balun = point["balun"]
    return {"npn13G2": balun["ce_units"] + balun["cb_units"] + balun["hbt_dummies"],
            "rppd": 2 * balun["rc_units"] + balun["rc_dummies"],
            "nmos": balun["ce_sink_units"] + balun["cb_sink_units"] + balun["sink_dummies"]}


def bench_rows(bench):
    """The [[spec]] rows of the locked limits that name a figure of a bench, by figure"""
    rows = {}
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        name, _, figure = row["figure"].partition(".")
        if name == bench:
            rows.setdefault(figure, []).append(row)
    return rows


def bench_limit(bench, figure):
    """('min' or 'max', value) of a bench's figure, the same in every row that names it"""
    bounds = {(side, row[side]) for row in bench_rows(bench)[figure] for side in ("min", "max") if side in row}
    assert len(bounds) == 1, f"{figure} has the limits {bounds}"
    return bounds.pop()


def bench_misses(bench, values):
    """Names of a bench's rows of the limits that values, {figure: value}, miss"""
    return sorted(row["name"] for figure, rows in bench_rows(bench).items() for row in rows
                  if ("min" in row and values[figure] < row["min"]) or ("max" in row and values[figure] > row["max"]))


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match[1]) * SCALE.get(match[2], 1.0)


def control(path):
    """The lines of a deck's .control block"""
    lines = Path(path).read_text().splitlines()
    return lines[lines.index(".control"):lines.index(".endc") + 1]


def rows_of(path):
    return Path(path).read_text().splitlines()


def rewrite(path, change):
    """Rewrite a text file with change applied to its list of lines"""
    Path(path).write_text("\n".join(change(rows_of(path))) + "\n")


def field(lines, row, column, text):
    """Lines with one whitespace-separated field replaced"""
    words = lines[row].split()
    words[column] = text
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


def run_post(module, folder, monkeypatch):
    """module.main on a run folder: its return code, the 'name = value' lines it prints, its stdout and stderr"""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = module.main()
    printed = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", out.getvalue(), re.M)}
    print(f"{module.__name__}.main returned {code}: {out.getvalue().strip()[:200]!r} {err.getvalue().strip()!r}")
    return code, printed, out.getvalue(), err.getvalue()


def run_post_script(script, folder):
    """A post script run as signoff runs it, in its own process: the same four values as run_post"""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    printed = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    print(f"{Path(script).name} returned {done.returncode}: {done.stdout.strip()[:200]!r} {done.stderr.strip()!r}")
    return done.returncode, printed, done.stdout, done.stderr


def assert_refused(result, message, prefix):
    """A post script's result that exits 1, prints no figure and says prefix and then message on stderr"""
    code, printed, out, err = result
    assert code == 1
    assert printed == {} and " = " not in out
    assert err.startswith(prefix) and re.search(message, err), err


def read_gds(path):
    """The layout of a GDS file, read with KLayout's database"""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels_on_metal(layout, cell_name):
    """{text: [(metal, whether it lies on that metal)]} of the texts that a cell itself holds"""
    import klayout.db as db
    from astavi.layout import LAYERS, METALS
    top = layout.cell(cell_name)
    found = {}
    for name in METALS:
        index = layout.find_layer(*LAYERS[f"{name}.text"])
        if index is None:
            continue
        drawing = layout.find_layer(*LAYERS[name])
        metal = db.Region() if drawing is None else db.Region(top.begin_shapes_rec(drawing))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found.setdefault(text.string, []).append((name, not metal.interacting(spot).is_empty()))
    return found


def require(*tools):
    """Fail where a tool that the test runs is not on PATH, since a test that can't run is no pass"""
    missing = [tool for tool in tools if not have(tool)]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH, so the test can't run")


@pytest.fixture
def ngspice_on_path():
    require("ngspice")


@pytest.fixture
def signoff_on_path():
    require("signoff", "ngspice")


def have(tool):
    return shutil.which(tool) is not None


def project_copy(folder, design_path):
    """Copy what the benches need, and build the netlists of a design point there"""
    for name in ("signoff", "benches", "astavi"):
        shutil.copytree(ROOT / name, folder / name)

    # Share the virtual environment, which the post scripts of the benches run in
    os.symlink(ROOT / ".venv", folder / ".venv")
    netlist.write(design.load(design_path), folder / "build" / "netlist")
    return folder


def simulate(folder, bench="op", corner="tt", required=None):
    """Run one bench at one corner on the schematic of a copy, without mismatch samples

    The op bench's figures come with those of the bias devices, which astavi.devices prints.
    """
    command = ["signoff", "sim", "signoff/balun_lna.toml", bench, "--corner", corner, "--schematic",
               "--samples", "0"]
    print(f"running {' '.join(command)} in {folder}")
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    if bench != "op":
        return optable.parse(corner, run.stdout, bench=bench, required=required)
    wanted = None if required is None else [name for name in required if name not in devices.FIGURES]
    if wanted is None:
        wanted = [name for name, _, _ in optable.COLUMNS if name not in devices.FIGURES]
    figures = optable.parse(corner, run.stdout, bench=bench, required=wanted)
    figures.update(devices.run(Path(folder) / "signoff" / "balun_lna.toml", corner, Path(folder) / "build" / "netlist",
                               Path(folder) / "build" / "devices" / corner, Path(folder) / "benches" / "op.sp"))
    return figures


@pytest.fixture(scope="session")
def tables_folder(tmp_path_factory):
    """The kit's tables at the sizing corners, built once for the test session"""
    out = tmp_path_factory.mktemp("tables")
    start = time.monotonic()
    result = run_astavi("tables", "--out", out)
    print(result.stdout[-2000:], result.stderr[-2000:])
    print(f"astavi tables took {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, result.stderr
    return out


def load_study(name):
    """The module of studies/NAME.py, which is a script and not part of the package"""
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
