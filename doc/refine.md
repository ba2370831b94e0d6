# Refinement of balun_lna

`astavi refine specs/balun_lna.toml` searched 10 sizes of the first point (build/balun_lna/first.toml) by
differential evolution (scipy, best1bin, population 20, 15 generations after the first,
seed 20261222, vectorised, no polishing). The first generation is the first point and 19 points drawn
around it with a relative spread of 0.05. Each candidate ran the op, ac, sp and noise benches at
23 corners, one ngspice process for each corner and generation. Its score is the least
normalised margin over the rows below at every corner, each margin divided by the size of its limit.
A candidate that misses a row's own limit scores below -1, under every candidate that meets all rows.
The S11 row is scored against -11 dB, which keeps 1 dB for the input wiring of the whole layout, and the supply current against 9.25 mA,
which keeps 0.75 mA for the spread of the supply current over mismatch.

Every candidate carries the wiring allowance of the specification's [sizing], a capacitor to vss of
each net: in 20 fF, cce 30 fF, ccb 30 fF, gce 30 fF, gcb 30 fF.

320 candidates were evaluated in 1047 s.

## Generations

| generation | candidates | not drawable | time (s) | best score | best so far |
|---|---|---|---|---|---|
| 0 | 20 | 0 | 66.4 | -0.0285 | -0.0285 |
| 1 | 20 | 0 | 61.6 | -0.0396 | -0.0285 |
| 2 | 20 | 0 | 61.4 | -0.0359 | -0.0285 |
| 3 | 20 | 0 | 62.3 | -0.0254 | -0.0254 |
| 4 | 20 | 0 | 65.1 | -0.0152 | -0.0152 |
| 5 | 20 | 0 | 65.8 | -0.0189 | -0.0152 |
| 6 | 20 | 0 | 64.8 | -0.0264 | -0.0152 |
| 7 | 20 | 0 | 64.7 | 0.0104 | 0.0104 |
| 8 | 20 | 0 | 70.2 | 0.0009 | 0.0104 |
| 9 | 20 | 0 | 61.6 | 0.0059 | 0.0104 |
| 10 | 20 | 0 | 63.6 | 0.0133 | 0.0133 |
| 11 | 20 | 0 | 66.7 | 0.0047 | 0.0133 |
| 12 | 20 | 0 | 63.9 | -0.0041 | 0.0133 |
| 13 | 20 | 0 | 70.3 | 0.0095 | 0.0133 |
| 14 | 20 | 0 | 69.7 | 0.0158 | 0.0158 |
| 15 | 20 | 0 | 68.5 | 0.0031 | 0.0158 |

## Sizes

| size | first point | refined |
|---|---|---|
| [inverter] ngn | 26 | 27 |
| [inverter] ngp | 64 | 43 |
| [bias] pmos_inverter_units | 27 | 26 |
| [inverter] rf | 215 | 235 |
| [balun] rc | 815 | 944 |
| [balun] ce_sink_units | 12 | 12 |
| [bias] pmos_buffer_units | 12 | 13 |
| [buffer] w | 12 | 12.87 |
| [buffer] rd | 385 | 475 |
| [balun] c_couple_units | 3 | 3 |

The first point scores -1.0190 and the refined point 0.0158.

## Worst corner of each row, with the wiring allowance

The refined point ran again at every corner, as the refinement scored it.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -11.3 | x_ss_cold_iref_high | 0.0296 | yes |
| gain_ac | at least 14 dB | 15.12 | x_ss_wcs_hot_low_iref_low | 0.0803 | yes |
| gain_sp | at least 14 dB | 15.12 | x_ss_wcs_hot_low_iref_low | 0.0803 | yes |
| noise_figure | at most 4.5 dB | 4.426 | ff_hot_low | 0.0164 | yes |
| gain_imbalance | at most 0.5 dB | 0.08527 | x_ff_wcs_hot_low_iref_high | 0.8295 | yes |
| phase_imbalance | at most 5 deg | 2.551 | x_ss_wcs_hot_low_iref_low | 0.4897 | yes |
| stability | at least 1  | 1.282 | ss_cold | 0.2815 | yes |
| supply_current | at most 10 mA | 9.091 | ff_hot | 0.0159 | yes |
| vce_dc | at most 1.5 V | 0.6174 | x_ss_bcs_cold_low_iref_low | 0.5884 | yes |
| iref_headroom | at least 0.3 V | 0.6386 | x_ss_bcs_cold_low_iref_high | 1.1287 | yes |

