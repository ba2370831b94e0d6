"""Tests of the gm/ID and gm/IC tables"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from astavi import config, kit, tables
from conftest import ROOT, run_astavi

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="module")
def corners():
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return config.by_name("signoff/balun_lna.toml")
    finally:
        os.chdir(here)


@pytest.fixture(scope="module")
def built(tables_folder):
    """The tables of the default corners, built once for the session through the command line"""
    return tables_folder


@pytest.fixture(scope="module")
def loaded(built):
    return tables.load(built)


def rows_of(path):
    """Rows of a written table as dicts of text, read without the product's reader"""
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("# ")
    head = lines[1].split(",")
    return [dict(zip(head, line.split(","))) for line in lines[2:]]


def row_at(folder, device, **keys):
    """The one row of a table with the given key values, as floats besides the corner"""
    found = [row for row in rows_of(folder / f"{device}.csv")
             if all(row[key] == value if key == "corner" else math.isclose(float(row[key]), value)
                    for key, value in keys.items())]
    assert len(found) == 1, f"{len(found)} rows of {device} at {keys}"
    return {key: value if key == "corner" else float(value) for key, value in found[0].items()}


def spice(folder, body, names):
    """Run a deck in its own folder with the kit's init file and return the printed scalars by name"""
    folder.mkdir(parents=True, exist_ok=True)
    kit.init_file(folder)
    (folder / "deck.sp").write_text(body)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-2000:]
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    assert not errors, errors
    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({NUMBER})\s*", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {missing}:\n{output[-2000:]}"
    return values


def libraries(corner):
    models = KIT / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}\n"
            f".lib {models / 'cornerHBT.lib'} hbt_{corner['hbt']}\n"
            f".temp {corner['temp']}\n")


def one_mos(device, corner, length, vds, vgs, gate="", drain="", control=""):
    """A deck of one MOS device of w = 4 um, the PMOS with source and bulk at 1.2 V"""
    if device == "sg13_lv_nmos":
        bias = f"vg g 0 dc {vgs}{gate}\nvd d 0 dc {vds}{drain}\nxm d g 0 0 sg13_lv_nmos w={tables.WIDTH_UM}u l={length}u ng={tables.FINGERS}\n"
    else:
        bias = (f"vs s 0 dc 1.2\nvg g 0 dc {1.2 - vgs:.6f}{gate}\nvd d 0 dc {1.2 - vds:.6f}{drain}\n"
                f"xm d g s s sg13_lv_pmos w={tables.WIDTH_UM}u l={length}u ng={tables.FINGERS}\n")
    return f"* one {device}\n{libraries(corner)}{bias}{control}"


def instance(device):
    return f"n.xm.n{device}"


# Check the table against separate op runs

@pytest.mark.parametrize("device, corner_name, length, vds, vgs", [
    ("sg13_lv_nmos", "tt", 0.13, 0.3, 1.0),
    ("sg13_lv_nmos", "ss_cold", 0.24, 0.6, 0.725),
    ("sg13_lv_pmos", "tt", 0.13, 0.6, 0.7),
    ("sg13_lv_pmos", "ff_hot_low", 0.5, 0.9, 0.65),
])
def test_mos_point_matches_an_op_run(built, corners, tmp_path, device, corner_name, length, vds, vgs):
    row = row_at(built, device, corner=corner_name, l_um=length, vds_v=vds, vgs_v=vgs)
    control = (f".control\nop\nlet gm = @{instance(device)}[gm]\nlet ids = @{instance(device)}[ids]\n"
               "print gm ids\n.endc\n.end\n")
    values = spice(tmp_path, one_mos(device, corners[corner_name], length, vds, vgs, control=control), ["gm", "ids"])
    print(f"{device} at {corner_name}, l = {length}, vds = {vds}, vgs = {vgs}: table gm {row['gm_per_um'] * tables.WIDTH_UM:.5g}, "
          f"op gm {values['gm']:.5g}; table id {row['id_per_um'] * tables.WIDTH_UM:.5g}, op id {values['ids']:.5g}")
    assert row["gm_per_um"] * tables.WIDTH_UM == pytest.approx(values["gm"], rel=0.02)
    assert row["id_per_um"] * tables.WIDTH_UM == pytest.approx(values["ids"], rel=0.02)


