"""Convergence of the two-tone bench of balun_lna"""
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from astavi import design, netlist, twotone  # noqa: E402
from astavi.waveform import WaveformError, last_window, read_table  # noqa: E402

CONFIG = "signoff/balun_lna.toml"
BENCH = "benches/twotone.sp"
FOLDER, JOBS = "build/studies/twotone", 3
COMMAND = ["signoff", "sim", CONFIG, "twotone", "--corner", "tt", "--schematic", "--samples", "0"]
RUN = Path("build/signoff/balun_lna.sim.twotone/spec/twotone/tt")
WINDOW_S = 50e-9
PRODUCTS_HZ = {"fund": 1.00e9, "im3_low": 0.98e9, "im3_high": 1.04e9}
IM3 = ("im3_low", "im3_high")
# Allow for the tone that linearize loses at 20 ps steps, about 0.014 dB
LEVEL_TOLERANCE_DB = 0.05
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|aborted|interrupted due to error")

# Variants as level in dBm, step in ps and run length in ns, the longest runs first
LEVELS, STEPS = (-40, -30, -25, -20), (20, 10, 5, 2)
VARIANTS = ((-20, 20, 1500),) + tuple((level, step, 200) for step in STEPS[::-1] for level in LEVELS)

# Limits of convergence, between the bench's 10 ps and 2 ps and between its window and the last at 10 ps
STEP_IM3_DB, STEP_EMITTER_V, SETTLE_IM3_DB = 0.1, 0.010, 0.05


class StudyError(Exception):
    pass


def name(variant):
    return "m{}dbm_{}ps_{}ns".format(-variant[0], *variant[1:])


def deck(text, variant):
    """The bench with one level, the variant's step, and a settling time that makes the run as long as asked"""
    level, step, length = variant
    for pattern, line in ((r"foreach level .*", f"foreach level {level}"), (r"let step = .*", f"let step = {step}e-12"),
                          (r"let settle = .*", f"let settle = {length - 50}e-9"), (r"let window = 50e-9", None)):
        text, count = re.subn(rf"(?m)^{pattern}$", line or pattern, text)
        if count != 1:
            raise StudyError(f"{BENCH} has {count} lines '{pattern}', not exactly one")
    return text


def windows(path, level, length):
    """The figures of every 50 ns window of one run, from the start"""
    wave = read_table(path, "time", twotone.WAVE_NAMES)
    moments = wave["time"]
    start, stop = last_window(path, moments, WINDOW_S, length * 1e-9 - WINDOW_S)
    count = stop - start
    output = wave["v(outp)"] - wave["v(outn)"]
    rows = []
    for start in range(0, len(moments) - count, count):
        part = slice(start, start + count)
        lines = twotone.spectrum(output[part])
        row = {key: 20 * np.log10(lines[twotone.line(hz)]) for key, hz in PRODUCTS_HZ.items()}
        row["margin"], row["from_ns"] = row["fund"] - row["im3_low"], moments[start] * 1e9
        row["ece_v"], row["ecb_v"] = np.mean(wave["v(xdut.ece)"][part]), np.mean(wave["v(xdut.ecb)"][part])
        row["vce_ce_v"] = np.max(wave["v(xdut.cce)"][part] - wave["v(xdut.ece)"][part])
        row["vce_cb_v"] = np.max(wave["v(xdut.ccb)"][part] - wave["v(xdut.ecb)"][part])
        rows.append({key: float(value) for key, value in row.items()})

    # Check that the source drives the asked level in the last window
    source = twotone.spectrum(wave["v(emf)"][part])
    power = twotone.power_dbm(np.mean(source[[twotone.line(hz) for hz in twotone.TONES_HZ]]))
    if abs(power - level) > LEVEL_TOLERANCE_DB:
        raise StudyError(f"{path}: the tones are {power:.3f} dBm, not {level} dBm")
    return rows


