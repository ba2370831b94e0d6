"""rppd voltages of balun_lna against vmax"""
import argparse
import math
import re
import shlex
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from astavi import config, design, kit, netlist, simulate  # noqa: E402

CONFIG = "signoff/balun_lna.toml"
BENCHES = Path("benches")
OP_BENCH = BENCHES / "op.sp"
FOLDER = "build/studies/rppd_vmax"

# The kit's resistor, its model kind and the model's parameter
RESISTOR, MODEL, PARAMETER = "rppd", "r3_cmc", "vmax"
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")
MODEL_SOURCE = Path("ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va")

# Usage checks that r3_cmc declares beside vmax
CHECKS = ("lmax", "wmax", "jmax")

# Internal body ends of r3_cmc, which its vmax check compares with the control node
INTERNAL = ("i1", "i2")
GROUND = ("0", "gnd")

WARNING = re.compile(r"WARNING: V\((i[12]),c\) voltage is greater than specified by vmax")
WARNED = re.compile(r"OSDI\(debug\) (\S+): WARNING: V\(i[12],c\) voltage is greater than specified by vmax")
STEPPING = re.compile(r"^Note: (Starting .*stepping|.*stepping completed)")
ANALYSIS = re.compile(r"^Doing analysis at TEMP")

# Supply current that both the op bench and the batch print, to compare their operating points
SUPPLY = "idd_ma"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


class StudyError(Exception):
    pass


def number(text, where):
    """A finite SPICE number with an optional scale suffix, or raise StudyError"""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise StudyError(f"{where}: {text.strip()!r} is not a number")
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text.strip()!r} is not finite")
    return value


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file ({what})")
    return path.read_text(errors="replace")


def model_file(models):
    """The model file that every resistor corner of the kit includes, from cornerRES.lib"""
    corners = Path(models) / "cornerRES.lib"
    text = read_text(corners, "the kit's resistor corners")
    included = set()
    for section in RES_SECTIONS:
        match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        if not match:
            raise StudyError(f"{corners}: no section {section}")
        files = re.findall(r"^\s*\.include\s+(\S+)", match[1], re.M | re.I)
        if len(files) != 1:
            raise StudyError(f"{corners}: section {section} includes {len(files)} files, not one")
        included.add(files[0].strip("'\""))
    if len(included) != 1:
        raise StudyError(f"{corners}: the resistor corners include different files {sorted(included)}")
    return Path(models) / included.pop()


def joined(text):
    """Lines with continuations joined and comments dropped"""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def card(path):
    """The rppd subcircuit of a model file: ports, its r3_cmc element, the model name and its parameters"""
    lines = joined(read_text(path, "the kit's resistor models"))
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{RESISTOR}\s", line, re.I)]
    if len(starts) != 1:
        raise StudyError(f"{path}: {len(starts)} subcircuits {RESISTOR}, not one")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise StudyError(f"{path}: subcircuit {RESISTOR} has no .ends")
    body = lines[starts[0]:end]
    ports = [word for word in body[0].split()[2:] if "=" not in word]

    # Find the one element line that names a model of kind r3_cmc
    models = {}
    for line in body:
        match = re.match(rf"\.model\s+(\S+)\s+{MODEL}\b(.*)", line, re.I)
        if match:
            models[match[1].lower()] = match[2]
    elements = [line.split() for line in body[1:] if not line.startswith(".")]
    found = [(words, word.lower()) for words in elements for word in words[1:] if word.lower() in models]
    if len(found) != 1:
        raise StudyError(f"{path}: {RESISTOR} has {len(found)} elements of a {MODEL} model, not one")
    words, model = found[0]
    nodes = words[1:[word.lower() for word in words].index(model)]

    # Read the model's parameters, name=value with spaces allowed around the sign
    text = re.sub(r"\s*=\s*", "=", models[model])
    parameters = {}
    for item in text.split():
        name, sign, value = item.partition("=")
        if not sign or not name:
            raise StudyError(f"{path}: model {model} has the garbled item {item!r}")
        parameters[name.lower()] = value
    return {"ports": [port.lower() for port in ports], "element": words[0].lower(),
            "nodes": [node.lower() for node in nodes], "model": model, "parameters": parameters}


