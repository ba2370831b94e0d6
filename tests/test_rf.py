"""Tests of the S-parameter figures"""
import cmath
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
import skrf
from functools import partial

from astavi import rf
from conftest import ROOT, assert_refused, bench_limit, bench_misses, bench_rows, control, require, rewrite, run_post

BENCH = ROOT / "benches" / "sp.sp"
CASES = ROOT / "tests" / "cases"


def sweeps(path=BENCH):
    """The sp sweeps of a deck by the file that wrdata writes: (points, start, stop, vector names)"""
    found, sweep = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["sp", "lin"]:
            sweep = (int(words[2]), float(words[3]), float(words[4]))
        elif words[:1] == ["wrdata"]:
            assert sweep is not None, f"{path}: wrdata before any sp sweep"
            found[words[1]] = (*sweep, tuple(words[2:]))
    return found


def grid(name):
    """The frequencies of the bench's sweep that writes name"""
    points, start, stop, _ = sweeps()[name]
    return np.linspace(start, stop, points)


spec_rows = partial(bench_rows, "sp")
limit = partial(bench_limit, "sp")
misses = partial(bench_misses, "sp")


# A balun that meets every limit: S11 of -20 dB, gain 20 log10 6 = 15.6 dB, no imbalance. S22 = S33 = 0.25 and
# S23 = S32 = -0.25 give a differential S22 of (S22 - S23 - S32 + S33)/2 = 0.5 and a common-mode one of 0; with
# S12 = S13 = 0 the two-port is unilateral, so mu = 1/0.5 = 2
BASE = {"s11": 0.1, "s21": 3.0, "s31": -3.0, "s12": 0.0, "s13": 0.0, "s22": 0.25, "s33": 0.25, "s23": -0.25, "s32": -0.25}


def network(frequency, entries):
    """S (n, 3, 3) of the base balun with entries replaced, each one number or one per point"""
    s = np.zeros((len(frequency), 3, 3), dtype=complex)
    for name, value in dict(BASE, **entries).items():
        s[:, int(name[1]) - 1, int(name[2]) - 1] = value
    return s