@pytest.mark.parametrize("device, corner_name, length, vds, vgs", [
    ("sg13_lv_nmos", "ss_cold", 0.24, 0.6, 0.7375),
    ("sg13_lv_pmos", "tt", 0.36, 0.9, 0.8125),
    ("sg13_lv_nmos", "tt", 0.13, 0.45, 0.6125),
    ("sg13_lv_pmos", "ss_cold", 0.5, 1.05, 0.7375),
    pytest.param("sg13_lv_nmos", "tt", 0.13, 0.6, 0.3125, marks=pytest.mark.xfail(
        strict=True, reason="in weak inversion the current grows about twofold per 25 mV step, so linear "
                            "interpolation in vgs reads id and gm about 5 % high midway between grid points")),
])
def test_mos_off_the_grid_matches_an_op_run(loaded, corners, tmp_path, device, corner_name, length, vds, vgs):
    # Take a point off the vgs grid through mos_at_vgs where vds is on its grid, and through at() where it is not
    if any(abs(vds - value) < 1e-9 for value in (0.6, 0.9)):
        point = loaded.mos_at_vgs(device, corner_name, length, vds, vgs)
        assert point["vgs_v"] == pytest.approx(vgs)
    else:
        point = loaded.at(device, corner_name, length, vds, vgs)
    control = (f".control\nop\nlet gm = @{instance(device)}[gm]\nlet ids = @{instance(device)}[ids]\n"
               "print gm ids\n.endc\n.end\n")
    values = spice(tmp_path, one_mos(device, corners[corner_name], length, vds, vgs, control=control), ["gm", "ids"])
    print(f"{device} at vds = {vds}, vgs = {vgs} off the grid: gm {point['gm_per_um'] * tables.WIDTH_UM:.5g} against "
          f"{values['gm']:.5g}, id {point['id_per_um'] * tables.WIDTH_UM:.5g} against {values['ids']:.5g}")
    assert point["gm_per_um"] * tables.WIDTH_UM == pytest.approx(values["gm"], rel=0.02)
    assert point["id_per_um"] * tables.WIDTH_UM == pytest.approx(values["ids"], rel=0.02)


def test_bilinear_lookup_on_the_grid_returns_the_row(built, loaded):
    row = row_at(built, "sg13_lv_nmos", corner="tt", l_um=0.13, vds_v=0.6, vgs_v=0.7)
    point = loaded.at("sg13_lv_nmos", "tt", 0.13, 0.6, 0.7)
    for name in tables.Tables.ARRAYS:
        assert point[name] == pytest.approx(row[name], rel=1e-9)


@pytest.mark.parametrize("diode", [False, True])
def test_vgs_inverts_the_current(loaded, diode):
    for device, vgs in (("sg13_lv_nmos", 0.55), ("sg13_lv_pmos", 0.8125)):
        vds = vgs if diode else 0.75
        density = loaded.at(device, "tt", 0.13, vds, vgs)["id_per_um"]
        found = loaded.vgs(device, "tt", 0.13, density, None if diode else vds, diode=diode)
        print(f"{device}: {density * 1e6:.4g} uA/um at vgs {vgs} (diode {diode}) gives back vgs {found:.5f}")
        assert found == pytest.approx(vgs, abs=2e-3)


