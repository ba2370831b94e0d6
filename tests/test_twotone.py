"""Tests of the two-tone intercept and peak VCE"""
import math
import os
import re
import shutil
import subprocess
import time

import numpy as np
import pytest
from functools import partial

from astavi import kit, noise, twotone
from conftest import (DESIGN, ROOT, assert_refused, bench_limit, bench_misses, bench_rows, control,
                      field, number, project_copy, require, rewrite, run_post, run_post_script, simulate)

BENCH = ROOT / "benches" / "twotone.sp"
POST = ROOT / "benches" / "twotone_post.py"
CASES = ROOT / "tests" / "cases"
CUBIC = CASES / "twotone_cubic.sp"
COUNT = len(twotone.LEVELS_DBM)
NAMES = [name for name, _, _ in twotone.products()]
LOW, HIGH = twotone.TONES_HZ


spec_rows = partial(bench_rows, "twotone")
limit = partial(bench_limit, "twotone")
misses = partial(bench_misses, "twotone")


def emf(level):
    """EMF amplitude of a tone whose available power into the source resistance is level dBm"""
    return math.sqrt(8 * twotone.SOURCE_OHM * 1e-3 * 10 ** (level / 10))


# Set the peak VCE 0.5 V under its limit and the intercepts 3 dB and 3.7 dB above theirs, so that both rows are met
VCE_CE = limit("vce_peak_v")[1] - 0.5
VCE_CB = VCE_CE - 0.1
IIP3 = {"lower": limit("iip3_dbm")[1] + 3.0, "upper": limit("iip3_dbm")[1] + 3.7}

# Give the products unequal gains, in dB of volts of output over dBm of input, so that a swapped pair shows
GAIN = {"lower": 16.0, "upper": 15.0}

# Give each lower level a smaller VCE, by this step
VCE_STEP = 0.02

# Let every VCE swing this far below its peak
SWING = 0.3


def output_lines(pins, iip3=None, gain=None, fund_slope=1.0, im3_slope=3.0):
    """Output lines in dB of volts by the module's keys, a value per level

    Both lines pass through the top level so that pin + (fund - im3) / 2 is iip3 there, and rise with
    their slopes from it.
    """
    iip3, gain = iip3 or IIP3, gain or GAIN
    top = pins[-1]
    lines = {}
    for name in NAMES:
        fund = top + gain[name]
        im3 = fund - 2 * (iip3[name] - top)
        lines[f"fund_{name}"] = [fund + fund_slope * (pin - top) for pin in pins]
        lines[f"im3_{name}"] = [im3 + im3_slope * (pin - top) for pin in pins]
    return lines


def grid(step_scale=1.0):
    """The times of the bench's linearized run, from 0 to settle + window"""
    points = round((twotone.SETTLE_S + 1 / twotone.RESOLUTION_HZ) / twotone.STEP_S) + 1
    return np.arange(points) * twotone.STEP_S * step_scale


def phase(frequency):
    """An arbitrary phase of each output line, so that no figure relies on aligned lines"""
    return math.radians(25 + 40 * frequency / 1e9)


def write_level(path, pin, lines, vce=(VCE_CE, VCE_CB), amplitudes=None, shift=0.0, upper_offset=0.0, spur=0.0,
                step_scale=1.0, spike=None, flat=False):
    """Write one twotone_k.dat as ngspice's wrdata does

    lines holds the dB of volts of the four output lines by key, the lower product 2 f1 - f2 beside f1
    and the upper 2 f2 - f1 beside f2. The source tones have the EMF of pin
    (or amplitudes), both are shift of their frequency high and the upper one upper_offset Hz more;
    spur adds a line of that fraction of the tones at 0.6 GHz. The CE and CB arms peak at vce,
    and spike sets (arm, sample, value).
    """
    times = grid(step_scale)
    first, second = amplitudes or (emf(pin), emf(pin))
    source = (first * np.sin(2 * math.pi * LOW * (1 + shift) * times)
              + second * np.sin(2 * math.pi * (HIGH * (1 + shift) + upper_offset) * times)
              + spur * max(first, second) * np.sin(2 * math.pi * 0.6e9 * times))

    # Add second-order lines and fifth-order products on lines of their own, which no figure may pick up
    difference = np.zeros_like(times)
    if not flat:
        parts = [(LOW, lines["fund_lower"]), (2 * LOW - HIGH, lines["im3_lower"]),
                 (HIGH, lines["fund_upper"]), (2 * HIGH - LOW, lines["im3_upper"])]
        strongest = max(lines[f"fund_{name}"] for name in NAMES)
        parts += [(HIGH - LOW, strongest - 30), (2 * LOW, strongest - 35), (LOW + HIGH, strongest - 32),
                  (3 * LOW - 2 * HIGH, lines["im3_lower"] - 10), (3 * HIGH - 2 * LOW, lines["im3_upper"] - 12)]
        for frequency, power in parts:
            difference += 10 ** (power / 20) * np.cos(2 * math.pi * frequency * times + phase(frequency))
    outp, outn = 0.76 + 0.6 * difference, 0.75 - 0.4 * difference

    # Peak each arm's VCE on the grid, where its cosine is 1, with an emitter that moves as well
    ce = vce[0] - SWING * (1 - np.cos(2 * math.pi * LOW * times))
    cb = vce[1] - SWING * (1 - np.cos(2 * math.pi * HIGH * times))
    if spike:
        arm, sample, value = spike
        (ce if arm == "ce" else cb)[sample] = value
    ece = 0.25 + 0.05 * np.sin(2 * math.pi * HIGH * times)
    ecb = 0.3 + 0.04 * np.cos(2 * math.pi * LOW * times)
    table = np.column_stack([times, outp, outn, source, ece + ce, ece, ecb + cb, ecb])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(("time",) + twotone.WAVE_NAMES), comments="")