def write_sdata(path, frequency, s, header=None):
    """Write (frequency, S) as ngspice's wrdata does with wr_singlescale and wr_vecnames"""
    lines = [" ".join(header or ["frequency"] + [name for name in rf.NAMES for _ in range(2)])]
    for point, matrix in zip(frequency, s):
        fields = [point]
        for name in rf.NAMES:
            row, column = map(int, re.fullmatch(r"S_(\d)_(\d)", name).groups())
            fields += [matrix[row - 1, column - 1].real, matrix[row - 1, column - 1].imag]
        lines.append(" ".join(f"{field:.17g}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_sets(folder, band=None, wide=None):
    """Write band.dat and wide.dat of the base balun with entries replaced, on the bench's frequencies"""
    for name, entries in (("band.dat", band), ("wide.dat", wide)):
        frequency = grid(name)
        write_sdata(folder / name, frequency, network(frequency, entries or {}))


def measure(folder, band=None, wide=None):
    """The figures of the base balun with entries replaced, through the files and read_sdata"""
    write_sets(folder, band, wide)
    return rf.figures(rf.read_sdata(folder / "band.dat"), rf.read_sdata(folder / "wide.dat"))


run_main = partial(run_post, rf)


def hand_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of one two-port, as the paper writes it"""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def by_hand(s):
    """The figures of one constant 3x3 S matrix by the formulas of the specification's header"""
    s = np.asarray(s, dtype=complex)
    s11, s21, s31 = s[0, 0], s[1, 0], s[2, 0]
    polarity = math.degrees(cmath.phase(s21 - s31))
    phase = abs(180 - math.degrees(cmath.phase(s21) - cmath.phase(s31))) % 360
    phase = 180.0 if abs(polarity) > 90 else min(phase, 360 - phase)

    # Take the differential wave as (a2 - a3)/sqrt 2 of the single-ended waves
    root = math.sqrt(2)
    mu = hand_mu(s11, (s[0, 1] - s[0, 2]) / root, (s21 - s31) / root, (s[1, 1] - s[1, 2] - s[2, 1] + s[2, 2]) / 2)
    return {"s11_max_db": 20 * math.log10(abs(s11)), "gain_min_db": 20 * math.log10(abs(s21 - s31)),
            "gain_imbalance_db": abs(20 * math.log10(abs(s21)) - 20 * math.log10(abs(s31))),
            "phase_imbalance_deg": phase, "polarity_deg": polarity, "mu_min": mu}


def test_sp_figures_of_the_limits_are_the_printed_ones():
    print(f"sp figures of the limits: {sorted(spec_rows())}")
    assert sorted(spec_rows()) == sorted(rf.FIGURES)


# S11 = 0.2 is 20 log10 0.2 = -13.98 dB; S21 = 3 and S31 = -3 give 20 log10 6 = 15.56 dB of gain with no imbalance.
# S22 = S33 = 0.3 and S23 = S32 = 0 give a differential S22 of (0.3 - 0 - 0 + 0.3)/2 = 0.3, and with S12 = S13 = 0
# the two-port is unilateral, where mu = (1 - |S11|^2)/(|S22| (1 - |S11|^2)) = 1/0.3
IDEAL = {"s11": 0.2, "s21": 3.0, "s31": -3.0, "s12": 0.0, "s13": 0.0, "s22": 0.3, "s33": 0.3, "s23": 0.0, "s32": 0.0}


def test_ideal_balun_gives_its_hand_figures(tmp_path, monkeypatch):
    print("ideal balun: S11 0.2, S21 +3, S31 -3, S22 = S33 = 0.3")
    values = measure(tmp_path, IDEAL, IDEAL)
    print(values)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(IDEAL["s11"]), abs=1e-9)
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(2 * IDEAL["s21"]), abs=1e-9)
    assert values["gain_imbalance_db"] == pytest.approx(0, abs=1e-9)
    assert values["phase_imbalance_deg"] == pytest.approx(0, abs=1e-9)
    assert values["polarity_deg"] == pytest.approx(0, abs=1e-9)
    assert values["mu_min"] == pytest.approx(1 / IDEAL["s22"], rel=1e-9)
    assert misses(values) == []

    # Run the post script on the same files
    code, printed, _, _ = run_main(tmp_path, monkeypatch)
    assert code == 0
    for figure in rf.FIGURES:
        assert printed[figure] == pytest.approx(values[figure], rel=1e-5, abs=1e-9)


# A matched unilateral amplifier: S11 = 0, S12 = S13 = 0. Single-ended S22 = 0.1, S33 = 0.3 and S23 = S32 = -0.1 give a
# differential S22 of (0.1 + 0.1 + 0.1 + 0.3)/2 = 0.3 (and a common-mode one of (0.1 - 0.1 - 0.1 + 0.3)/2 = 0.1, which
# the termination leaves out), so mu = 1/|S22| = 1/0.3
MATCHED = {"s11": 0.0, "s21": 3.0, "s31": -3.0, "s12": 0.0, "s13": 0.0, "s22": 0.1, "s33": 0.3, "s23": -0.1, "s32": -0.1}


def test_mu_of_a_matched_unilateral_amplifier():
    print("mu of a matched unilateral amplifier with a differential S22 of 0.3")
    frequency = grid("wide.dat")
    s = network(frequency, MATCHED)
    two_port = rf.mixed_mode(s)
    differential = (MATCHED["s22"] - MATCHED["s23"] - MATCHED["s32"] + MATCHED["s33"]) / 2
    print(f"differential S22 {differential}, two-port {two_port[0]}")
    assert differential == pytest.approx(0.3)
    np.testing.assert_allclose(two_port[:, 1, 1], differential, atol=1e-12)
    np.testing.assert_allclose(two_port[:, 0, 0], 0, atol=1e-12)
    np.testing.assert_allclose(two_port[:, 0, 1], 0, atol=1e-12)
    np.testing.assert_allclose(two_port[:, 1, 0], math.sqrt(2) * MATCHED["s21"], atol=1e-12)
    np.testing.assert_allclose(rf.mu(two_port), 1 / differential, rtol=1e-12)


def test_mu_of_a_matched_unilateral_amplifier_through_the_files(tmp_path):
    print("mu of the matched unilateral amplifier through wide.dat")
    values = measure(tmp_path, wide=MATCHED)
    print(values)
    assert values["mu_min"] == pytest.approx(2 / (MATCHED["s22"] - 2 * MATCHED["s23"] + MATCHED["s33"]), rel=1e-9)


