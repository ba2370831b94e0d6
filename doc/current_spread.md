# Supply-current spread of balun_lna

This document is written by studies/current_spread.py. You can write it again from the project's root with the command below.

```
.venv/bin/python studies/current_spread.py designs/balun_lna.toml doc/current_spread.md
```

The script runs the op bench (benches/op.sp) at ss_cold, tt and ff_hot with the corner libraries and the options (`.option rshunt=1e12`) of signoff/balun_lna.toml, for the design point and for each change in the table of cases. Each run is kept in build/studies/current_spread/CASE/CORNER with its deck.sp, cells.spice and run.log, and the run column of a table names the case. A size change sets fields of the design point before the netlist is written. A change of the bias topology adds NMOS devices and a node to the netlist that astavi.netlist writes.

Only the op bench was run, at these three corners. The ac, sp and noise benches, the other corners of signoff/balun_lna.toml and its corner crossings were not run for any case, so this document says nothing about the gain, matching or noise figure of a change.

## Error of each mirror stage (run `base`)

The ratio is the copy's current over the current that its drawn size predicts from its own diode. Units of the mirror and PMOS unit are compared one to one, and the inverter and buffer copies by width. The VDS columns give the VDS of the copy and of its diode.

| stage | copy/drawn ss_cold | tt | ff_hot | ff_hot/ss_cold | VDS copy / diode ss_cold (V) | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| mref -> mfeed | 1.027 | 1.118 | 1.183 | 1.152 | 0.480 / 0.428 | 0.641 / 0.368 | 0.814 / 0.314 |
| mpd -> mpi | 0.960 | 0.998 | 1.022 | 1.064 | 0.369 / 0.600 | 0.543 / 0.559 | 0.719 / 0.506 |
| mpd -> mpb | 0.971 | 1.005 | 1.027 | 1.058 | 0.418 / 0.600 | 0.599 / 0.559 | 0.781 / 0.506 |
| mid -> min | 0.848 | 0.941 | 1.037 | 1.223 | 0.356 / 0.711 | 0.520 / 0.657 | 0.691 / 0.601 |
| mbd -> mbce | 1.025 | 1.079 | 1.139 | 1.111 | 0.717 / 0.662 | 0.761 / 0.601 | 0.817 / 0.539 |
| mref -> msce (emitter sink) | 0.892 | 1.027 | 1.118 | 1.253 | 0.237 / 0.428 | 0.425 / 0.368 | 0.613 / 0.314 |

## Cases

Each change is applied alone to a copy of the design point, or in the pairs that the table names. The feed cascode is an NMOS between the drain of mfeed (new node xc) and pb. A diode cascode is an NMOS between the gate node of the inverter or buffer mirror diode (ninv or nbuf) and its drain (new node ymid or ymbd), with its gate at vdd. The cascoded reference places a diode-connected NMOS above each reference unit (new node nr), gives the feed cascode its gate at the iref port, and takes the gate of mfeed and of the emitter sinks from nr. Cascode devices have the size of the mirror unit unless the row gives one. Sizes are in um.

The sink headroom is the VDS of the first CE emitter sink (v(xdut.ece)) minus its VDSAT (@n.xdut.xcore.xmsce1.nsg13_lv_nmos[vdss]) at ss_cold.

| change | run | kind | idd ss_cold mA | idd ff_hot mA | ff_hot/ss_cold | sink VDS-VDSAT ss_cold mV |
|---|---|---|---|---|---|---|
| design point as loaded | `base` | none | 5.63 | 9.80 | 1.741 | 109 |
| (a) mirror unit l 2, w 16 | `a_mirror_l2` | size | 5.71 | 9.65 | 1.690 | 108 |
| (a) mirror unit l 4, w 32 | `a_mirror_l4` | size | 5.76 | 9.51 | 1.651 | 107 |
| (b) PMOS unit l 1, w 4 | `b_pmos_l1` | size | 5.72 | 9.75 | 1.704 | 109 |
| (c) buffer l 0.18 | `c_buffer_l018` | size | 5.66 | 9.79 | 1.729 | 109 |
| (c) buffer l 0.25 | `c_buffer_l025` | size | 5.68 | 9.76 | 1.718 | 109 |
| (d) feed cascode, gate at ninv | `d_feed_casc_ninv` | bias topology | 5.04 | 8.42 | 1.671 | 109 |
| (e) inverter diode cascode w 4, l 0.13, gate at vdd | `e_inv_diode_casc` | bias topology | 6.26 | 10.03 | 1.603 | 109 |
| (e) buffer diode cascode w 4, l 0.13, gate at vdd | `e_buf_diode_casc` | bias topology | 5.85 | 9.85 | 1.685 | 109 |
| cascoded reference + inverter diode cascode w 2 | `p_casc_ref_inv_w2` | bias topology | 6.30 | 9.01 | 1.430 | 109 |
| cascoded reference + inverter diode cascode w 4 | `p_casc_ref_inv_w4` | bias topology | 6.06 | 8.82 | 1.457 | 109 |
| feed cascode (ninv) + inverter diode cascode | `p_feed_casc_inv` | bias topology | 5.63 | 8.59 | 1.527 | 109 |
