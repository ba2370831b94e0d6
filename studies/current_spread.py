"""Supply-current spread of balun_lna between ss_cold and ff_hot"""
import argparse
import copy
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from astavi import config, design, kit, netlist, sizing  # noqa: E402

CONFIG = "signoff/balun_lna.toml"
BENCH = Path("benches/op.sp")
CORNERS = ("ss_cold", "tt", "ff_hot")

# Mirror diodes and copies whose current and VDS are printed, as label, instance and model
DEVICES = (
    ("ref", "xdut.xmref1", "nsg13_lv_nmos"), ("feed", "xdut.xmfeed1", "nsg13_lv_nmos"),
    ("pd", "xdut.xmpd1", "nsg13_lv_pmos"), ("pi", "xdut.xmpi1", "nsg13_lv_pmos"),
    ("pb", "xdut.xmpb1", "nsg13_lv_pmos"), ("id", "xdut.xmid", "nsg13_lv_nmos"),
    ("in", "xdut.xmin", "nsg13_lv_nmos"), ("bd", "xdut.xmbd", "nsg13_lv_nmos"),
    ("bce", "xdut.xmbce1", "nsg13_lv_nmos"), ("sce", "xdut.xcore.xmsce1", "nsg13_lv_nmos"),
)
FIGURES = ("idd_ma", "vds_sink_ce_v", "vdsat_sink_ce_v") + tuple(
    f"{label}_{figure}" for label, _, _ in DEVICES for figure in ("ids", "vds"))


def stages(point):
    """Mirror stages as name, diode, copy and the copy's drawn current over its diode's"""
    inverter = point["inverter"]["wn"] / point["bias"]["inverter_diode_w"]
    buffer = point["buffer"]["w"] / point["bias"]["buffer_diode_w"]
    return (
        ("mref -> mfeed", "ref", "feed", 1.0),
        ("mpd -> mpi", "pd", "pi", 1.0),
        ("mpd -> mpb", "pd", "pb", 1.0),
        ("mid -> min", "id", "in", inverter),
        ("mbd -> mbce", "bd", "bce", buffer),
        ("mref -> msce (emitter sink)", "ref", "sce", 1.0),
    )


class StudyError(Exception):
    pass


def swap(text, start, lines):
    """Put lines in place of the one netlist line that begins with start, {rest} in them standing for the rest of it"""
    old = text.split("\n")
    found = [index for index, line in enumerate(old) if line.startswith(start + " ")]
    if len(found) != 1:
        raise StudyError(f"the netlist has {len(found)} lines that begin with '{start}', not exactly one")
    index = found[0]
    rest = old[index][len(start):]
    return "\n".join(old[:index] + [line.replace("{rest}", rest) for line in lines] + old[index + 1:])


def nmos(name, d, g, s, w, l, ng):
    out = netlist.Writer()
    out.nmos(name, d, g, s, w, l, ng)
    return out.lines[0]


def unit(point):
    mirror = point["mirror_unit"]
    return mirror["w"], mirror["l"], mirror["ng"]


def feed_cascode(gate):
    """An NMOS of the mirror unit between each feed unit's drain (new node xc) and pb"""
    def edit(text, point):
        for index in range(1, point["bias"]["feed_units"] + 1):
            text = swap(text, f"xmfeed{index} pb iref vss",
                        [nmos(f"mcas{index}", "pb", gate, "xc", *unit(point)), f"xmfeed{index} xc iref vss{{rest}}"])
        return text
    return edit


def diode_cascode(diode, node, w, l, ng):
    """An NMOS between a mirror diode's gate node and its drain (new node y<diode>), its gate at vdd"""
    def edit(text, point):
        return swap(text, f"x{diode} {node} {node} vss",
                    [nmos(f"{diode}c", node, "vdd", f"y{diode}", w, l, ng), f"x{diode} y{diode} {node} vss{{rest}}"])
    return edit


