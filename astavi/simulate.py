"""Batch runs of balun_lna candidates, one ngspice process for each corner"""
import copy
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit, netlist, rf
from . import noise as noise_module

# Benches in the order that each candidate runs them; op, ac and noise share the circuit of a 50 ohm source
BENCHES = ("op", "ac", "noise", "sp")
CIRCUIT = {"op": 0, "ac": 0, "noise": 0, "sp": 1}

# Figures of each bench, with the rails outside which a figure is out of range
FIGURES = {
    "op": {"idd_ma": (0.0, 100.0), "vce_max_v": (-2.0, 3.0), "iref_headroom_v": (-2.0, 3.0)},
    "ac": {"gain_min_db": (-100.0, 80.0)},
    "noise": {"nf_max_db": (0.0, 100.0)},
    "sp": {"s11_max_db": (-100.0, 20.0), "gain_min_db": (-100.0, 80.0), "gain_imbalance_db": (0.0, 100.0),
           "phase_imbalance_deg": (0.0, 180.0), "mu_min": (-1e3, 1e6)},
}

# Nets of balun_lna that the wiring allowance loads, by the [sizing] field of the specification
WIRING = {"input_wiring_ff": ("in",), "collector_wiring_ff": ("cce", "ccb"),
          "buffer_gate_wiring_ff": ("gce", "gcb")}

MARK = re.compile(r"^astavi: candidate (\d+) (begins|ends|bench (\w+))$")
DEVICE = re.compile(r"^xdut\s.*\sbalun_lna\s*$", re.I)

# Seconds that a batch process may take before it counts as hung: a start and a share for each candidate
TIMEOUT_START = 120
TIMEOUT_CANDIDATE = 60


class SimulateError(Exception):
    pass


class Ngspice(NGspiceSimulator):
    """ngspice through spicelib as the kit's models expect it, without a compatibility mode"""
    _compatibility_mode = None


@dataclass
class Run:
    """The figures of one candidate at one corner, as {bench.name: value}, and what kept any from it"""
    candidate: int
    corner: str
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def complete(self):
        return not self.problems and all(f"{bench}.{name}" in self.figures
                                         for bench in FIGURES for name in FIGURES[bench])


def symbolic(designs):
    """One design whose sizes that differ between the designs are Symbols, and each Symbol's values"""
    first = designs[0]
    walked = copy.deepcopy(first)
    values = {}
    for section, fields in first.items():
        if not isinstance(fields, dict):
            continue
        for name, value in fields.items():
            column = [design.get(section, {}).get(name) for design in designs]
            if all(item == value for item in column):
                continue
            if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in column):
                raise SimulateError(f"[{section}] {name} differs between the candidates and is not a number")
            symbol = f"{section}_{name}"
            walked[section][name] = netlist.Symbol(symbol)
            values[symbol] = column
    return walked, values


def cells(designs, wiring=None):
    """balun_core and balun_lna with the sizes that differ between the designs as parameters, and their values

    The wiring allowance is a capacitor to vss on each net that it names, in fF.
    """
    walked, values = symbolic(designs)
    lines = netlist.parameters(walked) + netlist.core(walked, out=netlist.ParamWriter())
    lines += netlist.block(walked, out=netlist.ParamWriter())
    if wiring:
        end = lines.pop()
        for net, femtofarads in wiring.items():
            lines.append(f"cwire_{net} {net} vss {femtofarads:g}f")
        lines.append(end)
    return "\n".join(lines) + "\n", values


def wiring_allowance(sizing):
    """The wiring allowance of the specification's [sizing], in fF by net of balun_lna"""
    return {net: float(sizing[key]) for key, nets in WIRING.items() for net in nets}


def bench_parts(folder):
    """The circuit lines and control lines of each bench deck, or raise SimulateError"""
    parts = {}
    for bench in BENCHES:
        path = Path(folder) / f"{bench}.sp"
        if not path.is_file():
            raise SimulateError(f"{path}: no such bench deck")
        lines = path.read_text().splitlines()
        try:
            start, end = lines.index(".control"), lines.index(".endc")
        except ValueError:
            raise SimulateError(f"{path}: no .control block") from None
        circuit = lines[1:start]
        devices = [line for line in circuit if DEVICE.match(line.strip())]
        if len(devices) != 1:
            raise SimulateError(f"{path}: {len(devices)} instances of balun_lna named xdut, not one")
        parts[bench] = (circuit, lines[start + 1:end])
    shared = [parts[bench][0] for bench in BENCHES if CIRCUIT[bench] == 0]
    if any(circuit != shared[0] for circuit in shared):
        raise SimulateError(f"{folder}: the op, ac and noise benches must drive the block with the same circuit")
    return parts


