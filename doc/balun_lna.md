# balun_lna layout

balun_lna is drawn whole by `astavi layout designs/balun_lna.toml` (`make layout`), which runs the
KLayout script astavi/layout/balun_lna.py after balun_core.py. The script places the kit's SG13_dev
PCells and the balun_core cell of the same build, and writes build/gds/balun_lna.gds with a table of
its current-carrying wires and signal paths beside it (build/gds/balun_lna.wires.json). Every count,
size and value comes from the design point, so a refined or retargeted point draws with no edit of
the script. A point whose capacitors don't fit the floorplan stops the script with a message that
names the field.

## Floorplan

![Floorplan of balun_lna, drawn by make layout-picture from the GDS of make layout](balun_lna.png)

The block is laid out left to right in signal order. The balun's arms mirror about a horizontal
axis through the middle of the block, and both output paths are drawn as mirror images about it.

| Zone | Holds |
|---|---|
| Left edge | `in` on TopMetal1, crossing the supply straps |
| Gate capacitors | Cg, a column of cap_cmim units about the axis, top plates on in, bottom plates on the NMOS gate |
| Inverter | PMOS above the axis and NMOS below it, the o1 bus between them, RF beside them, rgn down to the bias rows |
| Capacitor grid | four rows of cap_cmim units, one for each net that feeds the balun (CE base, CB emitter, base node, CE emitter), ordered as the balun's trunks leave it |
| Channel | TopMetal1 tracks from each row down to Metal4 stubs into the balun's trunks, rbce across the axis and rbb beside it |
| balun_core | placed as one instance, turned by 270 degrees, inside its own ptap1 guard ring |
| Output zone | for each side the collector's stack, the coupling capacitor, the gate resistor near the axis, the buffer row under the vss rail, the drain load and the output on the right edge |
| Bias band | the NMOS mirror row, the diode row and the PMOS mirror row over one channel of Metal3 tracks, above the bottom rails, with `iref` entering on the bottom edge beside them |

vdd and vss run as 8 um rails of Metal3 with TopMetal1 over them: vdd outside, vss inside, along
the bottom, the left side and the top, so that both output halves have the same supply wiring.
`outp` (the CB side) and `outn` (the CE side) leave on the right edge, on Metal3.

Each capacitor's first node in the netlist is its top plate as drawn. The top plates are on in,
the inverter output, the CE emitter, the base node and the collectors, and the bottom plates on the
NMOS gate, the CE base, the CB emitter, vss and the buffer gates. At 3 GHz both plates of a coupling
capacitor are one node, so either way round costs about the same. On the refined point, with 12
emitter-sink units and rc of 944 ohm, the CE base's and the CB emitter's capacitors drawn the other
way round gave 14.634 dB of gain and 4.651 dB of noise figure after extraction at
x_ss_wcs_hot_low_iref_low (sp and noise benches of a `signoff run`), and drawn as now 14.642 dB and
4.653 dB (`signoff sim` of the same benches at that corner). The choice follows
the wiring: the six top
plates on the inverter output share one TopMetal1 plane, and the seven bottom plates on vss one
Metal5 plane.

## Devices

| Group | Devices | Arrangement |
|---|---|---|
| Inverter | one sg13_lv_nmos and one sg13_lv_pmos finger array | gate bars with contacts at both ends of the fingers, joined in a Metal1 ring; sources and drains on Metal2 straps to Metal3 buses; a tap strip beside each |
| PMOS mirror | diode, inverter and buffer copies of the PMOS unit, and dummies | one row with one centre for the three kinds, a dummy at each end, an ntap1 strip in its NWell |
| NMOS bias | reference, feed, cascode and stacked-diode mirror units, and dummies | one row; reference and feed share a centre, dummies at the ends, a ptap1 strip |
| Diodes | the inverter mirror's cascode and diode and the buffer mirror's diode, and dummies | one row with dummies at the ends, a ptap1 strip |
| Buffers | the units of each buffer and its dummies | one row for each buffer under its vss rail, the two rows mirror images about the axis |
| Passives | RF, rgn, rcas, rbce, rbb, the two gate resistors and the two drain loads (rppd); the capacitors (cap_cmim) | straight rppd bodies; rcas lies along the bias band |

Every matched unit carries its group and side as a GDS property for the layout check.

## Checks