@pytest.mark.parametrize("call, message", [
    (lambda t: t.at("sg13_lv_nmos", "tt", 0.13, tables.DRAINS[0] - 0.001, 0.6), "outside the table"),
    (lambda t: t.at("sg13_lv_nmos", "tt", 0.13, tables.DRAINS[-1] + 0.001, 0.6), "outside the table"),
    (lambda t: t.at("sg13_lv_nmos", "tt", 0.13, 0.6, tables.GATES[0] - 0.001), "outside the table"),
    (lambda t: t.at("sg13_lv_nmos", "tt", 0.13, 0.6, tables.GATES[-1] + 0.001), "outside the table"),
    (lambda t: t.vgs("sg13_lv_nmos", "tt", 0.13, 1e-15, 0.6), "outside the table"),
    (lambda t: t.vgs("sg13_lv_nmos", "tt", 0.13, 1.0, 0.6), "outside the table"),
    (lambda t: t.at("sg13_lv_nmos", "tt", 0.14, 0.6, 0.6), "not a grid value"),
    (lambda t: t.at("sg13_lv_nmos", "nocorner", 0.13, 0.6, 0.6), "no corner"),
])
def test_off_grid_lookups_just_past_each_end_fail(loaded, call, message):
    with pytest.raises(tables.TablesError, match=message) as error:
        call(loaded)
    print(error.value)


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_npn_point_matches_an_op_run(built, corners, tmp_path, corner_name):
    row = row_at(built, "npn13G2", corner=corner_name, vce_v=1.0, vbe_v=0.8)
    deck = (f"* one npn13G2\n{libraries(corners[corner_name])}vb b 0 dc 0.8\nvc c 0 dc 1.0\nxq c b 0 0 npn13G2 Nx=1\n"
            ".control\nop\nlet gm = @q.xq.qnpn13g2[gm]\nlet ic = @q.xq.qnpn13g2[ic]\nprint gm ic\n.endc\n.end\n")
    values = spice(tmp_path, deck, ["gm", "ic"])
    print(f"npn13G2 at {corner_name}, vce = 1.0, vbe = 0.8: table gm {row['gm_a_per_v']:.5g}, "
          f"op gm {values['gm']:.5g}; "
          f"table ic {row['ic_a']:.5g}, op ic {values['ic']:.5g}")
    assert row["gm_a_per_v"] == pytest.approx(values["gm"], rel=0.02)
    assert row["ic_a"] == pytest.approx(values["ic"], rel=0.02)


# Check the derived columns against their definitions

def test_derived_columns(built):
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        rows = rows_of(built / f"{device}.csv")
        print(f"{device}: checking gm_id, gm_gds and ft of {len(rows)} rows")
        for row in rows:
            gm, ids, gds = float(row["gm_per_um"]), float(row["id_per_um"]), float(row["gds_per_um"])
            assert float(row["gm_id"]) == pytest.approx(gm / ids, rel=1e-6)
            assert float(row["gm_gds"]) == pytest.approx(gm / gds, rel=1e-6)
            assert float(row["ft_hz"]) == pytest.approx(gm / (2 * math.pi * float(row["cgg_per_um"])), rel=1e-6)
    rows = rows_of(built / "npn13G2.csv")
    print(f"npn13G2: checking gm_ic of {len(rows)} rows")
    for row in rows:
        assert float(row["gm_ic"]) == pytest.approx(float(row["gm_a_per_v"]) / float(row["ic_a"]), rel=1e-6)


def test_npn_gm_ic_near_the_ideal(loaded, corners):
    point = loaded.npn("tt", 1.0, 1e-5)
    thermal_voltage = BOLTZMANN * (corners["tt"]["temp"] + 273.15) / CHARGE
    ideality = 1 / (point["gm_ic"] * thermal_voltage)
    print(f"npn13G2 at 10 uA: gm/IC = {point['gm_ic']:.3f} 1/V, VT = {thermal_voltage * 1e3:.3f} mV, "
          f"n = {ideality:.4f}")
    assert 1.0 <= ideality <= 1.2


# Check the capacitances, ft and gamma against ac and noise runs

