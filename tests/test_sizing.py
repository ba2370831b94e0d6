"""Tests of the first sizing"""
import math
import tomllib

import pytest

from astavi import design, sizing, spec
from conftest import DESIGN, ROOT, run_astavi

SPEC = ROOT / "specs" / "balun_lna.toml"


def spec_copy(tmp_path, old=None, new=None, name="spec.toml"):
    text = SPEC.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in the specification"
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


# Pick worst corners in both orders
@pytest.mark.parametrize("values, pick, expected", [
    ({"tt": -11.0, "ss_cold": -10.2}, max, "ss_cold"),
    ({"ss_cold": -10.2, "tt": -11.0}, max, "ss_cold"),
    ({"tt": 15.0, "ff_hot_low": 14.1}, min, "ff_hot_low"),
    ({"ff_hot_low": 14.1, "tt": 15.0}, min, "ff_hot_low"),
    ({"tt": 1.0, "ss_cold": math.nan}, max, "ss_cold"),
    ({"ss_cold": math.nan, "tt": 1.0}, min, "ss_cold"),
])
def test_worst_corner_in_both_orders(values, pick, expected):
    name, _ = sizing.worst(values, pick)
    print(f"{pick.__name__} of {values}: {name}")
    assert name == expected


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst({}, max)


# Judge each checked row just inside and just past its limit
def figures_inside(rows, step):
    out = {}
    for row in rows:
        bench, name = row["figure"].split(".")
        value = row["min"] + step if "min" in row else row["max"] - step
        out.setdefault(bench, {})[name] = value
    return out


def test_each_checked_row_just_past_its_limit():
    loaded = spec.load(SPEC)
    rows = spec.simulated_rows(loaded)
    names = [row["name"] for row in rows]
    print(f"rows the first sizing checks: {', '.join(names)}")
    assert {"s11", "gain_ac", "gain_sp", "noise_figure", "supply_current", "vce_dc", "stability"} <= set(names)
    assert not {"gain_tran", "vce_peak", "iip3", "gain_imbalance_mc"} & set(names)
    inside = figures_inside(rows, 0.001)
    assert spec.row_misses(loaded, sizing.flat(inside)) == []
    for row in rows:
        bench, name = row["figure"].split(".")
        past = figures_inside(rows, 0.001)
        past[bench][name] = row["min"] - 0.001 if "min" in row else row["max"] + 0.001
        missed = [found["name"] for found, _ in spec.row_misses(loaded, sizing.flat(past))]
        print(f"{row['name']} just past its limit: misses {missed}")
        assert missed == [row["name"]]


def test_missing_or_nan_figure_is_a_miss():
    loaded = spec.load(SPEC)
    rows = spec.simulated_rows(loaded)
    figures = figures_inside(rows, 0.5)
    del figures["noise"]["nf_max_db"]
    figures["op"]["idd_ma"] = math.nan
    missed = sorted(row["name"] for row, _ in spec.row_misses(loaded, sizing.flat(figures)))
    assert missed == ["noise_figure", "supply_current"]


# Read what ngspice prints
def test_printed_figures():
    text = "idd_ma = 7.39e+00\nvce_max_v = 5.29e-01\nother line\n"
    assert sizing.printed(text, ("idd_ma", "vce_max_v"), "test") == {"idd_ma": 7.39, "vce_max_v": 0.529}


