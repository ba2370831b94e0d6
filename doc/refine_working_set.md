# Refinement of balun_lna by the working-set search

`astavi refine specs/balun_lna.toml` searched 10 sizes of the first point (build/balun_lna/first.toml) by
differential evolution (best1bin, population 20, 15 generations after the first, seed 20261222,
mutation factor drawn from 0.5 to 1 each generation, crossover 0.7). The first generation is the first point
and 19 points drawn around it with a relative spread of 0.05. Each candidate ran the op, ac, sp
and noise benches at a working set of corners, one ngspice process for each corner and batch. The set starts
as the corners that hold the worst figure of each row for the first point, run at every corner. After every
4 generations and at the end, the 3 best candidates so far ran at all 23 corners, each corner
where one of them holds the worst figure of a row joined the set, and the population ran at the corners
that joined. The set holds at most 8 corners. When more qualify, the bounding corners of the best
candidate checked so far stay first, then those of least margin.
A candidate's score is the least normalised margin over the rows below at the corners of the set,
each margin divided by the size of its limit. The refined point is the candidate of the best score at
every corner among those that a full check ran there.
A candidate that misses a row's own limit scores below -1, under every candidate that meets all rows.
The S11 row is scored against -11 dB, which keeps 1 dB for the input wiring of the whole layout, and the supply current against 9.25 mA,
which keeps 0.75 mA for the spread of the supply current over mismatch.

Every candidate carries the wiring allowance of the specification's [sizing], a capacitor to vss of
each net: in 20 fF, cce 30 fF, ccb 30 fF, gce 30 fF, gcb 30 fF.

320 candidates were evaluated in 282 s, with 2755 runs of a candidate at a corner.

## Generations

| generation | candidates | not drawable | corners | time (s) | best score | best so far |
|---|---|---|---|---|---|---|
| 0 | 20 | 0 | 8 | 18.7 | -0.0285 | -0.0285 |
| 1 | 20 | 0 | 8 | 13.2 | -0.0194 | -0.0194 |
| 2 | 20 | 0 | 8 | 14.0 | -0.0188 | -0.0188 |
| 3 | 20 | 0 | 8 | 12.8 | -0.0088 | -0.0088 |
| 4 | 20 | 0 | 8 | 14.4 | -0.0012 | -0.0012 |
| 5 | 20 | 0 | 8 | 14.6 | 0.0204 | 0.0204 |
| 6 | 20 | 0 | 8 | 17.7 | 0.0090 | 0.0204 |
| 7 | 20 | 0 | 8 | 20.6 | 0.0084 | 0.0204 |
| 8 | 20 | 0 | 8 | 23.9 | 0.0040 | 0.0204 |
| 9 | 20 | 0 | 8 | 16.3 | 0.0054 | 0.0204 |
| 10 | 20 | 0 | 8 | 18.2 | 0.0117 | 0.0204 |
| 11 | 20 | 0 | 8 | 18.3 | 0.0088 | 0.0204 |
| 12 | 20 | 0 | 8 | 14.8 | 0.0096 | 0.0204 |
| 13 | 20 | 0 | 8 | 15.7 | 0.0191 | 0.0204 |
| 14 | 20 | 0 | 8 | 15.2 | 0.0091 | 0.0204 |
| 15 | 20 | 0 | 8 | 16.0 | 0.0132 | 0.0204 |

## Full checks

| after generation | candidates | scores at every corner | joined | working set | population runs at joined corners | time (s) |
|---|---|---|---|---|---|---|
| first point | 1 | -1.0185 | - | ss_cold, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_low, x_ss_bcs_cold_low_iref_high, x_ff_wcs_hot_low_iref_high, x_ss_wcs_hot_low_iref_low, x_ss_cold_iref_high | - | - |
| 4 | 3 | -0.0012, -0.0015, -0.0088 | none | ss_cold, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_low, x_ss_bcs_cold_low_iref_high, x_ff_wcs_hot_low_iref_high, x_ss_wcs_hot_low_iref_low, x_ss_cold_iref_high | 0 | 3.8 |
| 8 | 3 | 0.0204, 0.0140, 0.0116 | none | ss_cold, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_low, x_ss_bcs_cold_low_iref_high, x_ff_wcs_hot_low_iref_high, x_ss_wcs_hot_low_iref_low, x_ss_cold_iref_high | 0 | 4.7 |
| 12 | 3 | 0.0117, 0.0096, 0.0090 | none | ss_cold, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_low, x_ss_bcs_cold_low_iref_high, x_ff_wcs_hot_low_iref_high, x_ss_wcs_hot_low_iref_low, x_ss_cold_iref_high | 0 | 4.5 |
| 15 | 3 | 0.0191, 0.0132, 0.0129 | none | ss_cold, ff_hot, ff_hot_low, x_ss_bcs_cold_low_iref_low, x_ss_bcs_cold_low_iref_high, x_ff_wcs_hot_low_iref_high, x_ss_wcs_hot_low_iref_low, x_ss_cold_iref_high | 0 | 4.9 |