def cascoded_reference(text, point):
    """A cascode diode above each reference unit (new node nr), mfeed and the emitter sinks taking their gate from nr"""
    for index in range(1, point["bias"]["ref_units"] + 1):
        text = swap(text, f"xmref{index} iref iref vss",
                    [nmos(f"mcr{index}", "iref", "iref", "nr", *unit(point)), f"xmref{index} nr nr vss{{rest}}"])
    for index in range(1, point["bias"]["feed_units"] + 1):
        text = swap(text, f"xmfeed{index} pb iref vss",
                    [nmos(f"mcas{index}", "pb", "iref", "xc", *unit(point)), f"xmfeed{index} xc nr vss{{rest}}"])
    return swap(text, "xcore cce ccb bce vb ece ecb iref vdd vss", ["xcore cce ccb bce vb ece ecb nr vdd vss{rest}"])


SIZE, TOPOLOGY = "size", "bias topology"
INVERTER_CASCODE = diode_cascode("mid", "ninv", 4.0, 0.13, 1)

# Cases as run folder, change, kind, size changes and netlist edits
CASES = (
    ("base", "design point as loaded", "none", {}, ()),
    ("a_mirror_l2", "(a) mirror unit l 2, w 16", SIZE, {("mirror_unit", "l"): 2.0, ("mirror_unit", "w"): 16.0}, ()),
    ("a_mirror_l4", "(a) mirror unit l 4, w 32", SIZE, {("mirror_unit", "l"): 4.0, ("mirror_unit", "w"): 32.0}, ()),
    ("b_pmos_l1", "(b) PMOS unit l 1, w 4", SIZE, {("pmos_unit", "l"): 1.0, ("pmos_unit", "w"): 4.0}, ()),
    ("c_buffer_l018", "(c) buffer l 0.18", SIZE, {("buffer", "l"): 0.18}, ()),
    ("c_buffer_l025", "(c) buffer l 0.25", SIZE, {("buffer", "l"): 0.25}, ()),
    ("d_feed_casc_ninv", "(d) feed cascode, gate at ninv", TOPOLOGY, {}, (feed_cascode("ninv"),)),
    ("e_inv_diode_casc", "(e) inverter diode cascode w 4, l 0.13, gate at vdd", TOPOLOGY, {}, (INVERTER_CASCODE,)),
    ("e_buf_diode_casc", "(e) buffer diode cascode w 4, l 0.13, gate at vdd", TOPOLOGY, {},
     (diode_cascode("mbd", "nbuf", 4.0, 0.13, 1),)),
    ("p_casc_ref_inv_w2", "cascoded reference + inverter diode cascode w 2", TOPOLOGY, {},
     (diode_cascode("mid", "ninv", 2.0, 0.13, 1), cascoded_reference)),
    ("p_casc_ref_inv_w4", "cascoded reference + inverter diode cascode w 4", TOPOLOGY, {},
     (INVERTER_CASCODE, cascoded_reference)),
    ("p_feed_casc_inv", "feed cascode (ninv) + inverter diode cascode", TOPOLOGY, {},
     (feed_cascode("ninv"), INVERTER_CASCODE)),
)


def cells(base, name, sizes, edits):
    """The design point with the case's sizes and its netlist with the case's edits"""
    point = copy.deepcopy(base)
    for (section, field), value in sizes.items():
        point[section][field] = value
    try:
        design.check_devices(point, f"case {name}")
    except design.DesignError as error:
        raise StudyError(str(error)) from None
    text = "\n".join(netlist.parameters(point) + netlist.core(point) + netlist.block(point)) + "\n"
    for edit in edits:
        try:
            text = edit(text, point)
        except StudyError as error:
            raise StudyError(f"case {name}: {error}") from None
    return point, text


