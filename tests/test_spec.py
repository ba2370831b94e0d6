"""Tests of the block specification"""
import math
import tomllib

import pytest

from astavi import config, spec
from conftest import ROOT

SPEC = ROOT / "specs" / "balun_lna.toml"
LIMITS = ROOT / "signoff" / "balun_lna.limits.toml"
CONFIG = ROOT / "signoff" / "balun_lna.toml"
COMPARED = ("name", "figure", "min", "max", "unit", "samples", "stretch")


def locked():
    return tomllib.loads(LIMITS.read_text())


def signed_off():
    """The rows of the locked limits and then the project's own rows of its sign-off configuration"""
    return locked()["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])


def edited(tmp_path, old, new, count=1):
    text = SPEC.read_text()
    assert text.count(old) >= count, f"{old!r} is not in the specification"
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_rows_equal_the_signed_off_rows_row_by_row():
    ours = spec.load(SPEC)["row"]
    theirs = signed_off()
    print(f"comparing {len(ours)} rows with {len(theirs)} rows of the locked limits and the configuration")
    assert [row["name"] for row in ours] == [row["name"] for row in theirs]
    for mine, lock in zip(ours, theirs):
        for key in COMPARED:
            assert mine.get(key) == lock.get(key), f"row {mine['name']}: {key} is {mine.get(key)!r}, locked {lock.get(key)!r}"


def test_corners_equal_the_locked_corners():
    ours = spec.load(SPEC)["corner"]
    theirs = [config.check(corner, LIMITS) for corner in locked()["corner"]]
    print(f"comparing {len(ours)} corners")
    assert ours == theirs


def test_band_and_supply_match_the_corners():
    loaded = spec.load(SPEC)
    supplies = [corner["vdd"] for corner in loaded["corner"]]
    assert min(supplies) == loaded["block"]["vdd_range"][0]
    assert max(supplies) == loaded["block"]["vdd_range"][1]
    assert loaded["block"]["band_ghz"] == [0.5, 3.0]


def test_missing_specification_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such specification"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text()[:400] + "\n[[row\nname = ")
    with pytest.raises(spec.SpecError, match="not a readable TOML"):
        spec.load(path)


def test_kit_not_on_this_machine_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


@pytest.mark.parametrize("old, new, message", [
    ("max = -10\n", "max = -10\nmin = -20\n", "exactly one of min and max"),
    ("max = -10\n", "", "exactly one of min and max"),
    ('figure = "sp.s11_max_db"', 'figure = "s11"', "bench.name"),
    ("band_ghz = [0.5, 3.0]", "band_ghz = [3.0, 0.5]", "two rising"),
    ("current_margin = 1.4", "current_margin = 0.99", "outside"),
    ("hbt_units = 8", "hbt_units = 8.5", "whole number"),
    ('corners = ["tt", "ss_cold", "ff_hot_low"]', 'corners = ["tt", "nocorner"]', "must name corners"),
    ("iref_ua = 50", "iref_ua = nan", "positive number"),
    ("budget = 320 ", "budget = 9 ", "outside"),
    ("population = 20 ", "population = 20.5 ", "whole number"),
    ("s11_margin_db = 1.0 ", "s11_margin_db = -0.1 ", "outside"),
    ("supply_margin_ma = 0.75 ", "supply_margin_ma = -0.01 ", "outside"),
    ("supply_margin_ma = 0.75 ", "", "supply_margin_ma must be a number"),
    ("seed = 20261222 ", "", "seed must be a number"),
    ("\n[refine]\n", "\n[refined]\n", "section .refine. is missing"),
    ("spread = 0.05 ", "spread = 0 ", "outside"),
    ("check_interval = 4 ", "check_interval = 0 ", "outside"),
    ("check_interval = 4 ", "check_interval = 2.5 ", "whole number"),
    ("working_corners = 8 ", "", "working_corners must be a number"),
    ("checked_candidates = 3 ", "checked_candidates = 21 ", "more than the population of 20"),
])
def test_bad_field_fails(tmp_path, old, new, message):
    print(f"editing {old.strip()!r} to {new.strip()!r}")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(edited(tmp_path, old, new))


def test_margin_just_past_each_limit():
    loaded = spec.load(SPEC)
    for figure in ("sp.s11_max_db", "sp.gain_min_db", "noise.nf_max_db", "op.idd_ma"):
        row = spec.row(loaded, figure)
        limit = row["min"] if "min" in row else row["max"]
        inside = -0.001 if "max" in row else 0.001
        print(f"{row['name']}: limit {limit}")
        assert spec.margin(row, limit + inside) > 0
        assert spec.margin(row, limit - inside) < 0
    assert spec.margin(spec.row(loaded, "op.idd_ma"), math.nan) == -math.inf


def test_row_of_a_figure_is_unique():
    loaded = spec.load(SPEC)
    assert spec.row(loaded, "sp.gain_imbalance_db")["name"] == "gain_imbalance"
    with pytest.raises(spec.SpecError):
        spec.row(loaded, "sp.nothing")

