"""Tests of the sp, ac and noise benches on the schematic of balun_lna"""
import re
import subprocess

import numpy as np
import pytest

from astavi import design, rf, tran
from conftest import DESIGN, project_copy, simulate, with_fields

# Fail, not skip, where signoff or ngspice is missing
pytestmark = pytest.mark.usefixtures("signoff_on_path")

SP_FIGURES = list(rf.FIGURES) + ["polarity_deg", "gain_worst_ghz"]
TRAN_FIGURES = ["gain_min_db", "gain_spread_db"] + [f"gain_{method}_{tran.label(frequency)}_db"
                                                    for method in ("ac", "sp", "tran") for frequency in tran.FREQUENCIES_HZ]


def run_folder(folder, bench, corner="tt"):
    return folder / "build" / "signoff" / "balun_lna.sim.{}".format(bench) / "spec" / bench / corner


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("nominal"), DESIGN)
    return folder, simulate(folder, "sp", required=SP_FIGURES), simulate(folder, "ac", required=["gain_min_db", "gain_worst_ghz"])


def test_ac_gain_equals_sp_gain(nominal):
    _, sp, ac = nominal
    print(f"least gain at tt: .sp {sp['gain_min_db']:.4f} dB at {sp['gain_worst_ghz']:g} GHz, "
          f".ac {ac['gain_min_db']:.4f} dB at {ac['gain_worst_ghz']:g} GHz")

    # Compare at one frequency, where both find their least gain
    assert ac["gain_worst_ghz"] == pytest.approx(sp["gain_worst_ghz"], abs=1e-6)
    assert ac["gain_min_db"] == pytest.approx(sp["gain_min_db"], abs=0.01)


def test_tran_bench_agrees_with_the_ac_bench(tmp_path):
    folder = project_copy(tmp_path / "project", DESIGN)
    ac = simulate(folder, "ac", required=["gain_min_db", "gain_worst_ghz"])
    figures = simulate(folder, "tran", required=TRAN_FIGURES)
    print(f"tran bench at tt: {figures}")
    print(f"ac bench at tt: least {ac['gain_min_db']:.4f} dB at {ac['gain_worst_ghz']:g} GHz")

    # Compare the .ac gains of both benches where the ac bench finds its least. The tran bench's 1 nF DC
    # blocks read 0.0016 dB under 1 F ones at 3 GHz at tt, and signoff sim prints five digits
    worst = ac["gain_worst_ghz"] * 1e9
    assert any(worst == pytest.approx(frequency) for frequency in tran.FREQUENCIES_HZ), \
        f"the ac bench's least gain is at {worst / 1e9:g} GHz, not a frequency of the tran bench"
    name = tran.label(min(tran.FREQUENCIES_HZ, key=lambda frequency: abs(frequency - worst)))
    assert figures[f"gain_ac_{name}_db"] == pytest.approx(ac["gain_min_db"], abs=0.005)

    # Check that the three methods agree well inside the limit, and that the least is the transient's
    for frequency in tran.FREQUENCIES_HZ:
        gains = [figures[f"gain_{method}_{tran.label(frequency)}_db"] for method in ("ac", "sp", "tran")]
        assert max(gains) - min(gains) <= figures["gain_spread_db"] + 0.001
    assert figures["gain_spread_db"] < 0.05
    assert figures["gain_min_db"] == pytest.approx(min(figures[f"gain_tran_{tran.label(frequency)}_db"]
                                                       for frequency in tran.FREQUENCIES_HZ))


def test_sp_figures_come_from_the_written_data(nominal):
    folder, sp, _ = nominal
    band = rf.read_sdata(run_folder(folder, "sp") / "band.dat")
    wide = rf.read_sdata(run_folder(folder, "sp") / "wide.dat")
    again = rf.figures(band, wide)
    print(f"figures at tt as printed: {sp}")
    for name in rf.FIGURES:
        assert sp[name] == pytest.approx(again[name], rel=1e-4, abs=1e-4), name

    # Take the gain from S21 and S31 at 3 GHz directly
    frequency, s = band
    hand = 20 * np.log10(abs(s[-1, 1, 0] - s[-1, 2, 0]))
    print(f"gain at {frequency[-1] / 1e9:g} GHz from S21 - S31 directly: {hand:.4f} dB")
    assert frequency[-1] == pytest.approx(rf.BAND_HZ[1])
    assert again["gain_min_db"] <= hand + 1e-9
    assert sp["gain_worst_ghz"] != pytest.approx(rf.BAND_HZ[1] / 1e9) or sp["gain_min_db"] == pytest.approx(hand, abs=0.01)


