# Convergence of the two-tone bench

This document is written by studies/twotone_convergence.py, and every figure in it comes from this run from the project's root:

```
.venv/bin/python studies/twotone_convergence.py designs/balun_lna.toml doc/twotone_convergence.md
```

The two-tone bench (benches/twotone.sp) runs each level from -60 to -30 dBm per tone for a settling time of 50 ns and a window of 50 ns in steps of 10 ps. For each variant below the script copies the project into build/studies/twotone/RUN, rewrites the copy's bench to one level, the variant's step and a settling time that makes the run as long as asked, and runs `signoff sim signoff/balun_lna.toml twotone --corner tt --schematic --samples 0` there. The bench's post script refuses these runs for their levels, so the script checks that ngspice ran (twotone_0.dat exists and run.log holds no error) and reads twotone_0.dat itself. In every 50 ns window from the start it takes the lines of v(outp)-v(outn) in dB of volts, the mean of v(xdut.ece) and v(xdut.ecb) (CE and CB emitter) and the peak VCE of each arm. Only tt on the schematic was run, with no other corner, extracted netlist or mismatch sample.

## Last window of each variant

The IM3 change is the larger change of the two products from the window before. The wall time is that of `signoff sim` with up to three runs at once, so it depends on the machine's load.

| run | level (dBm) | step (ps) | length (ns) | fund 1.00 GHz (dBV) | IM3 0.98 GHz (dBV) | IM3 1.04 GHz (dBV) | CE emitter (V) | CB emitter (V) | peak VCE CE (V) | peak VCE CB (V) | IM3 change (dB) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `m40dbm_20ps_200ns` | -40 | 20 | 200 | -24.69 | -59.41 | -58.49 | 0.427 | 0.435 | 0.655 | 0.631 | 0.010 | 22 |
| `m40dbm_10ps_200ns` | -40 | 10 | 200 | -24.68 | -59.39 | -58.47 | 0.427 | 0.435 | 0.655 | 0.631 | 0.010 | 43 |
| `m40dbm_5ps_200ns` | -40 | 5 | 200 | -24.67 | -59.38 | -58.46 | 0.427 | 0.435 | 0.655 | 0.631 | 0.010 | 76 |
| `m40dbm_2ps_200ns` | -40 | 2 | 200 | -24.67 | -59.39 | -58.45 | 0.427 | 0.435 | 0.655 | 0.631 | 0.010 | 163 |
| `m30dbm_20ps_200ns` | -30 | 20 | 200 | -18.24 | -36.01 | -35.72 | 0.441 | 0.451 | 0.723 | 0.688 | 0.062 | 20 |
| `m30dbm_10ps_200ns` | -30 | 10 | 200 | -18.23 | -36.00 | -35.71 | 0.441 | 0.451 | 0.724 | 0.689 | 0.062 | 44 |
| `m30dbm_5ps_200ns` | -30 | 5 | 200 | -18.23 | -35.99 | -35.71 | 0.439 | 0.450 | 0.726 | 0.689 | 0.063 | 76 |
| `m30dbm_2ps_200ns` | -30 | 2 | 200 | -18.24 | -36.00 | -35.71 | 0.435 | 0.450 | 0.730 | 0.690 | 0.065 | 203 |
| `m25dbm_20ps_200ns` | -25 | 20 | 200 | -17.31 | -31.20 | -31.11 | 0.448 | 0.475 | 0.742 | 0.703 | 0.104 | 24 |
| `m25dbm_10ps_200ns` | -25 | 10 | 200 | -17.34 | -31.23 | -31.14 | 0.442 | 0.473 | 0.749 | 0.707 | 0.107 | 41 |
| `m25dbm_5ps_200ns` | -25 | 5 | 200 | -17.41 | -31.28 | -31.19 | 0.432 | 0.470 | 0.760 | 0.711 | 0.112 | 108 |
| `m25dbm_2ps_200ns` | -25 | 2 | 200 | -17.54 | -31.37 | -31.27 | 0.411 | 0.464 | 0.782 | 0.719 | 0.116 | 210 |
| `m20dbm_20ps_200ns` | -20 | 20 | 200 | -17.33 | -31.49 | -31.50 | 0.418 | 0.504 | 0.827 | 0.737 | 0.252 | 23 |
| `m20dbm_10ps_200ns` | -20 | 10 | 200 | -17.45 | -31.69 | -31.68 | 0.403 | 0.498 | 0.845 | 0.750 | 0.263 | 44 |
| `m20dbm_5ps_200ns` | -20 | 5 | 200 | -17.63 | -31.97 | -31.92 | 0.381 | 0.490 | 0.871 | 0.764 | 0.272 | 97 |
| `m20dbm_2ps_200ns` | -20 | 2 | 200 | -17.95 | -32.35 | -32.26 | 0.343 | 0.474 | 0.915 | 0.787 | 0.275 | 206 |
| `m20dbm_20ps_1500ns` | -20 | 20 | 1500 | -18.74 | -32.87 | -32.96 | 0.355 | 0.486 | 0.896 | 0.755 | 0.005 | 187 |

## Convergence by level

A level converges with the step when its IM3 products at 10 ps are within 0.1 dB of those at 2 ps and its CE emitter level within 10 mV. It is settled when its IM3 products at 10 ps in the bench's own window (50 to 100 ns) are within 0.05 dB of those in the last window (150 to 200 ns). The figures come from the runs `mLEVELdbm_STEPps_200ns`, in their last window unless the column says otherwise.

