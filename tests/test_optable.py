"""Tests of the op table reader"""
import pytest

from astavi.optable import COLUMNS, OpError, parse

GOOD = "op tt: " + ", ".join(f"{name}={index + 0.5}" for index, (name, _, _) in enumerate(COLUMNS))


def test_reads_every_figure():
    figures = parse("tt", GOOD + "\nrow supply_current, met\n")
    print(figures)
    assert figures["idd_ma"] == 0.5 and figures["v_base_v"] == len(COLUMNS) - 0.5


def test_no_op_line_fails():
    with pytest.raises(OpError, match="no op line"):
        parse("tt", "ngspice: Error: the operating point could not be simulated\n")


def test_other_corner_is_not_taken():
    with pytest.raises(OpError, match="no op line"):
        parse("ss_cold", GOOD)


def test_garbled_figure_fails():
    with pytest.raises(OpError, match="unreadable"):
        parse("tt", GOOD.replace("idd_ma=0.5", "idd_ma=nan"))


def test_missing_figure_fails():
    with pytest.raises(OpError, match="printed no vce_max_v"):
        parse("tt", GOOD.replace("vce_max_v=1.5, ", ""))