@pytest.mark.parametrize("device, length, vds, vgs", [
    ("sg13_lv_nmos", 0.13, 0.6, 0.7),
    ("sg13_lv_pmos", 0.24, 0.6, 0.7),
])
def test_mos_capacitances_match_ac(built, corners, tmp_path, device, length, vds, vgs):
    row = row_at(built, device, corner="tt", l_um=length, vds_v=vds, vgs_v=vgs)
    omega = 2 * math.pi * 1e8
    control = (".control\nop\n"
               f"let gm = @{instance(device)}[gm]\nlet rg = @{instance(device)}[rg]\nprint gm rg\n"
               f"ac lin 1 1e8 1e8\nlet gate_gate = imag(-i(vg)) / {omega}\nprint gate_gate\n"
               "alter vg acmag=0\nalter vd acmag=1\n"
               f"ac lin 1 1e8 1e8\nlet gate_drain = imag(i(vg)) / {omega}\nlet drain_drain = imag(-i(vd)) / {omega}\n"
               "print gate_drain drain_drain\n.endc\n.end\n")
    deck = one_mos(device, corners["tt"], length, vds, vgs, gate=" ac 1", drain=" ac 0", control=control)
    values = spice(tmp_path, deck, ["gm", "rg", "gate_gate", "gate_drain", "drain_drain"])
    cgg, cgd, cdd = row["cgg_per_um"] * tables.WIDTH_UM, row["cgd_per_um"] * tables.WIDTH_UM, row["cdd_per_um"] * tables.WIDTH_UM

    # Add the drain current that the gate resistance lets through: the drain drives the inner gate through cgd
    miller = values["gm"] * values["rg"] * cgd
    print(f"{device}: cgg {cgg:.4g} against {values['gate_gate']:.4g}, cgd {cgd:.4g} against "
          f"{values['gate_drain']:.4g}, cdd {cdd:.4g} plus gm rg cgd {miller:.3g} against {values['drain_drain']:.4g}")
    assert cgg == pytest.approx(values["gate_gate"], rel=0.01)
    assert cgd == pytest.approx(values["gate_drain"], rel=0.01)
    assert cdd + miller == pytest.approx(values["drain_drain"], rel=0.01)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_gamma_matches_noise(built, corners, tmp_path, device):
    length, vds, vgs, frequency = 0.13, 0.6, 0.7, 1e9
    row = row_at(built, device, corner="tt", l_um=length, vds_v=vds, vgs_v=vgs)
    kelvin = corners["tt"]["temp"] + 273.15

    # Read the drain's short-circuit current noise as a voltage across a 1 ohm transresistance
    control = (f"hout out 0 vd 1\n.control\nop\nlet gm = @{instance(device)}[gm]\nlet rg = @{instance(device)}[rg]\n"
               f"let sfl = @{instance(device)}[sfl]\nprint gm rg sfl\n"
               f"noise v(out) vg lin 1 {frequency} {frequency}\nsetplot noise1\n"
               "let drain_noise = onoise_spectrum^2\nprint drain_noise\n.endc\n.end\n")
    deck = one_mos(device, corners["tt"], length, vds, vgs, gate=" ac 1", control=control)
    values = spice(tmp_path, deck, ["gm", "rg", "sfl", "drain_noise"])
    gm = row["gm_per_um"] * tables.WIDTH_UM
    thermal = row["gamma"] * 4 * BOLTZMANN * kelvin * gm
    flicker = values["sfl"] / frequency
    gate = 4 * BOLTZMANN * kelvin * values["rg"] * values["gm"] ** 2
    print(f"{device}: gamma {row['gamma']:.4f}, 4kT gamma gm {thermal:.4g}, flicker {flicker:.3g}, "
          f"gate resistance {gate:.3g}, noise run {values['drain_noise']:.4g} A^2/Hz")
    assert thermal == pytest.approx(values["drain_noise"], rel=0.10)
    assert thermal + flicker + gate == pytest.approx(values["drain_noise"], rel=0.01)


def test_npn_capacitances_match_ac(built, corners, tmp_path):
    # Take a small current, where the emitter resistance barely shields cpi
    row = row_at(built, "npn13G2", corner="tt", vce_v=1.0, vbe_v=0.7)
    omega = 2 * math.pi * 1e8
    deck = (f"* one npn13G2\n{libraries(corners['tt'])}vb b 0 dc 0.7 ac 1\nvc c 0 dc 1.0 ac 0\n"
            "xq c b 0 0 npn13G2 Nx=1\n.control\n"
            f"ac lin 1 1e8 1e8\nlet base_base = imag(-i(vb)) / {omega}\nprint base_base\n"
            "alter vb acmag=0\nalter vc acmag=1\n"
            f"ac lin 1 1e8 1e8\nlet base_collector = imag(i(vb)) / {omega}\n"
            f"let collector_collector = imag(-i(vc)) / {omega}\n"
            "print base_collector collector_collector\n.endc\n.end\n")
    values = spice(tmp_path, deck, ["base_base", "base_collector", "collector_collector"])
    print(f"npn13G2 at 0.7 V: cpi + cmu {row['cpi_f'] + row['cmu_f']:.4g} against {values['base_base']:.4g}, "
          f"cmu {row['cmu_f']:.4g} against {values['base_collector']:.4g}, cmu + ccs {row['cmu_f'] + row['ccs_f']:.4g} "
          f"against {values['collector_collector']:.4g}")
    assert row["cpi_f"] + row["cmu_f"] == pytest.approx(values["base_base"], rel=0.02)
    assert row["cmu_f"] == pytest.approx(values["base_collector"], rel=0.02)
    assert row["cmu_f"] + row["ccs_f"] == pytest.approx(values["collector_collector"], rel=0.02)