| level (dBm) | CE emitter 20 / 10 / 5 / 2 ps (V) | peak VCE CE 20 / 10 / 5 / 2 ps (V) | IM3 10 vs 2 ps (dB) | converges with the step | IM3 50 to 100 ns vs last (dB) | fund, same (dB) | fund - IM3 0.98 GHz, same (dB) | settled |
|---|---|---|---|---|---|---|---|---|
| -40 | 0.427 / 0.427 / 0.427 / 0.427 | 0.655 / 0.655 / 0.655 / 0.655 | 0.016 | yes | 0.030 | 0.025 | 0.028 | yes |
| -30 | 0.441 / 0.441 / 0.439 / 0.435 | 0.723 / 0.724 / 0.726 / 0.730 | 0.006 | yes | 0.153 | 0.160 | 0.033 | no |
| -25 | 0.448 / 0.442 / 0.432 / 0.411 | 0.742 / 0.749 / 0.760 / 0.782 | 0.144 | no | 0.260 | 0.290 | 0.048 | no |
| -20 | 0.418 / 0.403 / 0.381 / 0.343 | 0.827 / 0.845 / 0.871 / 0.915 | 0.657 | no | 0.641 | 0.449 | 0.192 | no |

## Conclusions

The figures converge with the step at -40 and -30 dBm and not at -25 and -20 dBm. The bench's levels stop at -30 dBm for this reason, as it is the highest level whose figures converge with the step. The cause of the step dependence at -25 and -20 dBm was not found.

With the bench's step and settling time, the IM3 products are within 0.05 dB of those of the last window at -40 dBm. At -30 dBm they differ from the last window by 0.153 dB and the fundamental by 0.160 dB, so their difference moves by 0.033 dB, and an IIP3 taken from it by half that. At -30 dBm the IM3 products still move by 0.062 dB in the last 50 ns of the run.

In the 1500 ns run at -20 dBm and 20 ps the CE emitter level goes from 0.464 V in the first window to 0.355 V in the last, and it stays within 1 mV of its last value from 1050 ns on. The peak VCE of the CE arm goes from 0.745 to 0.896 V (table below).

## Windows of run `m20dbm_20ps_1500ns` (-20 dBm, 20 ps steps, 1500 ns)

| window from (ns) | fund 1.00 GHz (dBV) | IM3 0.98 GHz (dBV) | IM3 1.04 GHz (dBV) | CE emitter (V) | CB emitter (V) | peak VCE CE (V) | peak VCE CB (V) |
|---|---|---|---|---|---|---|---|
| 0 | -17.04 | -25.55 | -26.22 | 0.464 | 0.492 | 0.745 | 0.717 |
| 50 | -16.88 | -30.87 | -30.92 | 0.459 | 0.516 | 0.781 | 0.726 |
| 100 | -17.17 | -31.24 | -31.27 | 0.436 | 0.509 | 0.807 | 0.732 |
| 150 | -17.33 | -31.49 | -31.50 | 0.418 | 0.504 | 0.827 | 0.737 |
| 200 | -17.46 | -31.69 | -31.70 | 0.404 | 0.500 | 0.842 | 0.741 |
| 250 | -17.59 | -31.87 | -31.87 | 0.394 | 0.497 | 0.853 | 0.744 |
| 300 | -17.71 | -32.01 | -32.01 | 0.385 | 0.495 | 0.863 | 0.746 |
| 350 | -17.82 | -32.14 | -32.14 | 0.379 | 0.493 | 0.870 | 0.748 |
| 400 | -17.93 | -32.25 | -32.25 | 0.374 | 0.491 | 0.875 | 0.749 |
| 450 | -18.02 | -32.34 | -32.35 | 0.370 | 0.490 | 0.880 | 0.751 |
| 500 | -18.11 | -32.42 | -32.44 | 0.366 | 0.489 | 0.883 | 0.751 |
| 550 | -18.20 | -32.48 | -32.51 | 0.364 | 0.488 | 0.886 | 0.752 |
| 600 | -18.27 | -32.54 | -32.58 | 0.362 | 0.488 | 0.888 | 0.753 |
| 650 | -18.34 | -32.59 | -32.64 | 0.360 | 0.487 | 0.890 | 0.753 |
| 700 | -18.40 | -32.64 | -32.69 | 0.359 | 0.487 | 0.891 | 0.754 |
| 750 | -18.45 | -32.67 | -32.73 | 0.358 | 0.487 | 0.892 | 0.754 |
| 800 | -18.50 | -32.71 | -32.77 | 0.357 | 0.487 | 0.893 | 0.754 |
| 850 | -18.54 | -32.73 | -32.80 | 0.357 | 0.486 | 0.894 | 0.755 |
| 900 | -18.57 | -32.76 | -32.83 | 0.356 | 0.486 | 0.894 | 0.755 |
| 950 | -18.60 | -32.78 | -32.85 | 0.356 | 0.486 | 0.895 | 0.755 |
| 1000 | -18.63 | -32.79 | -32.87 | 0.356 | 0.486 | 0.895 | 0.755 |
| 1050 | -18.65 | -32.81 | -32.89 | 0.355 | 0.486 | 0.895 | 0.755 |
| 1100 | -18.67 | -32.82 | -32.91 | 0.355 | 0.486 | 0.895 | 0.755 |
| 1150 | -18.68 | -32.83 | -32.92 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1200 | -18.70 | -32.84 | -32.93 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1250 | -18.71 | -32.85 | -32.94 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1300 | -18.72 | -32.85 | -32.95 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1350 | -18.73 | -32.86 | -32.95 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1400 | -18.73 | -32.86 | -32.96 | 0.355 | 0.486 | 0.896 | 0.755 |
| 1450 | -18.74 | -32.87 | -32.96 | 0.355 | 0.486 | 0.896 | 0.755 |