def deck(parts, corner, options, indices, values):
    """The batch deck of one corner: the candidates of indices, each through every bench

    Lines that both circuits share stay outside the .if on the parameter circuit, so each
    reset expands the block once.
    """
    head = [f"* astavi simulate: {len(indices)} candidates at {corner['name']}"] + kit.corner_lines(corner, options)
    first = indices[0]
    head += [".param circuit=0"] + [f".param {name}={column[first]!r}" for name, column in values.items()]
    head.append(".include cells.spice")
    source, ports = parts["op"][0], parts["sp"][0]
    body = [line for line in source if line in ports]
    body += [".if (circuit == 0)"] + [line for line in source if line not in ports]
    body += [".else"] + [line for line in ports if line not in source] + [".endif"]
    control = [".control"]
    for index in indices:
        control += [f'echo "astavi: candidate {index} begins"', f"cd c{index}"]
        control += [f"alterparam {name}={column[index]!r}" for name, column in values.items()]
        circuit = None
        for bench in BENCHES:
            if CIRCUIT[bench] != circuit:
                circuit = CIRCUIT[bench]
                control += [f"alterparam circuit={circuit}", "reset"]
            control += ["destroy all", f'echo "astavi: candidate {index} bench {bench}"'] + parts[bench][1]
        control += ["destroy all", "cd ..", f'echo "astavi: candidate {index} ends"']
    control += [".endc", ".end"]
    return "\n".join(head + body + control) + "\n"


def sections(text, indices):
    """What a batch log says of each candidate: begun, ended and the lines printed under each bench"""
    found = {index: {"begun": False, "ended": False, "benches": {}} for index in indices}
    current = None
    for line in text.splitlines():
        match = MARK.match(line.strip())
        if not match:
            if current is not None:
                current.append(line)
            continue
        index = int(match[1])
        if index not in found:
            raise SimulateError(f"the log names candidate {index}, which the batch does not hold")
        if match[2] == "begins":
            found[index]["begun"] = True
            current = None
        elif match[2] == "ends":
            found[index]["ended"] = True
            current = None
        else:
            current = found[index]["benches"].setdefault(match[3], [])
    return found


def printed(lines, names):
    """Named figures printed in a bench's section, as ({name: value}, problems); each must be printed once"""
    values, problems = {}, []
    for line in lines:
        match = kit.PRINTED.match(line.strip())
        if match and match[1] in names:
            if match[1] in values:
                problems.append(f"{match[1]} is printed twice")
            values[match[1]] = float(match[2])
    problems += [f"no {name} printed" for name in names if name not in values]
    return values, problems


def measure(folder, index, corner, section):
    """The Run of one candidate from its section of the log and the files that it wrote in its folder"""
    run = Run(index, corner)
    if not section["begun"]:
        run.problems.append("ngspice never began this candidate")
        return run
    if not section["ended"]:
        run.problems.append("the ngspice run stopped inside this candidate")
        return run
    found = {}
    for bench in ("op", "ac"):
        values, problems = printed(section["benches"].get(bench, []), FIGURES[bench])
        found[bench] = values
        run.problems += [f"{bench}: {problem}" for problem in problems]
    try:
        found["sp"] = rf.figures(rf.read_sdata(folder / "band.dat"), rf.read_sdata(folder / "wide.dat"))
    except rf.RfError as error:
        run.problems.append(f"sp: {error}")
    try:
        found["noise"] = noise_module.figures(noise_module.read_raw(folder / "noise.raw"))
    except noise_module.NoiseError as error:
        run.problems.append(f"noise: {error}")

    # Keep the figures that the rows read, each finite and inside its rails
    for bench, names in FIGURES.items():
        for name, (low, high) in names.items():
            if name not in found.get(bench, {}):
                continue
            value = found[bench][name]
            if not math.isfinite(value) or not low <= value <= high:
                run.problems.append(f"{bench}.{name} = {value!r} lies outside {low:g} to {high:g}")
                continue
            run.figures[f"{bench}.{name}"] = value
    return run


