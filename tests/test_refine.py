"""Tests of the refinement's score, its pick of the best candidate and two short runs"""
import math
import re
import subprocess
import sys

import pytest

from astavi import cli, design, refine, simulate, spec
from conftest import DESIGN, ROOT

SPEC = ROOT / "specs" / "balun_lna.toml"


# Figures well inside every row, which each test changes where it needs
GOOD = {"op.idd_ma": 8.0, "op.vce_max_v": 0.6, "ac.gain_min_db": 20.0, "noise.nf_max_db": 3.0,
        "sp.s11_max_db": -20.0, "sp.gain_min_db": 20.0, "sp.gain_imbalance_db": 0.1, "sp.phase_imbalance_deg": 1.0,
        "sp.mu_min": 2.0, "op.iref_headroom_v": 0.6}


def runs_of(figures_by_corner):
    """Runs that hold every figure, well inside its row but for the figures given, by corner"""
    out = {}
    for corner, figures in figures_by_corner.items():
        run = simulate.Run(0, corner, dict(GOOD))
        run.figures.update(figures)
        out[corner] = run
    return out


@pytest.mark.parametrize("row_name", ["s11", "gain_ac", "gain_sp", "noise_figure", "gain_imbalance",
                                      "phase_imbalance", "stability", "supply_current", "vce_dc",
                                      "iref_headroom"])
def test_margin_just_past_each_limit(row_name):
    loaded = spec.load(SPEC)
    row = next(row for row in spec.simulated_rows(loaded) if row["name"] == row_name)
    aim = refine.target(row, loaded)
    inside = -0.001 if "max" in row else 0.001
    print(f"{row_name}: aim {aim}, limit {row.get('max', row.get('min'))}")
    assert refine.normalised(row, aim + inside, loaded) > 0
    assert refine.normalised(row, aim - inside, loaded) < 0

    # Judge a miss against the row's own limit, not the aim
    limit = row["max"] if "max" in row else row["min"]
    name = row["figure"]
    assert not refine.row_misses(loaded, runs_of({"tt": {name: limit + inside}}))
    assert [miss[1] for miss in refine.row_misses(loaded, runs_of({"tt": {name: limit - inside}}))] == ["tt"]


def test_s11_aim_keeps_the_margin_of_the_specification():
    loaded = spec.load(SPEC)
    row = spec.row(loaded, "sp.s11_max_db")
    assert refine.target(row, loaded) == row["max"] - loaded["refine"]["s11_margin_db"]


def test_supply_aim_keeps_the_mismatch_margin_of_the_specification():
    loaded = spec.load(SPEC)
    row = spec.row(loaded, "op.idd_ma")
    aim = refine.target(row, loaded)
    print(f"supply current: limit {row['max']} mA, aim {aim} mA")
    assert aim == row["max"] - loaded["refine"]["supply_margin_ma"] < row["max"]


def test_margin_of_nan_and_infinity_is_worst():
    loaded = spec.load(SPEC)
    row = spec.row(loaded, "op.idd_ma")
    for value in (math.nan, math.inf, -math.inf, None):
        assert refine.normalised(row, value, loaded) == refine.WORST


@pytest.mark.parametrize("scores, expected", [
    ([math.nan, -0.5], 1), ([-0.5, math.nan], 0),
    ([math.nan, 0.2, 0.1], 1), ([0.1, 0.2, math.nan], 1),
    ([None, -0.1], 1), ([-0.1, None], 0),
    ([0.3, 0.3], 0), ([0.1, 0.3], 1), ([0.3, 0.1], 0),
])
def test_best_never_picks_nan(scores, expected):
    print(f"scores {scores}: best {refine.best(scores)}")
    assert refine.best(scores) == expected


