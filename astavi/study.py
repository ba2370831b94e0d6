"""Small-signal study of balun_lna with the schematic or the extracted balun_core"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

# Read the kit's corner libraries of a locked corner
LIBS = {
    "mos": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}),
    "hbt": ("cornerHBT.lib", {"typ": "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"}),
}
FREQUENCIES = (0.5e9, 1.75e9, 3e9)

DECK = """* balun_lna small-signal study at {name}
{libs}
.temp {temp}
.param vdd={vdd} iref_scale={iref_scale}
.include cells.spice
vvdd vdd 0 {{vdd}}
iiref 0 iref {{50u*iref_scale}}
vs src 0 dc 0 ac 1
rs src inx 50
cin inx in 1
xdut in outp outn iref vdd 0 balun_lna
cop outp op 1
rop op 0 50
con outn on 1
ron on 0 50
.control
op
ac lin 3 0.5e9 3e9
let zin = v(inx)/((v(src)-v(inx))/50)
let s11 = db(abs((zin-50)/(zin+50)))
let gain = db(2*abs(v(op)-v(on)))
let imbalance = abs(db(abs(v(op)))-db(abs(v(on))))
let phase = abs(180-abs(180/pi*(cph(v(op))-cph(v(on)))))
print s11 gain
print imbalance phase
noise v(op,on) vs lin 3 0.5e9 3e9 1
setplot noise1
let nf = 10*log10(onoise_spectrum^2/onoise_rs^2)
print nf
.endc
.end
"""


class StudyError(Exception):
    pass


def corners(limits):
    """Locked corners by name from the specification file"""
    return {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}


def deck(corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    libs = []
    for kind, (library, sections) in LIBS.items():
        key = corner["process"] if kind == "mos" else corner.get(kind, "typ")
        libs.append(f".lib {kit / library} {sections[key]}")
    return DECK.format(name=corner["name"], libs="\n".join(libs), temp=corner["temp"], vdd=corner["vdd"],
                       iref_scale=corner.get("params", {}).get("iref_scale", 1.0))


def parse(text):
    """Worst figures over the band from the ngspice output, or raise StudyError"""
    rows = [line.split() for line in text.splitlines() if re.match(r"^\d+\t", line)]
    if len(rows) != 3 * len(FREQUENCIES):
        raise StudyError(f"expected {3 * len(FREQUENCIES)} rows of figures, found {len(rows)}")
    try:
        values = [[float(value) for value in row[2:4]] for row in rows]
    except ValueError as error:
        raise StudyError(f"unreadable figure ({error})") from None
    if any(len(row) != (1 if index >= 6 else 2) for index, row in enumerate(values)):
        raise StudyError("a row of figures has the wrong number of columns")
    if not all(math.isfinite(value) for row in values for value in row):
        raise StudyError("a figure is not finite")
    return {
        "s11_max_db": max(row[0] for row in values[0:3]),
        "gain_min_db": min(row[1] for row in values[0:3]),
        "imbalance_max_db": max(row[0] for row in values[3:6]),
        "phase_max_deg": max(row[1] for row in values[3:6]),
        "nf_max_db": max(row[0] for row in values[6:9]),
    }


def simulate(corner, cells):
    """Run one corner in a scratch folder with the kit's init file, one thread"""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit, folder)
        Path(folder, "cells.spice").write_text(cells)
        Path(folder, "deck.sp").write_text(deck(corner))
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                             timeout=300)
    if run.returncode != 0:
        raise StudyError(f"{corner['name']}: ngspice exited {run.returncode}\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return parse(run.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m astavi.study LIMITS BLOCK_NETLIST CORE_NETLIST [CORE_EXTRACTED] [CORNER ...]",
              file=sys.stderr)
        return 2
    limits, block, core, *rest = argv
    extracted = rest.pop(0) if rest and rest[0].endswith(".spice") else None
    try:
        table = corners(limits)
        chosen = rest or ["tt", "ss_cold", "ff_hot", "ff_hot_low"]
        views = {"schematic": Path(block).read_text() + Path(core).read_text()}
        if extracted:
            views["extracted core"] = Path(block).read_text() + Path(extracted).read_text()
        print(f"{'corner':<12}{'balun_core':<16}{'S11 dB':>8}{'gain dB':>9}{'imb dB':>8}{'phase deg':>11}{'NF dB':>7}")
        for name in chosen:
            if name not in table:
                raise StudyError(f"no corner {name} in {limits}")
            for view, cells in views.items():
                figures = simulate(table[name], cells)
                print(f"{name:<12}{view:<16}{figures['s11_max_db']:8.2f}{figures['gain_min_db']:9.2f}"
                      f"{figures['imbalance_max_db']:8.3f}{figures['phase_max_deg']:11.2f}{figures['nf_max_db']:7.2f}",
                      flush=True)
    except (StudyError, OSError, KeyError, subprocess.TimeoutExpired, tomllib.TOMLDecodeError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
