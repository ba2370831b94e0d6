"""Tests of the small-signal study"""
import tomllib

import pytest

from astavi import config, design, netlist, study
from conftest import DESIGN, ROOT


def rows(values):
    """ngspice-like print rows: three of S11 and gain, three of imbalance and phase, three of NF"""
    lines = []
    for block in values:
        for index, row in enumerate(block):
            lines.append("\t".join([str(index), "5e8"] + [str(value) for value in row]))
    return "\n".join(lines)


GOOD = [[(-12, 20), (-11, 19), (-10.5, 18)], [(0.1, 1.0), (0.2, 1.5), (0.05, 2.0)], [(3.1,), (3.2,), (3.5,)]]


def test_picks_the_worst_of_the_band():
    figures = study.parse(rows(GOOD))
    print(figures)
    assert figures == {"s11_max_db": -10.5, "gain_min_db": 18, "imbalance_max_db": 0.2,
                       "phase_max_deg": 2.0, "nf_max_db": 3.5}


def test_worst_in_both_orders():
    reversed_band = [list(reversed(block)) for block in GOOD]
    assert study.parse(rows(reversed_band)) == study.parse(rows(GOOD))


@pytest.mark.parametrize("text, message", [
    ("", "expected 9 rows"),
    (rows(GOOD[:2]), "expected 9 rows"),
    (rows(GOOD).replace("-10.5", "nan"), "not finite"),
    (rows(GOOD).replace("-10.5", "x"), "unreadable"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.parse(text)


def ideal(name="ideal_balun.spice", outp="3", outn="-3"):
    """An ideal balun of tests/cases with its output gains set, after the design point's bench parameters"""
    text = (ROOT / "tests" / "cases" / name).read_text()
    parameters = "\n".join(netlist.parameters(design.load(DESIGN))) + "\n"
    return parameters + text.replace("in vss 3", f"in vss {outp}").replace("in vss -3", f"in vss {outn}")


def tt():
    return config.by_name(ROOT / "signoff" / "balun_lna.toml")["tt"]


# Input 100 ohm: S11 = 20 log10(50/150) = -9.54 dB, and v(in) is 2/3 of the EMF. With outputs at
# a and b times v(in) the gain is 20 log10(2 |a - b| 2/3) and the imbalance 20 log10 |a/b|: 18.06 dB
# and 0 dB for 3 and -3, 15.56 dB and 6.02 dB for 3 and -1.5 or 1.5 and -3, and 6.02 dB and 6.02 dB
# for 3 and 1.5, which are in phase and so 180 degrees off. The noise at in is 4kT(50 (2/3)^2 +
# 100 (1/3)^2) over 4kT 50 (2/3)^2 from the source, 1.5 or 1.76 dB.
@pytest.mark.usefixtures("ngspice_on_path")
@pytest.mark.parametrize("outp, outn, gain, imbalance, phase", [
    ("3", "-3", 18.062, 0.0, 0.0),
    ("3", "-1.5", 15.563, 6.021, 0.0),
    ("1.5", "-3", 15.563, 6.021, 0.0),
    ("3", "1.5", 6.021, 6.021, 180.0),
])
def test_ideal_balun_matches_a_hand_calculation(outp, outn, gain, imbalance, phase):
    print(f"ideal balun with outp at {outp} and outn at {outn} times v(in)")
    figures = study.simulate(tt(), ideal(outp=outp, outn=outn))
    print(figures)
    assert figures["s11_max_db"] == pytest.approx(-9.542, abs=0.02)
    assert figures["gain_min_db"] == pytest.approx(gain, abs=0.02)
    assert figures["imbalance_max_db"] == pytest.approx(imbalance, abs=0.01)
    assert figures["phase_max_deg"] == pytest.approx(phase, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(1.761, abs=0.02)


# A matched lossless line of 10 ps on outn lags it by 360 * 3e9 * 10e-12 = 10.8 degrees at 3 GHz,
# the worst of the band, and leaves its amplitude
@pytest.mark.usefixtures("ngspice_on_path")
def test_delayed_output_gives_its_phase():
    figures = study.simulate(tt(), ideal("ideal_balun_delay.spice"))
    print(figures)
    assert figures["phase_max_deg"] == pytest.approx(10.8, abs=0.05)
    assert figures["imbalance_max_db"] == pytest.approx(0, abs=0.01)


def test_deck_takes_the_op_bench_set_up():
    text = study.deck(tt())
    bench = (ROOT / "benches" / "op.sp").read_text().splitlines()
    print(text)
    for line in bench[1:bench.index(".control")]:
        assert line in text.splitlines(), f"{line!r} of the op bench is not in the study deck"
    assert ".lib " in text and "res_typ" in text and "hbt_typ" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vs src 0 dc 0 ac 1", "vs src 0 dc 0"), "no source"),
    (lambda text: text.replace(".control", "* control"), "no .control block"),
    (lambda text: text.replace("rop op 0 50", "rop op 0 75"), "no line 'rop op 0 50'"),
])
def test_changed_op_bench_fails(tmp_path, change, message):
    bench = tmp_path / "op.sp"
    bench.write_text(change((ROOT / "benches" / "op.sp").read_text()))
    with pytest.raises(study.StudyError, match=message):
        study.deck(tt(), bench)
    with pytest.raises(study.StudyError, match="no such bench"):
        study.deck(tt(), tmp_path / "none.sp")


BOUNDS = {"s11_max_db": (None, -10), "gain_min_db": (14, None), "imbalance_max_db": (None, 0.5),
          "phase_max_deg": (None, 5), "nf_max_db": (None, 4.5)}
MET = {"s11_max_db": -10.0, "gain_min_db": 14.0, "imbalance_max_db": 0.5, "phase_max_deg": 5.0, "nf_max_db": 4.5}


def test_limits_come_from_the_specification():
    bounds = study.limits(config.rows(ROOT / "signoff" / "balun_lna.toml"))
    print(bounds)
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "balun_lna.limits.toml").read_text())["spec"]}
    assert bounds["s11_max_db"] == (None, rows["s11"]["max"])
    assert bounds["gain_min_db"] == (rows["gain_ac"]["min"], None)
    assert bounds["nf_max_db"] == (None, rows["noise_figure"]["max"])


def test_missing_limit_row_fails():
    rows = config.rows(ROOT / "signoff" / "balun_lna.toml")
    del rows["noise_figure"]
    with pytest.raises(study.StudyError, match="no row noise_figure"):
        study.limits(rows)


def test_figures_at_their_limits_are_met():
    assert study.misses(MET, BOUNDS) == {}


@pytest.mark.parametrize("key, past", [("s11_max_db", -9.99), ("gain_min_db", 13.99), ("imbalance_max_db", 0.51),
                                       ("phase_max_deg", 5.01), ("nf_max_db", 4.51)])
def test_figure_just_past_its_limit_misses(key, past):
    found = study.misses(dict(MET, **{key: past}), BOUNDS)
    print(found)
    assert list(found) == [key]


def test_main_refuses_a_block_without_its_parameters(tmp_path, capsys):
    # Copy the block and core netlists without the parameters that astavi netlist writes beside them
    written = netlist.write(design.load(DESIGN), tmp_path / "netlist")
    written[2].unlink()
    status = study.main([str(ROOT / "signoff" / "balun_lna.toml"), str(written[1]), str(written[0])])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1
    assert netlist.PARAMETERS in error and "no such file" in error