def run(variant, point, folder):
    """Copy the project, rewrite its bench, run it and read every window; raise StudyError if ngspice did not run"""
    copy = folder / name(variant)
    shutil.rmtree(copy, ignore_errors=True)
    for part in ("signoff", "benches", "astavi"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    os.symlink(ROOT / ".venv", copy / ".venv")
    netlist.write(point, copy / "build" / "netlist")
    (copy / BENCH).write_text(deck((ROOT / BENCH).read_text(), variant))

    # Run the bench; its post script refuses the single level, as expected
    started = time.monotonic()
    done = subprocess.run(COMMAND, cwd=copy, capture_output=True, text=True, timeout=3600,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - started
    (copy / "sim.log").write_text(done.stdout + done.stderr)
    data, log = copy / RUN / "twotone_0.dat", copy / RUN / "run.log"
    if not data.is_file() or not log.is_file():
        raise StudyError(f"{name(variant)}: ngspice wrote no {data.name} or {log.name}, see {copy / 'sim.log'}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if errors:
        raise StudyError(f"{name(variant)}: ngspice reported '{errors[0].strip()}', see {log}")
    return windows(data, variant[0], variant[2]), seconds


def cells(row):
    return (f"{row['fund']:.2f} | {row['im3_low']:.2f} | {row['im3_high']:.2f} | {row['ece_v']:.3f} | "
            f"{row['ecb_v']:.3f} | {row['vce_ce_v']:.3f} | {row['vce_cb_v']:.3f}")


def change(first, second, *keys):
    return max(abs(second[key] - first[key]) for key in keys)


def listed(levels):
    if not levels:
        return "no level"
    return (", ".join(map(str, levels[:-1])) + " and " if len(levels) > 1 else "") + f"{levels[-1]} dBm"


def document(command, folder, results):
    figures = "fund 1.00 GHz (dBV) | IM3 0.98 GHz (dBV) | IM3 1.04 GHz (dBV) | CE emitter (V) | CB emitter (V) | " \
              "peak VCE CE (V) | peak VCE CB (V)"
    lines = [
        "# Convergence of the two-tone bench", "",
        "This document is written by studies/twotone_convergence.py, and every figure in it comes from this run "
        "from the project's root:", "", "```", command, "```", "",
        f"The two-tone bench ({BENCH}) runs each level from -60 to -30 dBm per tone for a settling time of 50 ns "
        "and a window of 50 ns in steps of 10 ps. For each variant below the script copies the project into "
        f"{folder}/RUN, rewrites the copy's bench to one level, the variant's step and a settling time that makes "
        f"the run as long as asked, and runs `{' '.join(COMMAND)}` there. The bench's post script refuses these "
        "runs for their levels, so the script checks that ngspice ran (twotone_0.dat exists and run.log holds no "
        "error) and reads twotone_0.dat itself. In every 50 ns window from the start it takes the lines of "
        "v(outp)-v(outn) in dB of volts, the mean of v(xdut.ece) and v(xdut.ecb) (CE and CB emitter) and the "
        "peak VCE of each arm. Only tt on the schematic was run, with no other corner, extracted netlist or "
        "mismatch sample.", "",
        "## Last window of each variant", "",
        "The IM3 change is the larger change of the two products from the window before. The wall time is that "
        "of `signoff sim` with up to three runs at once, so it depends on the machine's load.", "",
        f"| run | level (dBm) | step (ps) | length (ns) | {figures} | IM3 change (dB) | wall (s) |", "|---" * 13 + "|"]
    for variant in sorted(results, key=lambda item: (item[0], item[2], -item[1])):
        rows, seconds = results[variant]
        lines.append(f"| `{name(variant)}` | {' | '.join(map(str, variant))} | {cells(rows[-1])} | "
                     f"{change(rows[-2], rows[-1], *IM3):.3f} | {seconds:.0f} |")

    # Judge each level at the bench's step against 2 ps, and in the bench's own window against the last
    lines += ["", "## Convergence by level", "",
              f"A level converges with the step when its IM3 products at 10 ps are within {STEP_IM3_DB} dB of those "
              f"at 2 ps and its CE emitter level within {STEP_EMITTER_V * 1e3:.0f} mV. It is settled when its IM3 "
              f"products at 10 ps in the bench's own window (50 to 100 ns) are within {SETTLE_IM3_DB} dB of those in "
              "the last window (150 to 200 ns). The figures come from the runs `mLEVELdbm_STEPps_200ns`, in their "
              "last window unless the column says otherwise.", "",
              "| level (dBm) | CE emitter 20 / 10 / 5 / 2 ps (V) | peak VCE CE 20 / 10 / 5 / 2 ps (V) | "
              "IM3 10 vs 2 ps (dB) | converges with the step | IM3 50 to 100 ns vs last (dB) | fund, same (dB) | "
              "fund - IM3 0.98 GHz, same (dB) | settled |", "|---" * 9 + "|"]
    steady, settled, moves = [], [], {}
    for level in LEVELS:
        coarse, fine = results[(level, 10, 200)][0], results[(level, 2, 200)][0]
        by_step, emitter = change(coarse[-1], fine[-1], *IM3), change(coarse[-1], fine[-1], "ece_v")
        moves[level] = [change(coarse[1], coarse[-1], *keys) for keys in (IM3, ("fund",), ("margin",))]
        if by_step < STEP_IM3_DB and emitter < STEP_EMITTER_V:
            steady.append(level)
        if moves[level][0] < SETTLE_IM3_DB:
            settled.append(level)
        last = [results[(level, step, 200)][0][-1] for step in STEPS]
        lines.append(f"| {level} | " + " / ".join(f"{row['ece_v']:.3f}" for row in last) + " | "
                     + " / ".join(f"{row['vce_ce_v']:.3f}" for row in last) + f" | {by_step:.3f} | "
                     + ("yes" if level in steady else "no") + "".join(f" | {value:.3f}" for value in moves[level])
                     + (" | yes |" if level in settled else " | no |"))

    # Draw the conclusions from the figures
    unsteady = [level for level in LEVELS if level not in steady]
    top, long = results[(-30, 10, 200)][0], results[VARIANTS[0]][0]
    flat = next(row for row in long if abs(row["ece_v"] - long[-1]["ece_v"]) < 0.001)
    lines += ["", "## Conclusions", "",
              f"The figures converge with the step at {listed(steady)} and not at {listed(unsteady)}. "
              + ("The bench's levels stop at -30 dBm for this reason, as it is the highest level whose figures "
                 "converge with the step. " if steady == [-40, -30] else "This does not support the bench's top "
                 "level of -30 dBm, so the top level must be chosen again. ")
              + (f"The cause of the step dependence at {listed(unsteady)} was not found." if unsteady else ""), "",
              f"With the bench's step and settling time, the IM3 products are within {SETTLE_IM3_DB} dB of those of "
              f"the last window at {listed(settled)}. At -30 dBm they differ from the last window by "
              f"{moves[-30][0]:.3f} dB and the fundamental by {moves[-30][1]:.3f} dB, so their difference moves by "
              f"{moves[-30][2]:.3f} dB, and an IIP3 taken from it by half that. At -30 dBm the IM3 products still "
              f"move by {change(top[-2], top[-1], *IM3):.3f} dB in the last 50 ns of the run.", "",
              f"In the 1500 ns run at -20 dBm and 20 ps the CE emitter level goes from {long[0]['ece_v']:.3f} V in "
              f"the first window to {long[-1]['ece_v']:.3f} V in the last, and it stays within 1 mV of its last "
              f"value from {flat['from_ns']:.0f} ns on. The peak VCE of the CE arm goes from "
              f"{long[0]['vce_ce_v']:.3f} to {long[-1]['vce_ce_v']:.3f} V (table below).", "",
              f"## Windows of run `{name(VARIANTS[0])}` (-20 dBm, 20 ps steps, 1500 ns)", "",
              f"| window from (ns) | {figures} |", "|---" * 8 + "|"]
    lines += [f"| {row['from_ns']:.0f} | {cells(row)} |" for row in long]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point (TOML)")
    parser.add_argument("out", help="markdown document to write")
    args = parser.parse_args(argv)
    command = ".venv/bin/python studies/twotone_convergence.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    started, point = time.monotonic(), design.load(args.design)
    folder = ROOT / FOLDER
    print(f"twotone_convergence: {len(VARIANTS)} variants, {JOBS} at once, in {folder}", flush=True)

    # Run every variant
    results = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run, variant, point, folder): variant for variant in VARIANTS}
        for future in as_completed(futures):
            variant = futures[future]
            try:
                results[variant] = future.result()
            except (StudyError, WaveformError, twotone.TwotoneError, subprocess.TimeoutExpired) as error:
                pool.shutdown(wait=True, cancel_futures=True)
                print(f"twotone_convergence: FAIL {error}", file=sys.stderr)
                return 1
            rows, seconds = results[variant]
            print(f"twotone_convergence: {len(results)}/{len(VARIANTS)} {name(variant)} in {seconds:.0f} s, "
                  f"last window: {cells(rows[-1])}", flush=True)

    # Write the document
    Path(args.out).write_text(document(command, FOLDER, results))
    print(f"twotone_convergence: wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
