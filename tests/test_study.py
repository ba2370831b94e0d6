"""Tests of the small-signal study"""
import pytest

from astavi import study
from conftest import ROOT, have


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


# Input 100 ohm: S11 = 20 log10(50/150) = -9.54 dB. v(in) is 2/3 of the EMF, so with outputs at
# +3 and -3 times v(in) the gain is 20 log10(2 * 6 * 2/3) = 18.06 dB, and with -1.5 on outn it is
# 20 log10(2 * 4.5 * 2/3) = 15.56 dB with 20 log10(3/1.5) = 6.02 dB of imbalance. The noise at in
# is 4kT(50 (2/3)^2 + 100 (1/3)^2) over 4kT 50 (2/3)^2 from the source, 1.5 or 1.76 dB.
@pytest.mark.skipif(not have("ngspice"), reason="ngspice is needed")
@pytest.mark.parametrize("outn_gain, gain, imbalance", [("-3", 18.062, 0.0), ("-1.5", 15.563, 6.021)])
def test_ideal_balun_matches_a_hand_calculation(outn_gain, gain, imbalance):
    corner = study.corners(ROOT / "signoff" / "balun_lna.limits.toml")["tt"]
    cells = (ROOT / "tests" / "cases" / "ideal_balun.spice").read_text().replace("in vss -3", f"in vss {outn_gain}")
    figures = study.simulate(corner, cells)
    print(figures)
    assert figures["s11_max_db"] == pytest.approx(-9.542, abs=0.02)
    assert figures["gain_min_db"] == pytest.approx(gain, abs=0.02)
    assert figures["imbalance_max_db"] == pytest.approx(imbalance, abs=0.01)
    assert figures["phase_max_deg"] == pytest.approx(0, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(1.761, abs=0.02)