def test_nan_figure_scores_worst():
    loaded = spec.load(SPEC)
    good = runs_of({"tt": {}})
    bad = runs_of({"tt": {"sp.s11_max_db": math.nan}})
    assert refine.score(loaded, good) > 0
    assert refine.score(loaded, bad) == refine.WORST
    lacking = runs_of({"tt": {}})
    del lacking["tt"].figures["noise.nf_max_db"]
    assert refine.score(loaded, lacking) == refine.WORST
    assert refine.score(loaded, {}) == refine.WORST


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    loaded = spec.load(SPEC)
    values = {"a": {"sp.s11_max_db": -12.0}, "b": {"sp.s11_max_db": -11.0}}
    runs = runs_of({name: values[name] for name in order})
    row = spec.row(loaded, "sp.s11_max_db")
    assert refine.worst_corner(loaded, row, runs) == ("b", -11.0)
    gain = spec.row(loaded, "sp.gain_min_db")
    values = {"a": {"sp.gain_min_db": 15.0}, "b": {"sp.gain_min_db": 16.0}}
    assert refine.worst_corner(loaded, gain, runs_of({name: values[name] for name in order})) == ("a", 15.0)


def test_candidate_follows_the_searched_sizes():
    point = design.load(DESIGN)
    finger = spec.load(SPEC)["sizing"]["finger_w"]
    made = refine.candidate(refine.vector(point), point, finger)
    print(f"vector {refine.vector(point)}")
    assert refine.vector(made) == refine.vector(point)
    assert made["inverter"]["wn"] == pytest.approx(point["inverter"]["ngn"] * finger)
    assert made["inverter"]["wp"] == pytest.approx(point["inverter"]["ngp"] * finger)
    assert made["balun"]["cb_sink_units"] == made["balun"]["ce_sink_units"]
    assert made["balun"]["c_bypass_units"] == made["balun"]["c_couple_units"]
    assert made["bias"]["buffer_diode_w"] * made["buffer"]["ng"] == pytest.approx(made["buffer"]["w"])
    assert refine.drawable(made) is None


def test_first_generation_starts_at_the_first_point():
    point = design.load(DESIGN)
    loaded = spec.load(SPEC)["refine"]
    start = refine.vector(point)
    population = refine.first_generation(start, 12, loaded["spread"], loaded["seed"])
    print(population)
    assert population.shape == (12, len(refine.VARIABLES))
    assert list(population[0]) == start
    for column, (_, _, low, high, whole) in enumerate(refine.VARIABLES):
        assert all(low <= value <= high for value in population[:, column])
        if whole:
            assert all(value == round(value) for value in population[:, column])
    again = refine.first_generation(start, 12, loaded["spread"], loaded["seed"])
    assert (again == population).all()


def test_undrawable_candidate_is_named():
    point = design.load(DESIGN)
    point["buffer"]["rd"] = 20.0
    assert "buffer drain load" in refine.drawable(point)


def test_budget_too_small_for_two_generations():
    loaded = spec.load(SPEC)
    with pytest.raises(refine.RefineError, match="less than two generations"):
        refine.settings(loaded, budget=15, population=10)
    assert refine.settings(loaded, budget=30, population=10)[:2] == (10, 2)
    with pytest.raises(refine.RefineError, match="too small for best1bin"):
        refine.settings(loaded, budget=30, population=3)

    # Refuse more candidates to check at every corner than a generation holds
    five = dict(loaded, refine=dict(loaded["refine"], checked_candidates=5))
    assert refine.settings(five, budget=100, population=5)[0] == 5
    with pytest.raises(refine.RefineError, match="checked_candidates = 5 is more than the population of 4"):
        refine.settings(five, budget=100, population=4)


def test_design_text_reads_back():
    point = design.load(DESIGN)
    text = design.text(point, ["a test copy"])
    assert text.startswith("# a test copy\n")
    for section, names in design.REQUIRED.items():
        assert design.tomllib.loads(text)[section] == {name: point[section][name] for name in names}


needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")


