"""Refinement of balun_lna over every corner by differential evolution"""
import copy
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
    """One candidate: its generation, vector, design point, runs by corner, score at the working set, and its
    score at every corner once a full check has run it there"""
    generation: int
    vector: tuple
    design: dict
    runs: dict
    score: float
    full: float = None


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


def bounding(spec, runs):
    """Names of the corners that hold the worst figure of each row in runs, in the order of the rows"""
    found = []
    for row in spec_module.simulated_rows(spec):
        corner, _ = worst_corner(spec, row, runs)
        if corner not in found:
            found.append(corner)
    return found


def working_set(spec, current, checked, order, size):
    """The working set after a full check: the corners of the set now and each checked candidate's bounding corners

    checked holds the runs at every corner of each checked candidate, the best first. When the
    corners are more than size, the bounding corners of the best candidate stay first, so no row of
    it is left without its worst corner, and the rest fill the set by the least normalised margin of
    any row over the checked candidates.
    """
    joined = list(current)
    for runs in checked:
        joined += [name for name in bounding(spec, runs) if name not in joined]
    if len(joined) > size:
        found = [margins(spec, runs) for runs in checked]
        least = {name: min(margin for table in found for (_, corner), margin in table.items() if corner == name)
                 for name in joined}
        watching = set(bounding(spec, checked[0]))
        joined = sorted(joined, key=lambda name: (name not in watching, least[name], order.index(name)))[:size]
    return sorted(joined, key=order.index)


