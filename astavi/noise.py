"""Noise figure of balun_lna and its largest contributors from a .noise run

benches/noise.sp writes the plot of ngspice's .noise (with a summary of the
whole band, so every device's contribution is kept) as an ASCII rawfile. The
noise figure follows the specification's header: the total output noise over
the part that the source resistor alone contributes, both at the circuit
temperature.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (0.5e9, 3e9)
SOURCE = "rs"
TOTAL = "onoise_spectrum"
SHOWN = 5


class NoiseError(Exception):
    pass


def read_raw(path):
    """Vectors of a one-plot ASCII rawfile of real values, as {name: array}"""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise NoiseError(f"{path}: not an ASCII rawfile (set filetype=ascii before write)") from None
    if not lines:
        raise NoiseError(f"{path}: the rawfile is empty")
    head = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            head[line] = number
        elif ":" in line and "Variables:" not in head:
            key, value = line.split(":", 1)
            head[key.strip()] = value.strip()
    if "Variables:" not in head or "Values:" not in head:
        raise NoiseError(f"{path}: no Variables or Values section")
    if head.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {head.get('Flags')!r}, not real")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no readable count of variables and points") from None
    if points < 2:
        raise NoiseError(f"{path}: {points} points, at least 2 are needed")

    # Read the names, which may hold spaces, between tabs
    names = []
    for line in lines[head["Variables:"] + 1:head["Values:"]]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise NoiseError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(fields[2])
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, the header says {count}")

    # Read the values, a point's index before its first value
    tokens = " ".join(lines[head["Values:"] + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, {points * (count + 1)} expected "
                         f"for {points} points of {count} variables")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(table[:, 0] == np.arange(points)):
        raise NoiseError(f"{path}: the point indices are out of order")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index + 1])
    return vectors


def device(vector):
    """The instance that a device's output-noise vector belongs to

    onoise_rs -> rs; onoise_n.xdut.xmin.nsg13_lv_nmos -> xdut.xmin; the kit's
    subcircuits (npn13G2, rppd, cap_cmim) hold several elements, which all go to
    the instance of the subcircuit.
    """
    element = vector[len("onoise_"):]
    parts = element.split(".")
    return element if len(parts) == 1 else ".".join(parts[1:-1])


def totals(vectors):
    """Output-noise densities of each element, without the parts of its sources"""
    names = [name for name in vectors if name.startswith("onoise_") and name != TOTAL]
    known = set(names)
    whole = []
    for name in names:
        # A source's vector is its element's name, an underscore and the source
        stems = [name[:match.start()] for match in re.finditer("_", name) if match.start() > len("onoise")]
        if not any(stem in known for stem in stems):
            whole.append(name)
    return {name: vectors[name] for name in whole}


def figures(vectors):
    """nf_max_db and its frequency, and each device's share of the output noise power at the last point"""
    for name in ("frequency", TOTAL, f"onoise_{SOURCE}"):
        if name not in vectors:
            raise NoiseError(f"the .noise plot holds no vector {name}")
    frequency = vectors["frequency"]
    low, high = BAND_HZ
    if abs(frequency[0] - low) > 1e-6 * low or abs(frequency[-1] - high) > 1e-6 * high:
        raise NoiseError(f"the noise data runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                         f"not {low / 1e9:g} to {high / 1e9:g} GHz")
    total = vectors[TOTAL] ** 2
    source = vectors[f"onoise_{SOURCE}"] ** 2
    if np.any(source <= 0):
        raise NoiseError(f"the source resistor {SOURCE} gives no output noise at some frequency")
    nf = 10 * np.log10(total / source)
    index = int(np.argmax(nf))

    # Check that the devices add up to the total before ranking them
    shares = {}
    for name, density in totals(vectors).items():
        key = device(name)
        shares[key] = shares.get(key, 0.0) + density[-1] ** 2
    added = sum(shares.values())
    if not math.isclose(added, total[-1], rel_tol=0.01):
        raise NoiseError(f"the devices add up to {added:.4g} V^2/Hz at {frequency[-1] / 1e9:g} GHz, "
                         f"the total is {total[-1]:.4g}")
    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    return {"nf_max_db": float(nf[index]), "nf_worst_ghz": float(frequency[index]) / 1e9,
            "shares": [(name, 100 * power / total[-1]) for name, power in ranked]}


def arrays(shares):
    """Shares summed over the units of each array (xdut.xcore.xqce1 and xqce2 go to xdut.xcore.xqce*)"""
    summed = {}
    for name, share in shares.items():
        key = re.sub(r"(?<=[a-z])\d+$", "*", name)
        summed[key] = summed.get(key, 0.0) + share
    return sorted(summed.items(), key=lambda item: item[1], reverse=True)


def main():
    """Post script of benches/noise.sp: read noise.raw of the run folder, print the figures"""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_raw(folder / "noise.raw"))
    except NoiseError as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    print(f"nf_max_db = {result['nf_max_db']:.6g}")
    print(f"nf_worst_ghz = {result['nf_worst_ghz']:.6g}")
    at = f"{BAND_HZ[1] / 1e9:g} GHz"
    shares = dict(result["shares"])
    print(f"source resistor {SOURCE}: {shares.pop(SOURCE):.1f} % of the output noise power at {at}")
    print(f"largest devices at {at}, in % of the output noise power:")
    for rank, (name, share) in enumerate(list(shares.items())[:SHOWN], start=1):
        print(f"  {rank}. {name} {share:.1f}")
    print(f"largest arrays at {at}, units summed, in % of the output noise power:")
    for rank, (name, share) in enumerate(arrays(shares)[:SHOWN], start=1):
        print(f"  {rank}. {name} {share:.1f}")
    return 0