@pytest.mark.parametrize("vce, vbe", [(1.0, 0.85), (1.0, 0.95), (0.5, 1.0)])
def test_npn_ft_matches_h21(built, corners, tmp_path, vce, vbe):
    row = row_at(built, "npn13G2", corner="tt", vce_v=vce, vbe_v=vbe)
    frequency = 1e10
    deck = (f"* one npn13G2\n{libraries(corners['tt'])}vb b 0 dc {vbe} ac 1\nvc c 0 dc {vce}\n"
            "xq c b 0 0 npn13G2 Nx=1\n.control\n"
            f"ac lin 1 {frequency} {frequency}\nlet h21 = abs(i(vc) / i(vb))\nprint h21\n"
            f"ac lin 1 1e5 1e5\nlet beta = abs(i(vc) / i(vb))\nprint beta\n.endc\n.end\n")
    values = spice(tmp_path, deck, ["h21", "beta"])
    ft = frequency * values["h21"]
    estimate = row["gm_a_per_v"] / (2 * math.pi * (row["cpi_f"] + row["cmu_f"]))
    print(f"npn13G2 at vce = {vce}, vbe = {vbe}: table ft {row['ft_hz'] / 1e9:.1f} GHz, f |h21| at 10 GHz "
          f"{ft / 1e9:.1f} GHz, gm / 2 pi (cpi + cmu) {estimate / 1e9:.1f} GHz, "
          f"low-frequency |h21| {values['beta']:.0f}")

    # Keep 10 GHz well above the beta corner and well below ft
    assert ft / values["beta"] < frequency / 5 and frequency < ft / 4
    assert row["ft_hz"] == pytest.approx(ft, rel=0.10)


# Read back and interpolate

def test_tables_hold_every_row(built, loaded):
    for device in ("sg13_lv_nmos", "sg13_lv_pmos", "npn13G2"):
        lines = (built / f"{device}.csv").read_text().splitlines()
        print(f"{device}: {lines[0]}, {len(lines) - 2} rows")
        assert lines[0] == "# written by astavi tables from the kit's models at corners tt, ss_cold, ff_hot_low"
    assert len(rows_of(built / "sg13_lv_nmos.csv")) == 3 * len(tables.LENGTHS) * len(tables.DRAINS) * len(tables.GATES)
    assert len(rows_of(built / "npn13G2.csv")) == 3 * len(tables.COLLECTORS) * len(tables.BASES)
    assert loaded.corners == ["tt", "ss_cold", "ff_hot_low"]
    assert (built / "run" / "tt" / "deck.sp").is_file() and (built / "run" / "tt" / "ngspice.log").is_file()


def test_exact_grid_points_return_their_rows(built, loaded):
    row = row_at(built, "sg13_lv_nmos", corner="tt", l_um=0.13, vds_v=0.6, vgs_v=0.7)
    assert loaded.mos_at_vgs("sg13_lv_nmos", "tt", 0.13, 0.6, 0.7) == row
    assert loaded.mos("sg13_lv_nmos", "tt", 0.13, 0.6, row["gm_id"]) == row
    row = row_at(built, "npn13G2", corner="ss_cold", vce_v=0.5, vbe_v=0.8)
    assert loaded.npn("ss_cold", 0.5, row["ic_a"]) == row
    print("grid points return their rows")


def numbers(point, skip=()):
    return {key: value for key, value in point.items() if key != "corner" and key not in skip}


def test_interpolation_between_grid_points(built, loaded):
    low = row_at(built, "sg13_lv_pmos", corner="ff_hot_low", l_um=1.0, vds_v=0.3, vgs_v=0.9)
    high = row_at(built, "sg13_lv_pmos", corner="ff_hot_low", l_um=1.0, vds_v=0.3, vgs_v=0.925)
    middle = {key: (value + high[key]) / 2 for key, value in numbers(low).items()}
    point = loaded.mos_at_vgs("sg13_lv_pmos", "ff_hot_low", 1.0, 0.3, 0.9125)
    assert point["corner"] == "ff_hot_low" and numbers(point) == pytest.approx(middle, rel=1e-9)
    point = loaded.mos("sg13_lv_pmos", "ff_hot_low", 1.0, 0.3, middle["gm_id"])
    assert point["corner"] == "ff_hot_low" and numbers(point) == pytest.approx(middle, rel=1e-9)

    # Halve the way in log(ic), which is the geometric mean of the currents
    low = row_at(built, "npn13G2", corner="tt", vce_v=1.0, vbe_v=0.75)
    high = row_at(built, "npn13G2", corner="tt", vce_v=1.0, vbe_v=0.755)
    middle = {key: (value + high[key]) / 2 for key, value in numbers(low, skip=["ic_a"]).items()}
    current = math.sqrt(low["ic_a"] * high["ic_a"])
    point = loaded.npn("tt", 1.0, current)
    assert point["ic_a"] == current
    assert numbers(point, skip=["ic_a"]) == pytest.approx(middle, rel=1e-9)
    print("midpoints are the means of their neighbours")