def deck(name, corner, options):
    """The op bench at one corner, headed as bench_deck() heads it, with the device prints before its .endc"""
    lines = BENCH.read_text().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise StudyError(f"{BENCH}: no .control block")
    body = lines[1:]
    end = body.index(".endc")
    prints = ["* Print the current and VDS of each mirror diode and copy"]
    for label, instance, model in DEVICES:
        for figure in ("ids", "vds"):
            prints.append(f"let {label}_{figure} = @n.{instance}.{model}[{figure}]")
        prints.append(f"print {label}_ids {label}_vds")
    head = [f"* current_spread: op bench, case {name} at {corner['name']}"] + kit.corner_lines(corner, options)
    return "\n".join(head + [".include cells.spice"] + body[:end] + prints + body[end:]) + "\n"


def run(name, text, corner, options, folder):
    """One op run of a case at a corner, its figures, or raise StudyError naming both"""
    where = f"case {name} at {corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    (folder / "deck.sp").write_text(deck(name, corner, options))
    try:
        result = kit.run_ngspice(folder, "deck.sp", "run.log")
    except kit.KitError as error:
        raise StudyError(f"{where}: {error}") from None
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise StudyError(f"{where}: ngspice reported '{errors[0]}', see {folder / 'run.log'}")
    try:
        return sizing.printed(result.stdout, FIGURES, where)
    except sizing.SizingError as error:
        raise StudyError(f"{error}, see {folder / 'run.log'}") from None


def headroom_mv(figures):
    return 1e3 * (figures["vds_sink_ce_v"] - figures["vdsat_sink_ce_v"])


def ratios(point, figures):
    """Each stage's copy current over what its drawn size predicts from its diode, with both VDS"""
    found = {}
    for stage, diode, copied, drawn in stages(point):
        ratio = abs(figures[f"{copied}_ids"]) / (drawn * abs(figures[f"{diode}_ids"]))
        found[stage] = (ratio, abs(figures[f"{copied}_vds"]), abs(figures[f"{diode}_vds"]))
    return found


