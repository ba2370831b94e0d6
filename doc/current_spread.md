# Supply-current spread and bias headroom of balun_lna

The bias of balun_lna starts at the reference diode mref on the iref port. The NMOS copy mfeed feeds the PMOS diode mpd through the cascode mfc, whose gate ncas sits on two stacked mirror-unit diodes (xmcs1, xmcs2) fed from vdd through the rppd xrcas. The PMOS copies mpi and mpb feed the inverter diode xmid and the buffer diode xmbd. The NMOS xmic1, its gate at vdd, sits between ninv and the drain of xmid and lowers that diode's VDS towards the inverter output level. The emitter sinks of balun_core take their gate from iref. This document shows how far each mirror stage moves over the corners, what each part of that bias buys, which bias devices leave saturation, and what a reference source fed from vdd does to the block.

The document is written by studies/current_spread.py from the design point designs/balun_lna.toml. You can write it again from the project's root with the command below (`make study-spread` runs the same).

```
.venv/bin/python studies/current_spread.py designs/balun_lna.toml doc/current_spread.md
```

Every run takes the corner libraries and the options (`.option rshunt=1e12`) of signoff/balun_lna.toml. The op runs are kept in build/studies/current_spread/CASE/CORNER, each with its deck.sp, cells.spice and run.log, and the batch runs of the reference sources in build/studies/current_spread/batch/SOURCE_NETLIST/CORNER. Each table names the run that made its figures.

## Supply current and iref headroom (run `base`)

The op bench (benches/op.sp) gives the supply current (idd, vdd plus the reference), the iref headroom (v(vdd) - v(iref)) and the cascode gate level v(xdut.ncas) of the design point. The specification allows at most 10 mA and asks for an iref headroom of at least 0.3 V.

| corner | idd mA | iref headroom V | cascode gate V |
|---|---|---|---|
| ss_cold | 6.21 | 0.652 | 0.810 |
| tt | 7.60 | 0.832 | 0.734 |
| ff_hot | 9.21 | 1.006 | 0.674 |
| ff_hot_low | 7.11 | 0.784 | 0.612 |
| x_ss_bcs_cold_low_iref_high | 7.52 | 0.639 | 0.825 |
| x_ss_bcs_cold_high_iref_high | 8.26 | 0.879 | 0.885 |
| x_ff_wcs_hot_low_iref_high | 8.18 | 0.766 | 0.587 |
| x_ff_wcs_hot_high_iref_high | 9.01 | 1.006 | 0.644 |
| x_ss_wcs_hot_low_iref_high | 7.62 | 0.678 | 0.720 |
| x_ss_wcs_hot_high_iref_high | 8.31 | 0.918 | 0.786 |
| x_ff_bcs_cold_low_iref_high | 8.07 | 0.726 | 0.690 |
| x_ff_bcs_cold_high_iref_high | 8.84 | 0.966 | 0.740 |
| x_ss_cold_iref_high | 7.39 | 0.639 | 0.810 |

The supply current spreads by 1.484 from ss_cold (6.21 mA) to ff_hot (9.21 mA). The least iref headroom of these corners is 0.639 V at x_ss_bcs_cold_low_iref_high.

## Error of each mirror stage (run `base`)

The ratio is the copy's current over the current that its drawn size predicts from its own diode. Units of the mirror and PMOS unit are compared one to one, and the inverter and buffer copies by width. The VDS columns give the VDS of the copy and of its diode (xmfeed1 on nfd, xmid on nid).

| stage | copy/drawn ss_cold | tt | ff_hot | ff_hot/ss_cold | VDS copy / diode ss_cold (V) | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| mref -> mfeed | 0.951 | 0.981 | 1.007 | 1.059 | 0.338 / 0.428 | 0.329 / 0.368 | 0.329 / 0.314 |
| mpd -> mpi | 0.976 | 1.006 | 1.023 | 1.049 | 0.347 / 0.530 | 0.537 / 0.473 | 0.724 / 0.406 |
| mpd -> mpb | 0.989 | 1.013 | 1.028 | 1.040 | 0.436 / 0.530 | 0.626 / 0.473 | 0.816 / 0.406 |
| mid -> min | 1.012 | 1.030 | 1.085 | 1.073 | 0.338 / 0.319 | 0.518 / 0.459 | 0.702 / 0.513 |
| mbd -> mbce | 1.004 | 1.076 | 1.155 | 1.150 | 0.652 / 0.644 | 0.705 / 0.574 | 0.765 / 0.504 |
| mref -> msce (CE emitter sink) | 0.889 | 1.024 | 1.116 | 1.255 | 0.232 / 0.428 | 0.419 / 0.368 | 0.606 / 0.314 |
| mref -> mscb (CB emitter sink) | 0.894 | 1.028 | 1.118 | 1.252 | 0.239 / 0.428 | 0.428 / 0.368 | 0.613 / 0.314 |

