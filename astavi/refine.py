"""Refinement of balun_lna over every corner by differential evolution"""
import copy
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import config as config_module
from . import design as design_module
from . import simulate
from . import spec as spec_module

# Sizes that the refinement searches, as (section, field, least, greatest, whole)
VARIABLES = (
    ("inverter", "ngn", 16, 40, True),
    ("inverter", "ngp", 36, 100, True),
    ("bias", "pmos_inverter_units", 12, 40, True),
    ("inverter", "rf", 150.0, 360.0, False),
    ("balun", "rc", 500.0, 1800.0, False),
    ("balun", "ce_sink_units", 6, 16, True),
    ("bias", "pmos_buffer_units", 6, 32, True),
    ("buffer", "w", 4.0, 16.0, False),
    ("buffer", "rd", 250.0, 1000.0, False),
    ("balun", "c_couple_units", 2, 5, True),
)

# Steps that continuous sizes are rounded to, so the written point is the simulated one
STEPS = {"rf": 1.0, "rc": 1.0, "rd": 1.0, "w": 0.01}

# Headings of the report's tables of worst corners, with and without the wiring allowance
WORST_HEADINGS = ("## Worst corner of each row, with the wiring allowance",
                  "## Worst corner of each row, on the bare schematic")

# Score of a candidate that lacks a figure or could not be drawn, below any real margin
WORST = -1000.0

# Offset below every point that meets all rows, for a point that misses a row's own limit
MISSED = 1.0


class RefineError(Exception):
    pass


@dataclass
class Evaluation:
    """One candidate: its generation, vector, design point, runs by corner and score"""
    generation: int
    vector: tuple
    design: dict
    runs: dict
    score: float


def target(row, spec):
    """The limit that the refinement aims at: the row's, with the S11 margin kept for the layout's input wiring
    and the supply-current margin kept for mismatch"""
    if row["figure"] == "sp.s11_max_db":
        return row["max"] - spec["refine"]["s11_margin_db"]
    if row["figure"] == "op.idd_ma":
        return row["max"] - spec["refine"]["supply_margin_ma"]
    return row["max"] if "max" in row else row["min"]


def normalised(row, value, spec, aim=True):
    """Margin of a figure inside its row's aim (or its limit) over the size of the row's limit

    NaN, infinity and a missing figure give WORST.
    """
    if value is None or not math.isfinite(value):
        return WORST
    limit = row["max"] if "max" in row else row["min"]
    edge = target(row, spec) if aim else limit
    margin = edge - value if "max" in row else value - edge
    return max(WORST, margin / (abs(limit) or 1.0))


def margins(spec, runs, aim=True):
    """Normalised margin of every scored row at every corner, as {(row name, corner): margin}"""
    found = {}
    for corner, run in runs.items():
        for row in spec_module.simulated_rows(spec):
            found[(row["name"], corner)] = normalised(row, run.figures.get(row["figure"]), spec, aim)
    return found


def score(spec, runs):
    """Least normalised margin inside the aims, or below -1 by the worst miss of a row's own limit

    A candidate that misses a row of the specification ranks below every candidate that meets
    them all, whatever margin it keeps elsewhere. A run that lacks a figure scores WORST.
    """
    if not runs or not all(run.complete for run in runs.values()):
        return WORST
    worst_miss = min(margins(spec, runs, aim=False).values())
    if worst_miss < 0:
        return max(WORST, worst_miss - MISSED)
    return min(margins(spec, runs).values())


def clean(value):
    return value if isinstance(value, (int, float)) and math.isfinite(value) else WORST


def best(scores):
    """Index of the greatest score, the first of equals; NaN and missing scores count as WORST"""
    if not scores:
        raise RefineError("no candidate to choose from")
    return max(range(len(scores)), key=lambda index: (clean(scores[index]), -index))


def vector(design):
    """The searched sizes of a design point, in the order of VARIABLES"""
    return [design[section][name] for section, name, *_ in VARIABLES]


def bounds():
    return [(low, high) for _, _, low, high, _ in VARIABLES]