def rising_peaks(index):
    """The VCE peaks (ce, cb) of a level, VCE_CE and VCE_CB at the top level and VCE_STEP less each level down"""
    below = VCE_STEP * (COUNT - 1 - index)
    return VCE_CE - below, VCE_CB - below


def at_level(lines, index):
    return {key: values[index] for key, values in lines.items()}


def write_run(folder, pins=None, lines=None, vce=None, levels=None):
    """Write the files of a run: the source at pins (the levels by default), the output lines by key and
    level, the VCE peaks (ce, cb) by level, and write_level's options by level"""
    pins = list(twotone.LEVELS_DBM) if pins is None else pins
    lines = lines or output_lines(pins)
    for index, pin in enumerate(pins):
        peaks = vce[index] if vce else rising_peaks(index)
        options = (levels or {}).get(index, {})
        write_level(folder / twotone.wave_file(index), pin, at_level(lines, index), peaks, **options)


def measure(folder, **options):
    """figures and intercepts of a written run, as one dict, with the per-level input powers and lines"""
    write_run(folder, **options)
    peak, pin, lines = twotone.figures(folder)
    return peak | twotone.intercepts(pin, lines), pin, lines


run_main = partial(run_post, twotone)


def per_level(pins, lines, name, first, last):
    """The mean of pin + (fund - im3) / 2 over levels first to last, the definition of the intercept"""
    return float(np.mean([pins[k] + (lines[f"fund_{name}"][k] - lines[f"im3_{name}"][k]) / 2
                          for k in range(first, last + 1)]))


def test_twotone_figures_of_the_limits_are_printed(tmp_path):
    print(f"twotone figures of the limits: {sorted(spec_rows())}")
    assert sorted(spec_rows()) == ["iip3_dbm", "vce_peak_v"]
    values, _, _ = measure(tmp_path)
    assert set(spec_rows()) <= set(values)
    assert misses(values) == []


def test_hand_values_of_power_and_products():
    print("a tone of 20 mV EMF into 50 ohm: 0.02^2 / 400 W = 1 uW = -30 dBm; products 2 f1 - f2 and 2 f2 - f1")
    assert twotone.power_dbm(0.02) == pytest.approx(-30.0, abs=1e-12)
    assert [twotone.power_dbm(emf(level)) for level in twotone.LEVELS_DBM] == pytest.approx(twotone.LEVELS_DBM,
                                                                                            abs=1e-12)
    assert twotone.products() == (("lower", LOW, 2 * LOW - HIGH), ("upper", HIGH, 2 * HIGH - LOW))
    assert [twotone.wave_file(index) for index in range(COUNT)] == [f"twotone_{index}.dat" for index in range(COUNT)]


# Set the source 0.004 dB off each level, within the tolerance, so that only the measured power gives the intercept
PINS = [level + 0.004 * (1 if index % 2 else -1) for index, level in enumerate(twotone.LEVELS_DBM)]


@pytest.mark.parametrize("fund_slope, im3_slope", [(1.0, 3.0), (0.9, 3.2)], ids=["ideal", "slopes 0.9 and 3.2"])
def test_synthetic_run_gives_its_intercepts(tmp_path, monkeypatch, fund_slope, im3_slope):
    lines = output_lines(PINS, fund_slope=fund_slope, im3_slope=im3_slope)
    expected = {name: per_level(PINS, lines, name, 0, COUNT - 1) for name in NAMES}
    print(f"synthetic run: slopes {fund_slope} and {im3_slope}, IIP3 {IIP3} at the top level, "
          f"{expected} over all levels")
    values, pin, measured = measure(tmp_path, pins=PINS, lines=lines)
    print(values)
    assert pin == pytest.approx(PINS, abs=1e-9)
    for key in lines:
        assert measured[key] == pytest.approx(lines[key], abs=1e-6), key
    for name in NAMES:
        assert values[f"iip3_{name}_dbm"] == pytest.approx(expected[name], abs=1e-6), name
        assert values[f"im3_slope_{name}"] == pytest.approx(im3_slope, abs=1e-6)
        assert values[f"fund_slope_{name}"] == pytest.approx(fund_slope, abs=1e-6)
        assert values[f"from_{name}_dbm"] == pytest.approx(PINS[0], abs=1e-9)
        assert values[f"to_{name}_dbm"] == pytest.approx(PINS[-1], abs=1e-9)
    if fund_slope == 1.0:
        assert expected == pytest.approx(IIP3, abs=1e-9)
    assert values["iip3_dbm"] == pytest.approx(min(expected.values()), abs=1e-6)
    assert values["vce_peak_v"] == pytest.approx(VCE_CE, abs=1e-9)
    assert values["vce_peak_ce_v"] == pytest.approx(VCE_CE, abs=1e-9)
    assert values["vce_peak_cb_v"] == pytest.approx(VCE_CB, abs=1e-9)
    assert values["vce_level_dbm"] == pytest.approx(PINS[-1], abs=1e-9)

    # Run the post script on the same files
    code, printed, _, err = run_main(tmp_path, monkeypatch)
    assert code == 0, err
    assert sorted(printed) == sorted(values)
    for figure, value in values.items():
        assert printed[figure] == pytest.approx(value, rel=1e-5, abs=1e-9), figure


