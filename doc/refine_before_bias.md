# Refinement of balun_lna before the bias change

This is the report of the refinement that wrote the design point of main at 9da9880, before the feed
cascode, the triode device above the inverter mirror diode and the 8 um / 1 um PMOS unit. It is kept
unchanged below this paragraph, so that the report of today's refinement can set its worst corners beside it.

`astavi refine specs/balun_lna.toml` searched 10 sizes of the first point (build/balun_lna/first.toml) by
differential evolution (scipy, best1bin, population 20, 15 generations after the first,
seed 20261222, vectorised, no polishing). The first generation is the first point and 19 points drawn
around it with a relative spread of 0.05. Each candidate ran the op, ac, sp and noise benches at
23 corners, one ngspice process for each corner and generation. Its score is the least
normalised margin over the rows below at every corner, each margin divided by the size of its limit.
A candidate that misses a row's own limit scores below -1, under every candidate that meets all rows.
The S11 row is scored against -11 dB, which keeps 1 dB for the input wiring of the whole layout.

Every candidate carries the wiring allowance of the specification's [sizing], a capacitor to vss of
each net: in 20 fF, cce 30 fF, ccb 30 fF, gce 30 fF, gcb 30 fF.

320 candidates were evaluated in 3890 s.

## Generations

| generation | candidates | not drawable | time (s) | best score | best so far |
|---|---|---|---|---|---|
| 0 | 20 | 0 | 363.5 | -0.0741 | -0.0741 |
| 1 | 20 | 0 | 220.7 | -1.0048 | -0.0741 |
| 2 | 20 | 0 | 131.3 | -0.0666 | -0.0666 |
| 3 | 20 | 0 | 291.7 | -0.0913 | -0.0666 |
| 4 | 20 | 0 | 148.4 | -0.0556 | -0.0556 |
| 5 | 20 | 0 | 215.2 | -0.0424 | -0.0424 |
| 6 | 20 | 0 | 405.8 | -0.0506 | -0.0424 |
| 7 | 20 | 0 | 374.1 | -0.0300 | -0.0300 |
| 8 | 20 | 0 | 222.0 | -0.0408 | -0.0300 |
| 9 | 20 | 0 | 356.2 | -0.0654 | -0.0300 |
| 10 | 20 | 0 | 152.6 | -0.0418 | -0.0300 |
| 11 | 20 | 0 | 235.9 | -0.0390 | -0.0300 |
| 12 | 20 | 0 | 321.6 | -0.0230 | -0.0230 |
| 13 | 20 | 0 | 195.9 | -0.0196 | -0.0196 |
| 14 | 20 | 0 | 136.8 | -0.0185 | -0.0185 |
| 15 | 20 | 0 | 118.1 | -0.0105 | -0.0105 |

## Sizes

| size | first point | refined |
|---|---|---|
| [inverter] ngn | 27 | 30 |
| [inverter] ngp | 66 | 46 |
| [bias] pmos_inverter_units | 27 | 24 |
| [inverter] rf | 225 | 236 |
| [balun] rc | 815 | 796 |
| [balun] ce_sink_units | 12 | 12 |
| [bias] pmos_buffer_units | 16 | 16 |
| [buffer] w | 8 | 8.85 |
| [buffer] rd | 430 | 454 |
| [balun] c_couple_units | 3 | 3 |

The first point scores -0.0741 and the refined point -0.0105.

## Worst corner of each row, with the wiring allowance

The refined point ran again at every corner, as the refinement scored it.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -10.9 | x_ss_cold_iref_high | -0.0101 | yes |
| gain_ac | at least 14 dB | 14.29 | x_ss_wcs_hot_low_iref_low | 0.0211 | yes |
| gain_sp | at least 14 dB | 14.29 | x_ss_wcs_hot_low_iref_low | 0.0211 | yes |
| noise_figure | at most 4.5 dB | 4.475 | x_ss_wcs_hot_low_iref_low | 0.0055 | yes |
| gain_imbalance | at most 0.5 dB | 0.08616 | x_ff_wcs_hot_low_iref_high | 0.8277 | yes |
| phase_imbalance | at most 5 deg | 2.505 | x_ss_wcs_hot_low_iref_low | 0.4989 | yes |
| stability | at least 1  | 1.275 | ss_cold | 0.2745 | yes |
| supply_current | at most 10 mA | 9.799 | ff_hot | 0.0201 | yes |
| vce_dc | at most 1.5 V | 0.6494 | x_ss_bcs_cold_low_iref_low | 0.5671 | yes |

## Worst corner of each row, on the bare schematic

The refined point ran again at every corner, without the wiring allowance.