def test_just_past_each_end_fails(built, loaded):
    rows = [row for row in rows_of(built / "sg13_lv_nmos.csv")
            if row["corner"] == "tt" and row["l_um"] == "0.5" and row["vds_v"] == "0.9"]
    values = [float(row["gm_id"]) for row in rows]
    top = values.index(max(values))
    branch = [values[top]]
    for value in values[top + 1:]:
        if value >= branch[-1]:
            break
        branch.append(value)
    print(f"nmos at tt, l = 0.5, vds = 0.9: gm/ID from {branch[-1]:.4g} to {branch[0]:.4g} over {len(branch)} rows")
    for good in (branch[0], branch[-1]):
        loaded.mos("sg13_lv_nmos", "tt", 0.5, 0.9, good)
    for bad in (branch[0] * (1 + 1e-9), branch[-1] * (1 - 1e-9)):
        with pytest.raises(tables.TablesError, match="outside the table's range"):
            loaded.mos("sg13_lv_nmos", "tt", 0.5, 0.9, bad)
    for bad in (0.2 - 1e-9, 1.2 + 1e-9):
        with pytest.raises(tables.TablesError, match="outside the table's range"):
            loaded.mos_at_vgs("sg13_lv_nmos", "tt", 0.5, 0.9, bad)
    currents = [float(row["ic_a"]) for row in rows_of(built / "npn13G2.csv")
                if row["corner"] == "tt" and row["vce_v"] == "1"]
    loaded.npn("tt", 1.0, currents[0])
    loaded.npn("tt", 1.0, currents[-1])
    for bad in (currents[0] * (1 - 1e-9), currents[-1] * (1 + 1e-9)):
        with pytest.raises(tables.TablesError, match="outside the table's range"):
            loaded.npn("tt", 1.0, bad)


@pytest.mark.parametrize("call, message", [
    (lambda t: t.mos("sg13_lv_nmos", "tt", 0.14, 0.6, 10), "l_um = 0.14 is not a grid value"),
    (lambda t: t.mos_at_vgs("sg13_lv_nmos", "tt", 0.13, 0.45, 0.7), "vds_v = 0.45 is not a grid value"),
    (lambda t: t.npn("tt", 0.75, 1e-4), "vce_v = 0.75 is not a grid value"),
    (lambda t: t.mos("npn13G2", "tt", 0.13, 0.6, 10), "known MOS devices: sg13_lv_nmos, sg13_lv_pmos"),
    (lambda t: t.mos_at_vgs("sg13_hv_nmos", "tt", 0.13, 0.6, 0.7), "known MOS devices: sg13_lv_nmos"),
    (lambda t: t.mos("sg13_lv_nmos", "ff_hot", 0.13, 0.6, 10), "known corners: tt, ss_cold, ff_hot_low"),
    (lambda t: t.npn("sf", 1.0, 1e-4), "known corners: tt, ss_cold, ff_hot_low"),
    (lambda t: t.npn("tt", 1.0, -1e-4), "not a positive current"),
    (lambda t: t.npn("tt", 1.0, "1e-4"), "not a positive current"),
    (lambda t: t.mos("sg13_lv_nmos", "tt", 0.13, 0.6, float("nan")), "not a finite number"),
    (lambda t: t.mos_at_vgs("sg13_lv_nmos", "tt", None, 0.6, 0.7), "l_um = None is not a grid value"),
])
def test_unknown_names_and_off_grid_values_fail(loaded, call, message):
    with pytest.raises(tables.TablesError, match=message) as error:
        call(loaded)
    print(error.value)