@needs_ngspice
def test_two_generations_keep_or_improve_the_start(tmp_path):
    out = tmp_path / "out"
    command = [sys.executable, "-m", "astavi.cli", "refine", str(SPEC), "--first", str(DESIGN), "--budget", "30",
               "--population", "10", "--corners", "tt", "ss_cold", "--design", str(tmp_path / "design.toml"),
               "--out", str(out), "--jobs", "2"]
    print(f"running {' '.join(command)}")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(run.stdout[-3000:], run.stderr[-3000:])
    assert run.returncode == 0
    written = tmp_path / "design.toml"
    assert written.read_text().splitlines()[0].startswith("# Design point of balun_lna, written by astavi refine")
    design.load(written)
    report = (out / "refine.md").read_text()
    found = re.search(r"The first point scores (\S+) and the refined point (\S+)\.", report)
    assert found, "the report gives no scores"
    first, refined = float(found[1]), float(found[2].rstrip("."))
    print(f"score of the first point {first}, of the refined point {refined}")
    assert refined >= first
    assert report.count("| generation |") == 1 and "| 2 | 10 |" in report


@needs_ngspice
def test_final_point_lacking_a_figure_exits_non_zero(tmp_path, monkeypatch, capsys):
    real = simulate.ngspice_batch

    def dropping(folder, deck_name, timeout):
        log, code = real(folder, deck_name, timeout)
        if "final" in folder.parts:
            log = "\n".join(line for line in log.splitlines() if not line.startswith("idd_ma ="))
        return log, code

    monkeypatch.setattr(simulate, "ngspice_batch", dropping)
    code = cli.main(["refine", str(SPEC), "--first", str(DESIGN), "--budget", "20", "--population", "10",
                     "--corners", "tt", "--design", str(tmp_path / "design.toml"), "--out", str(tmp_path / "out"),
                     "--jobs", "1"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1
    assert "lacks figures" in err and "no idd_ma printed" in err


def test_a_miss_of_a_limit_ranks_below_a_small_aim_margin():
    """S11 short of its aim but every row met beats more S11 margin with the noise figure just past its limit"""
    loaded = spec.load(SPEC)
    s11 = spec.row(loaded, "sp.s11_max_db")
    noise = spec.row(loaded, "noise.nf_max_db")
    met = runs_of({"tt": {"sp.s11_max_db": s11["max"] - 0.1}})
    missed = runs_of({"tt": {"sp.s11_max_db": s11["max"] - 3.0, "noise.nf_max_db": noise["max"] + 0.01}})
    scores = [refine.score(loaded, missed), refine.score(loaded, met)]
    print(f"scores: missed {scores[0]:.4f}, met {scores[1]:.4f}")
    assert scores[0] < -refine.MISSED < scores[1] < 0
    assert refine.best(scores) == 1 and refine.best(scores[::-1]) == 0


def report_of(rows):
    """A refinement report with both worst-corner tables, rows as {row: (worst, corner)}"""
    table = ["| row | limit | worst | corner | normalised margin | met |", "|---|---|---|---|---|---|"]
    table += [f"| {name} | at most 1 | {value} | {corner} | 0.1 | yes |" for name, (value, corner) in rows.items()]
    return "\n".join(["# Refinement of balun_lna", ""] + [line for heading in refine.WORST_HEADINGS
                                                          for line in [heading, ""] + table + [""]]) + "\n"


def test_beside_gives_today_less_the_earlier_figure():
    before = report_of({"s11": (-10.9, "x_ss_cold_iref_high"), "gain_ac": (14.29, "ss_cold")})
    now = report_of({"s11": (-11.63, "tt"), "gain_ac": (15.4, "ff_hot"), "iref_headroom": (0.64, "ss_cold")})
    text = refine.beside(before, now, "before.md", "now.md")
    print(text[-700:])
    assert text.startswith(now.rstrip("\n"))
    assert "| s11 | -10.9 | x_ss_cold_iref_high | -11.63 | tt | -0.73 |" in text
    assert "| gain_ac | 14.29 | ss_cold | 15.4 | ff_hot | +1.11 |" in text
    assert "| iref_headroom | - | - | 0.64 | ss_cold | - |" in text

    # Keep a row that only the earlier run scored, in both orders of the reports
    back = refine.beside(now, before, "now.md", "before.md")
    assert "| iref_headroom | 0.64 | ss_cold | - | - | - |" in back
    assert "| gain_ac | 15.4 | ff_hot | 14.29 | ss_cold | -1.11 |" in back


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(refine.WORST_HEADINGS[1], "## Other"), "no section"),
    (lambda text: text.replace("| -10.9 |", "| nan |", 1), "unreadable line"),
    (lambda text: text.replace("| -10.9 |", "| about -11 |", 1), "unreadable line"),
    (lambda text: text.replace("| row | limit | worst | corner |", "| row | worst |"), "no table of worst corners"),
    (lambda text: text.replace("| at most 1 |", "| below 1 |", 1), "unreadable line"),
])
def test_beside_refuses_a_garbled_report(damage, message):
    good = report_of({"s11": (-10.9, "x_ss_cold_iref_high")})
    with pytest.raises(refine.RefineError, match=message) as error:
        refine.beside(damage(good), good, "before.md", "now.md")
    print(error.value)


