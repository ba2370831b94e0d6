"""Tests of the package as an install gives it"""
import subprocess
import sys
import sysconfig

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

    # Leave out the KLayout scripts, which klayout runs and nothing imports
    scripts = [f"astavi.layout.{cell}" for cell in CELLS]
    paths = sysconfig.get_paths()
    path = ":".join([str(built), paths["purelib"], paths["platlib"]])
    result = subprocess.run([sys.executable, "-S", "-c", IMPORT, str(built), *scripts], cwd=tmp_path,
                            capture_output=True, text=True, env={"PYTHONPATH": path, "PATH": "/usr/bin:/bin"})
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert "imported astavi.checks.layout" in result.stdout
