"""Wiring capacitance of nets in an extracted netlist"""
import argparse
import itertools
import re
import sys
from pathlib import Path

# SPICE scale suffixes, longest first so that meg is not read as m
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
          ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.I)


class WiringError(Exception):
    pass


def value(text):
    """A SPICE number in base units, or raise WiringError"""
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiringError(f"unreadable value {text!r}")
    number, suffix = float(match[1]), match[2].lower()
    for name, scale in SCALES:
        if suffix.startswith(name):
            return number * scale
    if suffix:
        raise WiringError(f"unreadable value {text!r}")
    return number


def capacitors(path):
    """Every two-terminal capacitor of a netlist as (net, net, farad), or raise WiringError"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    found = []
    for number, line in enumerate(lines, 1):
        if not line[:1].lower() == "c":
            continue
        if number < len(lines) and lines[number].startswith("+"):
            raise WiringError(f"{path}:{number}: a capacitor continued on the next line is not read")
        words = line.split()
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor line must be 'Cname net net value': {line!r}")
        try:
            farad = value(words[3])
        except WiringError as error:
            raise WiringError(f"{path}:{number}: {error}") from None
        if farad < 0:
            raise WiringError(f"{path}:{number}: negative capacitance {words[3]}")
        found.append((words[1], words[2], farad))
    if not found:
        raise WiringError(f"{path}: no capacitor")
    return found


def totals(found, nets):
    """Capacitance in fF of each net to every other net, and between each pair of them"""
    total = {net: 0.0 for net in nets}
    between = {pair: 0.0 for pair in itertools.combinations(nets, 2)}
    seen = set()
    for first, second, farad in found:
        if first == second:
            continue
        for net in (first, second):
            if net in total:
                total[net] += farad * 1e15
                seen.add(net)
        for pair in between:
            if {first, second} == set(pair):
                between[pair] += farad * 1e15
    unseen = [net for net in nets if net not in seen]
    if unseen:
        raise WiringError(f"no capacitor on {', '.join(unseen)}")
    return total, between


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m astavi.wiring",
                                     description="Sum the extracted capacitance on some nets of a netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        total, between = totals(capacitors(args.netlist), args.nets)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring capacitance in {args.netlist}")
    for net, femto in total.items():
        print(f"{net}: {femto:.2f} fF to every other net")
    for (first, second), femto in between.items():
        print(f"{first} to {second}: {femto:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