def test_beside_command_fails_on_a_missing_report_and_writes_nothing(tmp_path, capsys):
    good = tmp_path / "now.md"
    good.write_text(report_of({"s11": (-10.9, "tt")}))
    out = tmp_path / "out.md"
    assert refine.doc_main([str(tmp_path / "none.md"), str(good), str(out)]) == 1
    print(capsys.readouterr().err)
    assert not out.exists()
    assert refine.doc_main([str(good), str(good), str(out)]) == 0 and out.is_file()


def test_working_set_names_the_worst_corner_of_each_row_in_both_orders():
    loaded = spec.load(SPEC)
    noise = spec.row(loaded, "noise.nf_max_db")
    order = ["tt", "ss_cold", "ff_hot"]
    for worse, better in (("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")):
        runs = runs_of({"tt": {}, worse: {"noise.nf_max_db": noise["max"] - 0.1},
                        better: {"noise.nf_max_db": noise["max"] - 0.2}})
        found = refine.working_set(loaded, [], [runs], order, 3)
        print(f"noise figure worst at {worse}: working set {found}")
        assert worse in found and better not in found


def test_working_set_keeps_the_least_margins_when_full():
    loaded = spec.load(SPEC)
    noise, s11 = spec.row(loaded, "noise.nf_max_db"), spec.row(loaded, "sp.s11_max_db")
    runs = runs_of({"tt": {}, "ss_cold": {"noise.nf_max_db": noise["max"] - 0.05},
                    "ff_hot": {"sp.s11_max_db": s11["max"] - 5.0}})
    found = refine.working_set(loaded, [], [runs], ["tt", "ss_cold", "ff_hot"], 1)
    print(f"a set of one corner: {found}")
    assert found == ["ss_cold"]


class Figures:
    """A stand-in for the batch runs: figures of each candidate at each corner from its RD

    Every figure is well inside its row but the noise figure, which binds the score. It grows fast with RD at
    the corner named hidden and falls slowly with RD elsewhere, so a candidate with RD above about 319 ohm
    scores better than the first point (300 ohm) at the other corners and holds its worst figure at hidden.
    """

    def __init__(self, loaded, hidden):
        self.noise = spec.row(loaded, "noise.nf_max_db")
        self.hidden, self.calls = hidden, []

    def __call__(self, designs, corners, folder, benches, options="", wiring=None, jobs=4, runner=None):
        self.calls.append((len(designs), [corner["name"] for corner in corners]))
        found = {}
        for index, design in enumerate(designs):
            rd = design["buffer"]["rd"]
            for corner in corners:
                name = corner["name"]
                if name == self.hidden:
                    noise = self.noise["max"] - 0.3 + (rd - 300.0) / 100.0
                else:
                    noise = self.noise["max"] - 0.1 - (rd - 300.0) / 2000.0 - 0.01 * corners.index(corner)
                found[(index, name)] = simulate.Run(index, name, dict(GOOD, **{"noise.nf_max_db": noise}))
        return found