def first_generation(start, size, spread, seed):
    """size vectors around start, start itself first, each size drawn from a normal of relative width spread

    Whole sizes are rounded, and every size is held inside its bounds.
    """
    generator = np.random.default_rng(seed)
    start = np.array(start, dtype=float)
    lows, highs = np.array(bounds(), dtype=float).T
    drawn = start * (1 + spread * generator.standard_normal((size - 1, len(start))))
    whole = np.array([item[4] for item in VARIABLES])
    drawn[:, whole] = np.round(drawn[:, whole])
    return np.vstack([start, np.clip(drawn, lows, highs)])


def candidate(values, base, finger_w):
    """The design point of a vector of searched sizes, with the sizes that follow from them"""
    design = copy.deepcopy(base)
    for (section, name, _, _, whole), value in zip(VARIABLES, values):
        if whole:
            design[section][name] = int(round(float(value)))
        else:
            step = STEPS[name]
            design[section][name] = round(round(float(value) / step) * step, 6)
    inverter, bias, balun, buffer = design["inverter"], design["bias"], design["balun"], design["buffer"]

    # Keep every finger of the inverter at finger_w, each mirror diode one finger of its copies
    inverter["wn"] = round(inverter["ngn"] * finger_w, 6)
    inverter["wp"] = round(inverter["ngp"] * finger_w, 6)
    bias["inverter_diode_w"] = finger_w
    bias["inverter_diode_ng"] = 1
    buffer["ng"] = max(1, int(round(buffer["w"] / finger_w)))
    bias["buffer_diode_w"] = round(buffer["w"] / buffer["ng"], 6)
    bias["buffer_diode_ng"] = 1

    # Keep both arms equal and Cb and the CE base coupling equal to Cc
    balun["cb_sink_units"] = balun["ce_sink_units"]
    balun["c_bypass_units"] = balun["c_base_ce_units"] = balun["c_couple_units"]
    return design


def drawable(design):
    """None if the kit can draw the point, else the reason"""
    try:
        design_module.check_devices(design, "candidate")
    except design_module.DesignError as error:
        return str(error)
    return None


class Search:
    """The objective of the differential evolution: one batch a generation over every corner"""

    def __init__(self, spec, base, corners, folder, benches, options, wiring, jobs, log):
        self.spec, self.base, self.corners = spec, base, corners
        self.folder, self.benches, self.options = Path(folder), benches, options
        self.wiring, self.jobs, self.log = wiring, jobs, log
        self.finger_w = spec["sizing"]["finger_w"]
        self.evaluations = []
        self.generations = []

    def __call__(self, population):
        """Scores of the columns of population (variables by candidates), negated for the minimiser"""
        population = np.asarray(population, dtype=float).reshape(len(VARIABLES), -1)
        generation = len(self.generations)
        started = time.monotonic()
        designs = [candidate(column, self.base, self.finger_w) for column in population.T]
        reasons = [drawable(design) for design in designs]
        runnable = [index for index, reason in enumerate(reasons) if reason is None]
        runs = {}
        if runnable:
            found = simulate.simulate([designs[index] for index in runnable], self.corners,
                                      self.folder / f"generation{generation}", self.benches, self.options,
                                      self.wiring, self.jobs)
            for number, index in enumerate(runnable):
                runs[index] = {corner["name"]: found[(number, corner["name"])] for corner in self.corners}
        scores = []
        for index, design in enumerate(designs):
            value = score(self.spec, runs[index]) if index in runs else WORST
            scores.append(value)
            self.evaluations.append(Evaluation(generation, tuple(vector(design)), design, runs.get(index, {}), value))
        seconds = time.monotonic() - started
        top = max(evaluation.score for evaluation in self.evaluations)
        self.generations.append({"generation": generation, "evaluations": len(designs), "undrawable": len(designs)
                                 - len(runnable), "seconds": seconds, "best": max(scores), "best_so_far": top})
        self.log(f"astavi refine: generation {generation}: {len(designs)} candidates in {seconds:.1f} s, "
                 f"best {max(scores):.4f}, best so far {top:.4f}")
        return -np.array([clean(value) for value in scores])