@pytest.mark.parametrize("values, expected", [
    ([5, 9, 7, 3], [9, 7, 3]),
    ([3, 7, 9, 5], [9, 5]),
    ([9, 7, 8, 3], [9, 7]),
    ([9, 9, 3], [9]),
])
def test_strong_branch_starts_at_the_largest_gm_id(values, expected):
    branch = tables.strong_branch([{"gm_id": value} for value in values])
    print(f"{values} -> {[row['gm_id'] for row in branch]}")
    assert [row["gm_id"] for row in branch] == expected


# Fail on missing and garbled input

def table_copy(built, tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    for name in ("sg13_lv_nmos.csv", "sg13_lv_pmos.csv", "npn13G2.csv"):
        shutil.copy(built / name, folder)
    tables.load(folder)
    return folder


def drop_line(path, number):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:number] + lines[number + 1:]))


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


@pytest.mark.parametrize("name, garble, message", [
    ("npn13G2.csv", lambda path: path.unlink(), "no such table"),
    ("sg13_lv_pmos.csv", lambda path: drop_line(path, 500), "has 40 rows, not the 41"),
    ("npn13G2.csv", lambda path: drop_line(path, 100), "has 80 rows, not the 81"),
    ("sg13_lv_nmos.csv", lambda path: edit_line(path, 300, lambda line: line + line), "has 42 rows"),
    ("sg13_lv_nmos.csv", lambda path: edit_line(path, 300, lambda line: line.replace(",0.", ",abc", 1)),
     "is not a number"),
    ("sg13_lv_pmos.csv", lambda path: edit_line(path, 40, lambda line: line.rsplit(",", 1)[0] + ",nan\n"),
     "gamma is not finite"),
    ("npn13G2.csv", lambda path: edit_line(path, 40, lambda line: line[:len(line) // 2] + "\n"), "values, expected"),
    ("sg13_lv_nmos.csv", lambda path: drop_line(path, 0), "not the comment"),
    ("sg13_lv_nmos.csv", lambda path: edit_line(path, 1, lambda line: line.replace("gm_id", "gmid")),
     "columns are not"),
    ("npn13G2.csv", lambda path: edit_line(path, 0, lambda line: line.replace(", ff_hot_low", "")), "but the comment"),
])
def test_garbled_table_fails(built, tmp_path, name, garble, message):
    folder = table_copy(built, tmp_path)
    garble(folder / name)
    with pytest.raises(tables.TablesError, match=message) as error:
        tables.load(folder)
    print(error.value)


def run_copy(built, tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(built / "run" / "tt", folder)
    return folder


def test_run_folder_parses(built, corners, tmp_path):
    rows = tables.parse(corners["tt"], run_copy(built, tmp_path))
    print({device: len(found) for device, found in rows.items()})
    assert [len(rows[device]) for device in ("sg13_lv_nmos", "sg13_lv_pmos", "npn13G2")] == [len(tables.LENGTHS) * len(tables.DRAINS) * len(tables.GATES)] * 2 + [len(tables.COLLECTORS) * len(tables.BASES)]


def cut_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines) if line.startswith(start))
    lines[number] = lines[number][:len(lines[number]) // 2] + "\n"
    path.write_text("".join(lines))


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / "ngspice.log").write_text(""), "no line tables_done"),
    (lambda folder: (folder / "ngspice.log").unlink(), "no ngspice log"),
    (lambda folder: cut_line(folder / "ngspice.log", "npn_ft 1 0.8 "), "unreadable ft line"),
    (lambda folder: cut_line(folder / "ngspice.log", "@xq:npn13g2_nx_vbic[cbco]"), "holds 0 lines of the npn's cbco"),
    (lambda folder: (folder / "ngspice.log").write_text(re.sub(r"(\[cbeo\] = )\S+", r"\1abc",
                                                               (folder / "ngspice.log").read_text())),
     "unreadable line of the npn's cbeo"),
    (lambda folder: (folder / "ngspice.log").write_text((folder / "ngspice.log").read_text()
                                                         .replace("npn_ft 0.5 0.7 ", "npn_ft 0.5 0.7 nan\n#")),
     "unreadable ft line"),
    (lambda folder: (folder / "ngspice.log").write_text("Error: no such vector\n"
                                                         + (folder / "ngspice.log").read_text()),
     "ngspice reported an error"),
    (lambda folder: (folder / "ngspice.log").write_text(re.sub(r"^(npn_ft 1 0\.9 \S+) \S+", r"\1 1e-3",
                                                               (folder / "ngspice.log").read_text(), flags=re.M)),
     "the op of the ft point has ic = 0.001 A"),
    (lambda folder: cut_line(folder / "mos_0.5", " 7.0"), "values, expected"),
    (lambda folder: drop_line(folder / "mos_2", 7), "sg13_lv_nmos lacks 1 bias points"),
    (lambda folder: edit_line(folder / "npn", 5, lambda line: line + line), "twice"),
    (lambda folder: (folder / "npn").unlink(), "ngspice wrote no such file"),
])
def test_garbled_run_fails(built, corners, tmp_path, garble, message):
    folder = run_copy(built, tmp_path)
    garble(folder)
    with pytest.raises(tables.TablesError, match=message) as error:
        tables.parse(corners["tt"], folder)
    print(error.value)