class Search:
    """Differential evolution (best1bin) at a working set of corners, with full checks of the best candidates"""

    def __init__(self, spec, base, corners, folder, benches, options, wiring, jobs, log, runner=None):
        self.spec, self.base, self.corners = spec, base, corners
        self.folder, self.benches, self.options = Path(folder), benches, options
        self.wiring, self.jobs, self.log = wiring, jobs, log
        self.runner = runner or simulate.simulate
        self.finger_w = spec["sizing"]["finger_w"]
        refine = spec["refine"]
        self.interval, self.checked = refine["check_interval"], refine["checked_candidates"]
        self.size = min(refine["working_corners"], len(corners))
        self.order = [corner["name"] for corner in corners]
        self.by_name = {corner["name"]: corner for corner in corners}
        self.working, self.first_working = [], []
        self.evaluations, self.generations, self.checks = [], [], []
        self.batches = 0

    def everywhere(self, item):
        """The runs of an evaluation at every corner, in the order of the corners"""
        return {name: item.runs[name] for name in self.order}

    def fill(self, evaluations, names, label):
        """Run each drawable evaluation at the corners of names that it lacks, as one batch"""
        lacking = [item for item in evaluations
                   if drawable(item.design) is None and any(name not in item.runs for name in names)]
        if not lacking:
            return 0
        corners = [self.by_name[name] for name in names if any(name not in item.runs for item in lacking)]
        folder = self.folder / f"batch{self.batches}_{label}"
        found = self.runner([item.design for item in lacking], corners, folder, self.benches, self.options,
                            self.wiring, self.jobs)
        self.batches += 1
        for number, item in enumerate(lacking):
            for corner in corners:
                item.runs.setdefault(corner["name"], found[(number, corner["name"])])

        # Drop the waves of a batch whose runs all gave every figure, since the noise data of one candidate
        # at one corner holds about 1.3 MB; a batch with a problem keeps them
        if all(run.complete for run in found.values()):
            for path in [*folder.glob("*/run*/c*/*.raw"), *folder.glob("*/run*/c*/*.dat")]:
                path.unlink()
        return len(lacking) * len(corners)

    def rescore(self, evaluations):
        """Score each evaluation at the working set; one that cannot be drawn or lacks a run scores WORST"""
        for item in evaluations:
            runs = {name: item.runs[name] for name in self.working if name in item.runs}
            complete = len(runs) == len(self.working) and drawable(item.design) is None
            item.score = score(self.spec, runs) if complete else WORST

    def evaluate(self, vectors, generation):
        """Evaluations of vectors at the working set"""
        made = []
        for values in vectors:
            design = candidate(values, self.base, self.finger_w)
            made.append(Evaluation(generation, tuple(vector(design)), design, {}, WORST))
        self.fill(made, self.working, f"generation{generation}")
        self.rescore(made)
        self.evaluations += made
        return made

    def check(self, population, generation):
        """Run the best candidates so far at every corner, let their bounding corners join the set, and run the
        population at the corners that joined"""
        started = time.monotonic()
        # Check the best candidates that no full check has run yet, each vector once
        ranked = [item for _, item in sorted(enumerate(self.evaluations),
                                             key=lambda pair: (-clean(pair[1].score), pair[0]))]
        seen = {item.vector for item in self.evaluations if item.full is not None}
        chosen = []
        for item in ranked:
            if item.vector not in seen and drawable(item.design) is None and item.score != WORST:
                chosen.append(item)
                seen.add(item.vector)
            if len(chosen) == self.checked:
                break
        self.fill(chosen, self.order, f"check{generation}")
        for item in chosen:
            item.full = score(self.spec, self.everywhere(item))
        chosen.sort(key=lambda item: -clean(item.full))

        # Let the bounding corners join, those of the best candidate checked so far kept first
        checked = [item for item in self.evaluations if item.full is not None]
        leader = checked[best([item.full for item in checked])]
        before = list(self.working)
        self.working = working_set(self.spec, before, [self.everywhere(item) for item in
                                                      [leader] + [item for item in chosen if item is not leader]],
                                   self.order, self.size)
        joined = [name for name in self.working if name not in before]
        filled = self.fill(population, self.working, f"catchup{generation}") if joined else 0
        self.rescore(self.evaluations)
        seconds = time.monotonic() - started
        self.checks.append({"generation": generation, "checked": len(chosen), "scores": [item.full for item in chosen],
                            "joined": joined, "working": list(self.working), "caught_up": filled,
                            "seconds": seconds})
        self.log(f"astavi refine: full check after generation {generation}: {len(chosen)} candidates at "
                 f"{len(self.order)} corners, scores at every corner "
                 + ", ".join(f"{item.full:.4f}" for item in chosen)
                 + f"; joined {', '.join(joined) or 'none'}; working set {', '.join(self.working)} "
                 f"({seconds:.1f} s)")

    def record(self, generation, made, started):
        drawn = sum(drawable(item.design) is None for item in made)
        best_now = max(clean(item.score) for item in made)
        top = max(clean(item.score) for item in self.evaluations)
        seconds = time.monotonic() - started
        self.generations.append({"generation": generation, "evaluations": len(made), "undrawable": len(made) - drawn,
                                 "corners": len(self.working), "seconds": seconds, "best": best_now,
                                 "best_so_far": top})
        self.log(f"astavi refine: generation {generation}: {len(made)} candidates at {len(self.working)} corners in "
                 f"{seconds:.1f} s, best {best_now:.4f}, best so far {top:.4f}")

    def run(self, first, generations, seed):
        """Evolve the first generation for generations; return the fully checked evaluation of the best score at
        every corner"""
        rng = np.random.default_rng([seed, 1])
        lows, highs = np.array(bounds(), dtype=float).T
        whole = np.array([item[4] for item in VARIABLES])

        # Start the working set from the first point's run at every corner
        started = time.monotonic()
        self.working = list(self.order)
        start = self.evaluate([first[0]], 0)[0]
        start.full = score(self.spec, self.everywhere(start))
        self.working = working_set(self.spec, [], [self.everywhere(start)], self.order, self.size)
        self.first_working = list(self.working)
        self.log(f"astavi refine: the first point scores {start.full:.4f} at every corner; working set "
                 f"{', '.join(self.working)}")
        population = [start] + self.evaluate(first[1:], 0)
        self.rescore(population)
        self.record(0, population, started)

        for generation in range(1, generations + 1):
            started = time.monotonic()
            vectors = np.array([item.vector for item in population], dtype=float)
            best_index = best([item.score for item in population])
            factor = rng.uniform(0.5, 1.0)
            trials = []
            for index in range(len(population)):
                others = [n for n in range(len(population)) if n != index]
                first_pick, second_pick = rng.choice(others, 2, replace=False)
                mask = rng.random(len(VARIABLES)) < 0.7
                mask[rng.integers(len(VARIABLES))] = True
                trial = vectors[index].copy()
                trial[mask] = (vectors[best_index] + factor * (vectors[first_pick] - vectors[second_pick]))[mask]
                outside = (trial < lows) | (trial > highs)
                trial[outside] = rng.uniform(lows[outside], highs[outside])
                trial[whole] = np.round(trial[whole])
                trials.append(trial)
            made = self.evaluate(trials, generation)
            population = [new if clean(new.score) >= clean(old.score) else old for old, new in zip(population, made)]
            self.record(generation, made, started)
            if generation % self.interval == 0 or generation == generations:
                self.check(population, generation)

        checked = [item for item in self.evaluations if item.full is not None]
        return checked[best([item.full for item in checked])]