def test_touchstone_file_is_written(nominal):
    skrf = pytest.importorskip("skrf")
    folder, _, _ = nominal
    path = run_folder(folder, "sp") / "balun_lna.s3p"
    print(f"reading {path} with scikit-rf")
    network = skrf.Network(str(path))
    frequency, s = rf.read_sdata(run_folder(folder, "sp") / "band.dat")
    assert network.nports == 3
    index = int(np.argmin(abs(network.f - frequency[10])))
    assert network.f[index] == pytest.approx(frequency[10])
    assert network.s[index] == pytest.approx(s[10], rel=1e-9, abs=1e-12)


def test_outp_is_the_non_inverting_output(nominal):
    _, sp, _ = nominal
    point = design.load(DESIGN)
    print(f"outp is the {point['ports']['outp']} side; phase of S21 - S31 at 0.5 GHz {sp['polarity_deg']:.1f} deg")
    assert point["ports"]["outp"] == "cb"
    assert abs(sp["polarity_deg"]) <= 90
    assert sp["phase_imbalance_deg"] < 90


def test_exchanged_outputs_read_180_degrees(tmp_path):
    # Swap the pins in the design point, which the netlist follows
    path = with_fields(tmp_path, {("ports", "outp"): '"ce"', ("ports", "outn"): '"cb"'})
    folder = project_copy(tmp_path / "project", path)
    swapped = simulate(folder, "sp", required=SP_FIGURES)
    print(f"outputs exchanged: polarity {swapped['polarity_deg']:.1f} deg, "
          f"phase imbalance {swapped['phase_imbalance_deg']:g} deg")
    assert abs(swapped["polarity_deg"]) > 90
    assert swapped["phase_imbalance_deg"] == 180


def test_noise_bench_prints_the_largest_devices(tmp_path):
    folder = project_copy(tmp_path / "project", DESIGN)
    figures = simulate(folder, "noise", required=["nf_max_db", "nf_worst_ghz"])
    log = (run_folder(folder, "noise") / "post.log").read_text()
    print(f"noise at tt: {figures}")
    print(log)

    # Check that the inverter is named among the five largest devices
    listed = log.split("largest devices")[1].split("largest arrays")[0]
    ranks = [line.split()[1] for line in listed.splitlines()[1:] if line.strip()]
    assert len(ranks) == 5
    assert "xdut.xmin" in ranks and "xdut.xmip" in ranks
    assert 0 < figures["nf_max_db"] < 20


def corner_rows(folder, bench):
    """The row lines of signoff sim over every corner, as {row: (met, text)}"""
    command = ["signoff", "sim", "signoff/balun_lna.toml", bench, "--schematic", "--samples", "0"]
    print(f"running {' '.join(command)} in {folder}")
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    rows = {}
    for line in run.stdout.splitlines():
        match = re.match(r"row (\w+), (met|missed) on the schematic: (.*)", line)
        if match:
            rows[match[1]] = (match[2] == "met", match[3])
    assert rows, run.stdout + run.stderr
    return rows


# With the emitter currents forced by the sinks, half the CB area moves the gain imbalance only a
# little, so this case checks that the corner row still catches it (R6 of the design review)
def test_gain_imbalance_row_catches_half_the_cb_area(tmp_path):
    units = design.load(DESIGN)["balun"]["cb_units"]
    path = with_fields(tmp_path, {("balun", "cb_units"): str(units // 2)})
    rows = corner_rows(project_copy(tmp_path / "project", path), "sp")
    print(f"CB arm at {units // 2} of {units} units: gain imbalance {rows['gain_imbalance'][1]}")
    print(f"phase imbalance {rows['phase_imbalance'][1]}")
    assert not rows["gain_imbalance"][0]