## What each part of the bias buys

Each case takes one part of the bias away from a copy of the design point, or changes one size, and runs the op bench at ss_cold and ff_hot. Without the feed cascode, mfeed has its drain on pb again, and mfc, the stack xmcs1 and xmcs2 and xrcas are gone. Without xmic1, xmid has its drain on ninv again. The old PMOS unit is 2 um by 0.5 um on one finger. A topology case edits the netlist lines by their exact text and stops with the line's text when the netlist does not hold it. The size cases (a) to (c) are those of the earlier study. Note that the mirror unit of (a) also sizes mfc and the cascode-gate stack, and that (b) now halves the width of the PMOS unit, whose length is already 1 um. Sizes are in um.

The sink headroom is the VDS of the first CE emitter sink (v(xdut.ece)) minus its VDSAT (@n.xdut.xcore.xmsce1.nsg13_lv_nmos[vdss]) at ss_cold.

| change | run | kind | idd ss_cold mA | idd ff_hot mA | ff_hot/ss_cold | sink VDS-VDSAT ss_cold mV |
|---|---|---|---|---|---|---|
| design point as loaded | `base` | none | 6.21 | 9.21 | 1.484 | 104 |
| without the feed cascode (mfeed on pb, no mfc, stack or rcas) | `no_feed_cascode` | bias topology | 6.76 | 10.54 | 1.559 | 104 |
| without xmic1 (xmid's drain on ninv) | `no_inverter_triode` | bias topology | 5.62 | 9.04 | 1.607 | 104 |
| PMOS unit w 2, l 0.5, ng 1 (the old unit) | `old_pmos_unit` | size | 6.10 | 9.22 | 1.511 | 104 |
| (a) mirror unit l 2, w 16 | `a_mirror_l2` | size | 6.33 | 9.23 | 1.459 | 104 |
| (a) mirror unit l 4, w 32 | `a_mirror_l4` | size | 6.41 | 9.24 | 1.442 | 102 |
| (b) PMOS unit l 1, w 4 | `b_pmos_l1` | size | 6.19 | 9.16 | 1.480 | 104 |
| (c) buffer l 0.18 | `c_buffer_l018` | size | 6.25 | 9.21 | 1.474 | 104 |
| (c) buffer l 0.25 | `c_buffer_l025` | size | 6.27 | 9.18 | 1.464 | 104 |

The table below gives, for the same runs, how much the copy/drawn ratio of each stage moves from ss_cold to ff_hot (its ratio at ff_hot over its ratio at ss_cold).

| run | mref -> mfeed | mpd -> mpi | mpd -> mpb | mid -> min | mbd -> mbce | mref -> msce (CE emitter sink) | mref -> mscb (CB emitter sink) |
|---|---|---|---|---|---|---|---|
| `base` | 1.059 | 1.049 | 1.040 | 1.073 | 1.150 | 1.255 | 1.252 |
| `no_feed_cascode` | 1.142 | 1.048 | 1.039 | 1.058 | 1.115 | 1.255 | 1.252 |
| `no_inverter_triode` | 1.059 | 1.045 | 1.040 | 1.236 | 1.150 | 1.255 | 1.252 |
| `old_pmos_unit` | 1.059 | 1.072 | 1.059 | 1.072 | 1.145 | 1.255 | 1.252 |
| `a_mirror_l2` | 1.044 | 1.049 | 1.040 | 1.073 | 1.154 | 1.197 | 1.194 |
| `a_mirror_l4` | 1.033 | 1.049 | 1.040 | 1.073 | 1.156 | 1.152 | 1.150 |
| `b_pmos_l1` | 1.059 | 1.044 | 1.036 | 1.074 | 1.152 | 1.255 | 1.252 |
| `c_buffer_l018` | 1.059 | 1.049 | 1.035 | 1.073 | 1.128 | 1.255 | 1.252 |
| `c_buffer_l025` | 1.059 | 1.049 | 1.033 | 1.073 | 1.101 | 1.255 | 1.252 |

The feed cascode holds the mref -> mfeed stage to a move of 1.059, against 1.142 without it, and the supply current spreads by 1.484 with it against 1.559 without. xmic1 holds the mid -> min stage to 1.073, against 1.236 without it (supply-current spread 1.607). The PMOS unit of 8 um by 1 um on two fingers holds mpd -> mpi to 1.049, against 1.072 with the old unit (supply-current spread 1.511).

## Saturation of the bias devices (run `base`)

The table gives VDS minus VDSAT in mV, from @n.xdut.INSTANCE.MODEL[vds] and [vdss] of the op run, for the first unit of every stacked bias device. PMOS values are taken by magnitude. The corners are ss_cold, ff_hot_low and the 9 crossings of signoff/balun_lna.toml at the high reference current (their names end in iref_high). The check is astavi.bias.saturation_misses, which counts a missing or non-finite value as a miss.

| corner | xmref1 | xmfeed1 | xmfc1 | xmcs1 | xmcs2 | xmpd1 | xmpi1 | xmpb1 | xmic1 | xmid | xmbd | xmsce1 | xmscb1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 300 | 210 | 81 | 319 | 276 | 403 | 220 | 309 | 213 | 118 | 492 | 104 | 111 |
| ff_hot_low | 110 | 100 | 223 | 141 | 106 | 213 | 332 | 422 | -106 | 178 | 288 | 192 | 197 |
| x_ss_bcs_cold_low_iref_high | 306 | 204 | 59 | 324 | 281 | 409 | 190 | 286 | 243 | 86 | 500 | 112 | 114 |
| x_ss_bcs_cold_high_iref_high | 306 | 264 | 240 | 342 | 296 | 410 | 433 | 520 | 25 | 286 | 502 | 349 | 351 |
| x_ff_wcs_hot_low_iref_high | 119 | 54 | 237 | 133 | 100 | 221 | 302 | 399 | -78 | 154 | 297 | 128 | 154 |
| x_ff_wcs_hot_high_iref_high | 119 | 109 | 421 | 150 | 114 | 222 | 543 | 634 | -261 | 263 | 299 | 361 | 390 |
| x_ss_wcs_hot_low_iref_high | 207 | 87 | 102 | 215 | 174 | 317 | 184 | 293 | 137 | 92 | 415 | 130 | 156 |
| x_ss_wcs_hot_high_iref_high | 207 | 150 | 278 | 236 | 191 | 318 | 429 | 527 | -74 | 280 | 417 | 364 | 391 |
| x_ff_bcs_cold_low_iref_high | 219 | 167 | 192 | 241 | 205 | 315 | 295 | 384 | 40 | 155 | 389 | 110 | 113 |
| x_ff_bcs_cold_high_iref_high | 219 | 217 | 383 | 255 | 217 | 316 | 537 | 619 | -166 | 317 | 391 | 347 | 350 |
| x_ss_cold_iref_high | 306 | 191 | 73 | 319 | 276 | 409 | 191 | 287 | 242 | 87 | 499 | 91 | 99 |

Every device other than xmic1 keeps its VDS above its VDSAT at these corners. The least margin among them is 54 mV, on xmfeed1 at x_ff_wcs_hot_low_iref_high.

xmic1 has its gate at vdd and is in triode by design wherever vdd gives it more gate drive than its current needs, here at 5 of the 11 corners of the table (ff_hot_low, x_ff_wcs_hot_low_iref_high, x_ff_wcs_hot_high_iref_high, x_ss_wcs_hot_high_iref_high, x_ff_bcs_cold_high_iref_high). In triode it works as a small resistor between ninv and the drain of xmid, elsewhere as a cascode. In both states it takes part of the VGS of xmid off its VDS, so xmid sits nearer the VDS of the inverter NMOS xmin. The table below shows this at the corners of the cases, against the run `no_inverter_triode`, where xmid has its drain on ninv.

| corner | xmic1 VDS-VDSAT mV | xmid VGS V | xmid VDS V | xmin VDS V | mid -> min copy/drawn | without xmic1 |
|---|---|---|---|---|---|---|
| ss_cold | 213 | 0.733 | 0.319 | 0.338 | 1.012 | 0.849 |
| ff_hot | -260 | 0.596 | 0.513 | 0.702 | 1.085 | 1.049 |

Where xmic1 is in triode, xmid stays in saturation and the inverter stage copies 1.025 to 1.086 of its drawn ratio, against 1.030 at tt.

## A reference source fed from vdd

The benches drive the iref port from an ideal current source. To see whether the block can take its reference from an on-chip source fed from vdd, the study replaces the line `iiref 0 irefs {iref_nom*iref_scale}` of the op, ac, noise and sp benches by a 1:1 PMOS mirror. Its diode and its copy are each 8 of the design point's PMOS units (8 um by 1 um on 2 fingers), written as repeated instances. An ideal sink of iref_nom*iref_scale pulls the diode, and the copy's drain sits on irefs, so viref still measures what reaches the port. The mirror has its own supply at vdd, so idd stays the block current plus the current delivered into iref. The edited benches are kept in build/studies/current_spread/benches/mirror.

The four benches run through astavi.simulate at each corner, with the design point as the one candidate of each batch, once on the bare schematic and once with the wiring allowance of the [sizing] section of specs/balun_lna.toml (20 fF on in, 30 fF on cce, 30 fF on ccb, 30 fF on gce, 30 fF on gcb). The delivered current and the VDS-VDSAT of the source's first copy unit (xmsc1) come from a separate op run of the same netlist, kept in build/studies/current_spread/source_SOURCE_NETLIST/CORNER. The misses column names the rows of the specification that a run misses among those that the table shows.

| corner | source | netlist | iref delivered uA | copy VDS-VDSAT mV | iref headroom V | idd mA | S11 max dB | gain min dB (sp) | NF max dB | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ideal | bare | 45.00 | no device | 0.652 | 6.21 | -11.60 | 22.32 | 3.62 | none |
| ss_cold | ideal | wiring | 45.00 | no device | 0.652 | 6.21 | -11.32 | 19.30 | 3.73 | none |
| ss_cold | mirror | bare | 45.49 | 522 | 0.651 | 6.27 | -11.57 | 22.44 | 3.60 | none |
| ss_cold | mirror | wiring | 45.49 | 522 | 0.651 | 6.27 | -11.29 | 19.42 | 3.71 | none |
| ff_hot | ideal | bare | 55.00 | no device | 1.006 | 9.21 | -13.72 | 22.82 | 3.66 | none |
| ff_hot | ideal | wiring | 55.00 | no device | 1.006 | 9.21 | -13.19 | 19.97 | 3.76 | none |
| ff_hot | mirror | bare | 57.00 | 820 | 1.003 | 9.47 | -13.64 | 23.16 | 3.62 | none |
| ff_hot | mirror | wiring | 57.00 | 820 | 1.003 | 9.47 | -13.11 | 20.32 | 3.70 | none |
| x_ss_wcs_hot_low_iref_low | ideal | bare | 45.00 | no device | 0.696 | 6.44 | -12.43 | 18.85 | 4.12 | none |
| x_ss_wcs_hot_low_iref_low | ideal | wiring | 45.00 | no device | 0.696 | 6.44 | -12.15 | 15.78 | 4.33 | none |
| x_ss_wcs_hot_low_iref_low | mirror | bare | 45.64 | 518 | 0.695 | 6.52 | -12.39 | 18.99 | 4.10 | none |
| x_ss_wcs_hot_low_iref_low | mirror | wiring | 45.64 | 518 | 0.695 | 6.52 | -12.11 | 15.92 | 4.30 | none |

The mirror delivers 1.0110 to 1.0363 times the current of the ideal source (nominal 50 uA times iref_scale) at these corners, on both netlists. Its copy sits at the iref headroom (0.651 to 1.003 V) while its diode sits at its own VGS (0.405 to 0.533 V), so the copy carries a little more than its diode. The copy stays in saturation, with a VDS-VDSAT of 518 to 820 mV. Against the ideal source, the mirror moves idd by at most 0.259 mA, the iref headroom by at most 3.4 mV, S11 by at most 0.08 dB, the gain by at most 0.35 dB and the noise figure by at most 0.05 dB, on either netlist. No run misses a row of the specification among the figures that the table shows.

## What was run and what was not

Only the op bench ran for the design point and the cases, the design point at 13 corners (ss_cold, tt, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_high, x_ss_bcs_cold_high_iref_high, x_ff_wcs_hot_low_iref_high, x_ff_wcs_hot_high_iref_high, x_ss_wcs_hot_low_iref_high, x_ss_wcs_hot_high_iref_high, x_ff_bcs_cold_low_iref_high, x_ff_bcs_cold_high_iref_high, x_ss_cold_iref_high) and each case at ss_cold and ff_hot. The ac, sp and noise benches ran only for the reference sources, at ss_cold, ff_hot, x_ss_wcs_hot_low_iref_low. The tran and twotone benches, mismatch samples, the other corners and crossings of signoff/balun_lna.toml, and the extracted netlist were not run, so this document says nothing about the gain, matching or noise of a case, nor about the transient figures of either source. The saturation check covers the first unit of each stacked bias device, not the inverter, the buffers or the HBTs.