def fake_search(folder, interval):
    """A search over three corners and the corner hidden, at a set of two, with Figures in place of ngspice"""
    loaded = spec.load(SPEC)
    loaded["refine"].update(check_interval=interval, working_corners=2, checked_candidates=2)
    corners = [{"name": name} for name in ("tt", "ss_cold", "ff_hot", "hidden")]
    base = design.load(DESIGN)
    base["buffer"]["rd"] = 300.0
    return refine.Search(loaded, base, corners, folder, None, "", None, 1, print, runner=Figures(loaded, "hidden"))


def test_a_corner_outside_the_set_joins_at_the_next_full_check(tmp_path):
    search = fake_search(tmp_path, 2)
    chosen = search.run(refine.first_generation(refine.vector(search.base), 8, 0.1, 1), 4, 1)
    print(f"working set after the first point {search.first_working}; checks {search.checks}")
    assert "hidden" not in search.first_working
    joined = [check for check in search.checks if "hidden" in check["joined"]]
    assert joined, "the hidden corner never joined the working set"
    assert joined[0]["caught_up"] > 0
    at = joined[0]["generation"]
    later = [check for check in search.checks if check["generation"] > at]
    assert all("hidden" in check["working"] for check in later)
    print(f"chosen RD {chosen.design['buffer']['rd']}, score at every corner {chosen.full:.4f}")
    assert chosen.full == max(item.full for item in search.evaluations if item.full is not None)


def test_a_working_set_larger_than_the_corners_is_refused(tmp_path):
    config = ROOT / "signoff" / "balun_lna.toml"
    count = len(refine.config_module.read(config))
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("working_corners = 8 ", f"working_corners = {count + 1} "))
    print(f"a working set of {count + 1} against {count} corners")
    with pytest.raises(refine.RefineError, match=f"more than the {count} corners"):
        refine.run(path, DESIGN, config, tmp_path / "out", tmp_path / "design.toml")
    assert not (tmp_path / "out").exists()


def test_waves_are_dropped_only_when_every_run_is_complete(tmp_path):
    loaded = spec.load(SPEC)
    corners = [{"name": "tt"}, {"name": "ss_cold"}]
    for broken in (False, True):
        folder = tmp_path / f"broken_{broken}"

        def writing(designs, corners, batch, *args):
            found = {}
            for index in range(len(designs)):
                for corner in corners:
                    where = batch / corner["name"] / "run1" / f"c{index}"
                    where.mkdir(parents=True)
                    (where / "noise.raw").write_text("noise")
                    (where / "band.dat").write_text("band")
                    run = simulate.Run(index, corner["name"], dict(GOOD))
                    if broken and corner["name"] == "ss_cold":
                        run.problems.append("sp: no band.dat")
                    found[(index, corner["name"])] = run
            (batch / "tt" / "run1" / "batch.log").write_text("log")
            return found

        search = refine.Search(loaded, design.load(DESIGN), corners, folder, None, "", None, 1, print,
                               runner=writing)
        item = refine.Evaluation(0, tuple(refine.vector(search.base)), search.base, {}, refine.WORST)
        search.fill([item], ["tt", "ss_cold"], "test")
        left = sorted(path.name for path in folder.rglob("*") if path.is_file())
        print(f"a batch with a problem: {broken}; files left {left}")
        assert "batch.log" in left
        assert ("noise.raw" in left) == broken and ("band.dat" in left) == broken


