"""make schematic-values takes a row that misses on the schematic and stops on anything else"""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

MET = "row s11, met on the schematic: -11.05 dB (at most -10) at x_ss_cold_iref_high; 24 values from -14 to -11.05"
MISSED = ("row noise_figure, missed on the schematic: 4.567 dB (at most 4.5) at x_ss_wcs_passives_bcs_hot_low_iref_low; "
          "24 values from 3.3 to 4.567, 1 outside")
FAILED = "row s11, failed: 24 of 24 runs gave no value"


def run(tmp_path, status, line):
    """make schematic-values in a folder with the Makefile and a stand-in signoff first on PATH"""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "signoff_sim_stand_in.sh", tools / "signoff")
    environment = {**os.environ, "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "STAND_IN_STATUS": str(status),
                   "STAND_IN_LINE": line, "PYTHONPATH": str(ROOT)}
    done = subprocess.run(["make", "-o", "netlist", "schematic-values", f"PYTHON={sys.executable}",
                           "SCHEMATIC_BENCHES=op noise"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=120)
    print(f"status {status}, line {line!r}: make exited {done.returncode}\n{done.stdout[-600:]}{done.stderr[-600:]}")
    return done


@pytest.mark.parametrize("status, line", [(0, MET), (1, MISSED)])
def test_met_or_missed_rows_write_the_merged_values(tmp_path, status, line):
    done = run(tmp_path, status, line)
    assert done.returncode == 0
    assert (tmp_path / "build" / "schematic" / "values.csv").is_file()


NEITHER = "a row of op above is neither met nor missed"


@pytest.mark.parametrize("status, line, says", [
    (1, FAILED, NEITHER),           # a row that neither met nor missed, with the miss status
    (0, f"{MET}\n{FAILED}", NEITHER),
    (1, "row s11 met -11.05 dB", NEITHER),  # a garbled row line
    (0, "", "signoff sim printed no row of op"),
    (2, MET, None),                 # any status past 1, such as signoff's configuration error
])
def test_anything_else_stops_the_target(tmp_path, status, line, says):
    done = run(tmp_path, status, line)
    assert done.returncode != 0
    assert not (tmp_path / "build" / "schematic" / "values.csv").exists()
    if says is not None:
        assert says in done.stdout
    else:
        assert NEITHER not in done.stdout and "printed no row of op" not in done.stdout