def set_field(path, number, field, value):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[number].split()
    fields[field] = value
    lines[number] = " " + "  ".join(fields) + "\n"
    path.write_text("".join(lines))


def test_zero_gds_fails(built, corners, tmp_path):
    folder = run_copy(built, tmp_path)
    set_field(folder / "mos_0.5", 3, 8, "0.000000000e+00")
    with pytest.raises(tables.TablesError, match="gds = 0 is not positive") as error:
        tables.parse(corners["tt"], folder)
    print(error.value)


@pytest.mark.parametrize("factor, fails", [(1.0005, False), (0.9995, False), (1.002, True), (0.998, True)])
def test_ft_point_current_must_match_the_sweep(built, corners, tmp_path, factor, fails):
    folder = run_copy(built, tmp_path)
    path = folder / "ngspice.log"
    log = path.read_text()
    match = re.search(r"^(npn_ft 1 0\.9 \S+) (\S+)$", log, flags=re.M)
    path.write_text(log.replace(match[0], f"{match[1]} {float(match[2]) * factor:.6g}"))
    print(f"ic of the ft point scaled by {factor}")
    if fails:
        with pytest.raises(tables.TablesError, match="the op of the ft point has ic"):
            tables.parse(corners["tt"], folder)
    else:
        tables.parse(corners["tt"], folder)


def test_grid_tolerance_limit(loaded):
    loaded.mos_at_vgs("sg13_lv_nmos", "tt", 0.13 + 5e-7, 0.6, 0.7)
    loaded.npn("tt", 1.0 - 5e-7, 1e-4)
    with pytest.raises(tables.TablesError, match="not a grid value"):
        loaded.mos_at_vgs("sg13_lv_nmos", "tt", 0.13 + 2e-6, 0.6, 0.7)
    with pytest.raises(tables.TablesError, match="not a grid value"):
        loaded.npn("tt", 1.0 - 2e-6, 1e-4)
    print("grid values match within 1e-6")


def test_failed_ngspice_run_fails(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "deck", lambda corner, models: "* broken\nxq c b 0 0 nosuchcell\n.end\n")
    with pytest.raises(tables.TablesError, match="corner tt: ngspice") as error:
        tables.simulate(corners["tt"], tmp_path / "tt", tables.kit_folder())
    print(error.value)


def test_missing_models_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TablesError, match="no ngspice models folder") as error:
        tables.kit_folder()
    print(error.value)


def test_other_kit_exits_2_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    run = run_astavi("tables", "--kit", "nokit", "--out", out)
    print(run.stderr)
    assert run.returncode == 2
    assert "nokit" in run.stderr and "ihp-sg13g2" in run.stderr
    assert not out.exists()


def test_unknown_corner_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    run = run_astavi("tables", "--corners", "tt", "nocorner", "--out", out)
    print(run.stderr)
    assert run.returncode != 0
    assert "no corner nocorner" in run.stderr
    assert not out.exists()


def test_names_the_corners_run(tmp_path):
    out = tmp_path / "out"
    run = run_astavi("tables", "--corners", "ss_cold", "--out", out)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert (out / "npn13G2.csv").read_text().splitlines()[0].endswith("at corners ss_cold")
    assert tables.load(out).corners == ["ss_cold"]
    assert {row["corner"] for row in rows_of(out / "sg13_lv_pmos.csv")} == {"ss_cold"}
