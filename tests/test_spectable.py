"""Tests of the specification table"""
import hashlib
import math
import re
import shlex
import subprocess
import sys
import tomllib

import pytest

from astavi import config as config_module
from astavi import spectable
from conftest import ROOT

CONFIG = ROOT / "signoff" / "balun_lna.toml"
DOC = ROOT / "doc" / "spec_corners.md"
SPEC = ROOT / "specs" / "balun_lna.toml"
PAIR = ROOT / "tests" / "cases" / "spectable_pair"

LIMITS_TEXT = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iref_scale = 1.0}

[[spec]]
name = "loss"
figure = "sp.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"

[[spec]]
name = "tran_gain"
figure = "tran.gain_min_db"
min = 14
unit = "dB"

[[spec]]
name = "mu"
figure = "sp.mu_min"
min = 1

[[spec]]
name = "vce"
figure = "op.vce_max_v"
max = 1.5
unit = "V"

[[spec]]
name = "imbalance_mc"
figure = "sp.gain_imbalance_db"
max = 0.5
unit = "dB"
samples = 3
"""

CONFIG_TEXT = """include = "{limits}"
name = "small"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 85
params = {{iref_scale = 1.1}}
"""

# The mismatch samples of the small configuration, by sample number
SAMPLES = {1: 0.1, 2: 0.4, 3: 0.25}


@pytest.fixture
def small(tmp_path):
    """A small limits file and configuration, with the rows, corners and paths that the tests use"""
    limits = tmp_path / "small.limits.toml"
    limits.write_text(LIMITS_TEXT)
    config = tmp_path / "small.toml"
    config.write_text(CONFIG_TEXT.format(limits=limits))
    rows = {row["name"]: row for row in tomllib.loads(LIMITS_TEXT)["spec"]}
    corners = [corner["name"] for corner in config_module.read(config)]
    return {"config": config, "rows": rows, "corners": corners, "values": tmp_path / "values.csv",
            "out": tmp_path / "out.md"}


def inside(row, step=1.0):
    """A value inside a row's limit by step"""
    return row["max"] - step if "max" in row else row["min"] + step


def good_lines(small):
    """A line of values.csv for every corner row and every sample, all inside their limits"""
    lines = []
    for name, row in small["rows"].items():
        unit = row.get("unit", "")
        if name == "tran_gain":
            continue
        if "samples" in row:
            lines += [[name, f"{small['corners'][0]} sample {sample}", str(value), unit, "schematic"]
                      for sample, value in SAMPLES.items()]
        else:
            lines += [[name, corner, str(inside(row, 0.1 * (1 + index))), unit, "schematic"]
                      for index, corner in enumerate(small["corners"])]
    return lines


def write(path, lines, header="row,where,value,unit,netlist"):
    path.write_text("\n".join([header] + [",".join(line) for line in lines]) + "\n")
    return path


def set_value(lines, name, where, value):
    found = [line for line in lines if line[0] == name and line[1] == where]
    assert len(found) == 1, f"{name} at {where} is not once in the test's lines"
    found[0][2] = str(value)
    return lines


def flat(text):
    """Text with every run of white space as one space, since the page fills its paragraphs"""
    return " ".join(text.split())


def run_main(small, capsys):
    code = spectable.main([str(small["config"]), str(small["values"]), str(small["out"])])
    out, err = capsys.readouterr()
    print(out + err)
    return code, err


