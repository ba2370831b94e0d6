"""Tests of the transient gain figures"""
import cmath
import math
import os
import re
import shutil
import subprocess
import time

import numpy as np
import pytest
from functools import partial

from astavi import kit, tran
from conftest import (ROOT, assert_refused, bench_limit, bench_misses, bench_rows, control, field,
                      number, require, rewrite, run_post, run_post_script)

BENCH = ROOT / "benches" / "tran.sp"
POST = ROOT / "benches" / "tran_post.py"
CASES = ROOT / "tests" / "cases"
DIVIDER = CASES / "tran_resistive_divider.sp"
METHODS = ("ac", "sp", "tran")
COUNT = len(tran.FREQUENCIES_HZ)


spec_rows = partial(bench_rows, "tran")
limit = partial(bench_limit, "tran")
misses = partial(bench_misses, "tran")


def sweep(kind):
    """The frequencies of the bench's .ac or .sp sweep"""
    for words in map(str.split, BENCH.read_text().splitlines()):
        if words[:2] == [kind, "lin"]:
            return np.linspace(float(words[3]), float(words[4]), int(words[2]))
    raise AssertionError(f"{BENCH}: no '{kind} lin' sweep")


def name(method, index):
    return f"gain_{method}_{tran.label(tran.FREQUENCIES_HZ[index])}_db"


# Set the gains 2, 1.5 and 1 dB above the least allowed gain with no spread, so that both rows are met
BASE = [limit("gain_min_db")[1] + margin for margin in (2.0, 1.5, 1.0)]

# Give the other points of the sweeps 0 dB, which no figure may pick up
ELSEWHERE_DB = 0.0


def phase(frequency):
    """An arbitrary phase of the differential output, so that no figure relies on a real gain"""
    return math.radians(30 + 20 * frequency / 1e9)


def split(difference, common):
    """outp and outn with outp - outn = difference, unequal and not opposite"""
    return 0.7 * difference + common, -0.3 * difference + common