def full_report(rows, seconds, candidates, first, refined, runs=None):
    """A report with the headline lines, the table at every corner and both worst-corner tables"""
    counted = f", with {runs} runs of a candidate at a corner." if runs else "."
    return (report_of(rows) + f"\n{candidates} candidates were evaluated in {seconds} s{counted}\n\n"
            f"The first point scores {first} and the refined point {refined}. Both scores are taken at every "
            "corner.\n\n## Figures at every corner, with the wiring allowance\n\n| corner | s11 |\n|---|---|\n"
            "| tt | -12.000 |\n| ss_cold | -11.500 |\n")


def test_benchmark_sets_time_scores_and_worst_corners_side_by_side():
    today = full_report({"s11": (-11.3, "x_ss_cold_iref_high")}, 3000, 320, -1.019, 0.0158)
    new = full_report({"s11": (-11.5, "tt")}, 600, 320, -1.019, 0.0201, runs=2400)
    text = refine.benchmark(today, new, "today.md", "new.md", "astavi refine A", "astavi refine B")
    print(text)
    assert "| every corner | 3000 | 320 | 640 | -1.0190 | 0.0158 |" in text
    assert "| working set | 600 | 320 | 2400 | -1.0190 | 0.0201 |" in text
    assert "took 0.20 of the time" in text and "scores +0.0043 against" in text
    assert "| s11 | -11.3 | x_ss_cold_iref_high | -11.5 | tt | -0.2 |" in text
    assert "is worse than the other's" not in text

    # Give the change with the other sign when the reports are swapped
    back = refine.benchmark(new, today, "new.md", "today.md", "B", "A")
    assert "took 5.00 of the time" in back and "scores -0.0043 against" in back
    assert "is worse than the other's at the worst corner of s11." in back


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("candidates were evaluated", "were run"), "no count of candidates"),
    (lambda text: text.replace("refined point 0.0158", "refined point nan"), "unreadable scores"),
    (lambda text: text.replace("| tt | -12.000 |\n| ss_cold | -11.500 |\n", ""), "no corners"),
])
def test_benchmark_refuses_a_garbled_report(damage, message):
    good = full_report({"s11": (-11.3, "x_ss_cold_iref_high")}, 3000, 320, -1.019, 0.0158)
    with pytest.raises(refine.RefineError, match=message) as error:
        refine.benchmark(damage(good), good, "today.md", "new.md", "A", "B")
    print(error.value)


def test_a_full_set_keeps_the_worst_corner_of_each_row_of_the_best_candidate():
    """A loose row's only worst corner stays in a full set when it belongs to the best candidate"""
    loaded = spec.load(SPEC)
    noise, stability = spec.row(loaded, "noise.nf_max_db"), spec.row(loaded, "sp.mu_min")
    best_runs = runs_of({"tt": {"noise.nf_max_db": noise["max"] - 0.05},
                         "ss_cold": {"sp.mu_min": stability["min"] + 0.5}, "ff_hot": {}})
    other = runs_of({"tt": {}, "ss_cold": {}, "ff_hot": {"noise.nf_max_db": noise["max"] - 0.02}})
    order = ["tt", "ss_cold", "ff_hot"]
    found = refine.working_set(loaded, [], [best_runs, other], order, 2)
    print(f"a set of two corners: {found}")
    assert found == ["tt", "ss_cold"]

    # Keep the tighter corner instead when the order of the candidates says the other one is best
    found = refine.working_set(loaded, [], [other, best_runs], order, 2)
    print(f"with the other candidate first: {found}")
    assert "ff_hot" in found


def test_a_full_check_runs_only_candidates_not_yet_checked(tmp_path):
    search = fake_search(tmp_path, 1)
    search.run(refine.first_generation(refine.vector(search.base), 6, 0.1, 2), 3, 2)
    checked = [item.vector for item in search.evaluations if item.full is not None]
    print(f"{len(checked)} candidates checked at every corner, {len(set(checked))} of them distinct")
    assert len(checked) == len(set(checked))
    assert sum(check["checked"] for check in search.checks) + 1 == len(checked)