## Sizes

| size | first point | refined |
|---|---|---|
| [inverter] ngn | 26 | 28 |
| [inverter] ngp | 64 | 41 |
| [bias] pmos_inverter_units | 27 | 26 |
| [inverter] rf | 215 | 243 |
| [balun] rc | 815 | 910 |
| [balun] ce_sink_units | 12 | 11 |
| [bias] pmos_buffer_units | 12 | 12 |
| [buffer] w | 12 | 12.69 |
| [buffer] rd | 385 | 482 |
| [balun] c_couple_units | 3 | 3 |

The first point scores -1.0185 and the refined point 0.0204. Both scores are taken at every corner.

## Worst corner of each row, with the wiring allowance

The refined point ran again at every corner, as the refinement scored it.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -11.36 | x_ss_cold_iref_high | 0.0358 | yes |
| gain_ac | at least 14 dB | 14.54 | x_ss_wcs_hot_low_iref_low | 0.0385 | yes |
| gain_sp | at least 14 dB | 14.54 | x_ss_wcs_hot_low_iref_low | 0.0385 | yes |
| noise_figure | at most 4.5 dB | 4.403 | ff_hot_low | 0.0215 | yes |
| gain_imbalance | at most 0.5 dB | 0.08166 | x_ff_wcs_hot_low_iref_high | 0.8367 | yes |
| phase_imbalance | at most 5 deg | 2.721 | x_ss_wcs_hot_low_iref_low | 0.4557 | yes |
| stability | at least 1  | 1.274 | ss_cold | 0.2736 | yes |
| supply_current | at most 10 mA | 9.046 | ff_hot | 0.0204 | yes |
| vce_dc | at most 1.5 V | 0.6391 | x_ss_bcs_cold_low_iref_low | 0.5739 | yes |
| iref_headroom | at least 0.3 V | 0.6386 | x_ss_bcs_cold_low_iref_high | 1.1287 | yes |

## Worst corner of each row, on the bare schematic

The refined point ran again at every corner, without the wiring allowance.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -11.67 | x_ss_cold_iref_high | 0.0666 | yes |
| gain_ac | at least 14 dB | 17.78 | x_ss_wcs_hot_low_iref_low | 0.2700 | yes |
| gain_sp | at least 14 dB | 17.78 | x_ss_wcs_hot_low_iref_low | 0.2700 | yes |
| noise_figure | at most 4.5 dB | 4.172 | ff_hot_low | 0.0730 | yes |
| gain_imbalance | at most 0.5 dB | 0.08439 | x_ff_wcs_hot_low_iref_high | 0.8312 | yes |
| phase_imbalance | at most 5 deg | 2.689 | x_ss_wcs_hot_low_iref_low | 0.4621 | yes |
| stability | at least 1  | 1.273 | ss_cold | 0.2733 | yes |
| supply_current | at most 10 mA | 9.046 | ff_hot | 0.0204 | yes |
| vce_dc | at most 1.5 V | 0.6391 | x_ss_bcs_cold_low_iref_low | 0.5739 | yes |
| iref_headroom | at least 0.3 V | 0.6386 | x_ss_bcs_cold_low_iref_high | 1.1287 | yes |

## Figures at every corner, with the wiring allowance