def settings(spec, budget=None, population=None):
    """Population, generations and seed of a run within its budget of candidate evaluations"""
    refine = spec["refine"]
    budget = refine["budget"] if budget is None else budget
    population = refine["population"] if population is None else population
    multiplier = max(1, population // len(VARIABLES))
    size = multiplier * len(VARIABLES)
    generations = budget // size - 1
    if generations < 1:
        raise RefineError(f"a budget of {budget} evaluations holds less than two generations of {size} candidates")
    return multiplier, size, generations, refine["seed"]


def run(spec_path, first_path, config, out, design_path, budget=None, population=None, corner_names=None, jobs=6,
        log=print):
    """Refine the first point, write the design point and the report; return the chosen and the first
    evaluations, the rows that the chosen point misses and the figures that its final runs lack"""
    spec = spec_module.load(spec_path)
    base = design_module.load(first_path)
    corners = config_module.read(config)
    options = config_module.read_toml(config).get("spice", {}).get("options", "")
    if corner_names:
        known = {corner["name"]: corner for corner in corners}
        missing = [name for name in corner_names if name not in known]
        if missing:
            raise config_module.ConfigError(f"no corner {', '.join(missing)} in {config}")
        corners = [known[name] for name in corner_names]
    start = vector(base)
    for (section, name, low, high, _), value in zip(VARIABLES, start):
        if not low <= value <= high:
            raise RefineError(f"the first point's [{section}] {name} = {value} lies outside the searched "
                              f"{low} to {high}")
    multiplier, size, generations, seed = settings(spec, budget, population)
    wiring = simulate.wiring_allowance(spec["sizing"])
    benches = Path(config).resolve().parent.parent / "benches"
    out = Path(out)
    search = Search(spec, base, corners, out / "refine", benches, options, wiring, jobs, log)
    log(f"astavi refine: {len(VARIABLES)} sizes, population {size}, {generations} generations after the first, "
        f"seed {seed}, {len(corners)} corners")
    started = time.monotonic()
    population = first_generation(start, size, spec["refine"]["spread"], seed)
    differential_evolution(search, bounds(), strategy="best1bin", maxiter=generations, popsize=multiplier,
                           tol=0, atol=0, mutation=(0.5, 1.0), recombination=0.7, seed=seed, polish=False,
                           init=population, integrality=[whole for *_, whole in VARIABLES], vectorized=True,
                           updating="deferred")
    seconds = time.monotonic() - started
    scores = [evaluation.score for evaluation in search.evaluations]
    chosen = search.evaluations[best(scores)]
    starting = next((evaluation for evaluation in search.evaluations if list(evaluation.vector) == start), None)

    # Simulate the chosen point again with and without the wiring, each figure required
    final = {run.corner: run for run in
             simulate.simulate([chosen.design], corners, out / "refine" / "final", benches, options, wiring,
                               jobs).values()}
    bare = {run.corner: run for run in
            simulate.simulate([chosen.design], corners, out / "refine" / "bare", benches, options, None,
                              jobs).values()}
    lacking = []
    for title, runs in (("with the wiring", final), ("bare", bare)):
        for name, item in runs.items():
            lacking += [f"{name} {title}: {problem}" for problem in item.problems]
            lacking += [f"{name} {title}: no {figure}" for bench, names in simulate.FIGURES.items()
                        for figure in (f"{bench}.{key}" for key in names) if figure not in item.figures]

    # Write the point and the report
    design_path = Path(design_path)
    design_path.parent.mkdir(parents=True, exist_ok=True)
    design_path.write_text(design_module.text(chosen.design, [
        f"Design point of balun_lna, written by astavi refine from {first_path} and {spec_path}",
        "",
        "Widths and lengths are in um, resistances in ohm, capacitances in pF and",
        "currents in uA. Every *_units field is the number of repeated instances of",
        "one unit device, so each array can be changed alone."]))
    written = design_module.load(design_path)
    if vector(written) != vector(chosen.design):
        raise RefineError(f"{design_path} does not read back as the chosen point")
    misses = row_misses(spec, final)
    report_path = out / "refine.md"
    report_path.write_text(report(spec, spec_path, first_path, corners, wiring, search, chosen, starting, final,
                                  bare, seconds, (multiplier, size, generations, seed), misses, lacking))
    log(f"astavi refine: wrote {design_path} and {report_path}")
    return chosen, starting, misses, lacking


def row_misses(spec, runs):
    """(row, corner, value) of each simulated row that a corner misses against the row's own limit"""
    return [(row, corner, value) for corner, run in runs.items()
            for row, value in spec_module.row_misses(spec, run.figures)]


def worst_corner(spec, row, runs):
    """(corner, value) of the corner nearest to or furthest past the row's limit, the first of equals"""
    names = list(runs)
    values = [runs[name].figures.get(row["figure"], math.nan) for name in names]
    index = min(range(len(names)), key=lambda n: (spec_module.margin(row, values[n]), n))
    return names[index], values[index]


def limit_text(row):
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def report(spec, spec_path, first_path, corners, wiring, search, chosen, starting, final, bare, seconds, plan,
           misses, lacking):
    multiplier, size, generations, seed = plan
    rows = spec_module.simulated_rows(spec)
    lines = [
        "# Refinement of balun_lna",
        "",
        f"`astavi refine {spec_path}` searched {len(VARIABLES)} sizes of the first point ({first_path}) by",
        f"differential evolution (scipy, best1bin, population {size}, {generations} generations after the first,",
        f"seed {seed}, vectorised, no polishing). The first generation is the first point and {size - 1} points drawn",
        f"around it with a relative spread of {spec['refine']['spread']:g}. Each candidate ran the op, ac, sp and noise benches at",
        f"{len(corners)} corners, one ngspice process for each corner and generation. Its score is the least",
        "normalised margin over the rows below at every corner, each margin divided by the size of its limit.",
        "A candidate that misses a row's own limit scores below -1, under every candidate that meets all rows.",
        f"The S11 row is scored against {target(spec_module.row(spec, 'sp.s11_max_db'), spec):g} dB, which keeps "
        f"{spec['refine']['s11_margin_db']:g} dB for the input wiring of the whole layout, and the supply current "
        f"against {target(spec_module.row(spec, 'op.idd_ma'), spec):g} mA,",
        f"which keeps {spec['refine']['supply_margin_ma']:g} mA for the spread of the supply current over mismatch.",
        "",
        "Every candidate carries the wiring allowance of the specification's [sizing], a capacitor to vss of",
        "each net: " + ", ".join(f"{net} {value:g} fF" for net, value in wiring.items()) + ".",
        "",
        f"{len(search.evaluations)} candidates were evaluated in {seconds:.0f} s.",
        "",
        "## Generations",
        "",
        "| generation | candidates | not drawable | time (s) | best score | best so far |",
        "|---|---|---|---|---|---|",
    ]
    for item in search.generations:
        lines.append(f"| {item['generation']} | {item['evaluations']} | {item['undrawable']} | {item['seconds']:.1f} | "
                     f"{item['best']:.4f} | {item['best_so_far']:.4f} |")
    lines += ["", "## Sizes", "", "| size | first point | refined |", "|---|---|---|"]
    first = starting.vector if starting else [math.nan] * len(VARIABLES)
    for (section, name, *_), old, new in zip(VARIABLES, first, chosen.vector):
        lines.append(f"| [{section}] {name} | {old:g} | {new:g} |")
    start_score = f"{starting.score:.4f}" if starting else "not evaluated"
    lines += ["", f"The first point scores {start_score} and the refined point {chosen.score:.4f}.", ""]

    for heading, runs, note in zip(WORST_HEADINGS, (final, bare), ("as the refinement scored it",
                                                                   "without the wiring allowance")):
        lines += [heading, "",
                  f"The refined point ran again at every corner, {note}.", "",
                  "| row | limit | worst | corner | normalised margin | met |", "|---|---|---|---|---|---|"]
        for row in rows:
            corner, value = worst_corner(spec, row, runs)
            met = "yes" if spec_module.margin(row, value) >= 0 else "no (miss)"
            lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {value:.4g} | {corner} | "
                         f"{normalised(row, value, spec):.4f} | {met} |")
        lines.append("")
    lines += ["## Figures at every corner, with the wiring allowance", "",
              "| corner | " + " | ".join(row["name"] for row in rows) + " |",
              "|---|" + "---|" * len(rows)]
    for corner, run in final.items():
        cells = [f"{run.figures[row['figure']]:.3f}" if row["figure"] in run.figures else "missing" for row in rows]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += [f"- {row['name']} at {corner}: {value:.4g} against {limit_text(row)}" for row, corner, value in misses]
    else:
        lines.append("The refined point meets every row above at every corner with the wiring allowance.")
    if lacking:
        lines += ["", "Figures that the final runs lack:", ""] + [f"- {item}" for item in lacking]
    lines += ["", "The mismatch rows, the tran and twotone rows and the extracted netlist are not part of this",
              "refinement. signoff run judges them on the design point."]
    return "\n".join(lines) + "\n"


