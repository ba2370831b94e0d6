"""Tests of the guard that a test which runs a tool takes"""
import pytest

from conftest import require


def test_a_missing_tool_fails_the_test_and_names_it():
    with pytest.raises(pytest.fail.Exception, match="no-such-tool-of-astavi not on PATH"):
        require("ngspice", "no-such-tool-of-astavi")


def test_tools_on_the_path_let_the_test_run():
    require("ngspice", "signoff")