| Check | Command | What it reads |
|---|---|---|
| DRC, LVS with pins and device sizes, extraction | `signoff run signoff/balun_lna.toml` | the kit's KLayout deck, Magic and netgen |
| Guard ring, matched groups, mirrored output paths | `make check-layout` | the GDS |
| Current density of the bias wires | `make check-current` | the wire tables and the op point at ff_hot |
| Resistance of the input and output wires | `make check-resistance` | the path table |

The layout check finds the guard ring of balun_core inside the block from the drawn layers, checks
that the centroids of each matched group still agree through the turned instance, and compares
the shapes of the nets cce, gce and outn outside balun_core with the mirror image of those of ccb,
gcb and outp, which must be equal shape for shape.

## Wires for their currents

Each wire that carries bias current is at least as wide as SG13G2 Process Specification, section
2.15, asks for the DC current of the schematic's operating point at ff_hot, the locked corner of
the largest supply current. The table below is written by `make current-table`, which runs the
check and puts its rows here. The widths are the ones that the generators write into their wire
tables, and the check does not measure them in the GDS.

<!-- current-density table, written by make current-table -->

The table is written by `python3 -m astavi.checks.current build/gds designs/balun_lna.toml --into doc/balun_lna.md`. It holds every wire of the wire tables of balun_core and balun_lna, the least
margin first. A wire's current is its share of the branch current from the DC operating point of
the schematic at ff_hot (ff, vdd 1.32 V, 85 C, iref_scale 1.1). The least
width and the least number of via cuts come from the maximum current densities of SG13G2 Process
Specification, section 2.15, which are given for 11 years at 105 C. The margin is the width over
the least width. The check reads the widths from the tables that the layout generators write, and
it does not measure them in the GDS.

Every wire meets its least width and via cuts.