def document(command, folder, options, base, results):
    """The markdown document of the study"""
    lines = [
        "# Supply-current spread of balun_lna",
        "",
        "This document is written by studies/current_spread.py. You can write it again from the project's root "
        "with the command below.",
        "",
        "```",
        command,
        "```",
        "",
        f"The script runs the op bench ({BENCH}) at {', '.join(CORNERS[:-1])} and {CORNERS[-1]} with the corner "
        f"libraries and the options (`.option {options}`) of {CONFIG}, for the design point and for each change in "
        f"the table of cases. Each run is kept in {folder}/CASE/CORNER with its deck.sp, cells.spice and run.log, "
        "and the run column of a table names the case. A size change sets fields of the design point before the "
        "netlist is written. A change of the bias topology adds NMOS devices and a node to the netlist that "
        "astavi.netlist writes.",
        "",
        "Only the op bench was run, at these three corners. The ac, sp and noise benches, the other corners of "
        f"{CONFIG} and its corner crossings were not run for any case, so this document says nothing about the "
        "gain, matching or noise figure of a change.",
        "",
        "## Error of each mirror stage (run `base`)",
        "",
        "The ratio is the copy's current over the current that its drawn size predicts from its own diode. "
        "Units of the mirror and PMOS unit are compared one to one, and the inverter and buffer copies by width. "
        "The VDS columns give the VDS of the copy and of its diode.",
        "",
        "| stage | copy/drawn ss_cold | tt | ff_hot | ff_hot/ss_cold | VDS copy / diode ss_cold (V) | tt | ff_hot |",
        "|---|---|---|---|---|---|---|---|",
    ]
    per_corner = {corner: ratios(base, results["base"][corner]) for corner in CORNERS}
    for stage in per_corner[CORNERS[0]]:
        rows = [per_corner[corner][stage] for corner in CORNERS]
        spread = per_corner["ff_hot"][stage][0] / per_corner["ss_cold"][stage][0]
        lines.append(f"| {stage} | " + " | ".join(f"{row[0]:.3f}" for row in rows) + f" | {spread:.3f} | "
                     + " | ".join(f"{row[1]:.3f} / {row[2]:.3f}" for row in rows) + " |")
    lines += [
        "",
        "## Cases",
        "",
        "Each change is applied alone to a copy of the design point, or in the pairs that the table names. The "
        "feed cascode is an NMOS between the drain of mfeed (new node xc) and pb. A diode cascode is an NMOS "
        "between the gate node of the inverter or buffer mirror diode (ninv or nbuf) and its drain (new node "
        "ymid or ymbd), with its gate at vdd. The cascoded reference places a diode-connected NMOS above each "
        "reference unit (new node nr), gives the feed cascode its gate at the iref port, and takes the gate of "
        "mfeed and of the emitter sinks from nr. Cascode devices have the size of the mirror unit unless the row "
        "gives one. Sizes are in um.",
        "",
        "The sink headroom is the VDS of the first CE emitter sink (v(xdut.ece)) minus its VDSAT "
        "(@n.xdut.xcore.xmsce1.nsg13_lv_nmos[vdss]) at ss_cold.",
        "",
        "| change | run | kind | idd ss_cold mA | idd ff_hot mA | ff_hot/ss_cold | sink VDS-VDSAT ss_cold mV |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, change, kind, _, _ in CASES:
        cold, hot = results[name]["ss_cold"], results[name]["ff_hot"]
        lines.append(f"| {change} | `{name}` | {kind} | {cold['idd_ma']:.2f} | {hot['idd_ma']:.2f} | "
                     f"{hot['idd_ma'] / cold['idd_ma']:.3f} | {headroom_mv(cold):.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point (TOML)")
    parser.add_argument("out", help="markdown document to write")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--folder", default="build/studies/current_spread", help="run folders, one per case and corner")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = ".venv/bin/python studies/current_spread.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    # Read the design point, the corners and the options
    try:
        base = design.load(args.design)
        known = config.by_name(CONFIG)
        options = config.read_toml(CONFIG).get("spice", {}).get("options", "")
    except (design.DesignError, config.ConfigError) as error:
        print(f"current_spread: {error}", file=sys.stderr)
        return 1
    missing = [name for name in CORNERS if name not in known]
    if missing:
        print(f"current_spread: {CONFIG} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1

    # Write every netlist before the first run
    try:
        built = {name: cells(base, name, sizes, edits) for name, _, _, sizes, edits in CASES}
    except StudyError as error:
        print(f"current_spread: {error}", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    print(f"current_spread: {len(CASES)} cases at {', '.join(CORNERS)} from {args.design}, "
          f"{args.jobs} ngspice at once, runs in {folder}", flush=True)

    # Run the op bench of every case and corner
    results = {name: {} for name, _, _, _, _ in CASES}
    jobs = [(name, corner) for name, _, _, _, _ in CASES for corner in CORNERS]
    done = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, name, built[name][1], known[corner], options, folder / name / corner):
                   (name, corner) for name, corner in jobs}
        for future in as_completed(futures):
            name, corner = futures[future]
            try:
                figures = future.result()
            except StudyError as error:
                pool.shutdown(wait=True, cancel_futures=True)
                print(f"current_spread: FAIL {error}", file=sys.stderr)
                return 1
            results[name][corner] = figures
            done += 1
            print(f"current_spread: {done}/{len(jobs)} {name} at {corner}: idd {figures['idd_ma']:.2f} mA, "
                  f"sink VDS-VDSAT {headroom_mv(figures):.0f} mV", flush=True)
            if name == "base":
                for stage, (ratio, _, _) in ratios(built[name][0], figures).items():
                    print(f"current_spread:   {stage}: copy/drawn {ratio:.3f}", flush=True)

    # Write the document
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(command, folder, options, built["base"][0], results))
    for name, _, _, _, _ in CASES:
        cold, hot = results[name]["ss_cold"], results[name]["ff_hot"]
        print(f"current_spread: {name}: idd {cold['idd_ma']:.2f} / {results[name]['tt']['idd_ma']:.2f} / "
              f"{hot['idd_ma']:.2f} mA at {', '.join(CORNERS)}, ratio {hot['idd_ma'] / cold['idd_ma']:.3f}")
    print(f"current_spread: wrote {out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