def write_sweep(path, kind, gains, frequencies=None):
    """Write tran_ac.dat or tran_sp.dat as ngspice's wrdata does, with one gain in dB per transient frequency

    For .ac, 2 (v(outp) - v(outn)) is the gain with the 1 V EMF; for .sp it is S21 - S31.
    """
    frequencies = sweep(kind) if frequencies is None else frequencies
    names = ("v(outp)", "v(outn)") if kind == "ac" else ("S_2_1", "S_3_1")
    lines = [" ".join(["frequency"] + [vector for vector in names for _ in range(2)])]
    for frequency in frequencies:
        index = [k for k, point in enumerate(tran.FREQUENCIES_HZ) if abs(point - frequency) <= 1e-3 * point]
        gain = 10 ** ((gains[index[0]] if index else ELSEWHERE_DB) / 20)
        difference = gain * cmath.exp(1j * phase(frequency)) / (2 if kind == "ac" else 1)
        fields = [frequency]
        for value in split(difference, 0.05j):
            fields += [value.real, value.imag]
        lines.append(" ".join(f"{field:.17g}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def grid(frequency, step_scale=1.0):
    """The times of the bench's linearized run at frequency, from 0 to settle + window"""
    step = 1 / (tran.STEPS_PER_PERIOD * frequency)
    points = round((tran.SETTLE_S + tran.WINDOW_S) / step) + 1
    return np.arange(points) * step * step_scale


def write_wave(path, frequency, peak, emf=tran.AMPLITUDE_V, drift_db=0.0, step_scale=1.0):
    """Write one tran_k.dat: a sine of peak value peak on v(outp) - v(outn), each output with its own offset

    The second half of the window has drift_db more amplitude than the first.
    """
    times = grid(frequency, step_scale)
    step = times[1] - times[0]
    omega = 2 * math.pi * frequency
    amplitude = np.where(times >= times[-1] - tran.WINDOW_S / 2 - step / 2, peak * 10 ** (drift_db / 20), peak)
    difference = amplitude * np.cos(omega * times + phase(frequency))
    outp, outn = 0.9 + 0.7 * difference, 0.85 - 0.3 * difference
    source = 2e-5 + emf * np.sin(omega * times)
    lines = ["time v(outp) v(outn) v(emf)"]
    lines += [f"{t:.17g} {p:.17g} {n:.17g} {e:.17g}" for t, p, n, e in zip(times, outp, outn, source)]
    path.write_text("\n".join(lines) + "\n")


def peak_of(gain_db):
    """Peak differential output for a transient gain, 2 |v(outp) - v(outn)| / |v(emf)|"""
    return 10 ** (gain_db / 20) * tran.AMPLITUDE_V / 2


def write_run(folder, ac=None, sp=None, transient=None, waves=None):
    """Write the five files of a run, each method with one gain in dB per frequency (BASE by default)

    waves holds write_wave's options by the index of the frequency.
    """
    write_sweep(folder / tran.AC_FILE, "ac", ac or BASE)
    write_sweep(folder / tran.SP_FILE, "sp", sp or BASE)
    for index, frequency in enumerate(tran.FREQUENCIES_HZ):
        options = (waves or {}).get(index, {})
        write_wave(folder / tran.wave_file(index), frequency, peak_of((transient or BASE)[index]), **options)


def measure(folder, **gains):
    write_run(folder, **gains)
    return tran.figures(folder)


run_main = partial(run_post, tran)


def shifted(values, offsets):
    return [value + offset for value, offset in zip(values, offsets)]


def test_tran_figures_of_the_limits_are_printed(tmp_path):
    print(f"tran figures of the limits: {sorted(spec_rows())}")
    assert sorted(spec_rows()) == ["gain_min_db", "gain_spread_db"]
    values = measure(tmp_path)
    assert set(spec_rows()) <= set(values)


def test_labels_of_the_frequencies():
    labels = [tran.label(frequency) for frequency in tran.FREQUENCIES_HZ]
    print(f"labels of {tran.FREQUENCIES_HZ}: {labels}")
    assert labels == ["0g5", "1g5", "3g0"]
    assert [tran.wave_file(index) for index in range(COUNT)] == ["tran_0.dat", "tran_1.dat", "tran_2.dat"]


# Set the methods apart at every frequency, each one highest somewhere
AC = shifted(BASE, (0.0, 0.03, -0.02))
SP = shifted(BASE, (0.01, 0.0, 0.05))
TRAN = shifted(BASE, (-0.04, 0.02, 0.0))


def test_synthetic_run_gives_its_gains(tmp_path, monkeypatch):
    print(f"synthetic run: .ac {AC}, .sp {SP}, transient {TRAN} dB")
    values = measure(tmp_path, ac=AC, sp=SP, transient=TRAN)
    print(values)
    gains = {"ac": AC, "sp": SP, "tran": TRAN}
    for index, frequency in enumerate(tran.FREQUENCIES_HZ):
        for method in METHODS:
            assert values[name(method, index)] == pytest.approx(gains[method][index], abs=1e-6), name(method, index)
        spread = max(AC[index], SP[index], TRAN[index]) - min(AC[index], SP[index], TRAN[index])
        assert values[f"spread_{tran.label(frequency)}_db"] == pytest.approx(spread, abs=1e-6)
        assert values[f"periods_{tran.label(frequency)}"] == round(tran.WINDOW_S * frequency)

    # Expect the least transient gain at 3 GHz and the widest spread there, 0.07 dB against 0.05 dB at 0.5 GHz
    assert values["gain_min_db"] == pytest.approx(min(TRAN), abs=1e-6)
    assert values["gain_worst_ghz"] == pytest.approx(tran.FREQUENCIES_HZ[TRAN.index(min(TRAN))] / 1e9, rel=1e-12)
    assert values["gain_spread_db"] == pytest.approx(0.07, abs=1e-6)
    assert values["spread_worst_ghz"] == pytest.approx(3.0, rel=1e-12)
    assert values["settle_ns"] == pytest.approx(tran.SETTLE_S * 1e9, rel=1e-12)
    assert values["drift_max_db"] == pytest.approx(0, abs=1e-6)

    # Run the post script on the same files
    code, printed, _, err = run_main(tmp_path, monkeypatch)
    assert code == 0, err
    assert sorted(printed) == sorted(values)
    for figure, value in values.items():
        assert printed[figure] == pytest.approx(value, rel=1e-5, abs=1e-9), figure


def test_frequencies_are_those_of_the_limits():
    about = spec_rows()["gain_min_db"][0]["about"]
    stated = [float(text) * 1e9 for text in re.findall(r"(\d+(?:\.\d+)?)(?=,| and| GHz)", about)]
    print(f"gain_tran: {about!r} gives {stated}")
    assert tuple(stated) == pytest.approx(tran.FREQUENCIES_HZ, rel=1e-12)


# How far past or inside its limit each figure is set
STEPS = {"gain_min_db": 0.01, "gain_spread_db": 0.01}


def landing(figure, target):
    """Gains of the three methods that set figure to target at the middle frequency and meet the other row"""
    gains = {method: list(BASE) for method in METHODS}
    if figure == "gain_min_db":
        for method in METHODS:
            gains[method][1] = target
    else:
        gains["tran"][1] = BASE[1] + target
    return gains


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("figure", sorted(STEPS))
def test_figure_at_its_limit(tmp_path, monkeypatch, figure, side):
    bound, value = limit(figure)
    outward = 1 if bound == "max" else -1
    target = value + outward * STEPS[figure] * (1 if side == "past" else -1)
    print(f"{figure} just {side} its limit ({bound} {value}) at {target:g}")
    gains = landing(figure, target)
    values = measure(tmp_path, ac=gains["ac"], sp=gains["sp"], transient=gains["tran"])
    print({key: values[key] for key in ("gain_min_db", "gain_spread_db")})
    assert values[figure] == pytest.approx(target, abs=1e-6)
    assert misses(values) == (sorted(row["name"] for row in spec_rows()[figure]) if side == "past" else [])

    # Run the post script on the same files
    code, printed, _, _ = run_main(tmp_path, monkeypatch)
    assert code == 0
    assert printed[figure] == pytest.approx(target, rel=1e-5)
    assert misses(printed) == misses(values)


def place(where):
    return {"first": 0, "last": COUNT - 1}[where]


@pytest.mark.parametrize("worse, lesser", [("first", "last"), ("last", "first")])
def test_least_transient_gain_is_found(tmp_path, worse, lesser):
    low, less = BASE[1] - 0.3, BASE[1] - 0.2
    gains = list(BASE)
    gains[place(worse)], gains[place(lesser)] = low, less
    print(f"transient gain {low:g} dB at the {worse} frequency, {less:g} dB at the {lesser}, with .ac and .sp alike")
    values = measure(tmp_path, ac=gains, sp=gains, transient=gains)
    print(values)
    assert values["gain_min_db"] == pytest.approx(low, abs=1e-6)
    assert values["gain_worst_ghz"] == pytest.approx(tran.FREQUENCIES_HZ[place(worse)] / 1e9, rel=1e-12)


@pytest.mark.parametrize("worse, lesser", [("first", "last"), ("last", "first")])
def test_widest_spread_is_found(tmp_path, worse, lesser):
    transient = list(BASE)
    transient[place(worse)] += 0.15
    transient[place(lesser)] += 0.1
    print(f"transient 0.15 dB above .ac and .sp at the {worse} frequency, 0.1 dB at the {lesser}")
    values = measure(tmp_path, transient=transient)
    print(values)
    assert values["gain_spread_db"] == pytest.approx(0.15, abs=1e-6)
    assert values["spread_worst_ghz"] == pytest.approx(tran.FREQUENCIES_HZ[place(worse)] / 1e9, rel=1e-12)
    assert values[f"spread_{tran.label(tran.FREQUENCIES_HZ[place(lesser)])}_db"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("sense", [1, -1], ids=["transient above", "transient below"])
def test_spread_has_no_sense(tmp_path, sense):
    transient = list(BASE)
    transient[1] += sense * 0.12
    print(f"transient {sense * 0.12:+g} dB from .ac and .sp at the middle frequency")
    values = measure(tmp_path, transient=transient)
    print(values)
    assert values["gain_spread_db"] == pytest.approx(0.12, abs=1e-6)
    assert values["spread_1g5_db"] == pytest.approx(0.12, abs=1e-6)


# Set .ac and .sp 0.05 dB apart, with the transient outside them on either side or between them
@pytest.mark.parametrize("ac, sp, transient, spread", [(0.0, 0.05, -0.1, 0.15), (0.05, 0.0, -0.1, 0.15),
                                                       (0.0, -0.05, 0.08, 0.13), (0.0, 0.05, 0.02, 0.05)])
def test_spread_is_the_widest_of_the_three(tmp_path, ac, sp, transient, spread):
    print(f"at 1.5 GHz: .ac {ac:+g}, .sp {sp:+g}, transient {transient:+g} dB, spread {spread:g} dB")
    gains = {method: list(BASE) for method in METHODS}
    for method, offset in zip(METHODS, (ac, sp, transient)):
        gains[method][1] += offset
    values = measure(tmp_path, ac=gains["ac"], sp=gains["sp"], transient=gains["tran"])
    assert values["spread_1g5_db"] == pytest.approx(spread, abs=1e-6)
    assert values["gain_spread_db"] == pytest.approx(spread, abs=1e-6)


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("worse, lesser", [("first", "last"), ("last", "first")])
def test_largest_drift_is_found(tmp_path, worse, lesser, sense):
    large, small = sense * 0.8 * tran.DRIFT_DB, 0.4 * tran.DRIFT_DB
    print(f"drift of {large:g} dB at the {worse} frequency, {small:g} dB at the {lesser}")
    values = measure(tmp_path, waves={place(worse): {"drift_db": large}, place(lesser): {"drift_db": small}})
    print(values)
    assert values["drift_max_db"] == pytest.approx(abs(large), abs=1e-9)

    # Fit the whole window to the mean of the two halves' amplitudes, which are whole periods each
    mean = (1 + 10 ** (large / 20)) / 2
    assert values[name("tran", place(worse))] == pytest.approx(BASE[place(worse)] + 20 * math.log10(mean), abs=1e-6)


@pytest.mark.parametrize("worse, lesser", [("first", "last"), ("last", "first")])
def test_unsettled_run_names_its_worst_frequency(tmp_path, worse, lesser):
    print(f"drift past the limit at both ends, more at the {worse} frequency")
    write_run(tmp_path, waves={place(worse): {"drift_db": 3 * tran.DRIFT_DB},
                               place(lesser): {"drift_db": 2 * tran.DRIFT_DB}})
    frequency = tran.FREQUENCIES_HZ[place(worse)]
    with pytest.raises(tran.TranError, match=rf"at {frequency / 1e9:g} GHz changes by {3 * tran.DRIFT_DB:.4f} dB"):
        tran.figures(tmp_path)


def test_peak_is_not_read_as_rms(tmp_path):
    peak = 2.5 * tran.AMPLITUDE_V
    expected = 20 * math.log10(2 * peak / tran.AMPLITUDE_V)
    print(f"a sine of {peak * 1e3:g} mV peak on v(outp) - v(outn) against {tran.AMPLITUDE_V * 1e3:g} mV of EMF: "
          f"{expected:.4f} dB")
    write_run(tmp_path)
    write_wave(tmp_path / tran.wave_file(0), tran.FREQUENCIES_HZ[0], peak)
    values = tran.figures(tmp_path)
    print(values)
    assert expected == pytest.approx(20 * math.log10(5), abs=1e-12)
    assert values["gain_tran_0g5_db"] == pytest.approx(expected, abs=1e-6)

    # Keep clear of the rms value and of the gain without the factor 2
    rms = 20 * math.log10(2 * peak / math.sqrt(2) / tran.AMPLITUDE_V)
    single = 20 * math.log10(peak / tran.AMPLITUDE_V)
    for wrong in (rms, single):
        assert abs(values["gain_tran_0g5_db"] - wrong) > 2.9


def test_ac_and_sp_gains_of_known_values(tmp_path):
    print("tran_ac.dat with v(outp) = 1 + 0.5j and v(outn) = -0.25 - 0.5j at 0.5 GHz: 2 |1.25 + 1j| over 1 V; "
          "tran_sp.dat with S21 = 2 and S31 = -1.5j: |2 + 1.5j| = 2.5")
    write_run(tmp_path)
    for file, header, row in ((tran.AC_FILE, "frequency v(outp) v(outp) v(outn) v(outn)", "1 0.5 -0.25 -0.5"),
                              (tran.SP_FILE, "frequency S_2_1 S_2_1 S_3_1 S_3_1", "2 0 0 -1.5")):
        lines = (tmp_path / file).read_text().splitlines()
        assert lines[0].split() == header.split()
        lines[1] = f"{tran.FREQUENCIES_HZ[0]:.17g} {row}"
        (tmp_path / file).write_text("\n".join(lines) + "\n")
    values = tran.figures(tmp_path)
    print(values)
    assert values["gain_ac_0g5_db"] == pytest.approx(20 * math.log10(2 * math.hypot(1.25, 1)), abs=1e-9)
    assert values["gain_sp_0g5_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-9)


def test_odd_number_of_periods_fails(tmp_path):
    frequency = 11 / tran.WINDOW_S
    print(f"a window of {tran.WINDOW_S * frequency:g} periods at {frequency / 1e9:g} GHz must fail")
    write_wave(tmp_path / "odd.dat", frequency, peak_of(BASE[0]))
    with pytest.raises(tran.TranError, match="not an even whole number"):
        tran.transient_gain(tmp_path / "odd.dat", frequency)

    # Take an even number of periods at a frequency that is not the bench's
    frequency = 12 / tran.WINDOW_S
    write_wave(tmp_path / "even.dat", frequency, peak_of(BASE[0]))
    gain, drift, periods = tran.transient_gain(tmp_path / "even.dat", frequency)
    print(f"{periods} periods at {frequency / 1e9:g} GHz read {gain:.6f} dB")
    assert periods == 12
    assert gain == pytest.approx(BASE[0], abs=1e-6) and drift == pytest.approx(0, abs=1e-9)


def moved_time(lines, row, fraction):
    """Move the time of one line by a fraction of the step"""
    first, second = float(lines[1].split()[0]), float(lines[2].split()[0])
    return field(lines, row, 0, f"{float(lines[row].split()[0]) + fraction * (second - first):.17g}")


def without(frequencies, dropped):
    return [frequency for frequency in frequencies if abs(frequency - dropped) > 1e-3 * dropped]


def moved(frequencies, point, ratio):
    return [frequency * ratio if abs(frequency - point) < 1e-3 * point else frequency for frequency in frequencies]


def wave(index, **options):
    """Rewrite tran_k.dat with write_wave's options"""
    frequency = tran.FREQUENCIES_HZ[index]
    return lambda folder: write_wave(folder / tran.wave_file(index), frequency, peak_of(BASE[index]), **options)


def sweep_file(kind, frequencies):
    file = tran.AC_FILE if kind == "ac" else tran.SP_FILE
    return lambda folder: write_sweep(folder / file, kind, BASE, frequencies)


# Each fault with the message that must name it
FAULTS = {
    "missing tran_ac.dat": (lambda folder: (folder / tran.AC_FILE).unlink(), r"tran_ac\.dat: no such data file"),
    "missing tran_sp.dat": (lambda folder: (folder / tran.SP_FILE).unlink(), r"tran_sp\.dat: no such data file"),
    "missing tran_2.dat": (lambda folder: (folder / "tran_2.dat").unlink(), r"tran_2\.dat: no such data file"),
    "empty tran_1.dat": (lambda folder: (folder / "tran_1.dat").write_text(""), "the data file is empty"),
    "empty tran_ac.dat": (lambda folder: (folder / tran.AC_FILE).write_text("\n"), "the data file is empty"),
    "only the header": (lambda folder: rewrite(folder / "tran_0.dat", lambda lines: lines[:1]), "0 time points, at least 2"),
    "one step short": (lambda folder: rewrite(folder / "tran_0.dat", lambda lines: lines[:-1]),
                       f"before {tran.SETTLE_S * 1e9:g} ns of settling"),
    "half the run": (lambda folder: rewrite(folder / "tran_2.dat", lambda lines: lines[:len(lines) // 2]),
                     f"before {tran.SETTLE_S * 1e9:g} ns of settling"),
    "truncated last line": (lambda folder: rewrite(folder / "tran_1.dat", lambda lines: lines[:-1] + [
        " ".join(lines[-1].split()[:-1])]), r"line \d+ has 3 fields, not 4"),
    "non-numeric field": (lambda folder: rewrite(folder / "tran_1.dat", lambda lines: field(lines, 1500, 2, "0.2x")),
                          "line 1501 holds a field that is not a number"),
    "nan in tran_sp.dat": (lambda folder: rewrite(folder / tran.SP_FILE, lambda lines: field(lines, 3, 1, "nan")),
                           "line 4 holds a value that is not finite"),
    "outputs exchanged in the header": (lambda folder: rewrite(folder / "tran_0.dat", lambda lines: [
        "time v(outn) v(outp) v(emf)"] + lines[1:]), "the header is"),
    "real columns only in tran_ac.dat": (lambda folder: rewrite(folder / tran.AC_FILE, lambda lines: [
        "frequency v(outp) v(outn)"] + [" ".join(line.split()[::2]) for line in lines[1:]]), "the header is"),
    "falling time": (lambda folder: rewrite(folder / "tran_0.dat", lambda lines: lines[:1] + lines[:0:-1]),
                     "do not rise"),
    "uneven grid": (lambda folder: rewrite(folder / "tran_1.dat", lambda lines: moved_time(lines, 3000, 0.01)),
                    "the time steps are uneven"),
    "grid just past even": (lambda folder: rewrite(folder / "tran_1.dat", lambda lines: moved_time(lines, 3000, 2e-6)),
                            "the time steps are uneven"),
    "step 20 ppm long": (wave(2, step_scale=1 + 2e-5), "not a whole number"),
    "unsettled window": (wave(1, drift_db=2 * tran.DRIFT_DB), "has not settled"),
    "drift just past its limit": (wave(0, drift_db=1.1 * tran.DRIFT_DB), "has not settled"),
    "falling drift just past its limit": (wave(2, drift_db=-1.1 * tran.DRIFT_DB), "has not settled"),
    "EMF of half the drive": (wave(0, emf=tran.AMPLITUDE_V / 2), "not the drive"),
    "EMF just past the drive": (wave(2, emf=tran.AMPLITUDE_V * (1 + 1.1e-3)), "not the drive"),
    "1.5 GHz missing from .ac": (sweep_file("ac", without(sweep("ac"), 1.5e9)), "1.5 GHz is not once"),
    "3 GHz missing from .sp": (sweep_file("sp", without(sweep("sp"), 3e9)), "3 GHz is not once"),
    "0.5 GHz of .sp 2 ppm off": (sweep_file("sp", moved(sweep("sp"), 0.5e9, 1 + 2e-6)), "0.5 GHz is not once"),
    "repeated point in .ac": (sweep_file("ac", sorted(list(sweep("ac")) + [1.5e9])), "do not rise"),
    "no differential output": (lambda folder: rewrite(folder / tran.AC_FILE, lambda lines: field(
        field(lines, 3, 3, lines[3].split()[1]), 3, 4, lines[3].split()[2])), "a gain of zero"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_data_fails(tmp_path, monkeypatch, fault):
    change, message = FAULTS[fault]
    print(f"{fault} must fail with '{message}'")
    write_run(tmp_path)
    change(tmp_path)
    with pytest.raises(tran.TranError, match=message):
        tran.figures(tmp_path)

    # Run the post script on the same files
    assert_refused(run_main(tmp_path, monkeypatch), message, "tran post: ")


# Each limit of the reader with a case just inside it, which must pass
INSIDE = {
    "grid just inside even": (lambda folder: rewrite(folder / "tran_1.dat",
                                                     lambda lines: moved_time(lines, 3000, 5e-7)), "drift_max_db", 0.0),
    "step 5 ppm long": (wave(2, step_scale=1 + 5e-6), name("tran", 2), BASE[2]),
    "drift just inside its limit": (wave(0, drift_db=0.9 * tran.DRIFT_DB), "drift_max_db", 0.9 * tran.DRIFT_DB),
    "EMF just inside the drive": (wave(2, emf=tran.AMPLITUDE_V * (1 + 0.9e-3)), name("tran", 2),
                                  BASE[2] - 20 * math.log10(1 + 0.9e-3)),
    "0.5 GHz of .sp 0.5 ppm off": (sweep_file("sp", moved(sweep("sp"), 0.5e9, 1 + 5e-7)), name("sp", 0), BASE[0]),
}


@pytest.mark.parametrize("case", INSIDE)
def test_data_just_inside_a_limit_passes(tmp_path, case):
    change, figure, expected = INSIDE[case]
    print(f"{case} must pass with {figure} = {expected:g}")
    write_run(tmp_path)
    change(tmp_path)
    values = tran.figures(tmp_path)
    print(values)
    assert values[figure] == pytest.approx(expected, abs=1e-6)


def test_post_script_runs_as_the_bench_runs_it(tmp_path):
    print(f"{POST.name} with SIGNOFF_DIR on a synthetic run, then with tran_1.dat removed")
    write_run(tmp_path, transient=TRAN)
    code, printed, _, err = run_post_script(POST, tmp_path)
    assert code == 0, err
    assert printed["gain_min_db"] == pytest.approx(min(TRAN), rel=1e-5)

    (tmp_path / "tran_1.dat").unlink()
    result = run_post_script(POST, tmp_path)
    assert_refused(result, re.escape("tran_1.dat"), "tran post: ")
    assert result[2] == ""


def lets(path):
    """The values of the deck's 'let name = number' lines"""
    found = {}
    for line in control(path):
        match = re.fullmatch(r"\s*let (\w+) = ([-+\d.e]+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_bench_writes_what_the_reader_reads():
    lines = [line.strip() for line in control(BENCH)]
    words = [line.split() for line in lines]
    print(f"{BENCH.name}: {len(lines)} lines of control")

    # Compare the drive with the reader's constants
    foreach = [line[2:] for line in words if line[:2] == ["foreach", "frequency"]]
    assert len(foreach) == 1
    assert tuple(map(float, foreach[0])) == pytest.approx(tran.FREQUENCIES_HZ, rel=1e-12)
    steps = [re.fullmatch(r"let step = 1/\((\d+)\*\$frequency\)", line) for line in lines]
    assert [int(match[1]) for match in steps if match] == [tran.STEPS_PER_PERIOD]
    values = lets(BENCH)
    print(f"let values: {values}")
    assert values["settle"] == pytest.approx(tran.SETTLE_S, rel=1e-12)
    assert values["window"] == pytest.approx(tran.WINDOW_S, rel=1e-12)
    assert values["amplitude"] == pytest.approx(tran.AMPLITUDE_V, rel=1e-12)
    assert values["index"] == 0
    assert "let stop = settle + window" in lines
    assert "tran $&step $&stop 0 $&step" in lines
    assert "alter @vp1[sin] = [ 0 $&amplitude $frequency ]" in lines
    assert "alter @vemf[sin] = [ 0 $&amplitude $frequency ]" in lines
    assert "let index = index + 1" in lines

    # Read the amplitude that the sources hold before the first alter
    for source in ("vp1", "vemf"):
        line = next(line for line in BENCH.read_text().splitlines() if line.split()[:1] == [source])
        amplitude = re.search(r"sin\(\s*\S+\s+(\S+)", line)[1]
        print(f"{source}: {line}")
        assert number(amplitude) == pytest.approx(tran.AMPLITUDE_V, rel=1e-12)

    # Compare the written files and vectors with the ones read
    written = {line[1]: tuple(line[2:]) for line in words if line[:1] == ["wrdata"]}
    print(f"wrdata: {written}")
    extension = [line[3] for line in words if line[:3] == ["set", "ext", "="]]
    assert extension == [".dat"]
    assert written[tran.AC_FILE] == ("v(outp)", "v(outn)")
    assert written[tran.SP_FILE] == ("S_2_1", "S_3_1")
    assert written["tran_$&index$ext"] == tran.WAVE_NAMES
    assert [f"tran_{index}{extension[0]}" for index in range(COUNT)] == [tran.wave_file(k) for k in range(COUNT)]
    assert [tuple(line[1:]) for line in words if line[:1] == ["linearize"]] == [tran.WAVE_NAMES]
    assert sorted(written) == sorted([tran.AC_FILE, tran.SP_FILE, "tran_$&index$ext"])

    # Hold every transient frequency once in each sweep, before the wrdata that writes it
    order = [line[:2] for line in words if line[:1] in (["ac"], ["sp"], ["wrdata"])]
    assert order[:4] == [["ac", "lin"], ["wrdata", tran.AC_FILE], ["sp", "lin"], ["wrdata", tran.SP_FILE]]
    for kind in ("ac", "sp"):
        frequencies = sweep(kind)
        print(f"{kind} sweep: {frequencies / 1e9} GHz")
        for frequency in tran.FREQUENCIES_HZ:
            assert np.sum(np.abs(frequencies - frequency) <= 1e-6 * frequency) == 1


def circuit(path):
    """The element lines of a deck outside its control block as lists of words, each instance flattened"""
    lines = path.read_text().splitlines()[1:]
    top, cells, inside = [], {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".param":
            continue
        first = words[0].lower()
        if first == ".control":
            break
        if first == ".subckt":
            inside = words[1]
            cells[inside] = (words[2:], [])
        elif first == ".ends":
            inside = None
        elif inside:
            cells[inside][1].append(words)
        else:
            top.append(words)

    # Replace each instance by its cell's elements on the instance's nodes
    flat = []
    for words in top:
        if words[0][0].lower() != "x":
            flat.append(words)
            continue
        pins, body = cells[words[-1]]
        nodes = dict(zip(pins, words[1:-1]))
        assert len(nodes) == len(pins) == len(words) - 2
        for element in body:
            inner = [nodes.get(node, f"{words[0]}.{node}") for node in element[1:3]]
            flat.append([f"{words[0]}.{element[0]}", *inner, *element[3:]])
    return flat


def option(words, key, default=0.0):
    lowered = [word.lower() for word in words]
    return number(words[lowered.index(key) + 1]) if key in lowered else default


def solve(elements, frequency):
    """Node voltages at frequency by modified nodal analysis, with the ac values of the sources

    A source with portnum is its ac EMF behind z0, as ngspice's ports are.
    """
    nodes = sorted({node for words in elements for node in words[1:3]} - {"0"})
    index = {node: k for k, node in enumerate(nodes)}
    ideal = [words for words in elements if words[0][0].lower() == "v" and "portnum" not in map(str.lower, words)]
    size = len(nodes) + len(ideal)
    matrix = np.zeros((size, size), dtype=complex)
    vector = np.zeros(size, dtype=complex)

    def admit(first, second, admittance):
        a, b = index.get(first), index.get(second)
        for k in (a, b):
            if k is not None:
                matrix[k, k] += admittance
        if a is not None and b is not None:
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    omega = 2 * math.pi * frequency
    for words in elements:
        kind, first, second = words[0].split(".")[-1][0].lower(), words[1], words[2]
        if kind == "r":
            admit(first, second, 1 / number(words[3]))
        elif kind == "c":
            admit(first, second, 1j * omega * number(words[3]))
        elif kind == "v" and words in ideal:
            row = len(nodes) + ideal.index(words)
            for node, sign in ((first, 1), (second, -1)):
                if node != "0":
                    matrix[row, index[node]] = sign
                    matrix[index[node], row] = sign
            vector[row] = option(words, "ac")
        elif kind == "v":
            impedance = option(words, "z0")
            admit(first, second, 1 / impedance)
            for node, sign in ((first, 1), (second, -1)):
                if node != "0":
                    vector[index[node]] += sign * option(words, "ac") / impedance
        else:
            assert kind == "i" and option(words, "ac") == 0, f"{words[0]} has no place in the hand check"
    voltages = np.linalg.solve(matrix, vector)
    return {node: voltages[index[node]] for node in nodes} | {"0": 0}


def hand_gains(elements):
    """The three methods' gains at each transient frequency from circuit analysis, by method

    The EMF is the ac value of port 1. .ac and the transient take 2 (v(outp) - v(outn)) over it, inside the
    DC blocks; .sp takes S21 - S31 = 2 (v(p2) - v(p3)) over it at the ports.
    """
    emf = option(next(words for words in elements if words[0] == "vp1"), "ac")
    gains = {method: [] for method in METHODS}
    for frequency in tran.FREQUENCIES_HZ:
        voltage = solve(elements, frequency)
        inside = 20 * math.log10(abs(2 * (voltage["outp"] - voltage["outn"]) / emf))
        gains["ac"].append(inside)
        gains["tran"].append(inside)
        gains["sp"].append(20 * math.log10(abs(2 * (voltage["p2"] - voltage["p3"]) / emf)))
    return gains


def test_hand_analysis_of_a_plain_divider():
    print("nodal analysis of two 50 ohm ports through 50 ohm: a third of the EMF at port 2, two thirds at port 1")
    elements = [["vp1", "p1", "0", "ac", "1", "portnum", "1", "z0", "50"], ["r1", "p1", "p2", "50"],
                ["vp2", "p2", "0", "ac", "0", "portnum", "2", "z0", "50"]]
    voltage = solve(elements, 1e9)
    print(voltage)
    assert voltage["p2"] == pytest.approx(1 / 3, abs=1e-12)
    assert voltage["p1"] == pytest.approx(2 / 3, abs=1e-12)


def ladder(resistance, z0):
    """Gain of the divider by series and parallel resistances, with the DC blocks shorted

    outn sees rn and its port in parallel, outp its port in parallel with rx and outn's, and the input rin in
    parallel with rp and outp's, all driven by 1 V behind z0.
    """
    def parallel(*values):
        return 1 / sum(1 / value for value in values)

    outn = parallel(resistance["rn"], z0)
    outp = parallel(z0, resistance["rx"] + outn)
    node = parallel(resistance["rin"], resistance["rp"] + outp)
    voltage_outp = node / (z0 + node) * outp / (resistance["rp"] + outp)
    voltage_outn = voltage_outp * outn / (resistance["rx"] + outn)
    return 20 * math.log10(2 * (voltage_outp - voltage_outn))


def test_divider_case_is_the_bench_with_a_stand_in():
    lines = DIVIDER.read_text().splitlines()
    bench = BENCH.read_text().splitlines()
    print(f"{DIVIDER.name}: {lines[0]}")
    assert control(DIVIDER) == control(BENCH), f"the .control block of {DIVIDER.name} is not that of {BENCH.name}"
    assert lines[lines.index(".ends balun_lna") + 1:] == [""] + bench[1:]

    # Compare the sources, ports and DC blocks line by line
    def by_name(part):
        return {line.split()[0]: line for line in part if line.strip() and not line.startswith("*")}

    case = by_name(lines[lines.index(".ends balun_lna") + 1:lines.index(".control")])
    expected = by_name(bench[1:bench.index(".control")])
    print(f"bench elements: {sorted(expected)}")
    for element in ("vp1", "vp2", "vp3", "cin", "cop", "con", "vemf", "remf", "xdut"):
        assert case[element] == expected[element], element
    assert case == expected

    # Keep the stand-in to resistors
    cell = lines[lines.index(".subckt balun_lna in outp outn iref vdd vss") + 1:lines.index(".ends balun_lna")]
    print(f"stand-in cell: {cell}")
    assert cell and all(line.split()[0].startswith("r") and len(line.split()) == 4 for line in cell)

    # Compare the nodal analysis with series and parallel resistances at 3 GHz, where a DC block is 0.05 ohm
    resistance = {words[0]: number(words[3]) for words in map(str.split, cell)}
    port = option(next(words for words in circuit(DIVIDER) if words[0] == "vp2"), "z0")
    gains = hand_gains(circuit(DIVIDER))
    by_ladder = ladder(resistance, port)
    print(f"3 GHz: {gains['ac'][-1]:.6f} dB by nodal analysis, {by_ladder:.6f} dB by the ladder")
    assert gains["ac"][-1] == pytest.approx(by_ladder, abs=1e-3)


def test_ngspice_run_gives_the_hand_figures(tmp_path, monkeypatch):
    require("ngspice")
    elements = circuit(DIVIDER)
    gains = hand_gains(elements)
    print(f"{DIVIDER.name}: gains from circuit analysis {gains}")

    # Run the deck as the bench runs
    shutil.copy(DIVIDER, tmp_path / DIVIDER.name)
    kit.init_file(tmp_path, kit=False)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", DIVIDER.name], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=300)
    print(f"ngspice took {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, result.stdout + result.stderr
    values = tran.figures(tmp_path)
    print(values)
    for index, frequency in enumerate(tran.FREQUENCIES_HZ):
        for method in METHODS:
            print(f"{frequency / 1e9:g} GHz {method}: {values[name(method, index)]:.6f} dB, "
                  f"from circuit analysis {gains[method][index]:.6f} dB")
            assert values[name(method, index)] == pytest.approx(gains[method][index], abs=0.005), name(method, index)
    assert values["gain_spread_db"] < 0.005
    assert values["gain_min_db"] == pytest.approx(min(gains["tran"]), abs=0.005)

    # Run the post script on ngspice's files
    code, printed, _, err = run_main(tmp_path, monkeypatch)
    assert code == 0, err
    assert printed["gain_min_db"] == pytest.approx(values["gain_min_db"], rel=1e-5)