def declared_default(text, name, where):
    """The default of a parameter that the Verilog-A source declares exactly once"""
    declared = re.findall(rf"^\s*`MP\w+\(\s*{name}\s*,\s*([^,]*),", text, re.M)
    if len(declared) != 1:
        raise StudyError(f"{where}: {len(declared)} declarations of the parameter {name}, not one")
    return number(declared[0], f"{where}: default of {name}")


def model_source(path):
    """The r3_cmc module's ports, the defaults of its usage checks, and every use of vmax besides its declaration

    Each use is (line, True when it is a test of an internal end against vmax that only issues a warning).
    """
    text = read_text(path, f"the {MODEL} model source")
    module = re.search(rf"^\s*module\s+{MODEL}\s*\(([^)]*)\)", text, re.M)
    if not module:
        raise StudyError(f"{path}: no module {MODEL}")
    ports = [port.strip() for port in module[1].split(",")]
    defaults = {name: declared_default(text, name, path) for name in (PARAMETER,) + CHECKS}

    # Find every statement that names vmax, apart from its declaration
    lines = [re.sub(r'"[^"]*"', '""', line.split("//")[0]).strip() for line in text.splitlines()]
    uses = []
    for index, line in enumerate(lines):
        if not re.search(rf"\b{PARAMETER}\b", line) or line.startswith("`MP"):
            continue
        following = next((later for later in lines[index + 1:] if later and later != "begin"), "")
        warning = bool(re.fullmatch(rf"if\s*\(\s*abs\(\s*Vc[12]\s*\)\s*>\s*{PARAMETER}\s*\)\s*(begin)?", line)
                       and following.startswith("$warning"))
        uses.append((line, warning))
    return ports, defaults, uses


def read_vmax(model_path, source_path):
    """vmax of the kit's rppd, from its model card or else the r3_cmc default, with where it came from

    Also the rppd port that r3_cmc takes as its control node nc and the element's name.
    """
    found = card(model_path)
    ports, defaults, uses = model_source(source_path)
    default = defaults[PARAMETER]
    if "nc" not in ports or len(ports) != len(found["nodes"]):
        raise StudyError(f"{source_path}: module {MODEL} has ports {ports}, which do not fit the element "
                         f"{found['element']} of {model_path}")
    control = found["nodes"][ports.index("nc")]
    if control not in found["ports"]:
        raise StudyError(f"{model_path}: the control node {control} of {found['element']} is no port of {RESISTOR}")
    if PARAMETER in found["parameters"]:
        value = number(found["parameters"][PARAMETER], f"{model_path}: {PARAMETER} of model {found['model']}")
        where = f"the model card {found['model']}"
    else:
        value, where = default, f"the {MODEL} default, since the model card {found['model']} sets no {PARAMETER}"
    if value <= 0:
        raise StudyError(f"{model_path}: {PARAMETER} is {value}, not positive")
    return {"vmax": value, "from_card": PARAMETER in found["parameters"], "where": where, "defaults": defaults,
            "uses": uses, "model": found["model"], "element": found["element"],
            "control": found["ports"].index(control), "set": sorted(found["parameters"])}