| wire | cell | net | metal | width (um) | branch | current at ff_hot (mA) | least width (um) | margin | via cuts | result |
|---|---|---|---|---|---|---|---|---|---|---|
| cb collector stub of one unit | balun_core | cb_c | metal2 | 0.29 | arm_cb x 0.125 | 0.0538 | 0.2000 | 1.450 | none given | met |
| ce collector stub of one unit | balun_core | ce_c | metal2 | 0.29 | arm_ce x 0.125 | 0.0537 | 0.2000 | 1.450 | none given | met |
| buffer cb source strap | balun_lna | vss | metal2 | 0.29 | buffer_cb x 0.1667 | 0.2138 | 0.2000 | 1.450 | 2 via2 (least 1) | met |
| buffer ce source strap | balun_lna | vss | metal2 | 0.29 | buffer_ce x 0.1667 | 0.2138 | 0.2000 | 1.450 | 2 via2 (least 1) | met |
| buffer cb drain strap | balun_lna | outp | metal2 | 0.29 | buffer_cb x 0.1667 | 0.2138 | 0.2000 | 1.450 | 8 via2 (least 1) | met |
| buffer ce drain strap | balun_lna | outn | metal2 | 0.29 | buffer_ce x 0.1667 | 0.2138 | 0.2000 | 1.450 | 8 via2 (least 1) | met |
| inverter NMOS drain strap | balun_lna | o1 | metal2 | 0.29 | inverter x 0.07407 | 0.3999 | 0.2000 | 1.450 | 8 via1 (least 1) | met |
| inverter NMOS source strap | balun_lna | vss | metal2 | 0.29 | inverter x 0.07407 | 0.3999 | 0.2000 | 1.450 | 8 via1 (least 1) | met |
| inverter PMOS drain strap | balun_lna | o1 | metal2 | 0.29 | inverter x 0.04651 | 0.2511 | 0.2000 | 1.450 | 8 via1 (least 1) | met |
| inverter PMOS source strap | balun_lna | vdd | metal2 | 0.29 | inverter x 0.04651 | 0.2511 | 0.2000 | 1.450 | 8 via1 (least 1) | met |
| inverter o1 bus | balun_lna | o1 | metal3 | 4 | inverter | 5.3987 | 2.6994 | 1.482 | none given | met |
| inverter vdd bus | balun_lna | vdd | metal3 | 4 | inverter | 5.3987 | 2.6994 | 1.482 | none given | met |
| inverter vss bus | balun_lna | vss | metal3 | 4 | inverter | 5.3987 | 2.6994 | 1.482 | none given | met |
| inverter vdd bridge over the vss strap | balun_lna | vdd | metal4 | 4 | inverter | 5.3987 | 2.6994 | 1.482 | 32 via3 (least 14) | met |
| cb collector trunk | balun_core | cb_c | metal4 | 0.3 | arm_cb | 0.4306 | 0.2000 | 1.500 | none given | met |
| cb sink bus | balun_core | cb_e | metal2 | 0.3 | arm_cb | 0.4306 | 0.2000 | 1.500 | none given | met |
| ce collector trunk | balun_core | ce_c | metal4 | 0.3 | arm_ce | 0.4296 | 0.2000 | 1.500 | none given | met |
| ce sink bus | balun_core | ce_e | metal2 | 0.3 | arm_ce | 0.4296 | 0.2000 | 1.500 | none given | met |
| vss bus of the sinks, to one end | balun_core | vss | metal2 | 0.3 | arms x 0.5 | 0.4301 | 0.2000 | 1.500 | none given | met |
| inner vss rail | balun_lna | vss | metal3 | 8 | supply | 9.1578 | 4.5789 | 1.747 | none given | met |
| outer vdd rail | balun_lna | vdd | metal3 | 8 | supply | 9.1578 | 4.5789 | 1.747 | none given | met |
| vdd track of the loads | balun_core | vdd | metal3 | 0.8 | arms | 0.8602 | 0.4301 | 1.860 | none given | met |
| ring tie to a vss rail | balun_lna | vss | metal1 | 2 | arms | 0.8602 | 0.8602 | 2.325 | none given | met |
| vdd link to the collector loads | balun_lna | vdd | metal3 | 1 | arms | 0.8602 | 0.4301 | 2.325 | none given | met |
| cb load link track | balun_core | cb_c | metal3 | 0.5 | arm_cb | 0.4306 | 0.2000 | 2.500 | none given | met |
| ce load link track | balun_core | ce_c | metal3 | 0.5 | arm_ce | 0.4296 | 0.2000 | 2.500 | none given | met |
| drain load cb pad stack | balun_lna | vdd | metal1 | 3.96 | buffer_cb | 1.2828 | 1.2828 | 3.087 | 9 via1 (least 4) | met |
| drain load ce pad stack | balun_lna | vdd | metal1 | 3.96 | buffer_ce | 1.2828 | 1.2828 | 3.087 | 9 via1 (least 4) | met |
| cb emitter trunk | balun_core | cb_e | metal4 | 1 | arm_cb | 0.4306 | 0.2000 | 5.000 | none given | met |
| ce emitter trunk | balun_core | ce_e | metal4 | 1 | arm_ce | 0.4296 | 0.2000 | 5.000 | none given | met |
| buffer cb output bus | balun_lna | outp | metal3 | 3.5 | buffer_cb | 1.2828 | 0.6414 | 5.457 | none given | met |
| buffer ce output bus | balun_lna | outn | metal3 | 3.5 | buffer_ce | 1.2828 | 0.6414 | 5.457 | none given | met |
| drain load cb to the vdd rail | balun_lna | vdd | metal4 | 3.96 | buffer_cb | 1.2828 | 0.6414 | 6.174 | 112 via3 (least 4) | met |
| drain load ce to the vdd rail | balun_lna | vdd | metal4 | 3.96 | buffer_ce | 1.2828 | 0.6414 | 6.174 | 112 via3 (least 4) | met |

<!-- end of the current-density table -->

## Changes to the plan

The drawn block follows the plan's Layout section except where this table says. Each change went
through the design review of the changed plan (findings F1 to F9 of the design review).

| Plan | Drawn | Why |
|---|---|---|
| every npn13G2 unit in one orientation | balun_core is turned by 270 degrees as a whole, so every unit keeps the orientation of every other, but none has the kit's own | both outputs leave on the right edge as mirror images about the balun's axis; the kit's KLayout LVS reads the turned units with we and le exchanged (F1), which stays open |
| the bottom plate on the low-impedance side | the top plate on in, the inverter output, the CE emitter, the base node and the collectors | at 3 GHz both plates of a coupling capacitor are one node; the choice follows the wiring (F5) |
| RC of the arms, the sinks and the buffer units interdigitated | the buffer units in a row for each buffer, the two rows mirror images | the output paths are drawn as mirror images, which interdigitated buffers would not allow |
| vdd and vss along the top and the bottom | an outer vdd and an inner vss rail along the bottom, the left side and the top, with TopMetal1 over their Metal3 | both output halves get the same supply wiring, and the rails' resistance drops (F2) |
| wiring on Metal1 to Metal4 | also Metal5 and TopMetal1 tracks between the capacitor rows and the balun, and TopMetal1 for the input | the capacitors' plates are on Metal5 and TopMetal1 |
| extraction with wire resistance | extraction without wire resistance, and an own check of the input and output wires | see After extraction |