def ngspice_batch(folder, deck_name="batch.sp", timeout=None):
    """Run a batch deck through spicelib in its folder with the kit's init file; return (log text, exit code)"""
    folder = Path(folder).resolve()
    kit.init_file(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulateError("ngspice is not on PATH")
    simulator = Ngspice.create_from(executable)
    with open(folder / "console.txt", "w") as console:
        try:
            code = simulator.run(folder / deck_name, cwd=folder, timeout=timeout, stdout=console,
                                 stderr=subprocess.STDOUT)
        except subprocess.TimeoutExpired:
            code = None
    log = folder / Path(deck_name).with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    return text, code


def environment():
    """Set what the kit's init file and a one-thread ngspice need, for every process that this one starts"""
    os.environ["PDK_ROOT"] = str(kit.root())
    os.environ["PDK"] = kit.KIT
    os.environ["OMP_NUM_THREADS"] = "1"


def run_corner(netlist_text, values, count, corner, folder, parts, options, runner=None):
    """Runs of every candidate at one corner; a candidate that stops ngspice fails and the rest run again"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runner = runner or ngspice_batch
    pending = list(range(count))
    runs = {}
    attempt = 0
    while pending:
        attempt += 1
        batch = folder / f"run{attempt}"
        batch.mkdir(parents=True)
        for index in pending:
            (batch / f"c{index}").mkdir()
        (batch / "cells.spice").write_text(netlist_text)
        (batch / "batch.sp").write_text(deck(parts, corner, options, pending, values))
        log, code = runner(batch, "batch.sp", TIMEOUT_START + TIMEOUT_CANDIDATE * len(pending))
        found = sections(log, pending)
        begun = [index for index in pending if found[index]["begun"]]

        # Charge every candidate when ngspice began none, since the deck itself did not run
        if not begun:
            reason = f"ngspice began no candidate of {batch / 'batch.sp'} (exit code {code})"
            for index in pending:
                runs[index] = Run(index, corner["name"], problems=[reason])
            break
        for index in begun:
            runs[index] = measure(batch / f"c{index}", index, corner["name"], found[index])
        pending = [index for index in pending if index not in begun]
    return [runs[index] for index in range(count)]


def simulate(designs, corners, folder, benches, options="", wiring=None, jobs=4, runner=None):
    """Runs of every design at every corner, as {(candidate, corner name): Run}; corners run in parallel"""
    environment()
    parts = bench_parts(benches)
    text, values = cells(designs, wiring)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: run_corner(text, values, len(designs), corner, folder / corner["name"],
                                                          parts, options, runner), corners))
    return {(run.candidate, run.corner): run for runs in results for run in runs}


def write_figures(runs, path):
    """Write every figure tagged with its candidate and corner, and every problem, as CSV"""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["candidate", "corner", "figure", "value"])
        for (candidate, corner), run in sorted(runs.items()):
            for name, value in sorted(run.figures.items()):
                out.writerow([candidate, corner, name, f"{value:.6g}"])
            for problem in run.problems:
                out.writerow([candidate, corner, "problem", problem])


def command(args):
    """astavi simulate: run design points at corners as one batch, print their figures; 1 if any lacks one"""
    from . import config as config_module
    from . import design as design_module

    known = config_module.by_name(args.config)
    missing = [name for name in args.corners if name not in known]
    if missing:
        raise config_module.ConfigError(f"no corner {', '.join(missing)} in {args.config}")
    options = config_module.read_toml(args.config).get("spice", {}).get("options", "")
    designs = [design_module.load(path) for path in args.designs]
    benches = Path(args.config).resolve().parent.parent / "benches"
    started = time.monotonic()
    runs = simulate(designs, [known[name] for name in args.corners], args.out, benches, options, jobs=args.jobs)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    write_figures(runs, Path(args.out) / "figures.csv")
    print(f"astavi simulate: {len(designs)} candidates at {len(args.corners)} corners in "
          f"{time.monotonic() - started:.1f} s")
    failed = 0
    for (candidate, corner), run in sorted(runs.items()):
        for name, value in sorted(run.figures.items()):
            print(f"candidate {candidate} {corner} {name} = {value:.6g}")
        for problem in run.problems:
            print(f"candidate {candidate} {corner} problem: {problem}")
        failed += not run.complete
    if failed:
        print(f"astavi simulate: {failed} runs lack a figure", file=sys.stderr)
        return 1
    return 0
