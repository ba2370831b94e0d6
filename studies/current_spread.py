"""Supply-current spread and bias headroom of balun_lna"""
import argparse
import copy
import math
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from astavi import bias, config, design, devices, kit, netlist, simulate  # noqa: E402
from astavi import spec as spec_module  # noqa: E402

CONFIG = "signoff/balun_lna.toml"
SPEC = "specs/balun_lna.toml"
BENCHES = Path("benches")
OP_BENCH = BENCHES / "op.sp"
NMOS, PMOS = "nsg13_lv_nmos", "nsg13_lv_pmos"

# Corners of each part: the stage table, the cases, the saturation check and the reference source
STAGE_CORNERS = ("ss_cold", "tt", "ff_hot")
CASE_CORNERS = ("ss_cold", "ff_hot")
SATURATION_CORNERS = ("ss_cold", "ff_hot_low")
HIGH_REFERENCE = "iref_high"
SOURCE_CORNERS = ("ss_cold", "ff_hot", "x_ss_wcs_hot_low_iref_low")

# Devices whose current, VDS and VDSAT the op runs print, as label, instance under xdut and model
DEVICES = (
    ("ref", "xmref1", NMOS), ("feed", "xmfeed1", NMOS), ("fc", "xmfc1", NMOS), ("cs1", "xmcs1", NMOS),
    ("cs2", "xmcs2", NMOS), ("pd", "xmpd1", PMOS), ("pi", "xmpi1", PMOS), ("pb", "xmpb1", PMOS),
    ("ic", "xmic1", NMOS), ("id", "xmid", NMOS), ("in", "xmin", NMOS), ("bd", "xmbd", NMOS),
    ("bce", "xmbce1", NMOS), ("sce", "xcore.xmsce1", NMOS), ("scb", "xcore.xmscb1", NMOS),
)
INSTANCE = {label: instance for label, instance, _ in DEVICES}

# Stacked bias devices of the saturation check, and the one that runs in triode on purpose
STACKED = ("ref", "feed", "fc", "cs1", "cs2", "pd", "pi", "pb", "ic", "id", "bd", "sce", "scb")
BY_DESIGN = ("ic",)

# Devices that every case holds, so every op run prints them
SHARED = ("ref", "feed", "pd", "pi", "pb", "id", "in", "bd", "bce", "sce", "scb")

# Devices that serve a mirror stage without being its diode or copy, by the device whose stage they join
SERVES = {"fc": "feed", "cs1": "feed", "cs2": "feed", "ic": "id"}

# Op bench figures that every run must print, and those of the design point's own runs
OP_FIGURES = ("idd_ma", "vds_sink_ce_v", "vdsat_sink_ce_v", "iref_headroom_v", "iref_ua", "v_inverter_out_v")

# Print the CE sink's VDSAT, which the op bench leaves to astavi.devices since it probes a device by name
SINK_VDSAT = [f"let {name} = {expression}" for name, expression in devices.LINES if name == "vdsat_sink_ce_v"] \
    + ["print vdsat_sink_ce_v"]
BASE_FIGURES = OP_FIGURES + ("v_cascode_gate_v",)

# The ideal reference of every bench, and the units of each side of the PMOS mirror that replaces it
IDEAL_SOURCE = "iiref 0 irefs {iref_nom*iref_scale}"
SOURCE_UNITS = 8
SOURCE_BENCHES = ("op", "ac", "noise", "sp")
SOURCES = ("ideal", "mirror")
ALLOWANCES = ("bare", "wiring")

# Figures of the batch runs that the source table shows, as figure, heading and format
SOURCE_COLUMNS = (
    ("op.iref_headroom_v", "iref headroom V", "{:.3f}"), ("op.idd_ma", "idd mA", "{:.2f}"),
    ("sp.s11_max_db", "S11 max dB", "{:.2f}"), ("sp.gain_min_db", "gain min dB (sp)", "{:.2f}"),
    ("noise.nf_max_db", "NF max dB", "{:.2f}"),
)


class StudyError(Exception):
    pass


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
        ("mref -> msce (CE emitter sink)", "ref", "sce", 1.0),
        ("mref -> mscb (CB emitter sink)", "ref", "scb", 1.0),
    )


def stages_of(label, point):
    """The stages that a device belongs to, as diode, copy or a device that serves one of them"""
    member = SERVES.get(label, label)
    return [stage for stage, diode, copied, _ in stages(point) if member in (diode, copied)]


def name(label):
    return INSTANCE[label].split(".")[-1]


def written(draw):
    """The netlist lines that draw puts into a fresh Writer"""
    out = netlist.Writer()
    draw(out)
    return out.lines


def unit(point):
    mirror = point["mirror_unit"]
    return mirror["w"], mirror["l"], mirror["ng"]


def replace(lines, edits, where):
    """Lines with each (old line, new lines) applied, old matched by its exact text exactly once"""
    lines = list(lines)
    for old, new in edits:
        found = [index for index, line in enumerate(lines) if line == old]
        if len(found) != 1:
            raise StudyError(f"{where} has {len(found)} lines '{old}', not exactly one")
        index = found[0]
        lines[index:index + 1] = list(new)
    return lines