# How far past or inside its limit each figure is set
STEPS = {"s11_max_db": 0.01, "gain_min_db": 0.01, "gain_imbalance_db": 0.01, "phase_imbalance_deg": 0.1, "mu_min": 0.01}


def landing(figure, value):
    """Entries of the band and of the wide sweep that set figure to value (one number or one per point)"""
    if figure == "s11_max_db":
        return {"s11": 10 ** (value / 20)}, {}
    if figure == "gain_min_db":
        gain = 10 ** (value / 20)
        return {"s21": gain / 2, "s31": -gain / 2}, {}
    if figure == "gain_imbalance_db":
        ratio = 10 ** (value / 40)
        return {"s21": 3 * ratio, "s31": -3 / ratio}, {}
    if figure == "phase_imbalance_deg":
        half = np.radians(value) / 2
        return {"s21": 3 * np.exp(1j * half), "s31": -3 * np.exp(-1j * half)}, {}

    # Set S22 = S33 = d/2 and S23 = S32 = -d/2: a differential S22 of d = 1/mu, none in common mode
    differential = 1 / np.asarray(value)
    return {}, {"s22": differential / 2, "s33": differential / 2, "s23": -differential / 2, "s32": -differential / 2}


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("figure", rf.FIGURES)
def test_figure_at_its_limit(tmp_path, monkeypatch, figure, side):
    bound, value = limit(figure)
    outward = 1 if bound == "max" else -1
    target = value + outward * STEPS[figure] * (1 if side == "past" else -1)
    print(f"{figure} just {side} its limit ({bound} {value}) at {target}")
    band, wide = landing(figure, target)
    values = measure(tmp_path, band, wide)
    print(values)
    assert values[figure] == pytest.approx(target, abs=1e-6)
    assert misses(values) == (sorted(row["name"] for row in spec_rows()[figure]) if side == "past" else [])

    # Run the post script on the same files
    code, printed, _, _ = run_main(tmp_path, monkeypatch)
    assert code == 0
    assert printed[figure] == pytest.approx(target, rel=1e-5)


# A phase error of 2 degrees, half on each output
SKEW = {"s21": 3 * cmath.exp(1j * math.radians(1)), "s31": -3 * cmath.exp(-1j * math.radians(1))}


def test_exchanged_outputs_read_180_degrees(tmp_path):
    print("outputs in order, then exchanged")
    straight = measure(tmp_path, SKEW)
    exchanged = measure(tmp_path, {"s21": SKEW["s31"], "s31": SKEW["s21"]})
    print(straight, exchanged, sep="\n")
    assert straight["phase_imbalance_deg"] == pytest.approx(2, abs=1e-9)
    assert exchanged["phase_imbalance_deg"] == 180
    assert abs(exchanged["polarity_deg"]) == pytest.approx(180, abs=1e-9)
    assert "phase_imbalance" in misses(exchanged) and "phase_imbalance" not in misses(straight)


@pytest.mark.parametrize("figure", ["gain_imbalance_db", "phase_imbalance_deg"])
def test_imbalance_is_the_same_in_both_orders(tmp_path, figure):
    print(f"{figure} with outp ahead, then outn ahead")
    band, _ = landing(figure, 0.3)
    first = measure(tmp_path, band)
    other = {"s21": -band["s31"], "s31": -band["s21"]}
    second = measure(tmp_path, other)
    print(first, second, sep="\n")
    if figure == "gain_imbalance_db":
        assert abs(band["s21"]) > abs(band["s31"]) and abs(other["s31"]) > abs(other["s21"])
    assert first[figure] == pytest.approx(0.3, abs=1e-9)
    assert second[figure] == pytest.approx(first[figure], abs=1e-9)
    assert second["gain_min_db"] == pytest.approx(first["gain_min_db"], abs=1e-9)


# Base, lesser and worse value of each figure over the points
PROFILES = {"s11_max_db": (-20.0, -12.0, -11.0), "gain_min_db": (16.0, 15.0, 14.5),
            "gain_imbalance_db": (0.1, 0.3, 0.4), "phase_imbalance_deg": (1.0, 3.0, 4.0), "mu_min": (2.0, 1.5, 1.2)}