def settings(spec, budget=None, population=None):
    """Population, generations and seed of a run within its budget of candidate evaluations"""
    refine = spec["refine"]
    budget = refine["budget"] if budget is None else budget
    size = refine["population"] if population is None else population
    if size < 4:
        raise RefineError(f"a population of {size} is too small for best1bin, which draws two others than the best")
    generations = budget // size - 1
    if generations < 1:
        raise RefineError(f"a budget of {budget} evaluations holds less than two generations of {size} candidates")
    if refine["checked_candidates"] > size:
        raise RefineError(f"[refine] checked_candidates = {refine['checked_candidates']} is more than the "
                          f"population of {size}")
    return size, generations, refine["seed"]


def run(spec_path, first_path, config, out, design_path, budget=None, population=None, corner_names=None, jobs=6,
        log=print):
    """Refine the first point, write the design point and the report; return the chosen and the first
    evaluations, the rows that the chosen point misses and the figures that its final runs lack"""
    spec = spec_module.load(spec_path)
    base = design_module.load(first_path)
    corners = config_module.read(config)
    options = config_module.read_toml(config).get("spice", {}).get("options", "")
    if spec["refine"]["working_corners"] > len(corners):
        raise RefineError(f"[refine] working_corners = {spec['refine']['working_corners']} is more than the "
                          f"{len(corners)} corners of {config}")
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
    size, generations, seed = settings(spec, budget, population)
    wiring = simulate.wiring_allowance(spec["sizing"])
    benches = Path(config).resolve().parent.parent / "benches"
    out = Path(out)
    search = Search(spec, base, corners, out / "refine", benches, options, wiring, jobs, log)
    refine = spec["refine"]
    log(f"astavi refine: {len(VARIABLES)} sizes, population {size}, {generations} generations after the first, "
        f"seed {seed}, {len(corners)} corners, a working set of at most {search.size}, "
        f"{refine['checked_candidates']} candidates checked at every corner each {refine['check_interval']} "
        f"generations and at the end")
    started = time.monotonic()
    chosen = search.run(first_generation(start, size, refine["spread"], seed), generations, seed)
    seconds = time.monotonic() - started
    starting = search.evaluations[0]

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
                                  bare, seconds, (size, generations, seed), misses, lacking))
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
    size, generations, seed = plan
    refine = spec["refine"]
    rows = spec_module.simulated_rows(spec)
    lines = [
        "# Refinement of balun_lna",
        "",
        f"`astavi refine {spec_path}` searched {len(VARIABLES)} sizes of the first point ({first_path}) by",
        f"differential evolution (best1bin, population {size}, {generations} generations after the first, seed {seed},",
        "mutation factor drawn from 0.5 to 1 each generation, crossover 0.7). The first generation is the first point",
        f"and {size - 1} points drawn around it with a relative spread of {refine['spread']:g}. Each candidate ran the op, ac, sp",
        "and noise benches at a working set of corners, one ngspice process for each corner and batch. The set starts",
        "as the corners that hold the worst figure of each row for the first point, run at every corner. After every",
        f"{refine['check_interval']} generations and at the end, the {refine['checked_candidates']} best candidates "
        f"so far ran at all {len(corners)} corners, each corner",
        "where one of them holds the worst figure of a row joined the set, and the population ran at the corners",
        f"that joined. The set holds at most {search.size} corners. When more qualify, the bounding corners of the best",
        "candidate checked so far stay first, then those of least margin.",
        "A candidate's score is the least normalised margin over the rows below at the corners of the set,",
        "each margin divided by the size of its limit. The refined point is the candidate of the best score at",
        "every corner among those that a full check ran there.",
        "A candidate that misses a row's own limit scores below -1, under every candidate that meets all rows.",
        f"The S11 row is scored against {target(spec_module.row(spec, 'sp.s11_max_db'), spec):g} dB, which keeps "
        f"{refine['s11_margin_db']:g} dB for the input wiring of the whole layout, and the supply current "
        f"against {target(spec_module.row(spec, 'op.idd_ma'), spec):g} mA,",
        f"which keeps {refine['supply_margin_ma']:g} mA for the spread of the supply current over mismatch.",
        "",
        "Every candidate carries the wiring allowance of the specification's [sizing], a capacitor to vss of",
        "each net: " + ", ".join(f"{net} {value:g} fF" for net, value in wiring.items()) + ".",
        "",
        f"{len(search.evaluations)} candidates were evaluated in {seconds:.0f} s, with "
        f"{sum(len(item.runs) for item in search.evaluations)} runs of a candidate at a corner.",
        "",
        "## Generations",
        "",
        "| generation | candidates | not drawable | corners | time (s) | best score | best so far |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in search.generations:
        lines.append(f"| {item['generation']} | {item['evaluations']} | {item['undrawable']} | {item['corners']} | "
                     f"{item['seconds']:.1f} | {item['best']:.4f} | {item['best_so_far']:.4f} |")
    lines += ["", "## Full checks", "",
              "| after generation | candidates | scores at every corner | joined | working set | population runs "
              "at joined corners | time (s) |", "|---|---|---|---|---|---|---|"]
    lines.append(f"| first point | 1 | {starting.full:.4f} | - | " + ", ".join(search.first_working) + " | - | - |")
    for item in search.checks:
        lines.append(f"| {item['generation']} | {item['checked']} | "
                     + ", ".join(f"{value:.4f}" for value in item["scores"])
                     + f" | {', '.join(item['joined']) or 'none'} | {', '.join(item['working'])} | "
                     f"{item['caught_up']} | {item['seconds']:.1f} |")
    lines += ["", "## Sizes", "", "| size | first point | refined |", "|---|---|---|"]
    first = starting.vector
    for (section, name, *_), old, new in zip(VARIABLES, first, chosen.vector):
        lines.append(f"| [{section}] {name} | {old:g} | {new:g} |")
    lines += ["", f"The first point scores {starting.full:.4f} and the refined point {chosen.full:.4f}. Both "
              "scores are taken at every corner.", ""]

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
            sense = cells[1].split()[1] if cells[1].startswith(("at most ", "at least ")) else None
            if not math.isfinite(value) or len(cells) != 6 or cells[0] in rows or sense is None:
                raise RefineError(f"{source}: unreadable line '{line}' under '{heading}'")
            rows[cells[0]] = (value, cells[3], sense)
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
    lines += side_by_side(old, new, "| row | before | corner before | now | corner now | change |")
    return report.rstrip("\n") + "\n" + "\n".join(lines)


def side_by_side(old, new, header):
    """Lines of both worst-corner tables, each row's earlier and later worst corner and the change"""
    lines = []
    for heading in WORST_HEADINGS:
        lines += [f"### {heading[3:]}", "", header, "|---|---|---|---|---|---|"]
        for name in list(new[heading]) + [name for name in old[heading] if name not in new[heading]]:
            then, now = old[heading].get(name), new[heading].get(name)
            cells = [f"{then[0]:.4g}", then[1]] if then else ["-", "-"]
            cells += [f"{now[0]:.4g}", now[1]] if now else ["-", "-"]
            cells.append(f"{now[0] - then[0]:+.4g}" if then and now else "-")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def headline(text, source):
    """(candidates, seconds, corners, first score, refined score) of a refinement report, or raise RefineError"""
    evaluated = re.search(r"^(\d+) candidates were evaluated in (\d+) s", text, re.M)
    scores = re.search(r"The first point scores (\S+) and the refined point (\S+?)\.(\s|$)", text)
    lines = text.splitlines()
    heading = "## Figures at every corner, with the wiring allowance"
    if not evaluated or not scores or heading not in lines:
        raise RefineError(f"{source}: no count of candidates, time, scores or table of figures at every corner")
    start = lines.index(heading) + 1
    table = []
    for line in lines[start:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
    try:
        first, refined = float(scores[1]), float(scores[2])
    except ValueError:
        raise RefineError(f"{source}: unreadable scores '{scores[0]}'") from None
    if not all(map(math.isfinite, (first, refined))):
        raise RefineError(f"{source}: unreadable scores '{scores[0]}'")
    if len(table) < 3:
        raise RefineError(f"{source}: no corners in the table of figures at every corner")
    return int(evaluated[1]), int(evaluated[2]), len(table) - 2, first, refined


def benchmark(today, new, today_source, new_source, today_run, new_run):
    """A section that sets the new search's report beside today's: time, candidates, scores, worst corners"""
    old_line, new_line = headline(today, today_source), headline(new, new_source)
    old, now = worst_tables(today, today_source), worst_tables(new, new_source)
    lines = ["", "## The refinement at every corner beside the working-set search", "",
             f"Both runs started from the same first point with the same seed and budget. The search at every "
             f"corner is `{today_run}`, and the working-set search is `{new_run}`. The scores of both are taken "
             "at every corner.", "",
             "| search | wall time (s) | candidates | runs of a candidate at a corner | first point's score | "
             "refined point's score |", "|---|---|---|---|---|---|"]
    runs = re.search(r"with (\d+) runs of a candidate at a corner", new)
    for name, (count, seconds, corners, first, refined), counted in (
            ("every corner", old_line, None), ("working set", new_line, runs)):
        total = int(counted[1]) if counted else count * corners
        lines.append(f"| {name} | {seconds} | {count} | {total} | {first:.4f} | {refined:.4f} |")
    lines += ["", f"The working-set search took {new_line[1] / old_line[1]:.2f} of the time of the search at every "
              f"corner, and its refined point scores {new_line[4] - old_line[4]:+.4f} against the other's.", ""]

    # Name the rows whose worst figure the working-set search's point makes worse, by the sense of each limit
    heading = WORST_HEADINGS[0]
    worse = [name for name, (value, _, sense) in now[heading].items() if name in old[heading]
             and (value > old[heading][name][0] if sense == "most" else value < old[heading][name][0])]
    if worse:
        lines += ["With the wiring allowance, the working-set search's point is worse than the other's at the "
                  "worst corner of " + ", ".join(worse) + ". The score is the least normalised margin, so a "
                  "row that does not bind can give margin to the rows that do.", ""]
    lines += side_by_side(old, now, "| row | every corner | corner | working set | corner | change |")
    return "\n".join(lines)


def doc_main(argv=None):
    """python -m astavi.refine BEFORE REPORT OUT: write the report with the earlier worst corners beside it"""
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["bench"]:
        return bench_main(argv[1:])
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


def bench_main(argv):
    """python -m astavi.refine bench DOC TODAY NEW TODAY_RUN NEW_RUN: append the benchmark section to DOC"""
    if len(argv) != 5:
        print("usage: python -m astavi.refine bench DOC TODAY NEW TODAY_RUN NEW_RUN", file=sys.stderr)
        return 2
    doc, today, new = (Path(item) for item in argv[:3])
    try:
        text = benchmark(today.read_text(), new.read_text(), today, new, argv[3], argv[4])
        body = doc.read_text()
    except (OSError, RefineError) as error:
        print(f"astavi refine: {error}", file=sys.stderr)
        return 1
    marker = "\n## The refinement at every corner beside the working-set search\n"
    if marker in body:
        body = body[:body.index(marker)]
    doc.write_text(body.rstrip("\n") + "\n" + text.rstrip("\n") + "\n")
    print(f"astavi refine: wrote the benchmark into {doc}")
    return 0


if __name__ == "__main__":
    raise SystemExit(doc_main())