# Drop the cascode gate's figure from the op bench of a netlist that has no node ncas
CASCODE_GATE = (("let v_cascode_gate_v = v(xdut.ncas)", []),
                ("print iref_headroom_v v_cascode_gate_v", ["print iref_headroom_v"]))


def without_feed_cascode(point):
    """mfeed's drain back on pb, without mfc, the cascode-gate stack and rcas"""
    bias_fields, mirror = point["bias"], unit(point)
    old = written(lambda out: out.nmos("mfeed", "nfd", "iref", "vss", *mirror, bias_fields["feed_units"]))
    new = written(lambda out: out.nmos("mfeed", "pb", "iref", "vss", *mirror, bias_fields["feed_units"]))
    edits = [(line, [moved]) for line, moved in zip(old, new)]
    removed = written(lambda out: out.nmos("mfc", "pb", "ncas", "nfd", *mirror, bias_fields["feed_cascode_units"]))
    removed += written(lambda out: out.rppd("rcas", "vdd", "ncas", bias_fields["r_cascode_bias"],
                                            point["resistor"]["w_bias"]))
    removed += written(lambda out: out.series("mcs", "ncas", "vss", bias_fields["cascode_bias_units"],
                                              lambda part, a, b: out.nmos(part, a, a, b, *mirror)))
    return edits + [(line, []) for line in removed], CASCODE_GATE, ("nfd", "ncas")


def without_inverter_triode(point):
    """xmid's drain back on ninv, without xmic1"""
    bias_fields = point["bias"]
    diode = (bias_fields["inverter_diode_w"], point["inverter"]["l"], bias_fields["inverter_diode_ng"])
    removed = written(lambda out: out.nmos("mic", "ninv", "vdd", "nid", *diode, bias_fields["inverter_cascode_units"]))
    old = written(lambda out: out.nmos("mid", "nid", "ninv", "vss", *diode))
    new = written(lambda out: out.nmos("mid", "ninv", "ninv", "vss", *diode))
    return [(line, []) for line in removed] + [(old[0], new)], (), ("nid",)


SIZE, TOPOLOGY = "size", "bias topology"

# Cases as run folder, change, kind, size changes and topology edit
CASES = (
    ("base", "design point as loaded", "none", {}, None),
    ("no_feed_cascode", "without the feed cascode (mfeed on pb, no mfc, stack or rcas)", TOPOLOGY, {},
     without_feed_cascode),
    ("no_inverter_triode", "without xmic1 (xmid's drain on ninv)", TOPOLOGY, {}, without_inverter_triode),
    ("old_pmos_unit", "PMOS unit w 2, l 0.5, ng 1 (the old unit)", SIZE,
     {("pmos_unit", "w"): 2.0, ("pmos_unit", "l"): 0.5, ("pmos_unit", "ng"): 1}, None),
    ("a_mirror_l2", "(a) mirror unit l 2, w 16", SIZE, {("mirror_unit", "l"): 2.0, ("mirror_unit", "w"): 16.0}, None),
    ("a_mirror_l4", "(a) mirror unit l 4, w 32", SIZE, {("mirror_unit", "l"): 4.0, ("mirror_unit", "w"): 32.0}, None),
    ("b_pmos_l1", "(b) PMOS unit l 1, w 4", SIZE, {("pmos_unit", "l"): 1.0, ("pmos_unit", "w"): 4.0}, None),
    ("c_buffer_l018", "(c) buffer l 0.18", SIZE, {("buffer", "l"): 0.18}, None),
    ("c_buffer_l025", "(c) buffer l 0.25", SIZE, {("buffer", "l"): 0.25}, None),
)


def cells(base, case, sizes, edit):
    """A case's design point, its netlist with the topology edit, and the op bench lines that it changes"""
    point = copy.deepcopy(base)
    for (section, field), value in sizes.items():
        point[section][field] = value
    try:
        design.check_devices(point, f"case {case}")
    except design.DesignError as error:
        raise StudyError(str(error)) from None
    lines = netlist.parameters(point) + netlist.core(point) + netlist.block(point)
    bench_edits = ()
    if edit is not None:
        edits, bench_edits, gone = edit(point)
        lines = replace(lines, edits, f"case {case}: the netlist")

        # Refuse a node that the case removes but a line still names
        left = sorted({node for line in lines for node in line.split()[1:] if node in gone})
        if left:
            raise StudyError(f"case {case}: the edited netlist still names {', '.join(left)}")
    return point, "\n".join(lines) + "\n", bench_edits


def source_lines(point):
    """The PMOS mirror that feeds irefs from its own supply at vdd, the diode pulled by an ideal sink"""
    pmos = point["pmos_unit"]
    body = f"sg13_lv_pmos w={netlist.um(pmos['w'])} l={netlist.um(pmos['l'])} ng={pmos['ng']}"
    lines = ["* Reference source: a 1:1 PMOS mirror on its own supply at vdd, its copy on irefs",
             "vsrc nsrc 0 {vdd}", "isrc nsd 0 {iref_nom*iref_scale}"]
    lines += [f"xmsd{index} nsd nsd nsrc nsrc {body}" for index in range(1, SOURCE_UNITS + 1)]
    lines += [f"xmsc{index} irefs nsd nsrc nsrc {body}" for index in range(1, SOURCE_UNITS + 1)]
    return lines


