# astavi

astavi sizes an RF block on IHP SG13G2 from a written specification and proves it at transistor
level, in layout and after extraction. The first block is balun_lna, an inductorless 0.5 to 3 GHz
single-to-differential LNA at 1.2 V. It has a current-set push-pull inverter with rppd feedback,
a common-emitter and common-base npn13G2 balun with forced emitter currents, and an NMOS
common-source buffer on each side, all biased from one reference current through CMOS mirrors.

## Set-up

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout,
Magic, Netgen, Python 3.11 and the sign-off command `signoff`. Two commands do the rest:

```
make        # builds balun_lna from its design point through GDS and runs signoff on it
make test   # runs the tests
```

Both create a virtual environment in `.venv` and install the package and its test tools there.

## Sign-off

The project signs off with the machine's `signoff` command, which is a tool the project needs and
does not ship. It reads `signoff/balun_lna.toml`, which includes the locked specification
`signoff/balun_lna.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the
list of figures not yet met and parts of the specification not yet built.

## The tool

| Step | Command | Writes |
|---|---|---|
| Netlist | `astavi netlist designs/balun_lna.toml` | build/netlist/balun_lna.spice and build/netlist/balun_core.spice |
| Layout | `astavi layout designs/balun_lna.toml` | build/gds/balun_core.gds |
| Layout check | `make check-layout` | guard ring, centroids and dummies of balun_core, printed |

The design point `designs/balun_lna.toml` holds every size of the block. Each array of matched
devices is a count of repeated unit instances in its own field, and the netlister repeats the
instance rather than give it a multiplier. The block has no ideal element. Its only external
bias is the reference current at the port `iref`, which the benches supply from an ideal source.

While you design, `signoff sim signoff/balun_lna.toml op --corner ss_cold --schematic` prints the
operating point of one corner, and `make op-corners` prints all six. `make op-table` writes the
operating point of every corner, the crossings of the ranges included, into doc/op_corners.md.
`make study-table` runs a small-signal study (S11, gain, imbalance and NF at three frequencies) on
the schematic at every corner and writes doc/study_corners.md. After a signoff run,
`make study-core` compares the block with the schematic and with the extracted balun_core at four
corners, and `make core-wiring` sums the extracted wiring capacitance on the collectors.

The design point reader refuses a point that the kit can't draw, such as a fractional finger
count, a MOS length under 0.13 um or a cap_cmim side outside 1.14 to 75 um, and names the field.

## Packages

This release imports only `klayout` (from PyPI, to read GDS in the tests) and `pytest`. Setuptools
finds every package under astavi/, so an install that is not editable holds them all
(tests/test_packaging.py builds the package into a folder and imports every module from there). The
layout is drawn with the kit's PCells in the KLayout program (`klayout -zz`), where the kit's
library SG13_dev is set up. Every other package that the plan names (spicelib, scipy, optuna,
pygmid and klayout-pex) is listed by PyPI, so no stand-in is needed. klayout-pex installs only on
Python 3.12, so it will get a virtual environment of its own when the extraction comparison is
built.

## Documents

- doc/op_corners.md holds the operating point at every corner, with the command that made it.
- doc/study_corners.md holds the small-signal study at every corner, with the command that made it.
- doc/balun_core.md describes the drawn cell, its checks and its figures after extraction.
- doc/design_review.rst holds the findings of the design review and what covers each of them.
- studies/ holds short ngspice studies of the plan's open cases, which `make studies` runs.
