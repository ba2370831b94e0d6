"""Tests of the wiring capacitance sums"""
import subprocess
import sys

import pytest

from astavi import wiring
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "wiring_three_nets.spice"


def test_sums_match_a_hand_calculation():
    # a: 2 + 1 + 0.5 + 0.25 = 3.75 fF; b: 2 + 3 = 5 fF, its own 1 fF left out; a to b: 2 fF
    total, between = wiring.totals(wiring.capacitors(CASE), ["a", "b"])
    print(total, between)
    assert total == pytest.approx({"a": 3.75, "b": 5.0})
    assert between == pytest.approx({("a", "b"): 2.0})


def test_net_order_does_not_matter():
    total, between = wiring.totals(wiring.capacitors(CASE), ["b", "a"])
    assert total == pytest.approx({"a": 3.75, "b": 5.0})
    assert between == pytest.approx({("b", "a"): 2.0})


@pytest.mark.parametrize("text, scale", [("1", 1.0), ("2.5f", 2.5e-15), ("3p", 3e-12), ("4meg", 4e6), ("5e-3", 5e-3),
                                         ("1.5fF", 1.5e-15)])
def test_values_with_suffixes(text, scale):
    assert wiring.value(text) == pytest.approx(scale)


@pytest.mark.parametrize("line, message", [
    ("Cw9 a b 1.2.3", "unreadable value"),
    ("Cw9 a b 2x", "unreadable value"),
    ("Cw9 a b", "must be 'Cname net net value'"),
    ("Cw9 a b 1f m=2", "must be 'Cname net net value'"),
    ("Cw9 a b -1f", "negative capacitance"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text() + line + "\n")
    with pytest.raises(wiring.WiringError, match=message) as error:
        wiring.capacitors(path)
    print(error.value)


def test_continued_line_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text().replace("Cw1 a vss 1e-15", "Cw1 a vss\n+ 1e-15"))
    with pytest.raises(wiring.WiringError, match="continued on the next line"):
        wiring.capacitors(path)


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such netlist"):
        wiring.capacitors(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.capacitors(tmp_path / "empty.spice")


def test_net_without_capacitor_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor on d"):
        wiring.totals(wiring.capacitors(CASE), ["a", "d"])


def test_command_prints_the_sums():
    result = subprocess.run([sys.executable, "-m", "astavi.wiring", str(CASE), "a", "b"], capture_output=True,
                            text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0
    assert "a: 3.75 fF to every other net" in result.stdout and "a to b: 2.00 fF" in result.stdout
    result = subprocess.run([sys.executable, "-m", "astavi.wiring", str(CASE), "d"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 1 and "no capacitor on d" in result.stderr