## Worst corner of each row, on the bare schematic

The refined point ran again at every corner, without the wiring allowance.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -11.58 | x_ss_cold_iref_high | 0.0584 | yes |
| gain_ac | at least 14 dB | 18.36 | x_ss_wcs_hot_low_iref_low | 0.3113 | yes |
| gain_sp | at least 14 dB | 18.36 | x_ss_wcs_hot_low_iref_low | 0.3113 | yes |
| noise_figure | at most 4.5 dB | 4.222 | ff_hot_low | 0.0617 | yes |
| gain_imbalance | at most 0.5 dB | 0.08841 | x_ff_wcs_hot_low_iref_high | 0.8232 | yes |
| phase_imbalance | at most 5 deg | 2.513 | x_ss_wcs_hot_low_iref_low | 0.4974 | yes |
| stability | at least 1  | 1.281 | ss_cold | 0.2811 | yes |
| supply_current | at most 10 mA | 9.091 | ff_hot | 0.0159 | yes |
| vce_dc | at most 1.5 V | 0.6174 | x_ss_bcs_cold_low_iref_low | 0.5884 | yes |
| iref_headroom | at least 0.3 V | 0.6386 | x_ss_bcs_cold_low_iref_high | 1.1287 | yes |

## Figures at every corner, with the wiring allowance

| corner | s11 | gain_ac | gain_sp | noise_figure | gain_imbalance | phase_imbalance | stability | supply_current | vce_dc | iref_headroom |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -12.815 | 19.045 | 19.045 | 3.765 | 0.035 | 1.655 | 1.321 | 7.495 | 0.485 | 0.832 |
| ss_cold | -11.885 | 18.730 | 18.730 | 3.751 | 0.041 | 1.728 | 1.282 | 6.130 | 0.597 | 0.652 |
| ff_hot | -13.459 | 19.375 | 19.375 | 3.789 | 0.024 | 1.588 | 1.361 | 9.091 | 0.391 | 1.006 |
| ff_hot_low | -13.930 | 15.620 | 15.620 | 4.426 | 0.020 | 1.969 | 1.353 | 7.021 | 0.455 | 0.784 |
| sf | -12.900 | 19.118 | 19.118 | 3.724 | 0.034 | 1.669 | 1.318 | 7.526 | 0.488 | 0.809 |
| fs | -12.741 | 19.097 | 19.097 | 3.787 | 0.035 | 1.642 | 1.323 | 7.456 | 0.483 | 0.853 |
| x_ss_bcs_cold_low_iref_low | -13.354 | 18.245 | 18.245 | 4.054 | 0.009 | 1.390 | 1.337 | 6.227 | 0.617 | 0.652 |
| x_ss_bcs_cold_low_iref_high | -12.751 | 20.400 | 20.400 | 3.745 | 0.013 | 1.180 | 1.348 | 7.419 | 0.577 | 0.639 |
| x_ss_bcs_cold_high_iref_low | -13.344 | 20.135 | 20.135 | 3.821 | 0.011 | 1.231 | 1.335 | 6.858 | 0.591 | 0.892 |
| x_ss_bcs_cold_high_iref_high | -12.896 | 22.266 | 22.266 | 3.531 | 0.015 | 1.054 | 1.345 | 8.147 | 0.546 | 0.879 |
| x_ff_wcs_hot_low_iref_low | -12.608 | 16.035 | 16.035 | 4.090 | 0.077 | 2.472 | 1.299 | 6.868 | 0.449 | 0.784 |
| x_ff_wcs_hot_low_iref_high | -12.071 | 18.073 | 18.073 | 3.711 | 0.085 | 2.145 | 1.312 | 8.073 | 0.403 | 0.766 |
| x_ff_wcs_hot_high_iref_low | -12.693 | 17.740 | 17.740 | 3.821 | 0.066 | 2.290 | 1.294 | 7.621 | 0.427 | 1.024 |
| x_ff_wcs_hot_high_iref_high | -12.198 | 19.705 | 19.705 | 3.497 | 0.071 | 2.008 | 1.307 | 8.889 | 0.377 | 1.006 |
| x_ss_wcs_hot_low_iref_low | -12.767 | 15.124 | 15.124 | 4.398 | 0.075 | 2.551 | 1.287 | 6.354 | 0.458 | 0.696 |
| x_ss_wcs_hot_low_iref_high | -12.089 | 17.134 | 17.134 | 4.024 | 0.084 | 2.202 | 1.299 | 7.514 | 0.413 | 0.678 |
| x_ss_wcs_hot_high_iref_low | -13.012 | 16.853 | 16.853 | 4.109 | 0.065 | 2.357 | 1.284 | 6.955 | 0.437 | 0.936 |
| x_ss_wcs_hot_high_iref_high | -12.475 | 18.866 | 18.866 | 3.762 | 0.070 | 2.050 | 1.294 | 8.196 | 0.388 | 0.918 |
| x_ff_bcs_cold_low_iref_low | -12.865 | 19.003 | 19.003 | 3.829 | 0.011 | 1.337 | 1.348 | 6.719 | 0.608 | 0.739 |
| x_ff_bcs_cold_low_iref_high | -12.416 | 21.191 | 21.191 | 3.511 | 0.014 | 1.142 | 1.360 | 7.969 | 0.566 | 0.726 |
| x_ff_bcs_cold_high_iref_low | -12.785 | 20.812 | 20.812 | 3.632 | 0.013 | 1.187 | 1.345 | 7.407 | 0.581 | 0.979 |
| x_ff_bcs_cold_high_iref_high | -12.406 | 22.916 | 22.916 | 3.353 | 0.017 | 1.021 | 1.356 | 8.728 | 0.534 | 0.966 |
| x_ss_cold_iref_high | -11.296 | 20.803 | 20.803 | 3.470 | 0.048 | 1.476 | 1.292 | 7.299 | 0.549 | 0.639 |

