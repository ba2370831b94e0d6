"""Tests of the batch runs: tags, failed candidates, broken logs and the parametric netlist"""
import copy
import csv
import math
import os
import shutil
import subprocess
import sys

import pytest

from astavi import config, design, kit, netlist, refine, simulate, spec
from conftest import DESIGN, ROOT

# Fail, not skip, where ngspice is missing
pytestmark = pytest.mark.usefixtures("ngspice_on_path")

CONFIG = ROOT / "signoff" / "balun_lna.toml"
BENCHES = ROOT / "benches"
SPEC = ROOT / "specs" / "balun_lna.toml"
CASES = ROOT / "tests" / "cases"


def corners(*names):
    known = config.by_name(CONFIG)
    return [known[name] for name in names]


def options():
    return config.read_toml(CONFIG).get("spice", {}).get("options", "")


def variant(changes):
    """The design point with sizes changed, as {(section, field): value}"""
    point = design.load(DESIGN)
    for (section, field), value in changes.items():
        point[section][field] = value
    return point


def changed_rf(point):
    return variant({("inverter", "rf"): round(point["inverter"]["rf"] * 1.2)})


def changed_currents(point):
    """More buffer current, fewer arm units and a smaller Cc, so every kind of Symbol appears"""
    balun = point["balun"]
    sinks = max(1, balun["ce_sink_units"] - 3)
    couple = max(1, balun["c_couple_units"] - 1)
    return variant({("bias", "pmos_buffer_units"): point["bias"]["pmos_buffer_units"] + 4,
                    ("balun", "ce_sink_units"): sinks, ("balun", "cb_sink_units"): sinks,
                    ("balun", "c_couple_units"): couple, ("balun", "c_bypass_units"): couple,
                    ("balun", "c_base_ce_units"): couple, ("buffer", "rd"): point["buffer"]["rd"] * 1.5})


def test_param_writer_without_symbols_is_the_netlist():
    point = design.load(DESIGN)
    print("comparing the batch netlist of one design with the product netlist")
    assert netlist.block(point, out=netlist.ParamWriter()) == netlist.block(point)
    assert netlist.core(point, out=netlist.ParamWriter()) == netlist.core(point)


def test_symbols_are_the_sizes_that_differ():
    point = design.load(DESIGN)
    other = changed_currents(point)
    _, values = simulate.symbolic([point, other, point])
    print(f"symbols: {sorted(values)}")
    assert set(values) == {"bias_pmos_buffer_units", "balun_ce_sink_units", "balun_cb_sink_units",
                           "balun_c_couple_units", "balun_c_bypass_units", "balun_c_base_ce_units", "buffer_rd"}
    assert values["buffer_rd"] == [point["buffer"]["rd"], other["buffer"]["rd"], point["buffer"]["rd"]]


def test_a_text_field_that_differs_is_refused():
    point = design.load(DESIGN)
    swapped = copy.deepcopy(point)
    swapped["ports"]["outp"], swapped["ports"]["outn"] = point["ports"]["outn"], point["ports"]["outp"]
    with pytest.raises(simulate.SimulateError, match="not a number"):
        simulate.symbolic([point, swapped])


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    """Each of three points run on its own, with the netlist of the product"""
    point = design.load(DESIGN)
    points = [point, changed_rf(point), changed_currents(point)]
    folder = tmp_path_factory.mktemp("alone")
    found = []
    for index, item in enumerate(points):
        runs = simulate.simulate([item], corners("tt"), folder / str(index), BENCHES, options(), jobs=1)
        found.append(runs[(0, "tt")])
    return points, found


def test_batch_matches_each_point_alone(alone, tmp_path):
    points, found = alone
    batch = simulate.simulate(points, corners("tt"), tmp_path, BENCHES, options(), jobs=1)
    tolerance = {"op.idd_ma": 0.002, "op.vce_max_v": 0.002, "ac.gain_min_db": 0.02, "sp.gain_min_db": 0.02,
                 "sp.s11_max_db": 0.02, "noise.nf_max_db": 0.01, "sp.gain_imbalance_db": 0.005,
                 "sp.phase_imbalance_deg": 0.02, "sp.mu_min": 0.005, "op.iref_headroom_v": 0.002}
    for index, single in enumerate(found):
        run = batch[(index, "tt")]
        assert run.complete and single.complete, (run.problems, single.problems)
        for name, value in single.figures.items():
            print(f"candidate {index} {name}: alone {value:.5g}, in the batch {run.figures[name]:.5g}")
            assert run.figures[name] == pytest.approx(value, abs=tolerance[name])