def main(args):
    """astavi refine: exit 1 when the final point lacks a figure"""
    _, _, misses, lacking = run(args.spec, args.first, args.config, args.out, args.design, args.budget,
                              args.population, args.corners, args.jobs)
    for row, corner, value in misses:
        print(f"astavi refine: row {row['name']} missed at {corner}: {value:.4g}")
    if lacking:
        raise RefineError(f"the final point lacks figures: {'; '.join(lacking[:5])}")
    return 0




def worst_tables(text, source):
    """{heading: {row: (worst, corner)}} of a refinement report, or raise RefineError"""
    lines = text.splitlines()
    found = {}
    for heading in WORST_HEADINGS:
        if heading not in lines:
            raise RefineError(f"{source}: no section '{heading}'")
        start = lines.index(heading)
        end = next((index for index, line in enumerate(lines[start + 1:]) if line.startswith("## ")), len(lines))
        table = [line for line in lines[start + 1:start + 1 + end] if line.startswith("|")]
        if len(table) < 3 or not table[0].startswith("| row | limit | worst | corner |"):
            raise RefineError(f"{source}: the section '{heading}' holds no table of worst corners")
        rows = {}
        for line in table[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            try:
                value = float(cells[2])
            except (ValueError, IndexError):
                raise RefineError(f"{source}: unreadable line '{line}' under '{heading}'") from None
            if not math.isfinite(value) or len(cells) != 6 or cells[0] in rows:
                raise RefineError(f"{source}: unreadable line '{line}' under '{heading}'")
            rows[cells[0]] = (value, cells[3])
        found[heading] = rows
    return found


def beside(before, report, before_source, report_source):
    """The report with a section that sets each row's worst corner beside the earlier report's"""
    old, new = worst_tables(before, before_source), worst_tables(report, report_source)
    lines = ["", "## Beside the refined point before the bias change", "",
             "Each row's worst corner in this run and in the refinement that wrote the design point before the",
             "feed cascode, the triode device above the inverter mirror diode and the 8 um / 1 um PMOS unit",
             "(its report is in the document \"Refinement of balun_lna before the bias change\"). The change is",
             "today's figure less the earlier one. A row that only one of the runs scored shows a dash.", ""]
    for heading in WORST_HEADINGS:
        lines += [f"### {heading[3:]}", "", "| row | before | corner before | now | corner now | change |",
                  "|---|---|---|---|---|---|"]
        names = list(new[heading]) + [name for name in old[heading] if name not in new[heading]]
        for name in names:
            then, now = old[heading].get(name), new[heading].get(name)
            cells = [f"{then[0]:.4g}", then[1]] if then else ["-", "-"]
            cells += [f"{now[0]:.4g}", now[1]] if now else ["-", "-"]
            cells.append(f"{now[0] - then[0]:+.4g}" if then and now else "-")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return report.rstrip("\n") + "\n" + "\n".join(lines)


def doc_main(argv=None):
    """python -m astavi.refine BEFORE REPORT OUT: write the report with the earlier worst corners beside it"""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m astavi.refine BEFORE REPORT OUT", file=sys.stderr)
        return 2
    paths = [Path(item) for item in argv]
    try:
        texts = [path.read_text() for path in paths[:2]]
        text = beside(texts[0], texts[1], paths[0], paths[1])
    except (OSError, RefineError) as error:
        print(f"astavi refine: {error}", file=sys.stderr)
        return 1
    paths[2].write_text(text)
    print(f"astavi refine: wrote {paths[2]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(doc_main())