def with_source(text, point, where):
    """A bench deck with the PMOS mirror source in place of its one ideal reference line"""
    return "\n".join(replace(text.splitlines(), [(IDEAL_SOURCE, source_lines(point))], where)) + "\n"


def write_benches(point, folder):
    """Copies of the four benches for each source, as {source: folder}"""
    found = {}
    for source in SOURCES:
        out = Path(folder) / source
        out.mkdir(parents=True, exist_ok=True)
        for bench in SOURCE_BENCHES:
            path = BENCHES / f"{bench}.sp"
            text = path.read_text()
            if source == "mirror":
                text = with_source(text, point, str(path))
            (out / path.name).write_text(text)
        found[source] = out
    return found


def prints(labels, extra=()):
    """Control lines that print the current, VDS and VDSAT of each device, and the extra (name, expression)"""
    lines = ["* Print the current, VDS and VDSAT of each bias device"]
    for label in labels:
        _, instance, model = next(device for device in DEVICES if device[0] == label)
        for figure in ("ids", "vds", "vdss"):
            lines.append(f"let {label}_{figure} = @n.xdut.{instance}.{model}[{figure}]")
        lines.append(f"print {label}_ids {label}_vds {label}_vdss")
    for figure, expression in extra:
        lines += [f"let {figure} = {expression}", f"print {figure}"]
    return lines


def op_deck(title, bench, corner, options, printed, bench_edits=()):
    """An op bench at one corner, headed as signoff heads it, with the prints before its .endc"""
    lines = replace(Path(bench).read_text().splitlines(), bench_edits, str(bench))
    if ".control" not in lines or ".endc" not in lines:
        raise StudyError(f"{bench}: no .control block")
    body = lines[1:]
    end = body.index(".endc")
    head = [f"* current_spread: {title} at {corner['name']}"] + kit.corner_lines(corner, options)
    return "\n".join(head + [".include cells.spice"] + body[:end] + printed + body[end:]) + "\n"


def read_printed(text, required, where):
    """Every figure that ngspice printed, each once, the required ones finite, or raise StudyError"""
    try:
        return kit.printed(text, required, where)
    except kit.KitError as error:
        raise StudyError(str(error)) from None


def run(where, folder, cells_text, deck_text, required):
    """One op run in its own folder, its printed figures, or raise StudyError naming it"""
    try:
        result = kit.run_deck(folder, cells_text, deck_text, where)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    return read_printed(result.stdout, required, f"{where} ({folder / 'run.log'})")


def headroom_mv(figures):
    return 1e3 * (figures["vds_sink_ce_v"] - figures["vdsat_sink_ce_v"])


def ratios(point, figures):
    """Each stage's copy current over what its drawn size predicts from its diode, with both VDS"""
    found = {}
    for stage, diode, copied, drawn in stages(point):
        ratio = abs(figures[f"{copied}_ids"]) / (drawn * abs(figures[f"{diode}_ids"]))
        found[stage] = (ratio, abs(figures[f"{copied}_vds"]), abs(figures[f"{diode}_vds"]))
    return found


def saturation_rows(results, corners):
    """{(corner, instance): (VDS, VDSAT)} of the stacked devices, PMOS by magnitude, None where not printed"""
    rows = {}
    for corner in corners:
        figures = results[corner]
        for label in STACKED:
            model = next(device[2] for device in DEVICES if device[0] == label)
            pair = [figures.get(f"{label}_{figure}") for figure in ("vds", "vdss")]
            if model == PMOS:
                pair = [None if value is None else abs(value) for value in pair]
            rows[(corner, name(label))] = tuple(pair)
    return rows


def spec_misses(figures, rows):
    """Names of the specification rows that the shown figures of a batch run miss"""
    missed = []
    for row_name, row in rows.items():
        if row.get("samples") or row.get("figure") not in figures:
            continue
        if spec_module.margin(row, figures[row["figure"]]) < 0:
            missed.append(row_name)
    return missed


def span(values, form):
    low, high = min(values), max(values)
    return form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"