def test_peak_is_not_read_as_rms(tmp_path):
    top = twotone.LEVELS_DBM[-1]
    print(f"at {top} dBm: a lower fundamental of 0.1 V peak reads -20 dB of volts, not -23; "
          f"the source of {emf(top) * 1e3:.4g} mV EMF per tone reads {top} dBm, not {top - 3} or {top + 6}")
    lines = output_lines(list(twotone.LEVELS_DBM))
    lines["fund_lower"][-1] = 20 * math.log10(0.1)
    write_run(tmp_path, lines=lines)
    _, pin, measured = twotone.figures(tmp_path)
    print(f"read {measured['fund_lower'][-1]:.6f} dB of volts at {pin[-1]:.6f} dBm")
    assert measured["fund_lower"][-1] == pytest.approx(-20.0, abs=1e-6)
    assert pin[-1] == pytest.approx(top, abs=1e-6)


# How far past or inside its limit each figure is set
STEPS = {"vce_peak_v": 0.01, "iip3_dbm": 0.01}


def landing(figure, target):
    """write_run's options that set figure to target and meet the other row"""
    if figure == "vce_peak_v":
        vce = [rising_peaks(k) for k in range(COUNT)]
        vce[-1] = (target, VCE_CB)
        return {"vce": vce}
    return {"lines": output_lines(list(twotone.LEVELS_DBM), iip3={"lower": target, "upper": target + 1.0})}


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("figure", sorted(STEPS))
def test_figure_at_its_limit(tmp_path, monkeypatch, figure, side):
    bound, value = limit(figure)
    outward = 1 if bound == "max" else -1
    target = value + outward * STEPS[figure] * (1 if side == "past" else -1)
    print(f"{figure} just {side} its limit ({bound} {value}) at {target:g}")
    values, _, _ = measure(tmp_path, **landing(figure, target))
    print({key: values[key] for key in STEPS})
    assert values[figure] == pytest.approx(target, abs=1e-6)
    assert misses(values) == (sorted(row["name"] for row in spec_rows()[figure]) if side == "past" else [])

    # Run the post script on the same files
    code, printed, _, _ = run_main(tmp_path, monkeypatch)
    assert code == 0
    assert printed[figure] == pytest.approx(target, rel=1e-5)
    assert misses(printed) == misses(values)


@pytest.mark.parametrize("larger", NAMES)
def test_lesser_intercept_is_reported(tmp_path, larger):
    smaller = [name for name in NAMES if name != larger][0]
    iip3 = {larger: IIP3["lower"], smaller: IIP3["lower"] + 0.5}
    print(f"the {larger} product 1 dB above the {smaller} one, with equal fundamentals: IIP3 {iip3}")
    lines = output_lines(list(twotone.LEVELS_DBM), iip3=iip3, gain={"lower": 16.0, "upper": 16.0})
    assert np.allclose(np.subtract(lines[f"im3_{larger}"], lines[f"im3_{smaller}"]), 1.0)
    values, _, _ = measure(tmp_path, lines=lines)
    print(values)
    assert values["iip3_dbm"] == pytest.approx(values[f"iip3_{larger}_dbm"], abs=1e-12)
    assert values["iip3_dbm"] == pytest.approx(iip3[larger], abs=1e-6)
    assert values[f"iip3_{smaller}_dbm"] == pytest.approx(iip3[smaller], abs=1e-6)


@pytest.mark.parametrize("larger", ["ce", "cb"])
def test_larger_arm_gives_the_peak(tmp_path, larger):
    high, low = VCE_CE + 0.05, VCE_CE - 0.05
    peaks = (high, low) if larger == "ce" else (low, high)
    print(f"VCE of {high:g} V in the {larger.upper()} arm and {low:g} V in the other at the top level")
    vce = [(low - 0.1, low - 0.1)] * (COUNT - 1) + [peaks]
    values, _, _ = measure(tmp_path, vce=vce)
    print({key: value for key, value in values.items() if key.startswith("vce")})
    assert values["vce_peak_v"] == pytest.approx(high, abs=1e-9)
    assert values["vce_peak_ce_v"] == pytest.approx(peaks[0], abs=1e-9)
    assert values["vce_peak_cb_v"] == pytest.approx(peaks[1], abs=1e-9)


@pytest.mark.parametrize("arm", ["ce", "cb"])
@pytest.mark.parametrize("where", ["top", "lower"])
def test_only_the_top_level_gives_the_peak(tmp_path, arm, where):
    high, low = VCE_CE + 0.2, VCE_CE
    print(f"VCE of {high:g} V in the {arm.upper()} arm at the {where} level, {low:g} V elsewhere")
    vce = [(low, low)] * COUNT
    index = COUNT - 1 if where == "top" else COUNT // 2
    vce[index] = (high, low) if arm == "ce" else (low, high)
    values, _, _ = measure(tmp_path, vce=vce)
    print({key: value for key, value in values.items() if key.startswith("vce")})
    assert values["vce_peak_v"] == pytest.approx(high if where == "top" else low, abs=1e-9)
    assert values["vce_level_dbm"] == pytest.approx(twotone.LEVELS_DBM[-1], abs=1e-6)


@pytest.mark.parametrize("sample", [10, -1], ids=["in the settling", "at the last sample"])
def test_peak_of_one_sample_counts(tmp_path, sample):
    spike = VCE_CE + 0.1
    print(f"one sample of {spike:g} V VCE in the CE arm {sample} at the top level")
    values, _, _ = measure(tmp_path, levels={COUNT - 1: {"spike": ("ce", sample, spike)}})
    assert values["vce_peak_v"] == pytest.approx(spike, abs=1e-9)


def steps_to_lines(im3_steps, start=-150.0):
    """Lines of both products with the IM3 rising by im3_steps dB/dB from level to level, fundamentals at slope 1"""
    pins = list(map(float, twotone.LEVELS_DBM))
    im3 = [start]
    for n, slope in enumerate(im3_steps):
        im3.append(im3[-1] + slope * (pins[n + 1] - pins[n]))
    lines = {}
    for offset, name in enumerate(NAMES):
        lines[f"fund_{name}"] = [pin + GAIN[name] for pin in pins]
        lines[f"im3_{name}"] = [value + offset for value in im3]
    return pins, lines


