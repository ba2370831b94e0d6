"""Tests of the corner and row reader"""
import os
import shutil
import tomllib

import pytest

from astavi import config
from conftest import ROOT

CONFIG = ROOT / "signoff" / "balun_lna.toml"
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"


@pytest.fixture
def project(tmp_path):
    """A copy of the signoff folder, read from its root as signoff reads it"""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    here = os.getcwd()
    os.chdir(tmp_path)
    yield tmp_path
    os.chdir(here)


def test_reads_every_corner_locked_first():
    corners = config.read(CONFIG)
    locked = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    own = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    print(f"{len(corners)} corners: {len(locked)} locked, {len(own)} of the project")
    assert [corner["name"] for corner in corners] == locked + own


def test_absent_passives_read_typical():
    # signoff loads res_typ, cap_typ and hbt_typ where a corner names no passive corner
    tt = config.by_name(CONFIG)["tt"]
    assert "res" not in next(corner for corner in tomllib.loads(LIMITS.read_text())["corner"] if corner["name"] == "tt")
    assert (tt["res"], tt["cap"], tt["hbt"]) == ("typ", "typ", "typ")


def edit(project, old, new):
    path = project / "signoff" / "balun_lna.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return "signoff/balun_lna.toml"


@pytest.mark.parametrize("old, new, message", [
    ('res = "bcs"', 'rez = "bcs"', "unknown keys rez"),
    ('res = "bcs"', 'res = "bsc"', "res = 'bsc'"),
    ('process = "ss"', 'process = "sss"', "process 'sss'"),
    ('process = "ss"\n', '', "has no process"),
    ("vdd = 1.08\n", "", "has no vdd"),
    ("temp = -40", 'temp = "cold"', "temp = 'cold', not a number"),
    ("params = {iref_scale = 0.9}", "params = {iref = 0.9}", "no numeric parameter iref_scale"),
    ("params = {iref_scale = 0.9}\n", "", "has no params"),
    ('name = "x_ss_bcs_cold_low_iref_low"', 'name = "ss_cold"', "corners named twice: ss_cold"),
    ('name = "x_ss_bcs_cold_low_iref_low"\n', "", "has no name"),
])
def test_garbled_corner_fails(project, old, new, message):
    path = edit(project, old, new)
    with pytest.raises(config.ConfigError, match=message) as error:
        config.read(path)
    print(error.value)


def test_missing_limits_fail(project):
    (project / "signoff" / "balun_lna.limits.toml").unlink()
    with pytest.raises(config.ConfigError, match="no such configuration file"):
        config.read("signoff/balun_lna.toml")


def test_garbled_configuration_fails(project):
    (project / "signoff" / "balun_lna.toml").write_text("include = [\n")
    with pytest.raises(config.ConfigError, match="not a readable TOML file"):
        config.read("signoff/balun_lna.toml")


def test_rows_are_read_by_name_locked_first():
    rows = config.rows(CONFIG)
    locked = [row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"]]
    own = [row["name"] for row in tomllib.loads(CONFIG.read_text())["spec"]]
    print(f"{len(rows)} rows: {len(locked)} locked, {len(own)} of the project ({', '.join(own)})")
    assert own and list(rows) == locked + own