def test_batch_takes_each_candidates_reference_current(alone, tmp_path):
    # Lower the reference current of one candidate by a fifth, which the batch walks as a parameter
    points, found = alone
    lower = variant({("block", "iref_ua"): 0.8 * points[0]["block"]["iref_ua"]})
    cells, values = simulate.cells([points[0], lower])
    print(f"batch parameters {values}; {[line for line in cells.splitlines() if 'iref_nom' in line]}")
    assert values == {"block_iref_ua": [points[0]["block"]["iref_ua"], lower["block"]["iref_ua"]]}
    single = simulate.simulate([lower], corners("tt"), tmp_path / "alone", BENCHES, options(), jobs=1)[(0, "tt")]
    batch = simulate.simulate([points[0], lower], corners("tt"), tmp_path / "batch", BENCHES, options(), jobs=1)
    nominal, lowered = found[0].figures["op.idd_ma"], single.figures["op.idd_ma"]
    print(f"idd at tt: {nominal:.4f} mA at the point, {lowered:.4f} mA at four fifths of its reference alone, "
          f"{batch[(0, 'tt')].figures['op.idd_ma']:.4f} and {batch[(1, 'tt')].figures['op.idd_ma']:.4f} mA in the batch")
    assert batch[(0, "tt")].figures["op.idd_ma"] == pytest.approx(nominal, abs=0.002)
    assert batch[(1, "tt")].figures["op.idd_ma"] == pytest.approx(lowered, abs=0.002)
    assert lowered < 0.9 * nominal


def test_failing_candidate_in_the_middle(alone, tmp_path):
    """A candidate that stops ngspice fails alone; the one after it runs again and keeps its own figures"""
    points, found = alone
    broken = copy.deepcopy(points[0])
    broken["inverter"]["wn"] = -broken["inverter"]["wn"]
    runs = simulate.simulate([points[0], broken, points[2]], corners("tt"), tmp_path, BENCHES, options(), jobs=1)
    for index in range(3):
        print(f"candidate {index}: complete {runs[(index, 'tt')].complete}, problems {runs[(index, 'tt')].problems}")
    assert runs[(0, "tt")].complete and runs[(2, "tt")].complete
    assert not runs[(1, "tt")].complete
    assert (tmp_path / "tt" / "run2").is_dir()
    for index, single in ((0, found[0]), (2, found[2])):
        for name, value in single.figures.items():
            assert runs[(index, "tt")].figures[name] == pytest.approx(value, abs=0.02)

    # Score the three as the refinement does
    loaded = spec.load(SPEC)
    scores = [refine.score(loaded, {"tt": runs[(index, "tt")]}) for index in range(3)]
    print(f"scores {scores}")
    assert scores[1] == refine.WORST and min(scores[0], scores[2]) > refine.WORST
    assert refine.best(scores) != 1


def fake_ngspice(tmp_path, script):
    """A folder to put first on PATH, holding the stand-in script as ngspice"""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / script, folder / "ngspice")
    if script == "ngspice_garbled.sh":
        shutil.copy(CASES / "garbled_batch.txt", folder / "garbled_batch.txt")
    return folder


def run_simulate(tmp_path, folder, *designs, extra=None):
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", **(extra or {}))
    command = [sys.executable, "-m", "astavi.cli", "simulate", *map(str, designs), "--corners", "tt",
               "--out", str(tmp_path / "out"), "--jobs", "1"]
    print(f"running {' '.join(command)} with {folder} first on PATH")
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(run.stdout[-2000:], run.stderr[-2000:])
    return run


def test_empty_log_fails_every_candidate(tmp_path):
    run = run_simulate(tmp_path, fake_ngspice(tmp_path, "ngspice_empty.sh"), DESIGN, DESIGN)
    assert run.returncode == 1
    assert "candidate 0 tt problem: ngspice began no candidate" in run.stdout
    assert "candidate 1 tt problem: ngspice began no candidate" in run.stdout
    assert " = " not in run.stdout.replace("problem", "")