# IM3 step slopes that leave no run of FEWEST_LEVELS levels within SLOPE_BOUNDS
LOWER_BOUND, UPPER_BOUND = twotone.SLOPE_BOUNDS
REFUSED = {
    "2.5 at every level": [2.5] * (COUNT - 1),
    "3.5 at every level": [3.5] * (COUNT - 1),
    "just under the lower bound": [LOWER_BOUND - 0.01] * (COUNT - 1),
    "just over the upper bound": [UPPER_BOUND + 0.01] * (COUNT - 1),
    "a run one level short": [2.0] + [3.0] * (twotone.FEWEST_LEVELS - 2) + [2.0] * (COUNT - twotone.FEWEST_LEVELS),
    "two good steps apart": [3.0, 2.0, 3.0] + [2.0] * (COUNT - 4),
    "good steps alternating": [3.0 if n % 2 else 4.0 for n in range(COUNT - 1)],
}


@pytest.mark.parametrize("case", REFUSED)
def test_no_weak_range_is_refused(case):
    pins, lines = steps_to_lines(REFUSED[case])
    print(f"IM3 step slopes {REFUSED[case]} must leave no run of {twotone.FEWEST_LEVELS} levels")
    assert twotone.weak_range(pins, lines["im3_lower"]) is None
    with pytest.raises(twotone.TwotoneError, match="no IIP3 is reported"):
        twotone.intercepts(pins, lines)


@pytest.mark.parametrize("refused", NAMES)
def test_either_product_without_a_run_is_refused(refused):
    pins, lines = steps_to_lines([3.0] * (COUNT - 1))
    _, bad = steps_to_lines([2.5] * (COUNT - 1))
    lines[f"im3_{refused}"] = bad[f"im3_{refused}"]
    print(f"the {refused} product at IM3 slope 2.5, the other at 3: no IIP3 at all")
    with pytest.raises(twotone.TwotoneError, match=rf"the {refused} product has no {twotone.FEWEST_LEVELS} successive"):
        twotone.intercepts(pins, lines)


@pytest.mark.parametrize("slope", [LOWER_BOUND + 0.01, UPPER_BOUND - 0.01], ids=["lower bound", "upper bound"])
def test_slope_just_inside_a_bound_is_taken(slope):
    pins, lines = steps_to_lines([slope] * (COUNT - 1))
    print(f"IM3 step slopes of {slope:g} at every level must give a run over all levels")
    values = twotone.intercepts(pins, lines)
    print(values)
    assert values["im3_slope_lower"] == pytest.approx(slope, abs=1e-9)
    assert values["from_lower_dbm"] == pins[0] and values["to_lower_dbm"] == pins[-1]
    assert values["iip3_lower_dbm"] == pytest.approx(per_level(pins, lines, "lower", 0, COUNT - 1), abs=1e-9)


def test_fewest_levels_are_enough():
    fewest = twotone.FEWEST_LEVELS
    steps = [2.0] * (COUNT - 1)
    steps[1:fewest] = [3.0] * (fewest - 1)
    pins, lines = steps_to_lines(steps)
    print(f"IM3 step slopes {steps}: a run of exactly {fewest} levels from {pins[1]} dBm")
    values = twotone.intercepts(pins, lines)
    print(values)
    assert values["from_lower_dbm"] == pins[1] and values["to_lower_dbm"] == pins[fewest]
    assert values["iip3_lower_dbm"] == pytest.approx(per_level(pins, lines, "lower", 1, fewest), abs=1e-9)


@pytest.mark.parametrize("case", ["2.5 at every level", "3.5 at every level", "a run one level short"])
def test_post_script_prints_no_intercept_when_refused(tmp_path, monkeypatch, case):
    pins, lines = steps_to_lines(REFUSED[case], start=-140.0)
    print(f"files with IM3 step slopes {REFUSED[case]}: main must return 1 and print no iip3 line")
    write_run(tmp_path, lines=lines)
    peak, pin, measured = twotone.figures(tmp_path)
    with pytest.raises(twotone.TwotoneError, match="no IIP3 is reported"):
        twotone.intercepts(pin, measured)
    code, printed, _, err = run_main(tmp_path, monkeypatch)
    assert code == 1
    assert not [name for name in printed if "iip3" in name or "slope" in name]
    assert "no IIP3 is reported" in err
    assert printed["vce_peak_v"] == pytest.approx(peak["vce_peak_v"], rel=1e-5)


def test_noise_floor_at_the_lowest_levels_is_left_out(tmp_path):
    pins = list(twotone.LEVELS_DBM)
    lines = output_lines(pins)
    for name in NAMES:
        floor = lines[f"im3_{name}"][2] - 5
        lines[f"im3_{name}"][:2] = [floor, floor]
    steps = [(lines["im3_lower"][n + 1] - lines["im3_lower"][n]) / (pins[n + 1] - pins[n]) for n in range(COUNT - 1)]
    print(f"IM3 at a floor at the two lowest levels, step slopes {steps}: the run starts at {pins[2]} dBm")
    assert max(steps[:2]) < LOWER_BOUND
    values, _, _ = measure(tmp_path, lines=lines)
    print(values)
    for name in NAMES:
        assert values[f"from_{name}_dbm"] == pytest.approx(pins[2], abs=1e-6)
        assert values[f"to_{name}_dbm"] == pytest.approx(pins[-1], abs=1e-6)
        assert values[f"iip3_{name}_dbm"] == pytest.approx(IIP3[name], abs=1e-6)
        assert values[f"im3_slope_{name}"] == pytest.approx(3.0, abs=1e-6)