## Misses

The refined point meets every row above at every corner with the wiring allowance.

The mismatch rows, the tran and twotone rows and the extracted netlist are not part of this
refinement. signoff run judges them on the design point.

## Beside the refined point before the bias change

Each row's worst corner in this run and in the refinement that wrote the design point before the
feed cascode, the triode device above the inverter mirror diode and the 8 um / 1 um PMOS unit
(its report is in the document "Refinement of balun_lna before the bias change"). The change is
today's figure less the earlier one. A row that only one of the runs scored shows a dash.

### Worst corner of each row, with the wiring allowance

| row | before | corner before | now | corner now | change |
|---|---|---|---|---|---|
| s11 | -10.9 | x_ss_cold_iref_high | -11.3 | x_ss_cold_iref_high | -0.4 |
| gain_ac | 14.29 | x_ss_wcs_hot_low_iref_low | 15.12 | x_ss_wcs_hot_low_iref_low | +0.83 |
| gain_sp | 14.29 | x_ss_wcs_hot_low_iref_low | 15.12 | x_ss_wcs_hot_low_iref_low | +0.83 |
| noise_figure | 4.475 | x_ss_wcs_hot_low_iref_low | 4.426 | ff_hot_low | -0.049 |
| gain_imbalance | 0.08616 | x_ff_wcs_hot_low_iref_high | 0.08527 | x_ff_wcs_hot_low_iref_high | -0.00089 |
| phase_imbalance | 2.505 | x_ss_wcs_hot_low_iref_low | 2.551 | x_ss_wcs_hot_low_iref_low | +0.046 |
| stability | 1.275 | ss_cold | 1.282 | ss_cold | +0.007 |
| supply_current | 9.799 | ff_hot | 9.091 | ff_hot | -0.708 |
| vce_dc | 0.6494 | x_ss_bcs_cold_low_iref_low | 0.6174 | x_ss_bcs_cold_low_iref_low | -0.032 |
| iref_headroom | - | - | 0.6386 | x_ss_bcs_cold_low_iref_high | - |

### Worst corner of each row, on the bare schematic

| row | before | corner before | now | corner now | change |
|---|---|---|---|---|---|
| s11 | -11.26 | x_ss_cold_iref_high | -11.58 | x_ss_cold_iref_high | -0.32 |
| gain_ac | 17.65 | x_ss_wcs_hot_low_iref_low | 18.36 | x_ss_wcs_hot_low_iref_low | +0.71 |
| gain_sp | 17.65 | x_ss_wcs_hot_low_iref_low | 18.36 | x_ss_wcs_hot_low_iref_low | +0.71 |
| noise_figure | 4.187 | x_ss_wcs_hot_low_iref_low | 4.222 | ff_hot_low | +0.035 |
| gain_imbalance | 0.08874 | x_ff_wcs_hot_low_iref_high | 0.08841 | x_ff_wcs_hot_low_iref_high | -0.00033 |
| phase_imbalance | 2.469 | x_ss_wcs_hot_low_iref_low | 2.513 | x_ss_wcs_hot_low_iref_low | +0.044 |
| stability | 1.274 | ss_cold | 1.281 | ss_cold | +0.007 |
| supply_current | 9.799 | ff_hot | 9.091 | ff_hot | -0.708 |
| vce_dc | 0.6494 | x_ss_bcs_cold_low_iref_low | 0.6174 | x_ss_bcs_cold_low_iref_low | -0.032 |
| iref_headroom | - | - | 0.6386 | x_ss_bcs_cold_low_iref_high | - |

