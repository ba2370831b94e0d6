"""Shared fixtures of the tests"""
import re
import shutil
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "balun_lna.toml"


def run_astavi(*args, cwd=ROOT):
    """Run the astavi command line as a user would"""
    print(f"running astavi {' '.join(map(str, args))}")
    return subprocess.run([sys.executable, "-m", "astavi.cli", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=None)


def changed_design(tmp_path, pattern, replacement, name="design.toml"):
    """Copy the design point with one field changed"""
    text, count = re.subn(pattern, replacement, DESIGN.read_text(), count=1, flags=re.M)
    assert count == 1, f"pattern {pattern!r} is not in the design point"
    path = tmp_path / name
    path.write_text(text)
    return path


def have(tool):
    return shutil.which(tool) is not None