def table_cell(text, corner, name):
    """The cell of a row at a corner in the first table of a page"""
    lines = text.splitlines()
    head = next(line for line in lines if line.startswith("| corner |"))
    columns = [cell.strip() for cell in head.strip("|").split("|")]
    index = next(n for n, column in enumerate(columns) if column.split(" ")[0].rstrip(",") == name)
    line = next(line for line in lines if line.startswith(f"| {corner} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][index]


# Pick the worst of two corners

@pytest.mark.parametrize("name", ["loss", "gain"])
@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_of_two_corners(small, name, first_worse):
    row = small["rows"][name]
    worse, better = inside(row, 0.5), inside(row, 2.0)
    first, second = small["corners"]
    lines = set_value(good_lines(small), name, first, worse if first_worse else better)
    set_value(lines, name, second, better if first_worse else worse)
    expected = first if first_worse else second
    print(f"{name} ({'max' if 'max' in row else 'min'} row): {worse} is worse than {better}, at {expected}")
    values = spectable.load(small["config"], write(small["values"], lines))
    assert spectable.worst(row, values.at_corners["schematic"][name]) == (expected, worse)
    text = spectable.page(small["config"], small["values"], small["out"])
    assert f"- {name} is worst at {expected} with " in text
    assert "and no corner misses it." in next(line for line in text.splitlines() if line.startswith(f"- {name} "))


# Mark a value just past its limit

@pytest.mark.parametrize("name", ["loss", "gain", "mu", "vce"])
@pytest.mark.parametrize("offset, marked", [(1e-3, True), (0.0, False), (-1e-3, False)])
def test_mark_just_past_the_limit(small, name, offset, marked):
    row = small["rows"][name]
    bound = row["max"] if "max" in row else row["min"]
    value = bound + offset if "max" in row else bound - offset
    corner = small["corners"][-1]
    print(f"{name} at {value} against {'max' if 'max' in row else 'min'} {bound}: marked {marked}")
    write(small["values"], set_value(good_lines(small), name, corner, value))
    text = spectable.page(small["config"], small["values"], small["out"])
    cell = table_cell(text, corner, name)
    print(f"cell {cell!r}")
    assert cell.endswith(" (miss)**") == marked and cell.startswith("**") == marked
    assert float(cell.strip("*").split(" ")[0]) == pytest.approx(value, abs=1e-2)
    summary = next(line for line in text.splitlines() if line.startswith(f"- {name} "))
    if marked:
        assert f"is worst at {corner} with **" in summary and "1 of its 2 corners misses it" in summary
    else:
        assert "no corner misses it" in summary and "(miss)" not in summary


def test_rounding_does_not_hide_a_miss(small):
    row = small["rows"]["loss"]
    value = row["max"] + 1e-4
    print(f"loss at {value}, which rounds to the limit at two decimals")
    write(small["values"], set_value(good_lines(small), "loss", "hot", value))
    cell = table_cell(spectable.page(small["config"], small["values"], small["out"]), "hot", "loss")
    print(f"cell {cell!r}")
    assert cell.endswith("(miss)**") and float(cell.strip("*").split(" ")[0]) > row["max"]


# Compare the mismatch statistics with a hand calculation

def test_mismatch_statistics(small):
    # Samples 0.1, 0.4 and 0.25 have a mean of 0.25 and squares about it of 0.0225, 0.0225 and 0,
    # so the sample standard deviation is sqrt(0.045 / 2) = 0.15 (the population one would be 0.12)
    write(small["values"], good_lines(small))
    row = small["rows"]["imbalance_mc"]
    numbers = list(SAMPLES.values())
    mean = sum(numbers) / len(numbers)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    population = math.sqrt(sum((value - mean) ** 2 for value in numbers) / len(numbers))
    worst = max(SAMPLES, key=SAMPLES.get)
    print(f"mean {mean}, sample deviation {deviation}, population deviation {population}, worst sample {worst}")
    assert f"{deviation:.2f}" != f"{population:.2f}"
    text = spectable.page(small["config"], small["values"], small["out"])
    assert "standard deviation is that of a sample" in flat(text)
    line = next(line for line in text.splitlines() if line.startswith("| imbalance_mc (dB) |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    print(cells)
    assert cells == ["imbalance_mc (dB)", small["corners"][0], f"at most {row['max']:g} dB", str(len(SAMPLES)),
                     str(worst), f"{SAMPLES[worst]:.2f}", f"{min(numbers):.2f}", f"{max(numbers):.2f}",
                     f"{mean:.2f}", f"{deviation:.2f}", "0"]


def test_both_netlists_get_a_section(small):
    lines = good_lines(small)
    lines += [line[:4] + ["extracted"] for line in lines if line[0] == "loss"]
    write(small["values"], lines)
    text = spectable.page(small["config"], small["values"], small["out"])
    print([line for line in text.splitlines() if line.startswith("#")])
    assert "## Corner rows on the schematic" in text and "## Corner rows on the extracted netlists" in text
    assert "## Schematic and extraction side by side" in text
    assert "netlist column of values.csv says schematic or extracted" in flat(text)


# Fail on every bad input and write nothing

def drop(lines, name, where):
    return [line for line in lines if not (line[0] == name and line[1] == where)]


def replace(lines, name, where, index, text):
    lines = [list(line) for line in lines]
    for line in lines:
        if line[0] == name and line[1] == where:
            line[index] = text
    return lines


BAD = [
    ("missing file", None, "no such file"),
    ("empty file", "", "the file is empty"),
    ("header only", "row,where,value,unit,netlist\n", "no values under the header"),
    ("wrong header", lambda lines: ("row,corner,value,unit,netlist", lines), "the header is"),
    ("four fields", lambda lines: [lines[0][:4]] + lines[1:], "line 2 has 4 fields, not 5"),
    ("six fields", lambda lines: [lines[0] + ["x"]] + lines[1:], "line 2 has 6 fields, not 5"),
    ("blank line", lambda lines: lines[:1] + [[]] + lines[1:], "line 3 has 0 fields"),
    ("nan", lambda lines: replace(lines, "loss", "tt", 2, "nan"), "not a finite number"),
    ("infinity", lambda lines: replace(lines, "loss", "tt", 2, "inf"), "not a finite number"),
    ("overflow", lambda lines: replace(lines, "loss", "tt", 2, "1e999"), "not a finite number"),
    ("word", lambda lines: replace(lines, "loss", "tt", 2, "x"), "not a finite number"),
    ("no value", lambda lines: replace(lines, "loss", "tt", 2, ""), "not a finite number"),
    ("unknown row", lambda lines: replace(lines, "loss", "tt", 0, "loss2"), "row 'loss2' is not a [[spec]] row"),
    ("unknown corner", lambda lines: replace(lines, "loss", "tt", 1, "nocorner"),
     "corner 'nocorner' of loss is not a corner"),
    ("unknown sample corner", lambda lines: replace(lines, "imbalance_mc", "tt sample 2", 1, "nocorner sample 2"),
     "corner 'nocorner' of imbalance_mc is not a corner"),
    ("unreadable sample", lambda lines: replace(lines, "imbalance_mc", "tt sample 2", 1, "tt"),
     "is not 'CORNER sample N'"),
    ("row and corner twice", lambda lines: lines + [list(lines[0])], "is given twice"),
    ("missing corner", lambda lines: drop(lines, "vce", "hot"), "vce on the schematic has 1 corners but misses hot"),
    ("fewer samples", lambda lines: drop(lines, "imbalance_mc", "tt sample 3"), "has 2 samples, not its 3"),
    ("more samples", lambda lines: lines + [["imbalance_mc", "tt sample 4", "0.2", "dB", "schematic"]],
     "has sample 4, past its 3 samples"),
    ("sample twice", lambda lines: lines + [["imbalance_mc", "tt sample 3", "0.2", "dB", "schematic"]],
     "is given twice"),
    ("wrong unit", lambda lines: replace(lines, "loss", "tt", 3, "dBm"), "is in 'dBm', but the limits give 'dB'"),
    ("unit on a unitless row", lambda lines: replace(lines, "mu", "tt", 3, "x"), "is in 'x', but the limits give ''"),
    ("no unit", lambda lines: replace(lines, "vce", "tt", 3, ""), "is in '', but the limits give 'V'"),
    ("unknown netlist", lambda lines: replace(lines, "loss", "tt", 4, "configured"),
     "netlist 'configured' is not one of schematic, extracted, layout"),
]


@pytest.mark.parametrize("case, change, message", BAD, ids=[case for case, _, _ in BAD])
def test_bad_values_fail_and_write_nothing(small, capsys, case, change, message):
    print(f"case {case}: expecting {message!r}")
    if isinstance(change, str):
        small["values"].write_text(change)
    elif change is not None:
        changed = change(good_lines(small))
        if isinstance(changed, tuple):
            write(small["values"], changed[1], header=changed[0])
        else:
            write(small["values"], changed)
    code, err = run_main(small, capsys)
    assert code != 0
    assert message in err
    assert not small["out"].exists()


def test_missing_folder_fails(small, capsys):
    print("case: the output folder does not exist")
    write(small["values"], good_lines(small))
    small["out"] = small["out"].parent / "nofolder" / "out.md"
    code, err = run_main(small, capsys)
    assert code != 0 and "No such file or directory" in err
    assert not small["out"].exists()


def test_good_values_write_the_page(small, capsys):
    print("case: the good lines write a page")
    write(small["values"], good_lines(small))
    code, err = run_main(small, capsys)
    assert code == 0, err
    text = small["out"].read_text()
    assert text.splitlines()[0] == "# Specification of balun_lna over the corners"
    assert "The row tran_gain has no value on the schematic, so it is not measured here." in flat(text)


# Run the command line on the real configuration

def test_command_line_on_the_configuration(tmp_path):
    corners = [corner["name"] for corner in config_module.read(CONFIG)]
    rows = config_module.rows(CONFIG)
    benches = {bench["name"] for bench in tomllib.loads(CONFIG.read_text()).get("bench", [])}

    # Write a value for every row whose bench the configuration has, and one miss
    measured = [name for name, row in rows.items() if row["figure"].split(".")[0] in benches]
    missed = next(name for name in measured if "samples" not in rows[name])
    lines = []
    for name in measured:
        row = rows[name]
        unit = row.get("unit", "")
        if "samples" in row:
            lines += [[name, f"{corners[0]} sample {sample}", str(inside(row, 0.01 * sample)), unit, "schematic"]
                      for sample in range(1, row["samples"] + 1)]
            continue
        for index, corner in enumerate(corners):
            value = inside(row, 0.01 * (index + 1))
            if name == missed and corner == corners[-1]:
                value = inside(row, -0.01)
            lines.append([name, corner, str(value), unit, "schematic"])
    values = write(tmp_path / "values.csv", lines)
    out = tmp_path / "spec_corners.md"
    command = [sys.executable, "-m", "astavi.spectable", "signoff/balun_lna.toml", str(values), str(out)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

    # Check the page against what the test wrote
    text = out.read_text()
    assert f"`python3 -m astavi.spectable signoff/balun_lna.toml {values} {out}`" in text
    assert "from the values.csv of a `signoff run signoff/balun_lna.toml`" in flat(text)
    assert "netlist column of values.csv says schematic on every line" in flat(text)
    table = [line.split("|")[1].strip() for line in text.split("Table 1.")[1].split("\n\n")[1].splitlines()[2:]]
    print(f"{len(table)} corners in Table 1")
    assert table == corners
    unmeasured = [name for name in rows if name not in measured]
    print(f"rows with no bench in the configuration: {unmeasured}")
    if len(unmeasured) > 1:
        assert f"The rows {', '.join(unmeasured[:-1])} and {unmeasured[-1]} have no value on the schematic, so they " \
               "are not measured here." in flat(text)
    elif unmeasured:
        assert f"The row {unmeasured[0]} has no value on the schematic, so it is not measured here." in flat(text)
    else:
        assert "not measured here" not in text
    assert table_cell(text, corners[-1], missed).endswith("(miss)**")
    assert sum("(miss)" in table_cell(text, corner, missed) for corner in corners) == 1
    for name in [name for name in measured if "samples" in rows[name]]:
        line = next(line for line in text.splitlines() if re.match(rf"\| {name}( \(|\s*\|)", line))
        print(line)
        assert line.split("|")[2].strip() == corners[0] and line.split("|")[4].strip() == str(rows[name]["samples"])


def test_make_target_runs_the_command():
    result = subprocess.run(["make", "-n", "spec-table", "PYTHON=python3"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert ("python3 -m astavi.spectable signoff/balun_lna.toml build/signoff/balun_lna/spec/values.csv "
            "doc/spec_corners.md") in result.stdout


def test_doc_names_its_generator():
    assert DOC.is_file(), f"{DOC} is missing"
    head = DOC.read_text().split("\n\n")[1]
    print(head)
    assert re.search(r"`python3 -m astavi\.spectable signoff/balun_lna\.toml "
                     r"build/signoff/balun_lna/spec/values\.csv doc/spec_corners\.md[ `]", head)
    assert "`signoff run signoff/balun_lna.toml`" in flat(head)


# Set the schematic and the extracted netlists side by side

PAIR_CONFIG = CONFIG_TEXT.replace('name = "small"', 'name = "pair"')

SIDE = "Schematic and extraction side by side"
NETS = "Extracted capacitance of the signal nets"


@pytest.fixture
def pair(tmp_path):
    """The pair's configuration, copies of its schematic and extracted values, and an output path"""
    config = tmp_path / "pair.toml"
    config.write_text(PAIR_CONFIG.format(limits=PAIR / "limits.toml"))
    found = {"config": config, "rows": config_module.rows(config), "out": tmp_path / "out.md"}
    for kind in ("schematic", "extracted"):
        found[kind] = tmp_path / f"{kind}.csv"
        found[kind].write_text((PAIR / f"{kind}.csv").read_text())
    return found


def read_csv(path):
    return [line.split(",") for line in path.read_text().splitlines()[1:]]


def section(text, title):
    """The body of a section of a page, up to the next section"""
    body = text.split(f"## {title}\n\n", 1)[1]
    return body.split("\n## ", 1)[0].rstrip("\n")


def side_cells(text, name):
    """The cells of a row's line in the side-by-side table"""
    line = next(line for line in section(text, SIDE).splitlines() if re.match(rf"\| {name}( |\s*\|)", line))
    return [cell.strip() for cell in line.strip("|").split("|")]


def pair_main(pair, capsys, *options, first="extracted", second="schematic"):
    argv = [str(pair["config"]), str(pair[first]), str(pair["out"]), "--also", str(pair[second]),
            *map(str, options)]
    print("running spectable " + " ".join(argv))
    code = spectable.main(argv)
    out, err = capsys.readouterr()
    print(out + err)
    return code, err


@pytest.mark.parametrize("first, second", [("extracted", "schematic"), ("schematic", "extracted")])
def test_side_by_side_matches_the_hand_written_table(pair, capsys, first, second):
    code, err = pair_main(pair, capsys, first=first, second=second)
    assert code == 0, err
    found = section(pair["out"].read_text(), SIDE)
    expected = (PAIR / "side_by_side.md").read_text().rstrip("\n")
    print(found)
    assert found == expected


@pytest.mark.parametrize("name", ["gain", "loss", "imbalance_mc"])
@pytest.mark.parametrize("kind", ["schematic", "extracted"])
@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_of_each_netlist_in_both_orders(pair, name, kind, first_worse):
    row = pair["rows"][name]
    worse, better = inside(row, 0.2), inside(row, 0.45)
    lines = read_csv(pair[kind])
    places = [line[1] for line in lines if line[0] == name]
    assert len(places) == 2
    set_value(lines, name, places[0], worse if first_worse else better)
    set_value(lines, name, places[1], better if first_worse else worse)
    write(pair[kind], lines)
    expected = places[0] if first_worse else places[1]
    print(f"{name} on the {kind}: {worse} at {expected} is worse than {better}")

    # Take the worst of each file as the test sees it
    pick = max if "max" in row else min
    worsts = {other: pick(float(line[2]) for line in read_csv(pair[other]) if line[0] == name)
              for other in ("schematic", "extracted")}
    cells = side_cells(spectable.page(pair["config"], pair["extracted"], pair["out"], also=pair["schematic"]),
                       name)
    print(cells)
    index = 2 if kind == "schematic" else 4
    assert cells[index:index + 2] == [f"{worse:.2f}", expected]
    assert cells[6] == f"{worsts['extracted'] - worsts['schematic']:+.2f}"


@pytest.mark.parametrize("name", ["gain", "loss"])
@pytest.mark.parametrize("offset, marked", [(1e-3, True), (0.0, False), (-1e-3, False)])
def test_extracted_worst_just_past_the_limit(pair, name, offset, marked):
    row = pair["rows"][name]
    bound = row["max"] if "max" in row else row["min"]
    value = bound + offset if "max" in row else bound - offset
    print(f"{name} after extraction at {value} against {'max' if 'max' in row else 'min'} {bound}: marked {marked}")
    lines = set_value(read_csv(pair["extracted"]), name, "tt", value)
    write(pair["extracted"], set_value(lines, name, "hot", inside(row, 1.0)))
    cells = side_cells(spectable.page(pair["config"], pair["extracted"], pair["out"], also=pair["schematic"]),
                       name)
    print(cells)
    assert cells[5] == "tt"
    assert cells[4].startswith("**") == marked
    assert cells[7] == ("**no (miss)**" if marked else "yes")


def test_layout_is_read_as_extracted(pair, capsys):
    # signoff writes layout in the netlist column for the values of an extracted netlist
    write(pair["extracted"], [line[:4] + ["layout"] for line in read_csv(pair["extracted"])])
    code, err = pair_main(pair, capsys)
    assert code == 0, err
    text = pair["out"].read_text()
    assert section(text, SIDE) == (PAIR / "side_by_side.md").read_text().rstrip("\n")
    assert "the netlist column of the first file says layout on every line" in flat(text.split("\n\n")[1])


def test_layout_and_extracted_of_one_place_fail(small, capsys):
    lines = good_lines(small)
    write(small["values"], lines + [lines[0][:4] + ["extracted"], lines[0][:4] + ["layout"]])
    code, err = run_main(small, capsys)
    assert code != 0
    assert f"{lines[0][0]} at {lines[0][1]} on the extracted is given twice (first on line {len(lines) + 2})" in err


def test_one_netlist_only_is_said(pair):
    # Split the schematic values in two, so that both files hold schematic values only
    lines = read_csv(pair["schematic"])
    write(pair["schematic"], [line for line in lines if line[0] != "vce"])
    write(pair["extracted"], [line for line in lines if line[0] == "vce"])
    text = spectable.page(pair["config"], pair["schematic"], pair["out"], also=pair["extracted"])
    found = flat(section(text, SIDE))
    print(found)
    assert "No row has values on both the schematic and the extracted netlists, so none is compared here." in found
    assert "The rows gain, loss, imbalance_mc, ip3 and vce have values on the schematic only" in found


def test_intro_names_both_runs(pair, capsys):
    name = "`signoff sim pair.toml BENCH --schematic` of every bench"
    code, err = pair_main(pair, capsys, "--name", name)
    assert code == 0, err
    text = pair["out"].read_text()
    intro = text.split("\n\n")[1]
    print(intro)
    digests = {kind: hashlib.sha256(pair[kind].read_bytes()).hexdigest()[:16] for kind in ("schematic", "extracted")}
    assert (f"whose SHA-256 begins {digests['extracted']}, and the values.csv of {name}, whose SHA-256 begins "
            f"{digests['schematic']}.") in flat(intro)
    assert ("the netlist column of the first file says extracted on every line and that of the second says "
            "schematic on every line") in flat(intro)

    # Fence the command past the name's backticks, on one line
    command = shlex.join(["python3", "-m", "astavi.spectable", str(pair["config"]), str(pair["extracted"]),
                          str(pair["out"]), "--also", str(pair["schematic"]), "--name", name])
    assert f"``{command}``" in intro.splitlines()


@pytest.mark.parametrize("argv, message", [
    (["--name", "runs"], "--name names the run of --also"),
    (["--netlist", "x.spice"], "--netlist and --spec go together"),
    (["--spec", "x.toml"], "--netlist and --spec go together"),
])
def test_options_without_their_partner_fail(small, capsys, argv, message):
    code = spectable.main([str(small["config"]), str(small["values"]), str(small["out"]), *argv])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and message in err
    assert not small["out"].exists()


def test_line_in_both_files_fails(pair, capsys):
    extracted = read_csv(pair["extracted"])
    added = [line for line in read_csv(pair["schematic"]) if line[0] == "gain"]
    write(pair["extracted"], extracted + added)
    first = len(extracted) + 2
    second = 2 + read_csv(pair["schematic"]).index(added[0])
    code, err = pair_main(pair, capsys)
    assert code != 0
    assert (f"gain at {added[0][1]} on the schematic is given in both {pair['extracted']} (line {first}) and "
            f"{pair['schematic']} (line {second})") in err
    assert not pair["out"].exists()


BAD_SECOND = [
    ("missing file", None, "no such file"),
    ("empty file", "", "the file is empty"),
    ("wrong header", "row,corner,value,unit,netlist\ngain,tt,18.5,dB,schematic\n", "the header is"),
    ("word", lambda lines: replace(lines, "gain", "tt", 2, "x"), "not a finite number"),
    ("missing corner", lambda lines: drop(lines, "gain", "hot"), "gain on the schematic has 1 corners but misses hot"),
    ("missing sample", lambda lines: drop(lines, "imbalance_mc", "tt sample 2"), "has 1 samples, not its 2"),
    ("unknown netlist", lambda lines: replace(lines, "gain", "tt", 4, "plain"), "netlist 'plain' is not one of"),
]


@pytest.mark.parametrize("case, change, message", BAD_SECOND, ids=[case for case, _, _ in BAD_SECOND])
def test_garbled_second_file_fails(pair, capsys, case, change, message):
    print(f"case {case}: expecting {message!r}")
    if change is None:
        pair["schematic"].unlink()
    elif isinstance(change, str):
        pair["schematic"].write_text(change)
    else:
        write(pair["schematic"], change(read_csv(pair["schematic"])))
    code, err = pair_main(pair, capsys)
    assert code != 0
    assert message in err and str(pair["schematic"]) in err
    assert not pair["out"].exists()


def test_garbled_stretch_fails(pair, capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((PAIR / "limits.toml").read_text().replace("stretch = true", 'stretch = "yes"'))
    pair["config"].write_text(PAIR_CONFIG.format(limits=limits))
    code, err = pair_main(pair, capsys)
    assert code != 0 and "row ip3 has stretch = 'yes', not true or false" in err


# Set the extracted wiring beside the allowance

# Sums of wiring.spice: in 12 + 3 = 15 fF (its own 5 fF left out), o1 3 + 40 = 43, cce 4 + 20 + 3.5 = 27.5,
# ccb 4 + 21 + 3.5 = 28.5, gce 3.5 + 10 + 1 = 14.5, gcb 3.5 + 11 = 14.5, outp 15, outn 16 + 1 = 17, cce to ccb 4
HAND = {"in": 15.0, "o1": 43.0, "cce": 27.5, "ccb": 28.5, "gce": 14.5, "gcb": 14.5, "outp": 15.0, "outn": 17.0}
BETWEEN = 4.0

# The [sizing] field that loads each net, where one does
FIELDS = {"in": "input_wiring_ff", "cce": "collector_wiring_ff", "ccb": "collector_wiring_ff",
          "gce": "buffer_gate_wiring_ff", "gcb": "buffer_gate_wiring_ff"}


def net_cells(text):
    """The cells of each net's line in the net table, by net"""
    lines = [line for line in section(text, NETS).splitlines() if line.startswith("| ")][1:]
    return {cells[0]: cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


def expected_nets(spec):
    sizing = tomllib.loads(spec.read_text())["sizing"]
    found = {}
    for net, femto in HAND.items():
        if net in FIELDS:
            allowance = sizing[FIELDS[net]]
            found[net] = [net, f"{femto:.2f}", f"{allowance:.2f} ({FIELDS[net]})", f"{femto - allowance:+.2f}"]
        else:
            found[net] = [net, f"{femto:.2f}", "no allowance", "not compared"]
    return found


@pytest.mark.parametrize("spec", [PAIR / "sizing.toml", SPEC], ids=["small", "balun_lna"])
def test_net_sums_match_a_hand_calculation(pair, capsys, spec):
    code, err = pair_main(pair, capsys, "--netlist", PAIR / "wiring.spice", "--spec", spec)
    assert code == 0, err
    text = pair["out"].read_text()
    print(section(text, NETS))
    cells = net_cells(text)
    assert list(cells) == list(HAND)
    assert cells == expected_nets(spec)
    assert f"Between cce and ccb the netlist holds {BETWEEN:.2f} fF" in section(text, NETS)
    digest = hashlib.sha256((PAIR / "wiring.spice").read_bytes()).hexdigest()[:16]
    assert f"whose SHA-256 begins {digest}" in section(text, NETS)


def test_net_section_without_a_second_file(small, capsys):
    write(small["values"], good_lines(small))
    code = spectable.main([str(small["config"]), str(small["values"]), str(small["out"]),
                           "--netlist", str(PAIR / "wiring.spice"), "--spec", str(PAIR / "sizing.toml")])
    print(capsys.readouterr())
    assert code == 0
    text = small["out"].read_text()
    assert net_cells(text) == expected_nets(PAIR / "sizing.toml")
    assert f"## {SIDE}" not in text


@pytest.mark.parametrize("net", list(HAND))
def test_missing_net_fails(pair, capsys, tmp_path, net):
    netlist = tmp_path / "wiring.spice"
    netlist.write_text("\n".join(line for line in (PAIR / "wiring.spice").read_text().splitlines()
                                 if not (line.startswith("C") and net in line.split()[1:3])) + "\n")
    code, err = pair_main(pair, capsys, "--netlist", netlist, "--spec", PAIR / "sizing.toml")
    assert code != 0
    assert f"{netlist}: no capacitor on {net}" in err
    assert not pair["out"].exists()


BAD_SPEC = [
    ("missing file", None, "no such specification"),
    ("not TOML", "[sizing\n", "not a readable TOML file"),
    ("no sizing", "[block]\nname = 'balun_lna'\n", "no [sizing] table"),
    ("missing field", "[sizing]\ninput_wiring_ff = 20\ncollector_wiring_ff = 30\n",
     "buffer_gate_wiring_ff = None, not a capacitance"),
    ("word", "[sizing]\ninput_wiring_ff = '20'\ncollector_wiring_ff = 30\nbuffer_gate_wiring_ff = 25\n",
     "input_wiring_ff = '20', not a capacitance"),
    ("negative", "[sizing]\ninput_wiring_ff = 20\ncollector_wiring_ff = -30\nbuffer_gate_wiring_ff = 25\n",
     "collector_wiring_ff = -30, not a capacitance"),
    ("true", "[sizing]\ninput_wiring_ff = 20\ncollector_wiring_ff = 30\nbuffer_gate_wiring_ff = true\n",
     "buffer_gate_wiring_ff = True, not a capacitance"),
]


@pytest.mark.parametrize("case, text, message", BAD_SPEC, ids=[case for case, _, _ in BAD_SPEC])
def test_garbled_spec_fails(pair, capsys, tmp_path, case, text, message):
    print(f"case {case}: expecting {message!r}")
    spec = tmp_path / "spec.toml"
    if text is not None:
        spec.write_text(text)
    code, err = pair_main(pair, capsys, "--netlist", PAIR / "wiring.spice", "--spec", spec)
    assert code != 0 and message in err
    assert not pair["out"].exists()


def test_missing_or_garbled_netlist_fails(pair, capsys, tmp_path):
    netlist = tmp_path / "wiring.spice"
    for text, message in [(None, "no such netlist"), ("Cw0 in vss 2x\n", "unreadable value")]:
        print(f"netlist {text!r}: expecting {message!r}")
        if text is not None:
            netlist.write_text(text)
        code, err = pair_main(pair, capsys, "--netlist", netlist, "--spec", PAIR / "sizing.toml")
        assert code != 0 and message in err and str(netlist) in err
        assert not pair["out"].exists()


def test_command_line_with_every_option(pair, tmp_path):
    command = [sys.executable, "-m", "astavi.spectable", str(pair["config"]), str(pair["extracted"]),
               str(pair["out"]), "--also", str(pair["schematic"]), "--name", "the schematic runs",
               "--netlist", str(PAIR / "wiring.spice"), "--spec", "specs/balun_lna.toml"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    text = pair["out"].read_text()
    assert section(text, SIDE) == (PAIR / "side_by_side.md").read_text().rstrip("\n")
    assert net_cells(text) == expected_nets(SPEC)


# Merge the values of several runs

def test_merge_keeps_one_header_and_every_line(pair, capsys, tmp_path):
    # Give the schematic file the line ends that signoff writes
    pair["schematic"].write_bytes(pair["schematic"].read_bytes().replace(b"\n", b"\r\n"))
    merged = tmp_path / "merged.csv"
    code = spectable.main(["--merge", str(merged), str(pair["schematic"]), str(pair["extracted"])])
    print(capsys.readouterr().out)
    assert code == 0
    lines = merged.read_text().splitlines()
    print(f"{len(lines)} lines merged")
    assert lines[0] == ",".join(spectable.HEADER)
    assert [line.split(",") for line in lines[1:]] == read_csv(pair["schematic"]) + read_csv(pair["extracted"])

    # Read the merged file as the pair
    text = spectable.page(pair["config"], merged, pair["out"])
    assert section(text, SIDE) == (PAIR / "side_by_side.md").read_text().rstrip("\n")


@pytest.mark.parametrize("case, message", [("same file twice", "is given twice (first on line 2 of"),
                                           ("garbled file", "the header is"),
                                           ("missing file", "no such file"),
                                           ("output read", "the merged file can't also be read")])
def test_merge_fails_on_bad_input(pair, capsys, tmp_path, case, message):
    print(f"case {case}: expecting {message!r}")
    merged = tmp_path / "merged.csv"
    paths = [pair["schematic"], pair["extracted"]]
    if case == "same file twice":
        paths = [pair["schematic"], pair["schematic"]]
    elif case == "garbled file":
        pair["extracted"].write_text("row,corner,value,unit,netlist\n")
    elif case == "missing file":
        pair["extracted"].unlink()
    else:
        merged = pair["extracted"]
    before = merged.read_text() if merged.exists() else None
    code = spectable.main(["--merge", str(merged), *map(str, paths)])
    err = capsys.readouterr().err
    print(err)
    assert code != 0 and message in err
    assert (merged.read_text() if merged.exists() else None) == before