## The refinement at every corner beside the working-set search

Both runs started from the same first point with the same seed and budget. The search at every corner is `astavi refine specs/balun_lna.toml --first build/balun_lna/first.toml --jobs 8 at commit c36f564`, and the working-set search is `astavi refine specs/balun_lna.toml --first build/balun_lna/first.toml --jobs 8 (make refine-bench)`. The scores of both are taken at every corner.

| search | wall time (s) | candidates | runs of a candidate at a corner | first point's score | refined point's score |
|---|---|---|---|---|---|
| every corner | 3131 | 320 | 7360 | -1.0190 | 0.0158 |
| working set | 282 | 320 | 2755 | -1.0185 | 0.0204 |

The working-set search took 0.09 of the time of the search at every corner, and its refined point scores +0.0046 against the other's.

With the wiring allowance, the working-set search's point is worse than the other's at the worst corner of gain_ac, gain_sp, phase_imbalance, stability, vce_dc. The score is the least normalised margin, so a row that does not bind can give margin to the rows that do.

### Worst corner of each row, with the wiring allowance

| row | every corner | corner | working set | corner | change |
|---|---|---|---|---|---|
| s11 | -11.3 | x_ss_cold_iref_high | -11.36 | x_ss_cold_iref_high | -0.06 |
| gain_ac | 15.12 | x_ss_wcs_hot_low_iref_low | 14.54 | x_ss_wcs_hot_low_iref_low | -0.58 |
| gain_sp | 15.12 | x_ss_wcs_hot_low_iref_low | 14.54 | x_ss_wcs_hot_low_iref_low | -0.58 |
| noise_figure | 4.426 | ff_hot_low | 4.403 | ff_hot_low | -0.023 |
| gain_imbalance | 0.08527 | x_ff_wcs_hot_low_iref_high | 0.08166 | x_ff_wcs_hot_low_iref_high | -0.00361 |
| phase_imbalance | 2.551 | x_ss_wcs_hot_low_iref_low | 2.721 | x_ss_wcs_hot_low_iref_low | +0.17 |
| stability | 1.282 | ss_cold | 1.274 | ss_cold | -0.008 |
| supply_current | 9.091 | ff_hot | 9.046 | ff_hot | -0.045 |
| vce_dc | 0.6174 | x_ss_bcs_cold_low_iref_low | 0.6391 | x_ss_bcs_cold_low_iref_low | +0.0217 |
| iref_headroom | 0.6386 | x_ss_bcs_cold_low_iref_high | 0.6386 | x_ss_bcs_cold_low_iref_high | +0 |

### Worst corner of each row, on the bare schematic

| row | every corner | corner | working set | corner | change |
|---|---|---|---|---|---|
| s11 | -11.58 | x_ss_cold_iref_high | -11.67 | x_ss_cold_iref_high | -0.09 |
| gain_ac | 18.36 | x_ss_wcs_hot_low_iref_low | 17.78 | x_ss_wcs_hot_low_iref_low | -0.58 |
| gain_sp | 18.36 | x_ss_wcs_hot_low_iref_low | 17.78 | x_ss_wcs_hot_low_iref_low | -0.58 |
| noise_figure | 4.222 | ff_hot_low | 4.172 | ff_hot_low | -0.05 |
| gain_imbalance | 0.08841 | x_ff_wcs_hot_low_iref_high | 0.08439 | x_ff_wcs_hot_low_iref_high | -0.00402 |
| phase_imbalance | 2.513 | x_ss_wcs_hot_low_iref_low | 2.689 | x_ss_wcs_hot_low_iref_low | +0.176 |
| stability | 1.281 | ss_cold | 1.273 | ss_cold | -0.008 |
| supply_current | 9.091 | ff_hot | 9.046 | ff_hot | -0.045 |
| vce_dc | 0.6174 | x_ss_bcs_cold_low_iref_low | 0.6391 | x_ss_bcs_cold_low_iref_low | +0.0217 |
| iref_headroom | 0.6386 | x_ss_bcs_cold_low_iref_high | 0.6386 | x_ss_bcs_cold_low_iref_high | +0 |
