"""Small-signal study of balun_lna with the schematic or the extracted balun_core"""
import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import config as config_module
from . import kit, netlist

FREQUENCIES = (0.5e9, 1.75e9, 3e9)
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low")

# The sources and terminations come from the op bench, which drives in from vs through rs into inx
BENCH = Path("benches/op.sp")

HEAD = """* balun_lna small-signal study at {name}
{libs}
.temp {temp}
.param vdd={vdd} iref_scale={iref_scale}
.include cells.spice
"""

CONTROL = """.control
op
ac lin 3 0.5e9 3e9
let zin = v(inx)/((v(src)-v(inx))/50)
let s11 = db(abs((zin-50)/(zin+50)))
let gain = db(2*abs(v(op)-v(on)))
let imbalance = abs(db(abs(v(op)))-db(abs(v(on))))
let phase = abs(180-abs(180/pi*(cph(v(op))-cph(v(on)))))
print s11 gain
print imbalance phase
noise v(op,on) vs lin 3 0.5e9 3e9 1
setplot noise1
let nf = 10*log10(onoise_spectrum^2/onoise_rs^2)
print nf
.endc
.end
"""


class StudyError(Exception):
    pass


def circuit(bench=BENCH):
    """The op bench's lines between its title and its control block, or raise StudyError"""
    bench = Path(bench)
    if not bench.is_file():
        raise StudyError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()[1:]
    if ".control" not in lines or ".endc" not in lines:
        raise StudyError(f"{bench}: no .control block")
    body = lines[:lines.index(".control")]
    if not any(re.match(r"vs\s+src\s+0\s.*\bac\s+1\b", line) for line in body):
        raise StudyError(f"{bench}: no source 'vs src 0 ... ac 1' to drive the study")
    for node in ("xdut ", "rs src inx 50", "rop op 0 50", "ron on 0 50"):
        if not any(line.startswith(node) for line in body):
            raise StudyError(f"{bench}: no line '{node.strip()}', which the study measures at")
    return "\n".join(body) + "\n"


def deck(corner, bench=BENCH):
    try:
        libs = kit.library_lines(corner)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    head = HEAD.format(name=corner["name"], libs="\n".join(libs), temp=corner["temp"], vdd=corner["vdd"],
                       iref_scale=corner["params"]["iref_scale"])
    return head + circuit(bench) + CONTROL


def parse(text):
    """Worst figures over the band from the ngspice output, or raise StudyError"""
    rows = [line.split() for line in text.splitlines() if re.match(r"^\d+\t", line)]
    if len(rows) != 3 * len(FREQUENCIES):
        raise StudyError(f"expected {3 * len(FREQUENCIES)} rows of figures, found {len(rows)}")
    try:
        values = [[float(value) for value in row[2:4]] for row in rows]
    except ValueError as error:
        raise StudyError(f"unreadable figure ({error})") from None
    if any(len(row) != (1 if index >= 6 else 2) for index, row in enumerate(values)):
        raise StudyError("a row of figures has the wrong number of columns")
    if not all(math.isfinite(value) for row in values for value in row):
        raise StudyError("a figure is not finite")
    return {
        "s11_max_db": max(row[0] for row in values[0:3]),
        "gain_min_db": min(row[1] for row in values[0:3]),
        "imbalance_max_db": max(row[0] for row in values[3:6]),
        "phase_max_deg": max(row[1] for row in values[3:6]),
        "nf_max_db": max(row[0] for row in values[6:9]),
    }