# Where each figure's frequency is printed
WORST_AT = {"s11_max_db": "s11_worst_ghz", "gain_min_db": "gain_worst_ghz",
            "gain_imbalance_db": "gain_imbalance_worst_ghz", "phase_imbalance_deg": "phase_imbalance_worst_ghz",
            "mu_min": "mu_worst_ghz"}

PLACES = [("first", "middle"), ("middle", "first"), ("last", "middle"), ("middle", "last"),
          ("a third", "two thirds"), ("two thirds", "a third")]


def place(name, points):
    return {"first": 0, "a third": points // 3, "middle": points // 2, "two thirds": 2 * points // 3,
            "last": points - 1}[name]


@pytest.mark.parametrize("worse, lesser", PLACES)
@pytest.mark.parametrize("figure", rf.FIGURES)
def test_worst_point_is_found(tmp_path, figure, worse, lesser):
    base, less, worst = PROFILES[figure]
    frequency = grid("wide.dat" if figure == "mu_min" else "band.dat")
    profile = np.full(len(frequency), base)
    profile[place(lesser, len(frequency))] = less
    profile[place(worse, len(frequency))] = worst
    expected = frequency[place(worse, len(frequency))] / 1e9
    print(f"{figure}: {worst} at the {worse} point ({expected:g} GHz), {less} at the {lesser}")
    values = measure(tmp_path, *landing(figure, profile))
    print(values)
    assert values[figure] == pytest.approx(worst, abs=1e-9)
    assert values[WORST_AT[figure]] == pytest.approx(expected, rel=1e-12)


def test_equal_worst_points_give_the_first(tmp_path):
    frequency = grid("band.dat")
    base, _, worst = PROFILES["s11_max_db"]
    profile = np.full(len(frequency), base)
    profile[[place("a third", len(frequency)), place("two thirds", len(frequency))]] = worst
    print(f"S11 of {worst} dB at a third and at two thirds of the band")
    values = measure(tmp_path, *landing("s11_max_db", profile))
    assert values["s11_worst_ghz"] == pytest.approx(frequency[place("a third", len(frequency))] / 1e9, rel=1e-12)


def turned(first, rest, points):
    """S21 and S31 with S21 - S31 at first degrees at the first point and rest after, and 2 degrees of phase error"""
    angle = np.radians(np.full(points, rest, dtype=float))
    angle[0] = np.radians(first)
    return {"s21": SKEW["s21"] * np.exp(1j * angle), "s31": SKEW["s31"] * np.exp(1j * angle)}


# The 2 degrees of SKEW are split evenly, so S21 - S31 = 6 cos(1 deg) at the angle that turned gives it
@pytest.mark.parametrize("first, rest, reads", [(89, 150, 2.0), (-89, -150, 2.0), (91, 0, 180.0), (-91, 0, 180.0),
                                                (0, 120, 2.0), (179, 0, 180.0)])
def test_polarity_is_read_at_the_first_point(tmp_path, first, rest, reads):
    print(f"S21 - S31 at {first} degrees at 0.5 GHz and {rest} after: phase imbalance {reads}")
    values = measure(tmp_path, turned(first, rest, len(grid("band.dat"))))
    print(values)
    assert values["polarity_deg"] == pytest.approx(first, abs=1e-9)
    assert values["phase_imbalance_deg"] == pytest.approx(reads, abs=1e-9)


