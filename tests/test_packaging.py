"""Tests of the package as an install gives it"""
import importlib.metadata
import re
import subprocess
import sys
import sysconfig
import tomllib

from astavi.layout import CELLS
from conftest import ROOT

# Build the package into a folder, as a wheel would hold it
BUILD = """
import sys
from setuptools.dist import Distribution
from setuptools.config.pyprojecttoml import apply_configuration
dist = Distribution()
apply_configuration(dist, "pyproject.toml")
dist.script_name = "setup.py"
command = dist.get_command_obj("build_py")
command.build_lib = sys.argv[1]
dist.run_command("build_py")
"""

# Import every module of the built package, leaving out the site's .pth files and so the editable install
IMPORT = """
import importlib, pkgutil, sys
from pathlib import Path
built = Path(sys.argv[1]).resolve()
scripts = set(sys.argv[2:])
import astavi
assert Path(astavi.__file__).resolve().is_relative_to(built), astavi.__file__
count = 0
for module in pkgutil.walk_packages(astavi.__path__, "astavi."):
    if module.name in scripts:
        continue
    loaded = importlib.import_module(module.name)
    assert Path(loaded.__file__).resolve().is_relative_to(built), loaded.__file__
    print("imported", module.name)
    count += 1
print(count, "modules")
"""


def test_built_package_imports_every_module(tmp_path):
    built = tmp_path / "lib"
    print(f"building the package into {built}")
    result = subprocess.run([sys.executable, "-c", BUILD, str(built)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    sources = sorted(path.relative_to(ROOT) for path in (ROOT / "astavi").rglob("*.py"))
    copies = sorted(path.relative_to(built) for path in (built / "astavi").rglob("*.py"))
    print(f"{len(copies)} of {len(sources)} source files built")
    assert copies == sources

    # Leave out the KLayout scripts, which klayout runs with the variables of -rd and nothing imports
    scripts = [f"astavi.layout.{name}" for name in (*CELLS, "picture")]
    paths = sysconfig.get_paths()
    path = ":".join([str(built), paths["purelib"], paths["platlib"]])
    result = subprocess.run([sys.executable, "-S", "-c", IMPORT, str(built), *scripts], cwd=tmp_path,
                            capture_output=True, text=True, env={"PYTHONPATH": path, "PATH": "/usr/bin:/bin"})
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert "imported astavi.checks.layout" in result.stdout


# Find every module that a line of the project imports, inside the scripts that the tests run too
IMPORT_LINE = re.compile(r"^\s*(?:import\s+([\w.]+(?:\s*,\s*[\w.]+)*)|from\s+([\w.]+)\s+import\b)", re.M)


def imported(paths):
    """Top-level names of the modules that the lines of these files import, outside the project's own"""
    local = {path.stem for path in (ROOT / "tests").glob("*.py")} | {"astavi"}
    found = {}
    for path in paths:
        for match in IMPORT_LINE.finditer(path.read_text()):
            names = match[1].split(",") if match[1] else [match[2]]
            for name in names:
                top = name.strip().split(".")[0]
                if top and top not in local and top not in sys.stdlib_module_names:
                    found.setdefault(top, path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return found


def declared():
    """The distributions of the package's dependencies and of its test tools, by their bare names"""
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    bare = lambda requirement: re.split(r"[<>=!~\[; ]", requirement, maxsplit=1)[0].lower()
    return ({bare(item) for item in project["dependencies"]},
            {bare(item) for item in project["optional-dependencies"]["test"]})


def undeclared(found, allowed):
    """Imports whose distribution is not in allowed, as {module: reason}"""
    owners = importlib.metadata.packages_distributions()
    missing = {}
    for module, path in sorted(found.items()):
        distributions = {name.lower() for name in owners.get(module, [])}
        if not distributions:
            missing[module] = f"{path} imports {module}, which no installed distribution gives"
        elif not distributions & allowed:
            missing[module] = f"{path} imports {module} from {', '.join(sorted(distributions))}, not declared"
    return missing


def test_the_package_declares_what_it_imports():
    # Leave out the KLayout scripts, whose pya is the program's own module
    scripts = {ROOT / "astavi" / "layout" / f"{cell}.py" for cell in CELLS}
    sources = [path for folder in ("astavi", "benches", "studies") for path in sorted((ROOT / folder).rglob("*.py"))
               if path not in scripts]
    needed, tools = declared()
    print(f"dependencies {sorted(needed)}, test tools {sorted(tools)}")
    found = imported(sources)
    print(f"the package, benches and studies import {sorted(found)}")
    assert undeclared(found, needed) == {}
    tests = sorted((ROOT / "tests").glob("*.py"))
    found = imported(tests)
    print(f"the tests, with the scripts that they run, import {sorted(found)}")
    assert undeclared(found, needed | tools) == {}


def test_an_undeclared_import_is_named():
    # A test that imports a module of a distribution outside the test tools, and one of none
    path = ROOT / "tests" / "test_packaging.py"
    found = {"setuptools": path.relative_to(ROOT), "nokit_module": path.relative_to(ROOT)}
    missing = undeclared(found, {"pytest"})
    print(missing)
    assert set(missing) == {"setuptools", "nokit_module"}
    assert "no installed distribution" in missing["nokit_module"]


def test_import_lines_inside_scripts_are_found(tmp_path):
    path = tmp_path / "case_imports.py"
    path.write_text('SCRIPT = """\nfrom setuptools.dist import Distribution\nimport numpy, os\n"""\nimport conftest\n')
    found = imported([path])
    print(found)
    assert set(found) == {"setuptools", "numpy"}
