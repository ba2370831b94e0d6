# balun_core

balun_core is the first drawn cell of balun_lna. It holds the two npn13G2 arms of the active balun,
their collector loads and their emitter sinks, inside a closed ptap1 guard ring. The coupling and
bypass capacitors, the base bias and the buffers stay outside it, in the block.

`astavi layout designs/balun_lna.toml` draws it with the kit's SG13_dev PCells into
build/gds/balun_core.gds, and `astavi netlist` writes its schematic, build/netlist/balun_core.spice.
Every count and size comes from the sections [balun] and [mirror_unit] of the design point, so a
change of one field gives a matching schematic and layout.

## Ports

| Port | Net in balun_lna | Description |
|---|---|---|
| ce_c | cce | common-emitter collector, drives the buffer of outn |
| cb_c | ccb | common-base collector, drives the buffer of outp |
| ce_b | bce | common-emitter base, AC-coupled from the inverter output |
| cb_b | vb | common-base base, the decoupled base bias node |
| ce_e | ece | common-emitter emitter and CE sink drain, bypassed to vss in the block |
| cb_e | ecb | common-base emitter and CB sink drain, the CB arm's input |
| nb | iref | gate of both sinks, the reference diode's node |
| vdd | vdd | supply of the collector loads |
| vss | vss | ground, substrate and guard ring |

Every port is labelled on metal in the top cell (vss and nb on Metal1, vdd on Metal3, the six arm
nets on Metal4). nb also leaves over the ring's right side on Metal2, labelled there, where
balun_lna feeds the sinks' gates. The collector tracks run on Metal5, so the block's cap_cmim capacitors, which are
built between Metal5 and TopMetal1, must not be placed over this cell.

## Devices and floorplan

| Group | Devices | Arrangement |
|---|---|---|
| Arms | 8 + 8 npn13G2 (Nx = 1) and 4 dummies | two rows, D A B B A A B B A D over D B A A B B A A B D, every unit in one orientation |
| Collector loads | 2 + 2 rppd units in series (w = 2 um, 404.5 ohm each) and 2 dummies | two rows, D A B D over B A, both chains drawn as mirror images |
| Emitter sinks | 14 + 14 sg13_lv_nmos units (w = 8 um, l = 1 um, ng = 2) and 2 dummies | one row, D A B B A A B B ... A B B A D |

Each dummy has every terminal on vss. The two sides of each group share one centroid. The
collector wiring on Metal4 and Metal5 is drawn as a mirror image, so that the two collector poles
match at 3 GHz. The collectors run on Metal5 in narrow tracks, one near each arm row and one in the
3.5 um gap between the rows, to keep their capacitance to the substrate and to the emitters low.
The Metal4 trunks of the collectors are 0.3 um wide for their capacitance, and those of the emitters
and bases 1 um, for the resistance that would degenerate each arm. The cell is 109.56 um by 40.36 um, as `astavi layout` prints it, and its area is 4431 um2 in the
report of `signoff run signoff/balun_lna.toml`.

## Checks

| Check | Command | Result on this design point |
|---|---|---|
| DRC, LVS and extraction | `signoff run signoff/balun_lna.toml` | pass, 56 devices and 9 ports match |
| Guard ring, centroids and dummies | `make check-layout` | LAYOUT CHECK PASS |

The layout checker reads the GDS. It finds the guard ring from the drawn layers (a closed loop
of Activ with pSD and of Metal1 around every device). It takes the group and side of each unit
from a GDS property that the generator writes, and checks that both sides of each group share a
centroid within 0.01 um and that the dummies of the design point sit at the row ends, with the
two ends of every row, and of the group, at most one dummy apart.

## After extraction

`make study-core`, after a signoff run, simulates the block at four corners with the schematic of
balun_core and with the netlist that signoff extracts from its layout. It uses the probe's
small-signal method (S11 from the input node, gain and NF from .ac and .noise at 0.5, 1.75 and
3 GHz, with the sources and terminations of benches/op.sp), with no polarity rule, so it is a study
and not the specification's sp bench. The figures below are from `make study-core` on this design
point.

| Corner | balun_core | S11 (dB) | Gain (dB) | Imbalance (dB) | Phase (deg) | NF (dB) |
|---|---|---|---|---|---|---|
| tt | schematic | -12.72 | 22.58 | 0.033 | 1.44 | 3.63 |
| tt | extracted | -13.03 | 21.80 | 0.029 | 1.63 | 3.66 |
| ss_cold | schematic | -11.60 | 22.32 | 0.041 | 1.51 | 3.62 |
| ss_cold | extracted | -11.85 | 21.52 | 0.030 | 1.71 | 3.64 |
| ff_hot | schematic | -13.72 | 22.82 | 0.020 | 1.37 | 3.66 |
| ff_hot | extracted | -14.08 | 22.08 | 0.042 | 1.55 | 3.69 |
| ff_hot_low | schematic | -14.10 | 19.14 | 0.017 | 1.71 | 4.18 |
| ff_hot_low | extracted | -14.54 | 18.37 | 0.045 | 1.98 | 4.23 |

The wiring of the cell (148 fF in all, in the report of `signoff run signoff/balun_lna.toml`) takes
about 0.8 dB of gain at 3 GHz and adds 0.18 to 0.27 degrees of phase imbalance in the table above.
`make core-wiring` sums the wiring capacitance of the extracted netlist on the collectors.

| Net | Wiring capacitance (fF) |
|---|---|
| ce_c, to every other net | 11.24 |
| cb_c, to every other net | 12.00 |
| between ce_c and cb_c | 1.95 |

The coupling between the two collectors costs the most gain per fF, because they swing in
antiphase. The two totals differ because the emitter and base trunks run under the near collector
track of one arm row only. The extra capacitance sits on cb_c on purpose, because capacitance on
cb_c lowers the phase imbalance and on ce_c raises it. An earlier drawing of the cell with vss
shields beside the collector buses, which is not kept, lost 1.8 dB at 3 GHz in `make study-core`
(14.13 dB at ff_hot_low), so every change to the arm routing should be measured with
`make core-wiring` and `make study-core`. In this study, with the rest of the block on its
schematic, the least gain at ff_hot_low is 18.37 dB, 4.37 dB above the specification's 14 dB. The
whole block after extraction is in doc/balun_lna.md (After extraction) and doc/spec_corners.md.