def test_mixed_mode_matches_scikit_rf():
    print("rf.mixed_mode against skrf's se2gmm on seeded random matrices")
    rng = np.random.default_rng(20240613)
    frequency = grid("wide.dat")[:24]
    s = 0.6 * (rng.uniform(-1, 1, (24, 3, 3)) + 1j * rng.uniform(-1, 1, (24, 3, 3)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=rf.Z0)

    # Move outp and outn to skrf's ports 0 and 1, which se2gmm(p=1) turns into the differential port
    # (a0 - a1)/sqrt 2 at 2 z0 and the common port at z0/2, and the input to port 2, which stays single-ended
    network.renumber([0, 1, 2], [2, 0, 1])
    network.se2gmm(p=1)
    np.testing.assert_allclose(network.z0, np.broadcast_to([2 * rf.Z0, rf.Z0 / 2, rf.Z0], network.z0.shape))

    # Take the input (2) and the differential port (0) of skrf's [d, c, in]
    two_port = network.s[:, [2, 0]][:, :, [2, 0]]
    np.testing.assert_allclose(rf.mixed_mode(s), two_port, rtol=0, atol=1e-12)


def test_mu_matches_the_hand_formula_and_the_stability_circle():
    print("rf.mu against the paper's formula and skrf's load stability circle on seeded random two-ports")
    rng = np.random.default_rng(7)
    two_port = 0.7 * (rng.uniform(-1, 1, (40, 2, 2)) + 1j * rng.uniform(-1, 1, (40, 2, 2)))
    two_port[:, 1, 0] *= 4
    found = rf.mu(two_port)
    expected = [hand_mu(*(complex(value) for value in (m[0, 0], m[0, 1], m[1, 0], m[1, 1]))) for m in two_port]
    print(np.round(found, 4))
    assert np.any(found < 1) and np.any(found > 1)
    np.testing.assert_allclose(found, expected, rtol=1e-12)

    # Mu is the distance from the centre of the chart to the load stability circle
    frequency = skrf.Frequency.from_f(np.arange(1, 41) * 1e9, unit="hz")
    circle = skrf.Network(frequency=frequency, s=two_port, z0=rf.Z0).stability_circle(target_port=1, npoints=361)
    centre = circle[:-1].mean(axis=0)
    radius = np.abs(circle[0] - centre)
    np.testing.assert_allclose(found, np.abs(np.abs(centre) - radius), rtol=1e-9)


def test_touchstone_reads_back_in_scikit_rf(tmp_path):
    print("write_touchstone read back by skrf")
    rng = np.random.default_rng(3)
    band, wide = grid("band.dat"), grid("wide.dat")
    frequency, s = rf.merged((band, rng.normal(size=(len(band), 3, 3)) + 1j * rng.normal(size=(len(band), 3, 3))),
                             (wide, rng.normal(size=(len(wide), 3, 3)) + 1j * rng.normal(size=(len(wide), 3, 3))))
    s[:, 1, 0] = 7 + 2j
    s[:, 0, 1] = -0.5j
    path = tmp_path / "balun_lna.s3p"
    rf.write_touchstone(path, frequency, s, comment="balun_lna, ports 1 in, 2 outp, 3 outn")
    network = skrf.Network(str(path))
    print(network)
    assert network.nports == 3
    np.testing.assert_allclose(network.f, frequency, rtol=1e-9)
    np.testing.assert_allclose(network.s, s, rtol=1e-9)
    np.testing.assert_allclose(network.z0, rf.Z0)
    np.testing.assert_allclose(network.s[:, 1, 0], 7 + 2j, rtol=1e-9)
    np.testing.assert_allclose(network.s[:, 0, 1], -0.5j, rtol=1e-9)


def test_merged_keeps_every_frequency_once():
    band, wide = grid("band.dat"), grid("wide.dat")
    frequency, s = rf.merged((band, network(band, {"s11": 0.1})), (wide, network(wide, {"s11": 0.2})))
    union = np.unique(np.round(np.concatenate([band, wide]) / 1e3))
    print(f"{len(band)} band and {len(wide)} wide points merge into {len(frequency)}")
    assert len(frequency) == len(union) and np.all(np.diff(frequency) > 0)

    # Keep the band's point where both sweeps have one, as it comes first
    on_band = np.isin(np.round(frequency / 1e3), np.round(band / 1e3))
    assert np.all(s[on_band, 0, 0] == 0.1) and np.all(s[~on_band, 0, 0] == 0.2)


def sweep_of(folder, name, frequency):
    write_sdata(folder / name, frequency, network(frequency, {}))


def swap_header(lines):
    header = lines[0].replace("S_2_1", "S_x").replace("S_3_1", "S_2_1").replace("S_x", "S_3_1")
    return [header] + lines[1:]


def field(lines, number, text):
    words = lines[number].split()
    words[5] = text
    return lines[:number] + [" ".join(words)] + lines[number + 1:]


FAULTS = {
    "missing band.dat": (lambda folder: (folder / "band.dat").unlink(), r"band\.dat: no such data file"),
    "missing wide.dat": (lambda folder: (folder / "wide.dat").unlink(), r"wide\.dat: no such data file"),
    "empty band.dat": (lambda folder: (folder / "band.dat").write_text(""), "the data file is empty"),
    "only the header": (lambda folder: rewrite(folder / "band.dat", lambda lines: lines[:1]),
                        "0 frequency points, at least 2"),
    "one point": (lambda folder: rewrite(folder / "band.dat", lambda lines: lines[:2]), "1 frequency points, at least 2"),
    "truncated last line": (lambda folder: rewrite(folder / "band.dat", lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])]),
                            r"line \d+ has 18 fields, not 19"),
    "non-numeric field": (lambda folder: rewrite(folder / "band.dat", lambda lines: field(lines, 10, "0.2x")),
                          "line 11 holds a field that is not a number"),
    "nan": (lambda folder: rewrite(folder / "band.dat", lambda lines: field(lines, 10, "nan")),
            "line 11 holds a value that is not finite"),
    "inf in wide.dat": (lambda folder: rewrite(folder / "wide.dat", lambda lines: field(lines, 30, "-inf")),
                        "line 31 holds a value that is not finite"),
    "header in another order": (lambda folder: rewrite(folder / "band.dat", swap_header), "header"),
    "band stops at 2.95 GHz": (lambda folder: sweep_of(folder, "band.dat", grid("band.dat")[:-1]),
                               "band data runs from 0.5 to 2.95 GHz"),
    "band starts at 0.55 GHz": (lambda folder: sweep_of(folder, "band.dat", grid("band.dat")[1:]),
                                "band data runs from 0.55 to 3 GHz"),
    "stability stops at 19.9 GHz": (lambda folder: sweep_of(folder, "wide.dat", grid("wide.dat")[:-1]),
                                    "stability data runs from 0.1 to 19.9 GHz"),
    "falling frequencies": (lambda folder: rewrite(folder / "band.dat", lambda lines: lines[:1] + lines[:0:-1]),
                            "do not rise"),
    "repeated frequency": (lambda folder: rewrite(folder / "band.dat", lambda lines: lines[:6] + lines[5:]),
                           "do not rise"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_data_fails(tmp_path, monkeypatch, fault):
    change, message = FAULTS[fault]
    print(f"{fault} must fail with '{message}'")
    write_sets(tmp_path)
    change(tmp_path)
    with pytest.raises(rf.RfError, match=message):
        rf.figures(rf.read_sdata(tmp_path / "band.dat"), rf.read_sdata(tmp_path / "wide.dat"))

    # Run the post script on the same files
    assert_refused(run_main(tmp_path, monkeypatch), message, "sp post: ")
    assert not (tmp_path / "balun_lna.s3p").exists()


# An exact match leaves a figure at infinity, on the passing side of its limit: S11 = 0 gives -inf dB, and a
# unilateral two-port with no differential output reflection gives mu = 1/0
@pytest.mark.parametrize("band, wide", [({"s11": 0.0}, {}),
                                        ({}, {"s22": 0.0, "s33": 0.0, "s23": 0.0, "s32": 0.0})],
                         ids=["matched input", "matched output"])
def test_exact_match_meets_its_limit(tmp_path, band, wide):
    print(f"exact match: band {band}, wide {wide}")
    values = measure(tmp_path, band, wide)
    print(values)
    assert misses(values) == []


def test_bench_writes_what_the_reader_reads():
    found = sweeps()
    print(f"sp bench sweeps: {found}")
    assert sorted(found) == ["band.dat", "wide.dat"]
    for name, (points, start, stop, vectors) in found.items():
        print(f"{name}: {points} points, {(stop - start) / (points - 1) / 1e6:g} MHz apart")
        assert vectors == rf.NAMES
    assert found["band.dat"][1:3] == pytest.approx(rf.BAND_HZ, rel=1e-12)
    assert found["wide.dat"][1:3] == pytest.approx(rf.MU_SPAN_HZ, rel=1e-12)


def elements(path):
    """The element lines of a deck by name, each as its words"""
    lines = path.read_text().splitlines()[1:]
    return {words[0]: words for words in map(str.split, lines) if words and words[0][0] in "rve"}


def star(parts):
    """S of three 50 ohm ports joined through one resistor each at one node a, from circuit analysis

    Driving port i with an EMF E behind 50 ohm and terminating the others in 50 ohm, each arm k is Rk + 50 to
    ground and a sits at E Gi / (G1 + G2 + G3), Gk = 1/(Rk + 50). Port i is at E - 50 (E - a) Gi, and
    Sii = 2 v(i)/E - 1; port j is at a 50 Gj, and Sji = 2 v(j)/E. With 25, 25 and 100 ohm, S11 = 0.2 exactly,
    S21 = 8/15 and S31 = 4/15.
    """
    arms = {}
    for words in parts.values():
        if words[0].startswith("r"):
            port = next(node for node in words[1:3] if re.fullmatch(r"p\d", node))
            arms[int(port[1]) - 1] = float(words[3])
    conductance = {port: 1 / (resistance + rf.Z0) for port, resistance in arms.items()}
    s = np.zeros((3, 3))
    for driven in range(3):
        node = conductance[driven] / sum(conductance.values())
        for port in range(3):
            if port == driven:
                s[port, driven] = 2 * (1 - rf.Z0 * (1 - node) * conductance[driven]) - 1
            else:
                s[port, driven] = 2 * node * rf.Z0 * conductance[port]
    return s


def balun(parts):
    """S of the ideal balun deck, from circuit analysis

    The input is rin to ground, so S11 = (rin - 50)/(rin + 50) and p1 sits at rin/(rin + 50) of the EMF. Each
    output is a source of e times v(p1) behind r: the port sees e v(p1) 50/(r + 50), twice which over the EMF is
    S21 or S31, and looks back into r, (r - 50)/(r + 50). Nothing comes back through the sources.
    """
    resistance = {name: float(parts[name][3]) for name in ("rin", "rp", "rn")}
    gain = {name: float(parts[name][5]) for name in ("ep", "en")}
    assert parts["ep"][3:5] == ["p1", "0"] and parts["en"][3:5] == ["p1", "0"]
    port = resistance["rin"] / (resistance["rin"] + rf.Z0)
    s = np.zeros((3, 3))
    s[0, 0] = (resistance["rin"] - rf.Z0) / (resistance["rin"] + rf.Z0)
    for row, (source, arm) in enumerate((("ep", "rp"), ("en", "rn")), start=1):
        s[row, 0] = 2 * gain[source] * port * rf.Z0 / (resistance[arm] + rf.Z0)
        s[row, row] = (resistance[arm] - rf.Z0) / (resistance[arm] + rf.Z0)
    return s


DECKS = {"sp_resistive_three_port.sp": star, "sp_ideal_balun_three_port.sp": balun}


@pytest.mark.parametrize("name", DECKS)
def test_ngspice_run_gives_the_hand_figures(tmp_path, monkeypatch, name):
    require("ngspice")
    deck = CASES / name
    print(f"ngspice on {name}: {deck.read_text().splitlines()[0]}")
    assert control(deck) == control(BENCH), f"the .control block of {name} is not that of {BENCH.name}"
    assert [line for line in deck.read_text().splitlines() if line.startswith("vp")] == [
        f"vp{port} p{port} 0 dc 0 ac {1 if port == 1 else 0} portnum {port} z0 {rf.Z0:g}" for port in (1, 2, 3)]
    s = DECKS[name](elements(deck))
    print(f"S from circuit analysis:\n{s}")
    if name == "sp_resistive_three_port.sp":
        assert s[0, 0] == pytest.approx(0.2, abs=1e-15)

    # Run the deck as the bench runs
    shutil.copy(deck, tmp_path / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for file in ("band.dat", "wide.dat"):
        frequency, data = rf.read_sdata(tmp_path / file)
        np.testing.assert_allclose(frequency, grid(file), rtol=1e-9)
        np.testing.assert_allclose(data, np.broadcast_to(s, data.shape), rtol=0, atol=1e-11)

    # Run the post script on ngspice's files
    code, printed, _, err = run_main(tmp_path, monkeypatch)
    assert code == 0, err
    expected = by_hand(s)
    print(f"from circuit analysis: {expected}")
    for figure, value in expected.items():
        assert printed[figure] == pytest.approx(value, rel=1e-5, abs=1e-9), figure

    # Read the written .s3p back
    network = skrf.Network(str(tmp_path / "balun_lna.s3p"))
    union = np.unique(np.round(np.concatenate([grid("band.dat"), grid("wide.dat")]) / 1e3))
    assert len(network.f) == len(union)
    np.testing.assert_allclose(network.s, np.broadcast_to(s, network.s.shape), rtol=0, atol=1e-11)