def document(context):
    """The markdown document of the study"""
    point, results, folder = context["point"], context["results"], context["folder"]
    base = results["base"]
    stage_names = [stage for stage, _, _, _ in stages(point)]
    per_corner = {corner: ratios(point, figures) for corner, figures in base.items()}
    spread = base["ff_hot"]["idd_ma"] / base["ss_cold"]["idd_ma"]
    rows = context["rows"]
    headroom_min = rows["iref_headroom"]["min"]
    idd_max = rows["supply_current"]["max"]
    lines = [
        "# Supply-current spread and bias headroom of balun_lna",
        "",
        "The bias of balun_lna starts at the reference diode mref on the iref port. The NMOS copy mfeed feeds the "
        "PMOS diode mpd through the cascode mfc, whose gate ncas sits on two stacked mirror-unit diodes (xmcs1, "
        "xmcs2) fed from vdd through the rppd xrcas. The PMOS copies mpi and mpb feed the inverter diode xmid and "
        "the buffer diode xmbd. The NMOS xmic1, its gate at vdd, sits between ninv and the drain of xmid and lowers "
        "that diode's VDS towards the inverter output level. The emitter sinks of balun_core take their gate from "
        "iref. This document shows how far each mirror stage moves over the corners, what each part of that bias "
        "buys, which bias devices leave saturation, and what a reference source fed from vdd does to the block.",
        "",
        "The document is written by studies/current_spread.py from the design point "
        f"{context['design']}. You can write it again from the project's root with the command below "
        "(`make study-spread` runs the same).",
        "",
        "```",
        context["command"],
        "```",
        "",
        f"Every run takes the corner libraries and the options (`.option {context['options']}`) of {CONFIG}. The op "
        f"runs are kept in {folder}/CASE/CORNER, each with its deck.sp, cells.spice and run.log, and the batch runs "
        f"of the reference sources in {folder}/batch/SOURCE_NETLIST/CORNER. Each table names the run that made its "
        "figures.",
        "",
        "## Supply current and iref headroom (run `base`)",
        "",
        f"The op bench ({OP_BENCH}) gives the supply current (idd, vdd plus the reference), the iref headroom "
        "(v(vdd) - v(iref)) and the cascode gate level v(xdut.ncas) of the design point. The specification allows "
        f"at most {idd_max:g} mA and asks for an iref headroom of at least {headroom_min:g} V.",
        "",
        "| corner | idd mA | iref headroom V | cascode gate V |",
        "|---|---|---|---|",
    ]
    for corner in context["base_corners"]:
        figures = base[corner]
        lines.append(f"| {corner} | {figures['idd_ma']:.2f} | {figures['iref_headroom_v']:.3f} | "
                     f"{figures['v_cascode_gate_v']:.3f} |")
    least = min(context["base_corners"], key=lambda corner: base[corner]["iref_headroom_v"])
    lines += [
        "",
        f"The supply current spreads by {spread:.3f} from ss_cold ({base['ss_cold']['idd_ma']:.2f} mA) to ff_hot "
        f"({base['ff_hot']['idd_ma']:.2f} mA). The least iref headroom of these corners is "
        f"{base[least]['iref_headroom_v']:.3f} V at {least}.",
        "",
        "## Error of each mirror stage (run `base`)",
        "",
        "The ratio is the copy's current over the current that its drawn size predicts from its own diode. "
        "Units of the mirror and PMOS unit are compared one to one, and the inverter and buffer copies by width. "
        "The VDS columns give the VDS of the copy and of its diode (xmfeed1 on nfd, xmid on nid).",
        "",
        "| stage | copy/drawn ss_cold | tt | ff_hot | ff_hot/ss_cold | VDS copy / diode ss_cold (V) | tt | ff_hot |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for stage in stage_names:
        found = [per_corner[corner][stage] for corner in STAGE_CORNERS]
        ratio = per_corner["ff_hot"][stage][0] / per_corner["ss_cold"][stage][0]
        lines.append(f"| {stage} | " + " | ".join(f"{row[0]:.3f}" for row in found) + f" | {ratio:.3f} | "
                     + " | ".join(f"{row[1]:.3f} / {row[2]:.3f}" for row in found) + " |")

    # Describe the cases
    lines += [
        "",
        "## What each part of the bias buys",
        "",
        "Each case takes one part of the bias away from a copy of the design point, or changes one size, and runs "
        f"the op bench at {' and '.join(CASE_CORNERS)}. Without the feed cascode, mfeed has its drain on pb again, "
        "and mfc, the stack xmcs1 and xmcs2 and xrcas are gone. Without xmic1, xmid has its drain on ninv again. "
        "The old PMOS unit is 2 um by 0.5 um on one finger. A topology case edits the netlist lines by their exact "
        "text and stops with the line's text when the netlist does not hold it. The size cases (a) to (c) are those "
        "of the earlier study. Note that the mirror unit of (a) also sizes mfc and the cascode-gate stack, and that "
        "(b) now halves the width of the PMOS unit, whose length is already 1 um. Sizes are in um.",
        "",
        "The sink headroom is the VDS of the first CE emitter sink (v(xdut.ece)) minus its VDSAT "
        "(@n.xdut.xcore.xmsce1.nsg13_lv_nmos[vdss]) at ss_cold.",
        "",
        "| change | run | kind | idd ss_cold mA | idd ff_hot mA | ff_hot/ss_cold | sink VDS-VDSAT ss_cold mV |",
        "|---|---|---|---|---|---|---|",
    ]
    case_points = context["case_points"]
    for case, change, kind, _, _ in CASES:
        cold, hot = results[case]["ss_cold"], results[case]["ff_hot"]
        lines.append(f"| {change} | `{case}` | {kind} | {cold['idd_ma']:.2f} | {hot['idd_ma']:.2f} | "
                     f"{hot['idd_ma'] / cold['idd_ma']:.3f} | {headroom_mv(cold):.0f} |")
    lines += [
        "",
        "The table below gives, for the same runs, how much the copy/drawn ratio of each stage moves from ss_cold "
        "to ff_hot (its ratio at ff_hot over its ratio at ss_cold).",
        "",
        "| run | " + " | ".join(stage_names) + " |",
        "|---|" + "---|" * len(stage_names),
    ]
    moves = {}
    for case, _, _, _, _ in CASES:
        cold = ratios(case_points[case], results[case]["ss_cold"])
        hot = ratios(case_points[case], results[case]["ff_hot"])
        moves[case] = {stage: hot[stage][0] / cold[stage][0] for stage in stage_names}
        lines.append(f"| `{case}` | " + " | ".join(f"{moves[case][stage]:.3f}" for stage in stage_names) + " |")
    idd_spread = {case: results[case]["ff_hot"]["idd_ma"] / results[case]["ss_cold"]["idd_ma"]
                  for case, _, _, _, _ in CASES}
    lines += [
        "",
        f"The feed cascode holds the mref -> mfeed stage to a move of {moves['base']['mref -> mfeed']:.3f}, "
        f"against {moves['no_feed_cascode']['mref -> mfeed']:.3f} without it, and the supply current spreads by "
        f"{idd_spread['base']:.3f} with it against {idd_spread['no_feed_cascode']:.3f} without. xmic1 holds the "
        f"mid -> min stage to {moves['base']['mid -> min']:.3f}, against "
        f"{moves['no_inverter_triode']['mid -> min']:.3f} without it (supply-current spread "
        f"{idd_spread['no_inverter_triode']:.3f}). The PMOS unit of 8 um by 1 um on two fingers holds mpd -> mpi to "
        f"{moves['base']['mpd -> mpi']:.3f}, against {moves['old_pmos_unit']['mpd -> mpi']:.3f} with the old unit "
        f"(supply-current spread {idd_spread['old_pmos_unit']:.3f}).",
    ]

    # Describe the saturation check
    corners = context["saturation_corners"]
    rows_found = context["saturation_rows"]
    labels = STACKED
    lines += [
        "",
        "## Saturation of the bias devices (run `base`)",
        "",
        "The table gives VDS minus VDSAT in mV, from @n.xdut.INSTANCE.MODEL[vds] and [vdss] of the op run, for the "
        "first unit of every stacked bias device. PMOS values are taken by magnitude. The corners are ss_cold, "
        f"ff_hot_low and the {len(corners) - len(SATURATION_CORNERS)} crossings of {CONFIG} at the high reference "
        "current (their names end in iref_high). The check is astavi.bias.saturation_misses, which counts a missing "
        "or non-finite value as a miss.",
        "",
        "| corner | " + " | ".join(name(label) for label in labels) + " |",
        "|---|" + "---|" * len(labels),
    ]
    for corner in corners:
        cells_text = []
        for label in labels:
            vds, vdsat = rows_found[(corner, name(label))]
            usable = vds is not None and vdsat is not None and math.isfinite(vds) and math.isfinite(vdsat)
            cells_text.append(f"{1e3 * (vds - vdsat):.0f}" if usable else "missing")
        lines.append(f"| {corner} | " + " | ".join(cells_text) + " |")
    lines.append("")
    misses = context["misses"]
    others = {key: value for key, value in rows_found.items() if key[1] not in {name(label) for label in BY_DESIGN}}
    tightest = bias.saturation_misses(others, margin=math.inf)
    if not misses and tightest:
        corner, device, value = tightest[0]
        lines += [f"Every device other than xmic1 keeps its VDS above its VDSAT at these corners. The least margin "
                  f"among them is {1e3 * value:.0f} mV, on {device} at {corner}.", ""]
    for device in dict.fromkeys(miss[1] for miss in misses):
        label = next(item for item in STACKED if name(item) == device)
        found = sorted((miss for miss in misses if miss[1] == device), key=lambda miss: corners.index(miss[0]))
        unread = [miss[0] for miss in found if miss[2] is None]
        triode = [miss for miss in found if miss[2] is not None]
        if unread:
            lines += [f"The op run printed no usable VDS or VDSAT of {device} at {', '.join(unread)}, so the "
                      "check counts it as a miss there.", ""]
        if triode:
            costs = []
            for corner, _, value in triode:
                costs += [f"{corner} ({1e3 * value:.0f} mV), where {stage} copies "
                          f"{per_corner[corner][stage][0]:.3f} of its drawn ratio against "
                          f"{per_corner['tt'][stage][0]:.3f} at tt" for stage in stages_of(label, point)]
            lines += [f"{device} is in triode at " + ", and at ".join(costs) + ".", ""]

    # Describe the device that runs in triode on purpose
    inverter = "mid -> min"
    triode_corners = [corner for corner in corners
                      if any(miss[0] == corner and miss[2] is not None for miss in context["by_design"])]
    lines.append(
        "xmic1 has its gate at vdd and is in triode by design wherever vdd gives it more gate drive than its "
        f"current needs, here at {len(triode_corners)} of the {len(corners)} corners of the table"
        + (f" ({', '.join(triode_corners)})" if triode_corners else "") + ". In triode it works as a small "
        "resistor between ninv and the drain of xmid, elsewhere as a cascode. In both states it takes part of the "
        "VGS of xmid off its VDS, so xmid sits nearer the VDS of the inverter NMOS xmin. The table below shows this "
        "at the corners of the cases, against the run `no_inverter_triode`, where xmid has its drain on ninv.")
    lines += [
        "",
        "| corner | xmic1 VDS-VDSAT mV | xmid VGS V | xmid VDS V | xmin VDS V | mid -> min copy/drawn | "
        "without xmic1 |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CASE_CORNERS:
        figures = base[corner]
        without = ratios(case_points["no_inverter_triode"], results["no_inverter_triode"][corner])
        lines.append(f"| {corner} | {1e3 * (figures['ic_vds'] - figures['ic_vdss']):.0f} | "
                     f"{abs(figures['id_vds']) + abs(figures['ic_vds']):.3f} | {abs(figures['id_vds']):.3f} | "
                     f"{abs(figures['in_vds']):.3f} | {per_corner[corner][inverter][0]:.3f} | "
                     f"{without[inverter][0]:.3f} |")
    lines.append("")
    if triode_corners:
        copied = [per_corner[corner][inverter][0] for corner in triode_corners]
        lost = any(miss[1] == "xmid" and miss[0] in triode_corners for miss in misses)
        held = "does not stay in saturation" if lost else "stays in saturation"
        lines.append(f"Where xmic1 is in triode, xmid {held} and the inverter stage copies "
                     f"{span(copied, '{:.3f}')} of its drawn ratio, against {per_corner['tt'][inverter][0]:.3f} "
                     "at tt.")
        lines.append("")

    # Describe the reference-source runs
    batch = context["batch"]
    source_ops = context["source_ops"]
    lines += [
        "## A reference source fed from vdd",
        "",
        "The benches drive the iref port from an ideal current source. To see whether the block can take its "
        f"reference from an on-chip source fed from vdd, the study replaces the line `{IDEAL_SOURCE}` of the op, ac, "
        "noise and sp benches by a 1:1 PMOS mirror. Its diode and its copy are each "
        f"{SOURCE_UNITS} of the design point's PMOS units ({point['pmos_unit']['w']:g} um by "
        f"{point['pmos_unit']['l']:g} um on {point['pmos_unit']['ng']} fingers), written as repeated instances. An "
        "ideal sink of iref_nom*iref_scale pulls the diode, and the copy's drain sits on irefs, so viref still "
        "measures what reaches the port. The mirror has its own supply at vdd, so idd stays the block current plus "
        f"the current delivered into iref. The edited benches are kept in {folder}/benches/mirror.",
        "",
        "The four benches run through astavi.simulate at each corner, with the design point as the one candidate of "
        "each batch, once on the bare schematic and once with the wiring allowance of the [sizing] section of "
        f"{SPEC} ({context['wiring_text']}). The delivered current and the VDS-VDSAT of the source's first copy unit "
        "(xmsc1) come from a separate op run of the same netlist, kept in "
        f"{folder}/source_SOURCE_NETLIST/CORNER. The misses column names the rows of the specification that a run "
        "misses among those that the table shows.",
        "",
        "| corner | source | netlist | iref delivered uA | copy VDS-VDSAT mV | "
        + " | ".join(heading for _, heading, _ in SOURCE_COLUMNS) + " | misses |",
        "|---|---|---|---|---|" + "---|" * len(SOURCE_COLUMNS) + "---|",
    ]
    for corner in SOURCE_CORNERS:
        for source in SOURCES:
            for allowance in ALLOWANCES:
                op = source_ops[(source, allowance)][corner]
                figures = batch[(source, allowance)][corner]
                copy_headroom = (f"{1e3 * (abs(op['src_vds']) - abs(op['src_vdss'])):.0f}"
                                 if source == "mirror" else "no device")
                missed = spec_misses(figures, rows)
                lines.append(f"| {corner} | {source} | {allowance} | {op['iref_ua']:.2f} | {copy_headroom} | "
                             + " | ".join(form.format(figures[figure]) for figure, _, form in SOURCE_COLUMNS)
                             + f" | {', '.join(missed) if missed else 'none'} |")
    lines += ["", *reading(context), ""]

    # Say what was not run
    lines += [
        "## What was run and what was not",
        "",
        f"Only the op bench ran for the design point and the cases, the design point at {len(context['base_corners'])} "
        f"corners ({', '.join(context['base_corners'])}) and each case at {' and '.join(CASE_CORNERS)}. The ac, sp "
        "and noise benches ran only for the reference sources, at "
        f"{', '.join(SOURCE_CORNERS)}. The tran and twotone benches, mismatch samples, the other corners and "
        f"crossings of {CONFIG}, and the extracted netlist were not run, so this document says nothing about the "
        "gain, matching or noise of a case, nor about the transient figures of either source. The saturation check "
        "covers the first unit of each stacked bias device, not the inverter, the buffers or the HBTs.",
    ]
    return "\n".join(lines) + "\n"


def reading(context):
    """Sentences that compare the mirror source with the ideal one"""
    batch, source_ops, point = context["batch"], context["source_ops"], context["point"]
    keys = [(allowance, corner) for allowance in ALLOWANCES for corner in SOURCE_CORNERS]
    mirror = {key: source_ops[("mirror", key[0])][key[1]] for key in keys}
    delivered = [mirror[key]["iref_ua"] / source_ops[("ideal", key[0])][key[1]]["iref_ua"] for key in keys]
    shifts = {figure: max(abs(batch[("mirror", allowance)][corner][figure]
                              - batch[("ideal", allowance)][corner][figure]) for allowance, corner in keys)
              for figure, _, _ in SOURCE_COLUMNS}
    copies = [1e3 * (abs(mirror[key]["src_vds"]) - abs(mirror[key]["src_vdss"])) for key in keys]
    sentences = [
        f"The mirror delivers {span(delivered, '{:.4f}')} times the current of the ideal source (nominal "
        f"{point['block']['iref_ua']:g} uA times iref_scale) at these corners, on both netlists. Its copy sits at the "
        f"iref headroom ({span([abs(mirror[key]['src_vds']) for key in keys], '{:.3f}')} V) while its diode sits "
        f"at its own VGS ({span([abs(mirror[key]['srcd_vds']) for key in keys], '{:.3f}')} V), so the copy carries "
        "a little more than its diode.",
        f"The copy {'stays in' if min(copies) > 0 else 'leaves'} saturation, with a VDS-VDSAT of "
        f"{span(copies, '{:.0f}')} mV.",
        f"Against the ideal source, the mirror moves idd by at most {shifts['op.idd_ma']:.3f} mA, the iref headroom "
        f"by at most {1e3 * shifts['op.iref_headroom_v']:.1f} mV, S11 by at most {shifts['sp.s11_max_db']:.2f} dB, "
        f"the gain by at most {shifts['sp.gain_min_db']:.2f} dB and the noise figure by at most "
        f"{shifts['noise.nf_max_db']:.2f} dB, on either netlist.",
    ]
    missed = sorted({row for key in batch for corner in SOURCE_CORNERS
                     for row in spec_misses(batch[key][corner], context["rows"])})
    if missed:
        sentences.append(f"The runs miss the rows {', '.join(missed)} of the specification, as the table shows.")
    else:
        sentences.append("No run misses a row of the specification among the figures that the table shows.")
    return [" ".join(sentences)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point (TOML)")
    parser.add_argument("out", help="markdown document to write")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--folder", default="build/studies/current_spread", help="run folders")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = ".venv/bin/python studies/current_spread.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    # Read the design point, the corners, the options and the specification
    try:
        base = design.load(args.design)
        known = config.by_name(CONFIG)
        options = config.read_toml(CONFIG).get("spice", {}).get("options", "")
        spec_rows = config.rows(CONFIG)
        wiring = simulate.wiring_allowance(config.read_toml(SPEC)["sizing"])
    except (design.DesignError, config.ConfigError, KeyError) as error:
        print(f"current_spread: {error}", file=sys.stderr)
        return 1
    high = tuple(corner for corner in known if corner.endswith(HIGH_REFERENCE))
    saturation_corners = SATURATION_CORNERS + high
    base_corners = tuple(dict.fromkeys(STAGE_CORNERS + saturation_corners))
    missing = [corner for corner in base_corners + SOURCE_CORNERS if corner not in known]
    if missing:
        print(f"current_spread: {CONFIG} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1
    for row in ("iref_headroom", "supply_current"):
        if row not in spec_rows:
            print(f"current_spread: {CONFIG} has no row {row}", file=sys.stderr)
            return 1

    # Write every netlist and bench copy before the first run
    folder = Path(args.folder)
    try:
        built = {case: cells(base, case, sizes, edit) for case, _, _, sizes, edit in CASES}
        for part in [case for case, _, _, _, _ in CASES] + ["benches", "batch"] + [
                f"source_{source}_{allowance}" for source in SOURCES for allowance in ALLOWANCES]:
            if (folder / part).exists():
                shutil.rmtree(folder / part)
        bench_folders = write_benches(base, folder / "benches")
        source_cells = {allowance: simulate.cells([base], wiring if allowance == "wiring" else None)[0]
                        for allowance in ALLOWANCES}
    except (StudyError, OSError) as error:
        print(f"current_spread: {error}", file=sys.stderr)
        return 1
    print(f"current_spread: {len(CASES)} cases, the design point at {len(base_corners)} corners and two reference "
          f"sources at {len(SOURCE_CORNERS)} from {args.design}, {args.jobs} ngspice at once, runs in {folder}",
          flush=True)

    # List the op runs: the design point, the cases and the sources
    shared = [f"{label}_{figure}" for label in SHARED for figure in ("ids", "vds")]
    jobs = {}
    for corner in base_corners:
        jobs[("base", corner)] = (built["base"][1], OP_BENCH, prints(STACKED + ("in", "bce")) + SINK_VDSAT, (),
                                  BASE_FIGURES + tuple(shared))
    for case, _, _, _, _ in CASES[1:]:
        for corner in CASE_CORNERS:
            jobs[(case, corner)] = (built[case][1], OP_BENCH, prints(SHARED) + SINK_VDSAT, built[case][2],
                                    OP_FIGURES + tuple(shared))
    source_prints = {"ideal": [], "mirror": ["* Print the VDS and VDSAT of the source's copy and the VDS of its diode",
                                             f"let src_vds = @n.xmsc1.{PMOS}[vds]",
                                             f"let src_vdss = @n.xmsc1.{PMOS}[vdss]",
                                             f"let srcd_vds = @n.xmsd1.{PMOS}[vds]",
                                             "print src_vds src_vdss srcd_vds"]}
    source_figures = {"ideal": ("iref_ua",), "mirror": ("iref_ua", "src_vds", "src_vdss", "srcd_vds")}
    for source in SOURCES:
        for allowance in ALLOWANCES:
            for corner in SOURCE_CORNERS:
                jobs[(f"source_{source}_{allowance}", corner)] = (
                    source_cells[allowance], bench_folders[source] / "op.sp", source_prints[source], (),
                    source_figures[source])

    # Run the op runs, at most jobs at once
    results = {}
    done = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for (case, corner), (cells_text, bench, printed, bench_edits, required) in jobs.items():
            try:
                text = op_deck(f"op bench, run {case}", bench, known[corner], options, printed, bench_edits)
            except StudyError as error:
                print(f"current_spread: FAIL run {case}: {error}", file=sys.stderr)
                return 1
            futures[pool.submit(run, f"run {case} at {corner}", folder / case / corner, cells_text, text,
                                required)] = (case, corner)
        for future in as_completed(futures):
            case, corner = futures[future]
            try:
                figures = future.result()
            except StudyError as error:
                pool.shutdown(wait=True, cancel_futures=True)
                print(f"current_spread: FAIL {error}", file=sys.stderr)
                return 1
            results.setdefault(case, {})[corner] = figures
            done += 1
            text = f"idd {figures['idd_ma']:.2f} mA" if "idd_ma" in figures else ""
            print(f"current_spread: {done}/{len(jobs)} {case} at {corner}: {text} iref {figures['iref_ua']:.3f} uA",
                  flush=True)

    # Check the saturation of every stacked device
    rows_found = saturation_rows(results["base"], saturation_corners)
    expected = [(corner, name(label)) for corner in saturation_corners for label in STACKED]
    misses = bias.saturation_misses(rows_found, by_design=tuple(name(label) for label in BY_DESIGN),
                                    expected=expected)
    by_design = bias.saturation_misses({key: value for key, value in rows_found.items()
                                        if key[1] in {name(label) for label in BY_DESIGN}})
    for corner, device, value in misses:
        shown = "no usable value" if value is None else f"VDS-VDSAT {1e3 * value:.0f} mV"
        print(f"current_spread: saturation miss {device} at {corner}: {shown}", flush=True)
    print(f"current_spread: {len(misses)} saturation misses, xmic1 in triode by design at {len(by_design)} of "
          f"{len(saturation_corners)} corners", flush=True)

    # Run the four benches with each source, bare and with the wiring allowance
    batch = {}
    for source in SOURCES:
        for allowance in ALLOWANCES:
            where = folder / "batch" / f"{source}_{allowance}"
            print(f"current_spread: batch runs of the {source} source, {allowance}, at {', '.join(SOURCE_CORNERS)}",
                  flush=True)
            try:
                runs = simulate.simulate([base], [known[corner] for corner in SOURCE_CORNERS], where,
                                         bench_folders[source], options,
                                         wiring=wiring if allowance == "wiring" else None, jobs=args.jobs)
            except simulate.SimulateError as error:
                print(f"current_spread: FAIL {source} source, {allowance}: {error}", file=sys.stderr)
                return 1
            found = {}
            for corner in SOURCE_CORNERS:
                done_run = runs.get((0, corner))
                if done_run is None or not done_run.complete:
                    problems = "no run" if done_run is None else "; ".join(done_run.problems) or "a figure is missing"
                    print(f"current_spread: FAIL {source} source, {allowance}, at {corner}: {problems}, see {where}",
                          file=sys.stderr)
                    return 1
                found[corner] = done_run.figures
                shown = ", ".join(f"{figure} {done_run.figures[figure]:.3f}" for figure, _, _ in SOURCE_COLUMNS)
                print(f"current_spread:   {corner}: {shown}", flush=True)
            batch[(source, allowance)] = found

    # Write the document
    context = {
        "command": command, "design": args.design, "options": options, "folder": folder, "point": base,
        "results": results, "base_corners": base_corners, "case_points": {case: built[case][0] for case in built},
        "saturation_corners": saturation_corners, "saturation_rows": rows_found, "misses": misses,
        "by_design": by_design, "batch": batch, "rows": spec_rows,
        "source_ops": {(source, allowance): results[f"source_{source}_{allowance}"]
                       for source in SOURCES for allowance in ALLOWANCES},
        "wiring_text": ", ".join(f"{femtofarads:g} fF on {net}" for net, femtofarads in wiring.items()),
    }
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(context))
    spread = results["base"]["ff_hot"]["idd_ma"] / results["base"]["ss_cold"]["idd_ma"]
    print(f"current_spread: base idd spread ff_hot/ss_cold {spread:.3f}; wrote {out} in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
