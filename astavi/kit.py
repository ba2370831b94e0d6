"""The kit's ngspice set-up and one ngspice run"""
import math
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# Corner libraries of the kit, by kind, with the section of each corner
LIBS = {
    "mos": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}),
    "hbt": ("cornerHBT.lib", {"typ": "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"}),
}


# A figure as ngspice prints it, "name = number"
PRINTED = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class KitError(Exception):
    pass


def printed(text, required, where):
    """Every 'name = number' that ngspice printed, each once; every required name must be there and finite"""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            if match[1] in found:
                raise KitError(f"{where}: {match[1]} is printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in required if name not in found]
    if missing:
        raise KitError(f"{where}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in required if not math.isfinite(found[name])]
    if bad:
        raise KitError(f"{where}: {', '.join(bad)} is not finite")
    return found


def root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def ngspice_folder():
    """The kit's ngspice folder under $PDK_ROOT, with its models and init file, or raise KitError"""
    folder = root() / KIT / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise KitError(f"{folder / 'models'}: the kit {KIT} has no ngspice models folder")
    if not (folder / ".spiceinit").is_file():
        raise KitError(f"{folder / '.spiceinit'}: the kit {KIT} has no ngspice init file")
    return folder


def library_lines(corner, kinds=tuple(LIBS)):
    """The .lib lines of a corner's process and passive corners"""
    models = ngspice_folder() / "models"
    lines = []
    for kind in kinds:
        library, sections = LIBS[kind]
        key = corner["process"] if kind == "mos" else corner.get(kind, "typ")
        if key not in sections:
            raise KitError(f"corner {corner['name']}: no {kind} library for {key!r}")
        lines.append(f".lib {models / library} {sections[key]}")
    return lines


def corner_lines(corner, options=""):
    """What signoff puts before a bench at one corner: the corner libraries, options, temperature and parameters"""
    lines = library_lines(corner)
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


# ngspice built with OpenMP evaluates devices on num_threads threads, 2 unless set, and ignores
# OMP_NUM_THREADS; the line below keeps each ngspice run on one thread
ONE_THREAD = "set num_threads=1"


def init_file(folder, kit=True):
    """Write an ngspice init file into folder, the kit's unless kit is false, with the line that keeps ngspice on
    one thread"""
    text = (ngspice_folder() / ".spiceinit").read_text().rstrip("\n") + "\n\n" if kit else ""
    path = Path(folder) / ".spiceinit"
    path.write_text(text + "* astavi: one thread for each ngspice run\n" + ONE_THREAD + "\n")
    return path


def run_ngspice(folder, deck="deck.sp", log="run.log", timeout=600):
    """Run a deck in its folder with the kit's init file and one thread, keep stdout then stderr in log"""
    folder = Path(folder)
    init_file(folder)
    environment = dict(os.environ, PDK_ROOT=str(root()), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KitError(f"{folder}: ngspice did not finish in {timeout} s") from None
    except OSError as error:
        raise KitError(f"{folder}: ngspice did not run ({error})") from None

    # Keep the two streams apart, since notes on stderr would split the lines of stdout
    (folder / log).write_text(run.stdout.rstrip("\n") + "\n" + run.stderr)
    return run


def run_deck(folder, cells_text, deck_text, where):
    """Write cells.spice and deck.sp into folder and run the deck; raise KitError naming where if ngspice
    fails, exits non-zero or prints an error"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    (folder / "deck.sp").write_text(deck_text)
    try:
        result = run_ngspice(folder, "deck.sp", "run.log")
    except KitError as error:
        raise KitError(f"{where}: {error}") from None
    if result.returncode != 0:
        raise KitError(f"{where}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise KitError(f"{where}: ngspice reported '{errors[0]}', see {folder / 'run.log'}")
    return result
