"""Tests of the specification table"""
import math
import re
import subprocess
import sys
import tomllib

import pytest

from astavi import config as config_module
from astavi import spectable
from conftest import ROOT

CONFIG = ROOT / "signoff" / "balun_lna.toml"
DOC = ROOT / "doc" / "spec_corners.md"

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
    ("unknown netlist", lambda lines: replace(lines, "loss", "tt", 4, "layout"), "netlist 'layout' is not one of"),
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
                     r"build/signoff/balun_lna/spec/values\.csv doc/spec_corners\.md`", head)
    assert "`signoff run signoff/balun_lna.toml`" in flat(head)