| corner | s11 | gain_ac | gain_sp | noise_figure | gain_imbalance | phase_imbalance | stability | supply_current | vce_dc | iref_headroom |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -12.907 | 18.498 | 18.498 | 3.710 | 0.034 | 1.767 | 1.312 | 7.453 | 0.515 | 0.832 |
| ss_cold | -11.995 | 18.171 | 18.171 | 3.702 | 0.039 | 1.849 | 1.274 | 6.095 | 0.622 | 0.652 |
| ff_hot | -13.459 | 18.840 | 18.840 | 3.732 | 0.023 | 1.680 | 1.350 | 9.046 | 0.424 | 1.006 |
| ff_hot_low | -13.948 | 15.030 | 15.030 | 4.403 | 0.020 | 2.106 | 1.343 | 6.980 | 0.479 | 0.784 |
| sf | -12.990 | 18.572 | 18.572 | 3.669 | 0.033 | 1.782 | 1.309 | 7.489 | 0.518 | 0.809 |
| fs | -12.831 | 18.553 | 18.553 | 3.732 | 0.034 | 1.753 | 1.314 | 7.408 | 0.513 | 0.853 |
| x_ss_bcs_cold_low_iref_low | -13.432 | 17.648 | 17.648 | 4.006 | 0.010 | 1.490 | 1.328 | 6.187 | 0.639 | 0.652 |
| x_ss_bcs_cold_low_iref_high | -12.789 | 19.812 | 19.812 | 3.691 | 0.013 | 1.261 | 1.338 | 7.371 | 0.604 | 0.639 |
| x_ss_bcs_cold_high_iref_low | -13.472 | 19.592 | 19.592 | 3.751 | 0.012 | 1.319 | 1.326 | 6.813 | 0.616 | 0.892 |
| x_ss_bcs_cold_high_iref_high | -13.002 | 21.748 | 21.748 | 3.455 | 0.015 | 1.124 | 1.335 | 8.097 | 0.577 | 0.879 |
| x_ff_wcs_hot_low_iref_low | -12.691 | 15.488 | 15.488 | 4.065 | 0.073 | 2.634 | 1.289 | 6.835 | 0.477 | 0.784 |
| x_ff_wcs_hot_low_iref_high | -12.125 | 17.559 | 17.559 | 3.670 | 0.082 | 2.270 | 1.302 | 8.039 | 0.437 | 0.766 |
| x_ff_wcs_hot_high_iref_low | -12.793 | 17.225 | 17.225 | 3.776 | 0.063 | 2.434 | 1.286 | 7.588 | 0.458 | 1.024 |
| x_ff_wcs_hot_high_iref_high | -12.277 | 19.233 | 19.233 | 3.441 | 0.069 | 2.111 | 1.297 | 8.855 | 0.415 | 1.006 |
| x_ss_wcs_hot_low_iref_low | -12.857 | 14.539 | 14.539 | 4.390 | 0.071 | 2.721 | 1.279 | 6.313 | 0.484 | 0.696 |
| x_ss_wcs_hot_low_iref_high | -12.122 | 16.563 | 16.563 | 4.002 | 0.080 | 2.334 | 1.289 | 7.467 | 0.445 | 0.678 |
| x_ss_wcs_hot_high_iref_low | -13.178 | 16.325 | 16.325 | 4.069 | 0.062 | 2.509 | 1.276 | 6.912 | 0.466 | 0.936 |
| x_ss_wcs_hot_high_iref_high | -12.610 | 18.377 | 18.377 | 3.708 | 0.068 | 2.167 | 1.285 | 8.151 | 0.424 | 0.918 |
| x_ff_bcs_cold_low_iref_low | -12.917 | 18.434 | 18.434 | 3.772 | 0.012 | 1.431 | 1.338 | 6.683 | 0.631 | 0.739 |
| x_ff_bcs_cold_low_iref_high | -12.448 | 20.645 | 20.645 | 3.446 | 0.015 | 1.218 | 1.349 | 7.929 | 0.594 | 0.726 |
| x_ff_bcs_cold_high_iref_low | -12.859 | 20.277 | 20.277 | 3.560 | 0.013 | 1.271 | 1.335 | 7.365 | 0.607 | 0.979 |
| x_ff_bcs_cold_high_iref_high | -12.465 | 22.407 | 22.407 | 3.277 | 0.017 | 1.088 | 1.346 | 8.682 | 0.566 | 0.966 |
| x_ss_cold_iref_high | -11.358 | 20.257 | 20.257 | 3.416 | 0.045 | 1.572 | 1.283 | 7.259 | 0.581 | 0.639 |

## Misses

The refined point meets every row above at every corner with the wiring allowance.

The mismatch rows, the tran and twotone rows and the extracted netlist are not part of this
refinement. signoff run judges them on the design point.