def test_compression_at_the_top_is_left_out():
    steps = [3.0] * (COUNT - 3) + [2.2, 1.5]
    pins, lines = steps_to_lines(steps)
    print(f"IM3 step slopes {steps}: the run ends at {pins[-3]} dBm")
    values = twotone.intercepts(pins, lines)
    assert values["from_lower_dbm"] == pins[0] and values["to_lower_dbm"] == pins[-3]
    assert values["iip3_lower_dbm"] == pytest.approx(per_level(pins, lines, "lower", 0, COUNT - 3), abs=1e-9)


# Two runs split by one bad step, as (first, last) levels of each; the longer one is taken, the lower on a tie
RUNS = {"equal": ((0, 2), (3, 5), (0, 2)), "longer below": ((0, 3), (4, 6), (0, 3)),
        "longer above": ((0, 2), (3, 6), (3, 6))}


@pytest.mark.parametrize("case", RUNS)
def test_longest_run_is_taken(case):
    below, above, taken = RUNS[case]
    pins = list(map(float, twotone.LEVELS_DBM))

    # Give the two runs intercepts 2.5 dB apart, with a step of slope 2 between them
    lines = output_lines(pins)
    for name in NAMES:
        for k in range(COUNT):
            if above[0] <= k <= above[1]:
                lines[f"im3_{name}"][k] -= 5.0
            elif k > above[1]:
                lines[f"im3_{name}"][k] = lines[f"im3_{name}"][above[1]] - 5.0
    slopes = [(lines["im3_lower"][n + 1] - lines["im3_lower"][n]) / (pins[n + 1] - pins[n]) for n in range(COUNT - 1)]
    print(f"runs {below} and {above}, step slopes {slopes}: {taken} must be taken")
    assert twotone.weak_range(pins, lines["im3_lower"]) == taken
    values = twotone.intercepts(pins, lines)
    for name in NAMES:
        assert values[f"from_{name}_dbm"] == pins[taken[0]] and values[f"to_{name}_dbm"] == pins[taken[1]]
        assert values[f"iip3_{name}_dbm"] == pytest.approx(per_level(pins, lines, name, *taken), abs=1e-9)
    assert values["iip3_lower_dbm"] == pytest.approx(IIP3["lower"] + (2.5 if taken == above else 0.0), abs=1e-9)


def moved_time(lines, row, fraction):
    """Move the time of one line by a fraction of the step"""
    return field(lines, row, 0, f"{float(lines[row].split()[0]) + fraction * twotone.STEP_S:.17g}")


def level(index, **options):
    """Rewrite twotone_k.dat with write_level's options"""
    def change(folder):
        pins = list(twotone.LEVELS_DBM)
        lines = output_lines(pins)
        write_level(folder / twotone.wave_file(index), pins[index], at_level(lines, index), **options)
    return change


def at_power(index, offset_db):
    """Rewrite twotone_k.dat with both source tones offset_db off the level"""
    amplitude = emf(twotone.LEVELS_DBM[index] + offset_db)
    return level(index, amplitudes=(amplitude, amplitude))


def unequal(index, first, second):
    amplitude = emf(twotone.LEVELS_DBM[index])
    return level(index, amplitudes=(amplitude * first, amplitude * second))


def on(index, change):
    """Rewrite the lines of twotone_k.dat with change"""
    return lambda folder: rewrite(folder / twotone.wave_file(index), change)


def swap(first, second):
    def change(folder):
        a, b = folder / twotone.wave_file(first), folder / twotone.wave_file(second)
        a.rename(folder / "swap.dat")
        b.rename(a)
        (folder / "swap.dat").rename(b)
    return change


