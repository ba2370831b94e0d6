"""Gain of balun_lna by .ac, .sp and transient sines from one run of benches/tran.sp

The definitions are those of the specification's header (the locked limits of
balun_lna): the differential voltage gain is 20 log10 |S21 - S31|, twice the
differential output over the source EMF.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, fit, last_window, read_table

# The drive of benches/tran.sp
FREQUENCIES_HZ = (0.5e9, 1.5e9, 3e9)
STEPS_PER_PERIOD = 100
SETTLE_S = 20e-9
WINDOW_S = 20e-9
AMPLITUDE_V = 1e-3

# Largest change of the transient gain between the two halves of the window
DRIFT_DB = 0.01

# Files that the deck writes into the run folder
AC_FILE = "tran_ac.dat"
SP_FILE = "tran_sp.dat"
WAVE_NAMES = ("v(outp)", "v(outn)", "v(emf)")


class TranError(Exception):
    pass


def label(frequency):
    """0.5e9 -> 0g5, the frequency in a figure's name"""
    return f"{frequency / 1e9:.1f}".replace(".", "g")


def wave_file(index):
    return f"tran_{index}.dat"


def at_frequencies(path, table, names):
    """Rows of a swept table at FREQUENCIES_HZ, within 1 ppm, as {frequency: {name: value}}"""
    found = {}
    for frequency in FREQUENCIES_HZ:
        rows = np.flatnonzero(np.abs(table["frequency"] - frequency) <= 1e-6 * frequency)
        if len(rows) != 1:
            raise TranError(f"{path}: {frequency / 1e9:g} GHz is not once among the swept frequencies")
        found[frequency] = {name: table[name][rows[0]] for name in names}
    return found


def db(value):
    if not abs(value) > 0:
        raise TranError("a gain of zero has no value in dB")
    return 20 * math.log10(abs(value))


def transient_gain(path, frequency):
    """Gain of one transient sine, the drift between the halves of its window, and its periods"""
    wave = read_table(path, "time", WAVE_NAMES)
    time = wave["time"]
    start, stop = last_window(path, time, WINDOW_S, SETTLE_S)
    periods = WINDOW_S * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) % 2:
        raise TranError(f"the window of {WINDOW_S * 1e9:g} ns is {periods:g} periods at "
                        f"{frequency / 1e9:g} GHz, not an even whole number")
    difference = wave["v(outp)"] - wave["v(outn)"]

    # Fit the window and each of its halves
    middle = (start + stop) // 2
    gains = []
    for first, last in ((start, stop), (start, middle), (middle, stop)):
        source = fit(time[first:last], wave["v(emf)"][first:last], frequency)
        if abs(abs(source) - AMPLITUDE_V) > 1e-3 * AMPLITUDE_V:
            raise TranError(f"{path}: the source EMF fits {abs(source) * 1e3:.4g} mV at {frequency / 1e9:g} GHz, "
                            f"not the drive of {AMPLITUDE_V * 1e3:g} mV")
        gains.append(db(2 * fit(time[first:last], difference[first:last], frequency) / source))
    return gains[0], abs(gains[2] - gains[1]), int(round(periods))


def figures(folder):
    """The tran bench's figures from the files of one run folder"""
    folder = Path(folder)
    try:
        ac = read_table(folder / AC_FILE, "frequency", ("v(outp)", "v(outn)"), complex_values=True)
        sp = read_table(folder / SP_FILE, "frequency", ("S_2_1", "S_3_1"), complex_values=True)
        ac = at_frequencies(folder / AC_FILE, ac, ("v(outp)", "v(outn)"))
        sp = at_frequencies(folder / SP_FILE, sp, ("S_2_1", "S_3_1"))
        out = {}
        spreads = {}
        drifts = {}
        for index, frequency in enumerate(FREQUENCIES_HZ):
            name = label(frequency)

            # The ac source's EMF is 1 V
            gains = {"ac": db(2 * (ac[frequency]["v(outp)"] - ac[frequency]["v(outn)"])),
                     "sp": db(sp[frequency]["S_2_1"] - sp[frequency]["S_3_1"])}
            gains["tran"], drifts[frequency], out[f"periods_{name}"] = transient_gain(folder / wave_file(index), frequency)
            for method, gain in gains.items():
                out[f"gain_{method}_{name}_db"] = gain
            spreads[frequency] = max(gains.values()) - min(gains.values())
            out[f"spread_{name}_db"] = spreads[frequency]
    except WaveformError as error:
        raise TranError(str(error)) from None

    # Refuse a window that is still settling
    worst = max(drifts, key=drifts.get)
    if drifts[worst] > DRIFT_DB:
        raise TranError(f"the transient gain at {worst / 1e9:g} GHz changes by {drifts[worst]:.4f} dB between the "
                        f"halves of its window, more than {DRIFT_DB:g} dB, so the run has not settled")
    least = min(FREQUENCIES_HZ, key=lambda frequency: out[f"gain_tran_{label(frequency)}_db"])
    widest = max(FREQUENCIES_HZ, key=spreads.get)
    head = {"gain_min_db": out[f"gain_tran_{label(least)}_db"], "gain_worst_ghz": least / 1e9,
            "gain_spread_db": spreads[widest], "spread_worst_ghz": widest / 1e9,
            "settle_ns": SETTLE_S * 1e9, "drift_max_db": drifts[worst]}
    return head | out


def main():
    """Post script of benches/tran.sp: read the files of the run folder, print the figures"""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except TranError as error:
        print(f"tran post: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0