| row | limit | worst | corner | normalised margin | met |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -11.26 | x_ss_cold_iref_high | 0.0260 | yes |
| gain_ac | at least 14 dB | 17.65 | x_ss_wcs_hot_low_iref_low | 0.2610 | yes |
| gain_sp | at least 14 dB | 17.65 | x_ss_wcs_hot_low_iref_low | 0.2610 | yes |
| noise_figure | at most 4.5 dB | 4.187 | x_ss_wcs_hot_low_iref_low | 0.0696 | yes |
| gain_imbalance | at most 0.5 dB | 0.08874 | x_ff_wcs_hot_low_iref_high | 0.8225 | yes |
| phase_imbalance | at most 5 deg | 2.469 | x_ss_wcs_hot_low_iref_low | 0.5062 | yes |
| stability | at least 1  | 1.274 | ss_cold | 0.2744 | yes |
| supply_current | at most 10 mA | 9.799 | ff_hot | 0.0201 | yes |
| vce_dc | at most 1.5 V | 0.6494 | x_ss_bcs_cold_low_iref_low | 0.5671 | yes |

## Figures at every corner, with the wiring allowance

| corner | s11 | gain_ac | gain_sp | noise_figure | gain_imbalance | phase_imbalance | stability | supply_current | vce_dc |
|---|---|---|---|---|---|---|---|---|---|
| tt | -12.333 | 18.658 | 18.658 | 3.664 | 0.033 | 1.636 | 1.313 | 7.635 | 0.531 |
| ss_cold | -11.422 | 17.732 | 17.732 | 3.844 | 0.040 | 1.716 | 1.275 | 5.629 | 0.635 |
| ff_hot | -12.623 | 19.244 | 19.244 | 3.591 | 0.022 | 1.549 | 1.352 | 9.799 | 0.440 |
| ff_hot_low | -13.216 | 15.150 | 15.150 | 4.341 | 0.018 | 1.947 | 1.345 | 7.176 | 0.492 |
| sf | -12.377 | 18.676 | 18.676 | 3.640 | 0.033 | 1.649 | 1.310 | 7.625 | 0.533 |
| fs | -12.293 | 18.757 | 18.757 | 3.667 | 0.034 | 1.622 | 1.314 | 7.646 | 0.529 |
| x_ss_bcs_cold_low_iref_low | -12.798 | 17.054 | 17.054 | 4.171 | 0.008 | 1.386 | 1.332 | 5.670 | 0.649 |
| x_ss_bcs_cold_low_iref_high | -12.268 | 19.253 | 19.253 | 3.827 | 0.012 | 1.175 | 1.339 | 6.705 | 0.616 |
| x_ss_bcs_cold_high_iref_low | -12.878 | 19.663 | 19.663 | 3.692 | 0.010 | 1.227 | 1.332 | 7.025 | 0.627 |
| x_ss_bcs_cold_high_iref_high | -12.447 | 21.747 | 21.747 | 3.422 | 0.013 | 1.047 | 1.339 | 8.255 | 0.590 |
| x_ff_wcs_hot_low_iref_low | -12.141 | 15.787 | 15.787 | 3.982 | 0.076 | 2.424 | 1.289 | 7.107 | 0.494 |
| x_ff_wcs_hot_low_iref_high | -11.611 | 17.816 | 17.816 | 3.620 | 0.086 | 2.080 | 1.299 | 8.259 | 0.457 |
| x_ff_wcs_hot_high_iref_low | -12.159 | 17.860 | 17.860 | 3.584 | 0.065 | 2.235 | 1.287 | 8.389 | 0.477 |
| x_ff_wcs_hot_high_iref_high | -11.686 | 19.814 | 19.814 | 3.291 | 0.073 | 1.926 | 1.296 | 9.704 | 0.437 |
| x_ss_wcs_hot_low_iref_low | -12.389 | 14.295 | 14.295 | 4.475 | 0.074 | 2.505 | 1.278 | 6.015 | 0.501 |
| x_ss_wcs_hot_low_iref_high | -11.783 | 16.359 | 16.359 | 4.064 | 0.084 | 2.142 | 1.286 | 7.047 | 0.465 |
| x_ss_wcs_hot_high_iref_low | -12.731 | 16.533 | 16.533 | 3.966 | 0.064 | 2.305 | 1.277 | 7.249 | 0.484 |
| x_ss_wcs_hot_high_iref_high | -12.171 | 18.522 | 18.522 | 3.636 | 0.071 | 1.980 | 1.285 | 8.453 | 0.445 |
| x_ff_bcs_cold_low_iref_low | -12.277 | 18.520 | 18.520 | 3.759 | 0.010 | 1.332 | 1.342 | 6.746 | 0.642 |
| x_ff_bcs_cold_low_iref_high | -11.860 | 20.676 | 20.676 | 3.457 | 0.013 | 1.135 | 1.351 | 7.907 | 0.607 |
| x_ff_bcs_cold_high_iref_low | -12.169 | 20.940 | 20.940 | 3.383 | 0.011 | 1.182 | 1.342 | 8.160 | 0.619 |
| x_ff_bcs_cold_high_iref_high | -11.840 | 22.985 | 22.986 | 3.143 | 0.015 | 1.014 | 1.350 | 9.510 | 0.580 |
| x_ss_cold_iref_high | -10.899 | 19.853 | 19.853 | 3.534 | 0.047 | 1.460 | 1.282 | 6.652 | 0.596 |

## Misses

The refined point meets every row above at every corner with the wiring allowance.

The mismatch rows, the tran and twotone rows and the extracted netlist are not part of this
refinement. signoff run judges them on the design point.
