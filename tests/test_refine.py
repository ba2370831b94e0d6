"""Tests of the refinement's score, its pick of the best candidate and two short runs"""
import math
import re
import subprocess
import sys

import pytest

from astavi import cli, design, refine, simulate, spec
from conftest import DESIGN, ROOT, have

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
    assert refine.settings(loaded, budget=30, population=10)[1:3] == (10, 2)


def test_design_text_reads_back():
    point = design.load(DESIGN)
    text = design.text(point, ["a test copy"])
    assert text.startswith("# a test copy\n")
    for section, names in design.REQUIRED.items():
        assert design.tomllib.loads(text)[section] == {name: point[section][name] for name in names}


needs_ngspice = pytest.mark.skipif(not have("ngspice"), reason="ngspice is needed")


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
