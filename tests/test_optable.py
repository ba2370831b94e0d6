"""Tests of the op table reader"""
import pytest

from astavi.optable import COLUMNS, OpError, parse

GOOD = "op tt: " + ", ".join(f"{name}={index + 0.5}" for index, (name, _, _) in enumerate(COLUMNS))


def test_reads_every_figure():
    figures = parse("tt", GOOD + "\nrow supply_current, met\n")
    print(figures)
    assert figures["idd_ma"] == 0.5 and figures[COLUMNS[-1][0]] == len(COLUMNS) - 0.5


@pytest.mark.parametrize("text, value", [("1.5e-3", 1.5e-3), ("-2.", -2.0), (".25", 0.25), ("+3E+2", 300.0)])
def test_reads_number_forms(text, value):
    assert parse("tt", GOOD.replace("idd_ma=0.5", f"idd_ma={text}"))["idd_ma"] == value


def test_no_op_line_fails():
    with pytest.raises(OpError, match="no op line"):
        parse("tt", "ngspice: Error: the operating point could not be simulated\n")


def test_other_corner_is_not_taken():
    with pytest.raises(OpError, match="no op line"):
        parse("ss_cold", GOOD)


@pytest.mark.parametrize("value", ["nan", "1.2.3", ".", "-", "1e", "", "0x10", "1e999"])
def test_garbled_figure_fails(value):
    with pytest.raises(OpError, match="unreadable|not finite") as error:
        parse("tt", GOOD.replace("idd_ma=0.5", f"idd_ma={value}"))
    print(error.value)


def test_figure_printed_twice_fails():
    with pytest.raises(OpError, match="printed idd_ma twice") as error:
        parse("tt", GOOD + ", idd_ma=12.0")
    print(error.value)


def test_op_line_printed_twice_fails():
    with pytest.raises(OpError, match="2 op lines"):
        parse("tt", GOOD + "\n" + GOOD.replace("idd_ma=0.5", "idd_ma=12.0"))


def test_missing_figure_fails():
    name = COLUMNS[1][0]
    with pytest.raises(OpError, match=f"printed no {name}"):
        parse("tt", GOOD.replace(f"{name}=1.5, ", ""))


@pytest.mark.parametrize("name", ["iref_headroom_v", "v_cascode_gate_v"])
def test_bias_figures_are_read_and_a_missing_one_fails(name):
    figures = parse("tt", GOOD)
    print(f"{name} = {figures[name]}")
    index = [column for column, _, _ in COLUMNS].index(name)
    assert figures[name] == index + 0.5
    line = ", ".join(f"{column}={value}" for column, value in figures.items() if column != name)
    with pytest.raises(OpError, match=f"printed no {name}"):
        parse("tt", f"op tt: {line}")