# Each fault with the message that must name it
FAULTS = {
    "missing twotone_3.dat": (lambda folder: (folder / "twotone_3.dat").unlink(),
                              r"twotone_3\.dat: no such data file"),
    "missing the top level": (lambda folder: (folder / twotone.wave_file(COUNT - 1)).unlink(),
                              rf"twotone_{COUNT - 1}\.dat: no such data file"),
    "empty twotone_1.dat": (lambda folder: (folder / "twotone_1.dat").write_text(""), "the data file is empty"),
    "only the header": (on(0, lambda lines: lines[:1]), "0 time points, at least 2"),
    "one step short": (on(0, lambda lines: lines[:-1]), f"before {twotone.SETTLE_S * 1e9:g} ns of settling"),
    "half the run": (on(COUNT - 1, lambda lines: lines[:len(lines) // 2]),
                     f"before {twotone.SETTLE_S * 1e9:g} ns of settling"),
    "truncated last line": (on(1, lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])]),
                            r"line \d+ has 7 fields, not 8"),
    "non-numeric field": (on(2, lambda lines: field(lines, 1500, 3, "0.2x")),
                          "line 1501 holds a field that is not a number"),
    "nan in the output": (on(4, lambda lines: field(lines, 7000, 1, "nan")),
                          "line 7001 holds a value that is not finite"),
    "outputs exchanged in the header": (on(0, lambda lines: [
        "time v(outn) v(outp) " + " ".join(twotone.WAVE_NAMES[2:])] + lines[1:]), "the header is"),
    "CB arm missing": (on(5, lambda lines: [" ".join(line.split()[:6]) for line in lines]), "the header is"),
    "falling time": (on(0, lambda lines: lines[:1] + lines[:0:-1]), "do not rise"),
    "uneven grid": (on(1, lambda lines: moved_time(lines, 3000, 0.01)), "the time steps are uneven"),
    "grid just past even": (on(1, lambda lines: moved_time(lines, 3000, 2e-6)), "the time steps are uneven"),
    "step 20 ppm long": (level(2, step_scale=1 + 2e-5), "not a whole number"),
    "both tones 2 ppm off their lines": (level(3, shift=2e-6), "off the tones"),
    "upper tone 4 kHz off its line": (level(1, upper_offset=2e-4 * twotone.RESOLUTION_HZ), "off the tones"),
    "source line just past the leakage limit": (level(0, spur=1.1 * twotone.LEAKAGE), "off the tones"),
    "lower tone 1.1e-3 larger": (unequal(4, 1 + 1.1e-3, 1.0), "not equal"),
    "upper tone 1.1e-3 larger": (unequal(4, 1.0, 1 + 1.1e-3), "not equal"),
    "upper tone missing": (unequal(2, 1.0, 0.0), "not equal"),
    "level just past its tolerance high": (at_power(5, twotone.LEVEL_TOLERANCE_DB + 0.001), "not the level"),
    "level just past its tolerance low": (at_power(1, -twotone.LEVEL_TOLERANCE_DB - 0.001), "not the level"),
    "levels in each other's files": (swap(2, 3), "not the level"),
    "no differential output": (level(3, flat=True), "no output at"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_data_fails(tmp_path, monkeypatch, fault):
    change, message = FAULTS[fault]
    print(f"{fault} must fail with '{message}'")
    write_run(tmp_path)
    change(tmp_path)
    with pytest.raises(twotone.TwotoneError, match=message):
        twotone.figures(tmp_path)

    # Run the post script on the same files
    assert_refused(run_main(tmp_path, monkeypatch), message, "twotone post: ")


# Each limit of the reader with a case just inside it, which must pass, with the figure it sets
INSIDE = {
    "grid just inside even": (on(1, lambda lines: moved_time(lines, 3000, 5e-7)), 1, 0.0),
    "source line just inside the leakage limit": (level(0, spur=0.9 * twotone.LEAKAGE), 0, 0.0),
    "lower tone 0.9e-3 larger": (unequal(4, 1 + 0.9e-3, 1.0), 4, 20 * math.log10(1 + 0.45e-3)),
    "upper tone 0.9e-3 larger": (unequal(4, 1.0, 1 + 0.9e-3), 4, 20 * math.log10(1 + 0.45e-3)),
    "level just inside its tolerance high": (at_power(5, twotone.LEVEL_TOLERANCE_DB - 0.001), 5,
                                             twotone.LEVEL_TOLERANCE_DB - 0.001),
    "level just inside its tolerance low": (at_power(1, -twotone.LEVEL_TOLERANCE_DB + 0.001), 1,
                                            -twotone.LEVEL_TOLERANCE_DB + 0.001),
}


@pytest.mark.parametrize("case", INSIDE)
def test_data_just_inside_a_limit_passes(tmp_path, case):
    change, index, offset = INSIDE[case]
    expected = twotone.LEVELS_DBM[index] + offset
    print(f"{case} must pass with {expected:.6f} dBm at level {index}")
    write_run(tmp_path)
    change(tmp_path)
    _, pin, _ = twotone.figures(tmp_path)
    print(pin)
    assert pin[index] == pytest.approx(expected, abs=1e-6)


def test_post_script_runs_as_the_bench_runs_it(tmp_path):
    print(f"{POST.name} with SIGNOFF_DIR on a synthetic run, then with twotone_2.dat removed")
    write_run(tmp_path)
    code, printed, _, err = run_post_script(POST, tmp_path)
    assert code == 0, err
    assert printed["iip3_dbm"] == pytest.approx(min(IIP3.values()), rel=1e-5)
    assert printed["vce_peak_v"] == pytest.approx(VCE_CE, rel=1e-5)

    (tmp_path / "twotone_2.dat").unlink()
    result = run_post_script(POST, tmp_path)
    assert_refused(result, re.escape("twotone_2.dat"), "twotone post: ")
    assert result[2] == ""


def elements(path):
    """The element lines of a deck outside its subcircuits and control block, as {name: line}"""
    found, inside = {}, False
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first in (".subckt", ".control"):
            inside = True
        elif first in (".ends", ".endc"):
            inside = False
        elif not inside and not first.startswith("."):
            found[first] = line
    return found


def sine(line):
    """(offset, amplitude, frequency) of a sin(...) source line"""
    match = re.search(r"sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", line)
    assert match, f"no sin() in {line!r}"
    return tuple(number(value) for value in match.groups())


def test_bench_drives_what_the_reader_reads():
    found = elements(BENCH)
    lines = [line.strip() for line in control(BENCH)]
    words = [line.split() for line in lines]
    print(f"{BENCH.name}: elements {sorted(found)}, {len(lines)} lines of control")

    # Sum the two tones, start them on a ramp that ends before the window, and drive the source resistance
    assert found["v1"].split()[1:3] == ["s1", "0"] and found["v2"].split()[1:3] == ["tones", "s1"]
    ramp = re.fullmatch(r"bemf emf 0 v = v\(tones\)\*\(time < (\S+) \? 0\.5\*\(1 - cos\(pi\*time/(\S+)\)\) : 1\)",
                        found["bemf"])
    assert ramp and ramp[1] == ramp[2], found["bemf"]
    print(f"the tones start over {ramp[1]}, the window starts at {twotone.SETTLE_S * 1e9:g} ns")
    assert number(ramp[1]) < twotone.SETTLE_S
    assert (sine(found["v1"])[2], sine(found["v2"])[2]) == pytest.approx(twotone.TONES_HZ, rel=1e-12)
    rs = found["rs"].split()
    assert rs[1] == "emf" and number(rs[3]) == twotone.SOURCE_OHM
    assert found["cin"].split()[1:3] == [rs[2], "in"]
    assert found["xdut"].split() == ["xdut", "in", "outp", "outn", "iref", "vdd", "0", "balun_lna"]
    for load, node in (("rop", "op"), ("ron", "on")):
        assert found[load].split()[1:3] == [node, "0"] and number(found[load].split()[3]) == twotone.SOURCE_OHM

    # Compare the drive of the control block with the reader's constants
    values = {match[1]: float(match[2]) for match in
              (re.fullmatch(r"let (\w+) = ([-+\d.e]+)", line) for line in lines) if match}
    print(f"let values: {values}")
    assert values["settle"] == pytest.approx(twotone.SETTLE_S, rel=1e-12)
    assert values["window"] == pytest.approx(1 / twotone.RESOLUTION_HZ, rel=1e-12)
    assert values["step"] == pytest.approx(twotone.STEP_S, rel=1e-12)
    assert values["index"] == 0
    assert "let stop = settle + window" in lines
    assert "tran $&step $&stop 0 $&step" in lines
    assert "let index = index + 1" in lines
    foreach = [line[2:] for line in words if line[:2] == ["foreach", "level"]]
    assert len(foreach) == 1 and tuple(map(float, foreach[0])) == twotone.LEVELS_DBM
    assert list(twotone.LEVELS_DBM) == sorted(twotone.LEVELS_DBM)

    # Check that the EMF formula gives each level as the reader's input power
    formulas = [line.split("=", 1)[1].strip() for line in lines if line.startswith("let amplitude =")]
    print(f"EMF: {formulas}")
    assert formulas == [f"sqrt(8*{twotone.SOURCE_OHM:g}*1e-3*10^($level/10))"]
    for level_dbm in twotone.LEVELS_DBM:
        amplitude = eval(formulas[0].replace("$level", str(level_dbm)).replace("^", "**"), {"sqrt": math.sqrt})
        assert twotone.power_dbm(amplitude) == pytest.approx(level_dbm, abs=1e-9)
    alters = [re.fullmatch(r"alter @(v[12])\[sin\] = \[ 0 \$&amplitude (\S+) \]", line) for line in lines]
    assert [(match[1], float(match[2])) for match in alters if match] == list(zip(("v1", "v2"), twotone.TONES_HZ))

    # Compare the written files and vectors with the ones read
    assert ["set", "filetype=ascii"] in words and ["set", "wr_singlescale"] in words and ["set", "wr_vecnames"] in words
    extension = [line[3] for line in words if line[:3] == ["set", "ext", "="]]
    assert extension == [".dat"]
    written = {line[1]: tuple(line[2:]) for line in words if line[:1] == ["wrdata"]}
    print(f"wrdata: {written}")
    assert written == {"twotone_$&index$ext": twotone.WAVE_NAMES}
    assert [f"twotone_{index}{extension[0]}" for index in range(COUNT)] == [twotone.wave_file(k) for k in range(COUNT)]
    assert [tuple(line[1:]) for line in words if line[:1] == ["linearize"]] == [twotone.WAVE_NAMES]
    assert [tuple(line[1:]) for line in words if line[:1] == ["write"]] == [("twotone_top.raw",)
                                                                             + twotone.WAVE_NAMES[3:]]


def cubic_parameters():
    """a1 and a3 of the cubic stand-in"""
    found = dict(re.findall(r"^\.param (a[13])=(\S+)$", CUBIC.read_text(), re.M))
    return number(found["a1"]), number(found["a3"])


def arms():
    """(offset, slope) of each of cce, ece, ccb and ecb against v(in) in the cubic stand-in"""
    found = {}
    for node, offset, sign, slope in re.findall(r"^b(\w+) \1 vss v = ([\d.e+-]+) ([-+]) ([\d.e]+)\*v\(in\)$",
                                                CUBIC.read_text(), re.M):
        found[node] = (number(offset), number(slope) * (1 if sign == "+" else -1))
    return found


def hand_iip3():
    """The input-referred intercept of the cubic in dBm of available source power

    The two-tone IM3 of a1 x + a3 x^3 is (3/4) a3 A^3 against a1 A, so the lines meet at
    A^2 = (4/3) |a1 / a3|. The matched input halves the EMF.
    """
    a1, a3 = cubic_parameters()
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * twotone.SOURCE_OHM) / 1e-3)