## Area

`make layout` prints the block's size and the area of its MIM capacitors. For the design point of
designs/balun_lna.toml it printed 516.62 um by 320.12 um, 165380 um2, of which the MIM layer takes
52667 um2 (31.8 %). `signoff run signoff/balun_lna.toml` reports the same area as the figure
balun_lna.area_um2 (1.6538e+05). About a third of the rest is the band over the grid that mirrors
the bias band under it, which keeps the two output halves' rails at the same distance from the
axis.

## After extraction

signoff extracts the drawn block with Magic and runs every bench on that netlist at all 24 corners
and over the mismatch samples. The extraction holds the wiring capacitance and no wire resistance.
With resistance (`parasitics = "rc"`), signoff ties each npn13G2 terminal to one node of its net,
so the resistance between the arms' emitters and their capacitors follows where that node falls.
In two drawings whose emitter wires differ only in the width of the trunks, that resistance read 29
and 25 ohm (CB and CE), then 22 and 15 ohm, and the gain imbalance at tt 0.46 and 0.62 dB, against
0.03 dB without resistance. A count of the squares and via cuts of the widened trunks, the arm rows'
emitter tracks and the landings, with the kit's typical sheet and via resistances, gives about 9
ohm for each arm. The pending row astavi:extraction:rc holds this open, and `make
check-resistance` checks the input and output wires in its place:

<!-- resistance table, written by make resistance-table -->

The table is written by `python3 -m astavi.checks.resistance build/gds/balun_lna.wires.json --into doc/balun_lna.md`. The sign-off extraction of balun_lna leaves out wire resistance,
so this check stands in for it on the wires that matter at 3 GHz, from each signal pin to its devices.
Each path is taken from the path table that the layout generator writes, as pieces of metal and via
cuts in series. The sheet and via resistances are the target and maximum values of SG13G2 Process
Specification Rev. 1.2, sections 2.13 and 2.14, which are given at 27 C.

Each path may have at most its limit at the maximum values. The outputs are drawn as mirror images,
so their paths may differ by at most 0.01 ohm at the target values.

Every path meets its limits.

| net | path | at target (ohm) | at maximum (ohm) | limit (ohm) | result |
|---|---|---|---|---|---|
| in | pin to the PMOS gate ring | 0.5089 | 0.8886 | 1 at maximum | met |
| outp | pin to the middle of the buffer's drains | 0.5431 | 0.7836 | 1 at maximum | met |
| outn | pin to the middle of the buffer's drains | 0.5431 | 0.7836 | 1 at maximum | met |
| outp and outn | difference of the two paths | 0.0000 |  | 0.01 at target | met |

<!-- end of the resistance table -->

The figures of every row on the schematic and after extraction stand side by side in
doc/spec_corners.md (`make schematic-values` and `make spec-table` after a sign-off run), with the
extracted capacitance of each signal net beside the wiring allowance that the refinement assumed.

In the `signoff run signoff/balun_lna.toml` of this design point, every row of the specification
holds after extraction at all 24 corners and over the mismatch samples except the noise figure,
5.019 dB at x_ss_wcs_passives_bcs_hot_low_iref_low, 4.566 dB at x_ss_wcs_hot_low_iref_low and
4.536 dB at ff_hot_low against at most 4.5 dB, and the stretch row iip3, which misses on the
schematic too. On the schematic the noise figure misses at x_ss_wcs_passives_bcs_hot_low_iref_low
alone, 4.567 dB (`make schematic-values`). The least gain falls from 17.62 dB on the schematic to
14.38 dB, both at x_ss_wcs_passives_bcs_hot_low_iref_low, where slow transistors meet fast
passives, against at least 14 dB. The wiring that costs the most noise is on the
inverter output: 194 fF on o1, for which the refinement assumed none, and 78 fF on in against an
allowance of 20 fF. The pending row balun_lna:spec:noise_figure gives the noise figure that each
group of nets costs, and the margin is to be recovered by a refinement that closes on the extracted
parasitics, not by easing a limit.
All four planted faults were caught in that run.