def test_empty_log_scores_worst(tmp_path):
    def silent(folder, deck_name, timeout):
        return "", 0

    runs = simulate.simulate([design.load(DESIGN)], corners("tt"), tmp_path, BENCHES, options(), runner=silent)
    assert refine.score(spec.load(SPEC), {"tt": runs[(0, "tt")]}) == refine.WORST


def test_garbled_log_fails(tmp_path):
    run = run_simulate(tmp_path, fake_ngspice(tmp_path, "ngspice_garbled.sh"), DESIGN)
    assert run.returncode == 1
    for expected in ("op: no idd_ma printed", "op: no vce_max_v printed", "ac.gain_min_db = inf lies outside",
                     "sp: ", "noise: "):
        assert f"candidate 0 tt problem: {expected}" in run.stdout
    assert "candidate 0 tt op.idd_ma" not in run.stdout


def test_stop_inside_a_candidate_runs_the_rest_again(tmp_path):
    folder = fake_ngspice(tmp_path, "ngspice_stops_in_candidate_1.sh")
    run = run_simulate(tmp_path, folder, DESIGN, DESIGN, DESIGN, extra={"REAL_NGSPICE": shutil.which("ngspice")})
    assert run.returncode == 1
    assert "candidate 1 tt problem: the ngspice run stopped inside this candidate" in run.stdout
    for index in (0, 2):
        assert f"candidate {index} tt problem" not in run.stdout
        assert f"candidate {index} tt sp.s11_max_db = " in run.stdout
    assert (tmp_path / "out" / "tt" / "run2" / "batch.sp").is_file()


def test_sections_read_tags_and_refuse_strangers():
    text = "\n".join(["astavi: candidate 3 begins", "astavi: candidate 3 bench op", "idd_ma = 1.5",
                      "astavi: candidate 3 ends", "astavi: candidate 4 begins"])
    found = simulate.sections(text, [3, 4])
    assert found[3]["ended"] and found[4]["begun"] and not found[4]["ended"]
    assert found[3]["benches"]["op"] == ["idd_ma = 1.5"]
    with pytest.raises(simulate.SimulateError, match="candidate 5"):
        simulate.sections("astavi: candidate 5 begins", [3, 4])


def test_printed_twice_missing_and_not_a_number():
    values, problems = simulate.printed(["idd_ma = 1", "idd_ma = 2", "vce_max_v = nan"], ["idd_ma", "vce_max_v"])
    print(problems)
    assert "idd_ma is printed twice" in problems and "no vce_max_v printed" in problems


@pytest.mark.parametrize("name, value, inside", [
    ("idd_ma", 100.0, True), ("idd_ma", 100.01, False), ("idd_ma", -0.01, False),
    ("vce_max_v", 3.0, True), ("vce_max_v", 3.01, False)])
def test_rails_of_the_op_figures(tmp_path, name, value, inside):
    other = "vce_max_v" if name == "idd_ma" else "idd_ma"
    section = {"begun": True, "ended": True,
               "benches": {"op": [f"{name} = {value}", f"{other} = 0.5"], "ac": ["gain_min_db = 20"]}}
    run = simulate.measure(tmp_path, 0, "tt", section)
    print(run.problems)
    assert (f"op.{name}" in run.figures) == inside
    assert any(problem.startswith(f"op.{name}") for problem in run.problems) != inside
    assert not math.isnan(run.figures.get("ac.gain_min_db", math.nan))


def test_relative_run_folder(tmp_path, monkeypatch):
    """A run folder given relative to the working folder holds its runs"""
    at, spice_options = corners("tt"), options()
    monkeypatch.chdir(tmp_path)
    runs = simulate.simulate([design.load(DESIGN)], at, "relative", BENCHES, spice_options, jobs=1)
    print(runs[(0, "tt")].problems)
    assert runs[(0, "tt")].complete
    assert (tmp_path / "relative" / "tt" / "run1" / "batch.log").is_file()


def test_candidate_without_the_iref_headroom_is_incomplete(tmp_path):
    # The refinement scores the headroom row, so an op section that lacks its figure leaves no score
    section = {"begun": True, "ended": True,
               "benches": {"op": ["idd_ma = 8.0", "vce_max_v = 0.5"], "ac": ["gain_min_db = 20"]}}
    run = simulate.measure(tmp_path, 0, "tt", section)
    print(run.problems)
    assert "op: no iref_headroom_v printed" in run.problems
    assert "op.iref_headroom_v" not in run.figures and not run.complete