def simulate(corner, cells, bench=BENCH):
    """Run one corner in a scratch folder with the kit's init file, one thread"""
    text = deck(corner, bench)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "cells.spice").write_text(cells)
        Path(folder, "deck.sp").write_text(text)
        try:
            run = kit.run_ngspice(folder, timeout=300)
        except kit.KitError as error:
            raise StudyError(str(error)) from None
    if run.returncode != 0:
        raise StudyError(f"{corner['name']}: ngspice exited {run.returncode}\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    try:
        return parse(run.stdout)
    except StudyError as error:
        raise StudyError(f"{corner['name']}: {error}") from None


# Figures of the study, each with the specification row that bounds the same quantity
COLUMNS = (("s11_max_db", "S11 (dB)", "{:.2f}", "s11"), ("gain_min_db", "gain (dB)", "{:.2f}", "gain_ac"),
           ("imbalance_max_db", "imbalance (dB)", "{:.3f}", "gain_imbalance"),
           ("phase_max_deg", "phase (deg)", "{:.2f}", "phase_imbalance"),
           ("nf_max_db", "NF (dB)", "{:.2f}", "noise_figure"))


def limits(rows):
    """The bound of each study figure as (min, max), from the specification rows, or raise StudyError"""
    bounds = {}
    for key, _, _, row in COLUMNS:
        if row not in rows:
            raise StudyError(f"the specification has no row {row}")
        low, high = rows[row].get("min"), rows[row].get("max")
        if low is None and high is None:
            raise StudyError(f"the specification row {row} has no min or max")
        bounds[key] = (low, high)
    return bounds


def misses(figures, bounds):
    """The figures outside their bounds, as {key: (value, bound text)}"""
    found = {}
    for key, (low, high) in bounds.items():
        value = figures[key]
        if low is not None and value < low:
            found[key] = (value, f"at least {low:g}")
        elif high is not None and value > high:
            found[key] = (value, f"at most {high:g}")
    return found


def bound_text(low, high):
    return f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else f"{low:g} to {high:g}"


INTRO = """# Small-signal study of balun_lna over the corners

This page is generated by `{command}` (`make study-table`) from the schematic of the design point.
It uses the study's method (S11 from the input node, gain and NF from .ac and .noise at 0.5, 1.75
and 3 GHz, with the sources and 50 ohm terminations of benches/op.sp). It applies no polarity rule
and takes three frequencies only, so it is a study and not the specification's sp, ac and noise
benches. The first six rows are the locked corners, and the rows that start with x_ are the
crossings of the ranges in the project's own configuration. Each figure is the worst of the three
frequencies, and a figure outside the specification's limit in the column head is marked miss.

"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.study",
                                     description="S11, gain, imbalance and NF of balun_lna at some corners")
    parser.add_argument("config", help="signoff configuration whose corners are used")
    parser.add_argument("block", help="netlist of balun_lna")
    parser.add_argument("core", help="schematic netlist of balun_core")
    parser.add_argument("--extracted", help="extracted netlist of balun_core, simulated beside the schematic")
    parser.add_argument("--corner", action="append", help="a corner to run (default: tt, ss_cold, ff_hot, ff_hot_low)")
    parser.add_argument("--all", action="store_true", help="run every corner of the configuration")
    parser.add_argument("--table", help="write the figures as a Markdown page")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    args.argv = argv
    try:
        table = config_module.by_name(args.config)
        bounds = limits(config_module.rows(args.config))
        chosen = list(table) if args.all else (args.corner or list(DEFAULT_CORNERS))
        unknown = [name for name in chosen if name not in table]
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)} in {args.config}")
        # Take the reference current from the parameters that astavi netlist wrote beside the block
        parameters = Path(args.block).with_name(netlist.PARAMETERS)
        if not parameters.is_file():
            raise StudyError(f"{parameters}: no such file, which astavi netlist writes beside {args.block}")
        block = parameters.read_text() + Path(args.block).read_text()
        views = {"schematic": block + Path(args.core).read_text()}
        if args.extracted:
            views["extracted core"] = block + Path(args.extracted).read_text()
        runs = [(name, view) for name in chosen for view in views]
        print(f"{'corner':<30}{'balun_core':<16}{'S11 dB':>8}{'gain dB':>9}{'imb dB':>8}{'phase deg':>11}"
              f"{'NF dB':>7}", flush=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = pool.map(lambda run: simulate(table[run[0]], views[run[1]]), runs)
            figures, missed = {}, []
            for (name, view), result in zip(runs, results):
                figures[name, view] = result
                outside = misses(result, bounds)
                missed += [f"{key} = {value:g} at {name} ({view}), {bound}" for key, (value, bound) in outside.items()]
                print(f"{name:<30}{view:<16}{result['s11_max_db']:8.2f}{result['gain_min_db']:9.2f}"
                      f"{result['imbalance_max_db']:8.3f}{result['phase_max_deg']:11.2f}{result['nf_max_db']:7.2f}"
                      f"{'  miss: ' + ', '.join(outside) if outside else ''}", flush=True)
    except (StudyError, config_module.ConfigError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: {len(missed)} figures outside the specification's limits" + "".join(f"\n  {miss}" for miss in missed))
    if args.table:
        write_table(args, runs, figures, bounds)
    return 0


def write_table(args, runs, figures, bounds):
    """Write the figures of every run as a Markdown page"""
    command = "python3 -m astavi.study " + " ".join(sys.argv[1:] if args.argv is None else args.argv)
    head = "| corner | balun_core | " + " | ".join(f"{title}, {bound_text(*bounds[key])}"
                                                 for key, title, _, _ in COLUMNS) + " |"
    rule = "|" + "---|" * (len(COLUMNS) + 2)
    rows = []
    for name, view in runs:
        outside = misses(figures[name, view], bounds)
        cells = [form.format(figures[name, view][key]) + (" miss" if key in outside else "")
                 for key, _, form, _ in COLUMNS]
        rows.append("| " + " | ".join([name, view] + cells) + " |")
    Path(args.table).write_text(INTRO.format(command=command) + "\n".join([head, rule] + rows) + "\n")
    print(f"study: wrote {args.table}")


if __name__ == "__main__":
    sys.exit(main())