@pytest.mark.parametrize("text, message", [
    ("", "printed no idd_ma"),
    ("idd_ma = 7.39e+00\nidd_ma = 7.40e+00\n", "printed twice"),
    ("idd_ma = 7.3", "printed no"),
    ("idd_ma = nan\n", "printed no"),
    ("idd_ma = 1e999\n", "not finite"),
])
def test_printed_figures_missing_or_garbled(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.printed(text + ("" if "vce" in text else "vce_max_v = 0.5\n"), ("idd_ma", "vce_max_v"), "test")


def test_bench_without_control_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nr1 a 0 50\n.end\n")
    corner = spec.load(SPEC)["corner"][0]
    with pytest.raises(sizing.SizingError, match="no .control"):
        sizing.bench_deck(bench, corner, "")


def test_resistor_factor_against_a_hand_calculation():
    # rppd sheet resistance of the kit: 260 ohm typical, 286 ohm at wcs; tc1 170e-6 and tc2 0.4e-6 per K
    assert sizing.resistor_factor({"temp": 27}) == pytest.approx(1.0, abs=1e-12)
    assert sizing.resistor_factor({"res": "wcs", "temp": 27}) == pytest.approx(286 / 260, rel=1e-9)
    hand = 286 / 260 * (1 + 170e-6 * (-67) + 0.4e-6 * 67 ** 2)
    assert sizing.resistor_factor({"res": "wcs", "temp": -40}) == pytest.approx(hand, rel=1e-9)


# Run astavi size as a user would
def garbled(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text()[:300] + "\n= broken\n")
    return path


@pytest.mark.parametrize("make, message", [
    (lambda tmp_path: tmp_path / "absent.toml", "no such specification"),
    (garbled, "not a readable TOML"),
    (lambda tmp_path: spec_copy(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit"),
])
def test_bad_specification_writes_nothing(tmp_path, make, message):
    out = tmp_path / "out"
    result = run_astavi("size", make(tmp_path), "--out", out)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_missing_tables_write_nothing(tmp_path):
    out = tmp_path / "out"
    result = run_astavi("size", SPEC, "--tables", tmp_path / "no_tables", "--out", out)
    print(result.stderr)
    assert result.returncode != 0
    assert not out.exists()


@pytest.fixture(scope="module")
def first(tmp_path_factory, tables_folder):
    """astavi size of the project's specification, run once for the module"""
    out = tmp_path_factory.mktemp("first")
    result = run_astavi("size", SPEC, "--tables", tables_folder, "--out", out)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result, out


def test_first_sizing_meets_the_rows_at_the_first_corner(first):
    result, out = first
    assert result.returncode == 0, result.stderr
    report = (out / "first.md").read_text()
    for heading in ("## Choices", "## Branch currents", "## Figures at each corner", "## Stage gains",
                    "## Noise at tt", "## Noise at ss_cold", "## Noise at ff_hot_low", "## Rows at tt"):
        assert heading in report
    assert "Rows missed at tt: 0." in report


def test_first_point_has_the_fields_of_the_design_point(first):
    _, out = first
    point = design.load(out / "first.toml")
    reference = tomllib.loads(DESIGN.read_text())
    assert (out / "first.toml").read_text().startswith("# Design point of balun_lna, the first sizing, written by astavi size")
    for section, fields in reference.items():
        assert set(point[section]) == set(fields), f"[{section}] differs in its fields"
    assert point["balun"]["c_couple_units"] == point["balun"]["c_bypass_units"]


def test_first_point_follows_its_equations(first, tables_folder):
    _, out = first
    point = design.load(out / "first.toml")
    loaded = spec.load(SPEC)

    # Check the branch currents against the mirror ratios of the written point
    iref = loaded["block"]["iref_ua"]
    unit = iref / point["bias"]["ref_units"]
    pmos_unit = unit * point["bias"]["feed_units"] / point["bias"]["pmos_diode_units"]
    inverter = point["bias"]["pmos_inverter_units"] * pmos_unit * point["inverter"]["wn"] / point["bias"]["inverter_diode_w"]
    arms = 2 * point["balun"]["ce_sink_units"] * unit
    buffer_diode = point["bias"]["pmos_buffer_units"] * pmos_unit
    buffers = 2 * buffer_diode * point["buffer"]["ce_units"] * point["buffer"]["w"] / point["bias"]["buffer_diode_w"]
    bias = iref + unit * point["bias"]["feed_units"] + buffer_diode + point["bias"]["pmos_inverter_units"] * pmos_unit
    total = (inverter + arms + buffers + bias) / 1e3
    aimed = spec.row(loaded, "op.idd_ma")["max"] / loaded["sizing"]["current_margin"]
    print(f"mirror ratios give {total:.3f} mA, the sizing aims at {aimed:.3f} mA")
    assert total == pytest.approx(aimed, rel=0.03)

    # Check the collector load against the forward base-collector bound
    rc_bound = loaded["sizing"]["vbc_max_v"] / (1.1 * point["balun"]["ce_sink_units"] * unit * 1e-6)
    assert rc_bound - 5 <= point["balun"]["rc"] <= rc_bound

    # Check that each mirror diode is one finger of its copies
    finger = loaded["sizing"]["finger_w"]
    assert point["bias"]["inverter_diode_w"] == pytest.approx(point["inverter"]["wn"] / point["inverter"]["ngn"])
    assert point["bias"]["buffer_diode_w"] == pytest.approx(point["buffer"]["w"] / point["buffer"]["ng"])
    assert point["inverter"]["wn"] == pytest.approx(finger * point["inverter"]["ngn"])


def test_model_agrees_with_ngspice(first):
    """The report's model figures beside its ngspice figures, close enough to catch a factor of 2"""
    _, out = first
    report = (out / "first.md").read_text()
    lines = report.splitlines()
    model = next(line for line in lines if line.startswith("| tt model |")).split("|")
    sim = next(line for line in lines if line.startswith("| tt ngspice |")).split("|")
    model, sim = [[float(cell) for cell in row[2:8]] for row in (model, sim)]
    names = ("inverter out", "S11", "gain", "NF", "gain imbalance", "phase imbalance")
    tolerances = (0.1, 2.0, 2.0, 0.6, None, None)
    for name, a, b, tolerance in zip(names, model, sim, tolerances):
        print(f"{name}: model {a:g}, ngspice {b:g}")
        if tolerance is not None:
            assert abs(a - b) <= tolerance, f"{name}: model {a} and ngspice {b} differ by more than {tolerance}"


def test_rows_just_past_the_limit_fail_the_sizing(first, tmp_path, tables_folder):
    """A copy of the specification whose vce_dc limit lies just under the simulated figure must fail"""
    _, out = first
    report = (out / "first.md").read_text()
    line = next(line for line in report.splitlines() if line.startswith("| vce_dc |"))
    value = float(line.split("|")[4])
    path = spec_copy(tmp_path, 'figure = "op.vce_max_v"\nmax = 1.5', f'figure = "op.vce_max_v"\nmax = {value - 0.002:.4f}')
    path.write_text(path.read_text().replace('corners = ["tt", "ss_cold", "ff_hot_low"]', 'corners = ["tt"]'))
    result = run_astavi("size", path, "--tables", tables_folder, "--out", tmp_path / "out")
    print(result.stdout[-1500:], result.stderr[-1500:])
    assert result.returncode == 1
    assert "row vce_dc missed at tt" in result.stdout + result.stderr


def test_nan_model_margin_never_wins():
    loaded = spec.load(SPEC)
    good = {"s11_max_db": -11.0, "gain_min_db": 18.0, "nf_max_db": 4.0}
    for key in good:
        broken = dict(good, **{key: math.nan})
        print(f"{key} = nan gives {sizing.model_margin(loaded, broken)}")
        assert sizing.model_margin(loaded, broken) == -math.inf
    assert sizing.model_margin(loaded, good) > -math.inf


def test_model_margin_takes_the_least_row():
    # S11 1 dB inside, gain 14 + 1.5 + 0.5 dB, NF 0.25 dB inside: the NF row is the least
    loaded = spec.load(SPEC)
    gain_floor = spec.row(loaded, "sp.gain_min_db")["min"] + loaded["sizing"]["gain_margin_db"]
    figures = {"s11_max_db": -11.0, "gain_min_db": gain_floor + 0.5, "nf_max_db": 4.25}
    assert sizing.model_margin(loaded, figures) == pytest.approx(0.25)
    figures["gain_min_db"] = gain_floor + 0.1
    assert sizing.model_margin(loaded, figures) == pytest.approx(0.1)


def model_beside_ngspice(out, header, count, unit):
    """Each line of a report table of model and ngspice values within 10 %; the last two columns are compared"""
    lines = (out / "first.md").read_text().splitlines()
    start = lines.index(header)
    for line in lines[start + 2:start + 2 + count]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        model, sim = float(cells[-2]), float(cells[-1])
        print(f"{cells[0]}: model {model:g} {unit}, ngspice {sim:g} {unit}")
        assert model == pytest.approx(sim, rel=0.10)


def test_model_currents_agree_with_ngspice(first):
    """Each branch current of the model within 10 % of ngspice at the first corner"""
    model_beside_ngspice(first[1], "| branch | mirror ratios (uA) | model (uA) | ngspice (uA) |", 6, "uA")


def test_model_levels_of_the_cascodes_agree_with_ngspice(first):
    """The feed cascode's gate and the inverter diode's drain of the model within 10 % of ngspice at the first corner"""
    model_beside_ngspice(first[1], "| level | model (V) | ngspice (V) |", 2, "V")


@pytest.fixture(scope="module")
def loaded_tables(tables_folder):
    from astavi import tables
    return tables.load(tables_folder)


def test_cascoded_diode_sits_between_the_least_drain_and_its_gate(loaded_tables):
    point = design.load(DESIGN)
    width = point["bias"]["inverter_diode_w"] * 1e-6
    length = point["inverter"]["l"]
    for cascode in (width, 4 * width):
        gate, drain = sizing.cascoded_diode(loaded_tables, "tt", length, 100e-6, width, cascode, 1.2)
        print(f"diode of {width * 1e6:g} um under a cascode of {cascode * 1e6:g} um at 100 uA: gate {gate:.3f} V, "
              f"drain {drain:.3f} V")
        assert 0.1 <= drain < gate

    # A wider cascode drops less, so the diode's drain sits higher
    narrow = sizing.cascoded_diode(loaded_tables, "tt", length, 100e-6, width, width, 1.2)[1]
    wide = sizing.cascoded_diode(loaded_tables, "tt", length, 100e-6, width, 4 * width, 1.2)[1]
    assert wide > narrow


def test_cascoded_diode_refuses_a_cascode_too_weak_for_its_current(loaded_tables):
    point = design.load(DESIGN)
    width = point["bias"]["inverter_diode_w"] * 1e-6
    with pytest.raises(sizing.SizingError, match="can't pass") as error:
        sizing.cascoded_diode(loaded_tables, "tt", point["inverter"]["l"], 100e-6, width, width / 1000, 1.2)
    print(error.value)