# Largest change of a figure that a change of the decks or the runner may make, by the figure's unit
MOVE_DB, MOVE_DEG, MOVE_SHARE = 0.01, 0.01, 0.001


def moved(name, before, after):
    """True when a figure moved past its bound: 0.01 dB, 0.01 deg or 0.1 % of the earlier value"""
    if name.endswith("_db"):
        return abs(after - before) > MOVE_DB
    if name.endswith("_deg"):
        return abs(after - before) > MOVE_DEG
    return abs(after - before) > MOVE_SHARE * abs(before)


def test_moved_just_past_each_bound():
    assert not moved("sp.s11_max_db", -12.0, -12.0099) and moved("sp.s11_max_db", -12.0, -12.0101)
    assert not moved("sp.phase_imbalance_deg", 1.0, 1.0099) and moved("sp.phase_imbalance_deg", 1.01, 1.0)
    assert not moved("op.idd_ma", 8.0, 8.0079) and moved("op.idd_ma", 8.0, 7.9919)


def test_init_file_keeps_ngspice_on_one_thread(tmp_path):
    kit_text = (kit.ngspice_folder() / ".spiceinit").read_text()
    written = kit.init_file(tmp_path).read_text()
    print(written[-200:])
    assert written.startswith(kit_text.rstrip("\n")) and written.splitlines()[-1] == kit.ONE_THREAD
    assert kit.init_file(tmp_path, kit=False).read_text().splitlines()[-1] == kit.ONE_THREAD


def test_one_thread_keeps_the_figures_of_two_threads(tmp_path):
    """The batch runs of one point on one thread give the figures that two threads gave before"""
    folder = CASES / "one_thread"
    before = {}
    with open(folder / "figures_two_threads.csv") as handle:
        for row in csv.DictReader(handle):
            assert row["figure"] != "problem", row
            before[(row["corner"], row["figure"])] = float(row["value"])
    names = sorted({corner for corner, _ in before})
    print(f"running {folder / 'design.toml'} at {', '.join(names)}")
    runs = simulate.simulate([design.load(folder / "design.toml")], corners(*names), tmp_path, BENCHES, options(),
                             jobs=3)
    compared = 0
    for (corner, name), value in before.items():
        run = runs[(0, corner)]
        assert not run.problems, run.problems
        after = run.figures[name]
        print(f"{corner} {name}: {value:.6g} before, {after:.6g} now")
        assert not moved(name, value, after), f"{corner} {name} moved from {value} to {after}"
        compared += 1
    assert compared == sum(len(names) for names in simulate.FIGURES.values()) * len(names)


@pytest.mark.xfail(strict=True, reason="a candidate's figures depend on the batch that it runs in: where a size differs "
                                       "between the candidates, the resistor lengths are exact expressions and the "
                                       "mirror arrays one instance with m, while a point alone gets lengths rounded "
                                       "to 1 nm and repeated instances. Run alone and beside another point at "
                                       "x_ss_cold_iref_high, this point's VCE moved by 0.13 mV, and the first "
                                       "sizing's point moved S11 by 0.005 dB")
def test_figures_of_a_point_do_not_depend_on_its_batch(tmp_path):
    point = design.load(CASES / "one_thread" / "design.toml")
    other = copy.deepcopy(point)
    other["balun"]["rc"] = round(point["balun"]["rc"] * 1.1)
    other["bias"]["pmos_inverter_units"] = point["bias"]["pmos_inverter_units"] + 1
    at = corners("x_ss_cold_iref_high")
    alone = simulate.simulate([point], at, tmp_path / "alone", BENCHES, options(), jobs=1)[(0, "x_ss_cold_iref_high")]
    paired = simulate.simulate([point, other], at, tmp_path / "pair", BENCHES, options(), jobs=1)[
        (0, "x_ss_cold_iref_high")]
    assert alone.complete and paired.complete
    for name, value in sorted(alone.figures.items()):
        print(f"{name}: alone {value:.6g}, beside another point {paired.figures[name]:.6g}")
    assert all(abs(paired.figures[name] - value) <= 2e-5 * max(1.0, abs(value))
               for name, value in alone.figures.items())