def test_cubic_case_is_the_bench_with_a_stand_in():
    lines = CUBIC.read_text().splitlines()
    bench = BENCH.read_text().splitlines()
    print(f"{CUBIC.name}: {lines[0]}")
    assert control(CUBIC) == control(BENCH), f"the .control block of {CUBIC.name} is not that of {BENCH.name}"
    assert lines[lines.index(".ends balun_lna") + 1:] == [""] + bench[1:]
    assert elements(CUBIC) == elements(BENCH)
    top = lines[:lines.index(".subckt balun_lna in outp outn iref vdd vss")]
    assert ".param vdd=1.2" in top and ".param iref_scale=1.0" in top

    # Keep the stand-in to a 50 ohm input, a reference load and behavioural sources
    cell = lines[lines.index(".subckt balun_lna in outp outn iref vdd vss") + 1:lines.index(".ends balun_lna")]
    cell = [line for line in cell if line.strip() and not line.startswith("*")]
    print(f"stand-in cell: {cell}")
    assert "rin in vss 50" in cell
    assert all(line[0] in "rb" for line in cell)
    assert sorted(arms()) == ["ccb", "cce", "ecb", "ece"]
    a1, a3 = cubic_parameters()
    print(f"a1 = {a1:g}, a3 = {a3:g}: hand IIP3 {hand_iip3():.4f} dBm against the top level "
          f"{twotone.LEVELS_DBM[-1]} dBm")
    assert hand_iip3() > twotone.LEVELS_DBM[-1] + 15


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    """The folder of an ngspice run of the cubic case, with figures and intercepts read from it"""
    require("ngspice")
    folder = tmp_path_factory.mktemp("cubic")
    shutil.copy(CUBIC, folder / CUBIC.name)
    kit.init_file(folder, kit=False)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", CUBIC.name], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=600)
    print(f"ngspice on {CUBIC.name} took {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    peak, pin, lines = twotone.figures(folder)
    return folder, peak | twotone.intercepts(pin, lines)


def test_cubic_intercept_is_the_hand_value(cubic_run):
    _, values = cubic_run
    print(f"cubic case: IIP3 {values['iip3_dbm']:.4f} dBm (lower {values['iip3_lower_dbm']:.4f}, upper "
          f"{values['iip3_upper_dbm']:.4f}) from {values['from_lower_dbm']:.2f} dBm, hand {hand_iip3():.4f} dBm")
    assert values["iip3_dbm"] == pytest.approx(hand_iip3(), abs=0.1)


def test_cubic_slopes_are_three_and_one(cubic_run):
    _, values = cubic_run
    for name in NAMES:
        print(f"cubic case, {name} product: IM3 slope {values[f'im3_slope_{name}']:.4f}, fundamental slope "
              f"{values[f'fund_slope_{name}']:.4f} from {values[f'from_{name}_dbm']:.2f} to "
              f"{values[f'to_{name}_dbm']:.2f} dBm")
        assert values[f"im3_slope_{name}"] == pytest.approx(3.0, abs=0.05)
        assert values[f"fund_slope_{name}"] == pytest.approx(1.0, abs=0.05)


def raw_peaks(path):
    """The largest VCE of each arm over a rawfile of the four nodes, as {'ce': V, 'cb': V}"""
    raw = noise.read_raw(path)
    print(f"{path.name}: {len(raw['time'])} points to {raw['time'][-1] * 1e9:.3f} ns")
    assert raw["time"][-1] == pytest.approx(twotone.SETTLE_S + 1 / twotone.RESOLUTION_HZ, rel=1e-6)
    return {"ce": float(np.max(raw["v(xdut.cce)"] - raw["v(xdut.ece)"])),
            "cb": float(np.max(raw["v(xdut.ccb)"] - raw["v(xdut.ecb)"]))}


def test_cubic_peak_vce_is_the_raw_and_hand_peak(cubic_run):
    folder, values = cubic_run
    raw = raw_peaks(folder / "twotone_top.raw")

    # Sum the two tones at the top level on a fine grid; the matched input carries half the EMF
    top = twotone.LEVELS_DBM[-1]
    times = np.arange(0, twotone.SETTLE_S + 1 / twotone.RESOLUTION_HZ, 0.05e-12)
    x = emf(top) / 2 * (np.sin(2 * math.pi * LOW * times) + np.sin(2 * math.pi * HIGH * times))
    nodes = arms()
    hand = {}
    for arm, collector, emitter in (("ce", "cce", "ece"), ("cb", "ccb", "ecb")):
        offset = nodes[collector][0] - nodes[emitter][0]
        slope = nodes[collector][1] - nodes[emitter][1]
        hand[arm] = float(np.max(offset + slope * x))
    print(f"cubic case at {top} dBm: peak VCE CE {values['vce_peak_ce_v']:.6f}, CB {values['vce_peak_cb_v']:.6f} V; "
          f"rawfile {raw}; hand {hand}")
    assert values["vce_peak_v"] == pytest.approx(max(raw.values()), abs=1e-3)
    for arm in ("ce", "cb"):
        assert values[f"vce_peak_{arm}_v"] == pytest.approx(raw[arm], abs=1e-3)
        assert values[f"vce_peak_{arm}_v"] == pytest.approx(hand[arm], abs=1e-3)
    assert hand["ce"] > hand["cb"]


needs_signoff = pytest.mark.usefixtures("signoff_on_path")


@pytest.fixture(scope="module")
def design_run(tmp_path_factory):
    """The twotone and op figures of the design at tt, and the twotone run folder"""
    folder = project_copy(tmp_path_factory.mktemp("design"), DESIGN)
    start = time.monotonic()
    figures = simulate(folder, "twotone", required=["vce_peak_v", "iip3_dbm"])
    print(f"signoff sim twotone took {time.monotonic() - start:.1f} s: {figures}")
    op = simulate(folder, "op", required=["vce_max_v"])
    print(f"op at tt: {op}")
    return folder / "build" / "signoff" / "balun_lna.sim.twotone" / "spec" / "twotone" / "tt", figures, op


@needs_signoff
def test_design_peak_vce_is_the_raw_peak(design_run):
    run, figures, op = design_run
    raw = raw_peaks(run / "twotone_top.raw")
    print(f"design at tt: vce_peak_v {figures['vce_peak_v']:.6f} V (CE {figures['vce_peak_ce_v']:.6f}, CB "
          f"{figures['vce_peak_cb_v']:.6f}), rawfile {raw}, op vce_max_v {op['vce_max_v']:.6f} V, "
          f"IIP3 {figures['iip3_dbm']:.3f} dBm")
    assert figures["vce_peak_v"] == pytest.approx(max(raw.values()), abs=1e-3)
    for arm in ("ce", "cb"):
        assert figures[f"vce_peak_{arm}_v"] == pytest.approx(raw[arm], abs=1e-3)

    # Compare the peak of the swing with the DC of the op bench, which it can't be under
    assert figures["vce_peak_v"] >= op["vce_max_v"]

    # Read the run folder again, as the post script did. signoff sim rounds the six digits of the post
    # script to five, so allow one unit of the fifth
    peak, pin, lines = twotone.figures(run)
    values = peak | twotone.intercepts(pin, lines)
    for name in ("vce_peak_v", "iip3_dbm"):
        unit = 10 ** (math.floor(math.log10(abs(values[name]))) - 4)
        print(f"{name}: signoff sim {figures[name]}, read again {values[name]:.6g}")
        assert abs(figures[name] - values[name]) <= unit, name