def subcircuits(text):
    """{name: (ports, instance lines)} of a netlist"""
    found, current = {}, None
    for line in joined(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def instance(words):
    """Name, nodes and cell of an instance line"""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def resistors(cells_text, bench_text, control, element, top="xdut"):
    """Every rppd under the bench's instance top, as dicts with ngspice names of its nodes"""
    cells = subcircuits(cells_text)
    tops = [words for words in (line.lower().split() for line in bench_text.splitlines()) if words and words[0] == top]
    if len(tops) != 1:
        raise StudyError(f"the op bench has {len(tops)} instances {top}, not one")
    found = []

    def walk(words, prefix, mapping):
        name, nodes, cell = instance(words)
        ports, lines = cells[cell]
        if len(ports) != len(nodes):
            raise StudyError(f"{prefix}{name}: {len(nodes)} nodes on {cell}, which has {len(ports)} ports")
        path = f"{prefix}{name}"
        inner = {port: resolve(node, prefix, mapping) for port, node in zip(ports, nodes)}
        for line in lines:
            child, child_nodes, child_cell = instance(line)
            if child_cell in cells:
                walk(line, f"{path}.", inner)
            elif child_cell == RESISTOR:
                if len(child_nodes) != 3:
                    raise StudyError(f"{path}.{child}: {len(child_nodes)} nodes on {RESISTOR}, not 3")
                named = [resolve(node, f"{path}.", inner) for node in child_nodes]
                substrate = named[control]
                ends = [node for index, node in enumerate(named) if index != control]
                device = f"n.{path}.{child}.{element}"
                found.append({"name": f"{path}.{child}", "label": child, "cell": cell,
                              "local": [node for index, node in enumerate(child_nodes) if index != control],
                              "ends": ends, "substrate": substrate,
                              "internal": [f"{device}#{node}" for node in INTERNAL]})

    walk(tops[0], "", {})
    if not found:
        raise StudyError(f"no {RESISTOR} under {top}")
    return found


def resolve(node, prefix, mapping):
    return mapping[node] if node in mapping else f"{prefix}{node}"


def points(resistor):
    """The nodes of a resistor that are compared with its substrate: both ends and both internal ends"""
    return resistor["ends"] + resistor["internal"]


def op_deck(corner, options, bench_text, nodes, devices):
    """The op bench at one corner, with the voltage of every node and the vmax that ngspice reads of every device"""
    lines = bench_text.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise StudyError(f"{OP_BENCH}: no .control block")
    body = lines[1:]
    end = body.index(".endc")
    extra = ["* Print every rppd node and the vmax of every rppd"]
    for index, node in enumerate(nodes):
        extra += [f"let rppd_node_{index} = v({node})", f"print rppd_node_{index}"]
    for device in devices:
        extra += [f"echo rppd_vmax_model {device}", f"showmod {device} : {PARAMETER}"]
    head = [f"* rppd_vmax: op at {corner['name']}"] + kit.corner_lines(corner, options) + [".include cells.spice"]
    return "\n".join(head + body[:end] + extra + body[end:]) + "\n"


def reported_vmax(text, devices, where):
    """{device: vmax} from the showmod lines after each device's marker, or raise StudyError"""
    found, current = {}, None
    for line in text.splitlines():
        marker = re.match(r"^rppd_vmax_model (\S+)\s*$", line.strip())
        if marker:
            current = marker[1]
            continue
        words = line.split()
        if current and len(words) == 2 and words[0] == PARAMETER:
            if current in found:
                raise StudyError(f"{where}: ngspice showed {PARAMETER} of {current} twice")
            found[current] = number(words[1], f"{where}: {PARAMETER} of {current}")
            current = None
    missing = [device for device in devices if device not in found]
    if missing:
        raise StudyError(f"{where}: ngspice showed no {PARAMETER} of {', '.join(missing)}")
    return found


def voltage(voltages, node, where):
    """A node's voltage, zero only for the ground node, or raise StudyError"""
    if node in GROUND:
        return 0.0
    value = voltages.get(node)
    if value is None:
        raise StudyError(f"{where}: no voltage of {node}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: the voltage of {node} is {value!r}, not a finite number")
    return float(value)


def greatest(resistor, voltages, where):
    """(voltage, node) of the node of a resistor that sits farthest from its substrate"""
    substrate = voltage(voltages, resistor["substrate"], where)
    found = [(voltage(voltages, node, where) - substrate, node) for node in points(resistor)]
    return max(found, key=lambda pair: abs(pair[0]))


def exceeded(value, vmax):
    """True when a voltage is past vmax, as r3_cmc tests it"""
    if not math.isfinite(value) or not math.isfinite(vmax):
        raise StudyError(f"cannot compare {value!r} with vmax {vmax!r}")
    return abs(value) > vmax


def worst_corner(by_corner, what):
    """(corner, voltage) with the greatest magnitude, the first corner on a tie"""
    if not by_corner:
        raise StudyError(f"{what}: no corner")
    for corner, value in by_corner.items():
        if value is None or not math.isfinite(value):
            raise StudyError(f"{what}: no usable voltage at {corner}")
    best = None
    for corner, value in by_corner.items():
        if best is None or abs(value) > abs(best[1]):
            best = (corner, value)
    return best


def warnings(text):
    """Count the vmax warnings of a log, those before the last stepping note of their analysis and the devices named"""
    chunks = [[]]
    for line in text.splitlines():
        if ANALYSIS.match(line.strip()):
            chunks.append([])
        chunks[-1].append(line)
    total, before, named = 0, 0, set()
    for index, chunk in enumerate(chunks):
        notes = [number for number, line in enumerate(chunk) if STEPPING.match(line.strip())]
        stepping = notes[-1] if notes and index > 0 else -1
        for number, line in enumerate(chunk):
            count = len(WARNING.findall(line))
            total += count
            if number < stepping:
                before += count
            named.update(match[1] for match in WARNED.finditer(line))
    devices = sorted({name.rsplit(".", 1)[0].removeprefix("n.") for name in named})
    return {"total": total, "before": before, "devices": devices}


def run_op(folder, cells_text, deck_text, nodes, devices, where):
    """One op run: the voltages of nodes, the vmax of devices and the warnings of its log"""
    try:
        result = kit.run_deck(folder, cells_text, deck_text, where)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    names = [f"rppd_node_{index}" for index in range(len(nodes))]
    try:
        printed = kit.printed(result.stdout, names + [SUPPLY], f"{where} ({folder / 'run.log'})")
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    voltages = {node: printed[name] for node, name in zip(nodes, names)}
    shown = reported_vmax(result.stdout, devices, f"{where} ({folder / 'run.log'})")
    return voltages, shown, warnings(result.stdout + "\n" + result.stderr), printed[SUPPLY]


def run_batches(point, corners, options, folder):
    """The project's batch of the design point at each corner, one ngspice process at a time, as {corner: counts}"""
    logs = {}

    def runner(batch, deck_name, timeout):
        text, code = simulate.ngspice_batch(batch, deck_name, timeout)
        logs.setdefault(batch.parent.name, []).append(text)
        return text, code

    try:
        runs = simulate.simulate([point], corners, folder, BENCHES, options, jobs=1, runner=runner)
    except simulate.SimulateError as error:
        raise StudyError(f"batch runs: {error}") from None
    found = {}
    for corner in corners:
        name = corner["name"]
        run = runs.get((0, name))
        if run is None or not run.complete or name not in logs:
            problems = "no run" if run is None else "; ".join(run.problems) or "a figure is missing"
            raise StudyError(f"batch run at {name}: {problems}, see {folder / name}")
        counts = [warnings(text) for text in logs[name]]
        found[name] = {"idd": run.figures[f"op.{SUPPLY}"], "total": sum(count["total"] for count in counts),
                       "before": sum(count["before"] for count in counts),
                       "devices": sorted({device for count in counts for device in count["devices"]})}
    return found


def volts(value):
    return f"{value:.3f}"


def vmax_paragraphs(vmax, count):
    """What vmax is and what the model does with it, from the model card and the source"""
    value, defaults = vmax["vmax"], vmax["defaults"]
    if vmax["from_card"]:
        origin = f"The kit's rppd model card ({vmax['model']}) sets {PARAMETER} to {value:.3g} V."
    else:
        origin = (f"The kit's rppd model card ({vmax['model']}) sets no {PARAMETER}, so {PARAMETER} keeps the "
                  f"{MODEL} default of {value:.3g} V that the model's Verilog-A source in the kit declares.")
    origin += f" ngspice reported the same value for each of the {count} instances in every op run of this study."

    others = [line for line, warning in vmax["uses"] if not warning]
    if vmax["uses"] and not others:
        effect = (f"The model only warns. Besides its declaration, the source names {PARAMETER} in "
                  f"{len(vmax['uses'])} statements. Each compares the magnitude of V(i1,c) or V(i2,c) with "
                  f"{PARAMETER} and issues a warning, after the currents of the static evaluation have been computed. "
                  f"{PARAMETER} enters no equation, so the model computes the same currents and charges on either "
                  "side of it. The variables vmax_a, vmax_p and vmax_b of the same source are other quantities (the "
                  "voltages where the diode currents are linearized).")
    else:
        effect = (f"Besides its declaration, the source names {PARAMETER} in {len(vmax['uses'])} statements, and "
                  f"{len(others)} of them are not a warning on V(i1,c) or V(i2,c) ({'; '.join(others) or 'none'}). "
                  "This study does not interpret them.")

    unset = [name for name in CHECKS if name not in vmax["set"]]
    checks = ", ".join(f"{name} {defaults[name]:.3g} {'A/um' if name == 'jmax' else 'um'}" for name in unset)
    if not vmax["from_card"] and value >= 1e6:
        meaning = (f"The source describes {PARAMETER} as the maximum voltage with respect to the control node and "
                   "declares it beside the other usage checks of the model"
                   + (f", which the kit's card also leaves at their defaults ({checks})" if checks else "")
                   + f". A default of {value:.3g} V stands for no limit, so {PARAMETER} as the kit sets it states "
                   "neither a range where the model holds nor a rating of the device.")
    else:
        meaning = (f"The source describes {PARAMETER} as the maximum voltage with respect to the control node. The "
                   "kit's card does not say whether its value bounds the model or rates the device.")
    meaning += (" The kit's process specification (SG13G2 Process Specification, Rev. 1.2, section 2.8, Rppd) gives "
                "no voltage limit for rppd either. The only rating that it gives is a maximum current density.")
    return [origin, effect, meaning]


def reading(context):
    """Sentences on whether the resistors stay inside vmax and where the warnings come from"""
    vmax, rows, batch = context["vmax"]["vmax"], context["rows"], context["batch"]
    past = [row for row in rows if row["exceeded"]]
    top = max(rows, key=lambda row: abs(row["voltage"]))
    paragraphs = []
    if past:
        worst = max(past, key=lambda row: abs(row["voltage"]))
        paragraphs.append(
            f"{len(past)} resistors are past {PARAMETER} at their worst corner "
            f"({', '.join(row['resistor']['label'] for row in past)}). The worst is {worst['resistor']['label']} at "
            f"{worst['corner']}, {volts(abs(worst['voltage']) - vmax)} V past it. This is a finding of the design "
            f"point. To stay inside {PARAMETER}, both ends of each of these resistors must sit within {vmax:.3g} V "
            f"of vss. For a resistor tied to vdd that means a supply of at most {vmax:.3g} V, and for any other it "
            "means a node lower in its stack, each at the cost of the headroom that the node gives its stage.")
    else:
        reach = sum(math.isclose(abs(row["voltage"]), abs(top["voltage"]), abs_tol=1e-6) for row in rows)
        paragraphs.append(
            f"No rppd is past {PARAMETER} at any corner. The greatest voltage is {volts(top['voltage'])} V, which "
            f"{reach} resistors reach (the first is {top['resistor']['label']} at {top['corner']}), against a "
            f"{PARAMETER} of {vmax:.3g} V. The resistors "
            f"are therefore inside the range where the kit's model holds as far as {PARAMETER} goes, and this is no "
            "finding of the design.")

    warned = sum(count["total"] for count in batch.values())
    early = sum(count["before"] for count in batch.values())
    named = sorted({device.split(".")[-1] for count in batch.values() for device in count["devices"]})
    if warned:
        text = (f"The batch runs printed {warned} {PARAMETER} warnings. The model warns only when a body end sits "
                f"more than {vmax:.3g} V from the substrate, while every rppd node sits within "
                f"{volts(abs(top['voltage']))} V "
                "of vss at the operating point. The warnings therefore come from iterates that ngspice tried on its "
                f"way to the operating point, not from the operating point itself. The log agrees, since {early} of "
                "them fall inside an analysis before ngspice notes that its gmin or source stepping is complete. "
                f"The resistors named in them are {', '.join(named) if named else 'not legible'}.")
        if early != warned:
            text += (f" The other {warned - early} warnings fall in an analysis that needed no stepping, where the "
                     "log alone does not place them.")
        paragraphs.append(text)
    else:
        paragraphs.append(f"The batch runs printed no {PARAMETER} warning at these corners.")
    per_corner = context["per_corner"]
    names = [corner["name"] for corner in context["corners"]]
    op_warned = sum(per_corner[name]["warnings"] for name in names)
    shift = max(abs(batch[name]["idd"] - per_corner[name]["idd"]) for name in names)
    text = (f"The op runs of this study printed {op_warned} {PARAMETER} warnings. The op bench and the batch hold "
            "the same circuit lines in a different order, and their supply currents differ by at most "
            f"{1e6 * shift:.1f} nA at these corners, so both reach the same operating point.")
    if op_warned == 0 and warned:
        text += (" The study does not show why the first Newton pass of the op bench stays clear of the iterates "
                 "that make the batch warn.")
    paragraphs.append(text)
    return paragraphs


def document(context):
    """The markdown document of the study"""
    vmax, found, corners = context["vmax"], context["resistors"], context["corners"]
    rows, per_corner, batch, folder = context["rows"], context["per_corner"], context["batch"], context["folder"]
    names = [corner["name"] for corner in corners]
    if len(names) == context["known"]:
        at = f"every corner of {CONFIG} ({len(names)})"
    else:
        at = f"{len(names)} of the {context['known']} corners of {CONFIG} ({', '.join(names)})"
    dummies = [resistor["label"] for resistor in found if all(end in GROUND for end in resistor["ends"])]
    lines = [
        "# rppd voltages of balun_lna against vmax",
        "",
        f"balun_lna holds {len(found)} rppd resistors. Each is an instance of the kit's rppd subcircuit, whose body "
        f"is the {MODEL} model with the third terminal, the substrate tie on vss, as its control node. When you run "
        "the project's batch, ngspice can print many warnings such as "
        "`WARNING: V(i1,c) voltage is greater than specified by vmax` for these resistors. This document says what "
        "vmax bounds and compares the voltage of every rppd of the design point with it at every corner.",
        "",
        f"The document is written by studies/rppd_vmax.py from the design point {context['design']}. You can write "
        "it again from the project's root with `make study-vmax`, which runs the command below.",
        "",
        "```",
        context["command"],
        "```",
        "",
        f"Every run takes the corner libraries and the options (`.option {context['options']}`) of {CONFIG}. The op "
        f"runs are kept in {folder}/op/CORNER and the batch runs in {folder}/batch/CORNER.",
        "",
        "## What vmax bounds",
        "",
        f"In {MODEL}, V(i1,c) and V(i2,c) are the voltages of the internal nodes i1 and i2 against the control node "
        "(nc in the model's port list). The nodes i1 and i2 are the two ends of the resistor body, behind the "
        "contact resistance of terminals 1 and 2. The kit's rppd ties the control node to its third terminal, so in "
        "balun_lna these are the voltages of the body ends against vss.",
        "",
    ]
    for paragraph in vmax_paragraphs(vmax, len(found)):
        lines += [paragraph, ""]
    lines += [
        "## Voltage of each rppd",
        "",
        "The op bench (benches/op.sp) ran at each corner. For each rppd the study read both terminals and both "
        "internal body ends against the substrate terminal. The table gives the greatest magnitude over these four "
        "nodes and over the corners"
        + (f". The dummies ({', '.join(dummies)}) have every terminal on vss." if dummies else "."),
        "",
        "| resistor | cell | terminals | corner of the greatest | greatest V | vmax V | past vmax |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        resistor = row["resistor"]
        lines.append(f"| {resistor['label']} | {resistor['cell']} | {', '.join(resistor['local'])} | {row['corner']} "
                     f"| {volts(row['voltage'])} | {vmax['vmax']:.3g} | {'yes' if row['exceeded'] else 'no'} |")
    lines += [
        "",
        f"These figures come from the op runs ({folder}/op/CORNER/run.log) at {at}.",
        "",
        "## Each corner",
        "",
        "For each corner, the table gives the greatest rppd voltage against the substrate, the first resistor in "
        "netlist order that holds it and the number of resistors past vmax, from the op run. It also counts the "
        "vmax warnings in the log of the op run and in the log of the batch run (op, ac, noise and sp of the design "
        "point). The last "
        "column counts the batch's warnings that fall inside an analysis before ngspice notes that its gmin or "
        "source stepping is complete, that is while ngspice still searches for the operating point.",
        "",
        "| corner | greatest V | resistor | past vmax | op warnings | batch warnings "
        "| batch warnings before stepping ends |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in names:
        corner = per_corner[name]
        lines.append(f"| {name} | {volts(corner['greatest'])} | {corner['resistor']} | {corner['past']} | "
                     f"{corner['warnings']} | {batch[name]['total']} | {batch[name]['before']} |")
    lines += [
        "",
        f"These figures come from the op runs and from the batch runs ({folder}/batch/CORNER/run1/batch.log) at {at}.",
        "",
        "## Reading",
        "",
    ]
    for paragraph in reading(context):
        lines += [paragraph, ""]
    lines += [
        "## What was run and what was not",
        "",
        f"The study wrote the netlist of the design point with astavi netlist and ran the op bench at {at}. It then "
        "ran the project's batch (op, ac, noise and sp) of the design point alone at the same corners, only to count "
        "the warnings. ngspice ran one process at a time. The study read the kit's resistor corners, its rppd model "
        f"card and the {MODEL} Verilog-A source in the kit. The statement on the process specification comes from "
        "reading its rppd section, not from a run.",
        "",
        "The tran and twotone benches, mismatch samples and the extracted netlist were not run, so the signal swing "
        "on top of the operating point was not checked. The batch of many candidates that the refinement runs was "
        "not run. The current density of each rppd was not compared with the rating of the process specification.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point (TOML)")
    parser.add_argument("out", help="markdown document to write")
    parser.add_argument("--corners", nargs="+", help="corner names, every corner of the sign-off unless given")
    parser.add_argument("--folder", default=FOLDER, help="run folders")
    args = parser.parse_args(argv)
    command = ".venv/bin/python studies/rppd_vmax.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()

    try:
        # Read the design point, the corners and the options
        point = design.load(args.design)
        known = config.read(CONFIG)
        options = config.read_toml(CONFIG).get("spice", {}).get("options", "")
        by_name = {corner["name"]: corner for corner in known}
        missing = [name for name in args.corners or () if name not in by_name]
        if missing:
            raise StudyError(f"{CONFIG} has no corner {', '.join(missing)}")
        corners = [by_name[name] for name in args.corners] if args.corners else known

        # Read vmax from the kit
        models = kit.ngspice_folder() / "models"
        vmax = read_vmax(model_file(models), kit.root() / MODEL_SOURCE)
        print(f"rppd_vmax: {PARAMETER} {vmax['vmax']:.4g} V from {vmax['where']}", flush=True)

        # Write the netlist and find every rppd
        folder = Path(args.folder)
        written = netlist.write(point, folder / "netlist")
        cells_text = "".join(path.read_text() for path in written)
        bench_text = read_text(OP_BENCH, "the op bench")
        found = resistors(cells_text, bench_text, vmax["control"], vmax["element"])
        nodes = sorted({node for resistor in found for node in points(resistor) + [resistor["substrate"]]}
                       - set(GROUND))
        devices = [f"n.{resistor['name']}.{vmax['element']}" for resistor in found]
        print(f"rppd_vmax: {len(found)} rppd instances, {len(nodes)} nodes to read", flush=True)

        # Run the op bench at each corner, one ngspice process at a time
        results, per_corner = {}, {}
        for corner in corners:
            name = corner["name"]
            deck = op_deck(corner, options, bench_text, nodes, devices)
            voltages, shown, counted, idd = run_op(folder / "op" / name, cells_text, deck, nodes, devices,
                                                   f"op at {name}")
            differing = [device for device, value in shown.items()
                         if not math.isclose(value, vmax["vmax"], rel_tol=1e-5)]
            if differing:
                raise StudyError(f"op at {name}: ngspice reports {PARAMETER} {shown[differing[0]]:g} on "
                                 f"{differing[0]}, not the {vmax['vmax']:g} read from the kit")
            results[name] = {resistor["name"]: greatest(resistor, voltages, f"op at {name}, {resistor['name']}")
                             for resistor in found}
            values = [value for value, _ in results[name].values()]
            holder = max(found, key=lambda resistor: abs(results[name][resistor["name"]][0]))
            per_corner[name] = {"greatest": results[name][holder["name"]][0], "resistor": holder["label"],
                                "past": sum(exceeded(value, vmax["vmax"]) for value in values),
                                "warnings": counted["total"], "idd": idd}
            print(f"rppd_vmax: {name}: greatest {max(abs(value) for value in values):.3f} V, "
                  f"{per_corner[name]['past']} past vmax, {counted['total']} warnings", flush=True)

        # Pick each resistor's worst corner
        rows = []
        for resistor in found:
            corner, value = worst_corner({name: results[name][resistor["name"]][0] for name in results},
                                         resistor["name"])
            rows.append({"resistor": resistor, "corner": corner, "voltage": value,
                         "exceeded": exceeded(value, vmax["vmax"])})

        # Run the project's batch at each corner to count its warnings
        print(f"rppd_vmax: batch runs at {len(corners)} corners, one at a time", flush=True)
        batch = run_batches(point, corners, options, folder / "batch")
        for name, counts in batch.items():
            print(f"rppd_vmax: batch {name}: {counts['total']} warnings, {counts['before']} before stepping",
                  flush=True)
    except (StudyError, design.DesignError, config.ConfigError, kit.KitError) as error:
        print(f"rppd_vmax: FAIL {error}", file=sys.stderr)
        return 1

    # Write the document
    context = {"command": command, "design": args.design, "options": options, "folder": args.folder,
               "vmax": vmax, "resistors": found, "corners": corners, "known": len(known), "rows": rows,
               "per_corner": per_corner, "batch": batch}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(context))
    print(f"rppd_vmax: {sum(row['exceeded'] for row in rows)} of {len(rows)} resistors past vmax; wrote {out} in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
