"""Tests of the table of the tran and twotone benches over the corners"""
import pytest

from astavi import config as config_module
from astavi import transients

CONFIG = "signoff/balun_lna.toml"


def write_logs(folder, corners, change=None):
    """post.log files of both benches at every corner, each figure a number that names its corner"""
    for index, corner in enumerate(corners):
        for bench, names in (("tran", transients.TRAN_FIGURES), ("twotone", transients.TWOTONE_FIGURES)):
            values = {name: float(index + 1) for name in names}
            if change:
                change(bench, corner, index, values)
            path = folder / bench / corner / "post.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("level_dbm fund_lower im3_lower\n"
                            + "\n".join(f"{name} = {value:.6g}" for name, value in values.items()) + "\n")


@pytest.fixture
def corners(monkeypatch):
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    return [corner["name"] for corner in config_module.read(CONFIG)]


def test_table_holds_every_corner(tmp_path, corners):
    write_logs(tmp_path, corners)
    text = transients.page(CONFIG, tmp_path, "out.md")
    print(text[:600])
    for corner in corners:
        assert text.count(f"| {corner} |") == 2, corner


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_corner_is_found_in_both_orders(tmp_path, corners, where):
    chosen = corners[0] if where == "first" else corners[-1]

    # Give the chosen corner the least gain and IIP3 and the largest spread and VCE
    def change(bench, corner, index, values):
        if corner == chosen:
            if bench == "tran":
                values["gain_min_db"], values["gain_spread_db"] = -5.0, 99.0
            else:
                values["iip3_dbm"], values["vce_peak_v"] = -50.0, 99.0
    write_logs(tmp_path, corners, change)
    text = transients.page(CONFIG, tmp_path, "out.md")
    print([line for line in text.splitlines() if line.startswith("The ")])
    assert f"The least transient gain is -5.00 dB at {chosen}." in text
    assert f"The largest spread is 99.0000 dB at {chosen}." in text
    assert f"The least IIP3 is -50.00 dBm at {chosen}." in text
    assert f"The largest peak VCE is 99.000 V at {chosen}." in text


def damage(kind):
    def change(bench, corner, index, values):
        if bench == "twotone" and index == 2:
            if kind == "missing figure":
                del values["vce_peak_v"]
            elif kind == "not a number":
                values["iip3_dbm"] = float("nan")
    return change


@pytest.mark.parametrize("kind", ["missing log", "missing figure", "not a number", "garbled", "twice"])
def test_bad_logs_fail(tmp_path, corners, kind):
    write_logs(tmp_path, corners, damage(kind))
    path = tmp_path / "twotone" / corners[2] / "post.log"
    if kind == "missing log":
        path.unlink()
    elif kind == "garbled":
        path.write_text(path.read_text().replace("vce_peak_v = ", "vce_peak_v = 0.7x"))
    elif kind == "twice":
        path.write_text(path.read_text() + "iip3_dbm = -20\n")
    print(f"{kind}: {path}")
    with pytest.raises(transients.TransientsError) as error:
        transients.page(CONFIG, tmp_path, "out.md")
    print(error.value)
    assert str(path) in str(error.value)
    assert transients.main([CONFIG, str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
