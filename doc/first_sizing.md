# First sizing of balun_lna

This report is written by `astavi size specs/balun_lna.toml` with the tables in build/tables. The sizing takes
the equations of astavi/equations.py with the kit's gm/ID and gm/IC tables, and the figures beside
them come from ngspice runs of the first point with the sign-off's op, ac, sp and noise benches
on the schematic, at tt, ss_cold, ff_hot_low.

## Choices

The scan of 327 choices of inverter gm/ID, buffer gm/ID and buffer current kept inverter
gm/ID 8, buffer gm/ID 11 and a buffer current of 900 uA, with
a least model margin of 0.08 over S11, NF and the gain less 1.5 dB
(in dB) and the supply current at its worst corner (in tenths of its limit).
The model carries 30 fF of wiring on each collector, 30 fF on each buffer gate and 20 fF on the input.

| quantity | value |
|---|---|
| inverter Wn, Wp at L = 0.13 um | 104 um, 256 um |
| RF from the match | 215 ohm |
| RC, RD | 815 ohm, 385 ohm |
| Cc = Cb | 15 pF |
| buffer units | 4 x 12 um on 3 fingers |
| emitter sinks | 12 mirror units each |

## Branch currents at tt

The mirror ratios give the currents that the sizing aims at. The model puts every copy at its own VDS
through the tables, so its column differs from the first where a copy sits at another VDS than its
diode. Each diode is one finger of its copies. The tables are of ten-finger devices, so a device on
fewer fingers (the buffer units and the PMOS mirror units) differs from them somewhat.

| branch | mirror ratios (uA) | model (uA) | ngspice (uA) |
|---|---|---|---|
| inverter | 4388 | 4557 | 4561 |
| CE arm | 300 | 312 | 308 |
| CB arm | 300 | 312 | 309 |
| CE buffer | 900 | 1026 | 1014 |
| CB buffer | 900 | 1026 | 1014 |
| supply current with iref | 7106 | 7572 | 7540 |

## Figures at each corner

The model and ngspice lines are on the schematic without wiring. The line with wiring adds the
allowance of the specification, which the scan sized for.

| corner | inverter out (V) | S11 max (dB) | gain min (dB) | NF max (dB) | gain imbalance (dB) | phase imbalance (deg) | S11 at 3 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt model | 0.567 | -11.20 | 22.34 | 3.57 | 0.108 | 1.21 | -11.20 |
| tt ngspice | 0.566 | -12.07 | 21.41 | 3.73 | 0.036 | 1.62 | -12.07 |
| tt model with wiring | 0.567 | -10.76 | 19.18 | 3.69 | 0.105 | 1.25 | -10.76 |
| ss_cold model | 0.377 | -10.75 | 22.41 | 3.47 | 0.125 | 1.24 | -10.75 |
| ss_cold ngspice | 0.379 | -11.63 | 21.25 | 3.68 | 0.043 | 1.70 | -11.63 |
| ss_cold model with wiring | 0.377 | -10.35 | 19.17 | 3.59 | 0.121 | 1.30 | -10.35 |
| ff_hot_low model | 0.548 | -11.66 | 18.62 | 4.21 | 0.077 | 1.62 | -11.66 |
| ff_hot_low ngspice | 0.548 | -12.70 | 17.78 | 4.36 | 0.020 | 1.94 | -12.70 |
| ff_hot_low model with wiring | 0.548 | -11.22 | 15.58 | 4.41 | 0.076 | 1.64 | -11.22 |

## Stage gains

Magnitudes of each stage's voltage gain at the band edges, from the model without wiring and from
ngspice (.ac of the op bench's circuit).

| corner | edge | inverter | CE arm | CB arm | CE buffer | CB buffer |
|---|---|---|---|---|---|---|
| tt model | low | 3.31 | 8.24 | 8.34 | 0.44 | 0.44 |
| tt ngspice | low | 3.35 | 7.76 | 7.79 | 0.43 | 0.43 |
| tt model | high | 2.95 | 5.31 | 5.35 | 0.44 | 0.44 |
| tt ngspice | high | 2.97 | 4.79 | 4.80 | 0.43 | 0.43 |
| ss_cold model | low | 3.25 | 9.11 | 9.24 | 0.42 | 0.42 |
| ss_cold ngspice | low | 3.28 | 8.45 | 8.49 | 0.41 | 0.41 |
| ss_cold model | high | 2.86 | 5.52 | 5.56 | 0.42 | 0.42 |
| ss_cold ngspice | high | 2.90 | 4.88 | 4.89 | 0.41 | 0.41 |
| ff_hot_low model | low | 3.34 | 5.78 | 5.83 | 0.39 | 0.39 |
| ff_hot_low ngspice | low | 3.33 | 5.57 | 5.58 | 0.38 | 0.38 |
| ff_hot_low model | high | 3.04 | 3.93 | 3.95 | 0.39 | 0.39 |
| ff_hot_low ngspice | high | 2.99 | 3.66 | 3.66 | 0.38 | 0.38 |

## Noise at tt

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 43.9 | 42.4 |
| xdut.xrf | 19.1 | 18.4 |
| xdut.xmip | 17.2 | 16.6 |
| xdut.xmin | 9.5 | 9.5 |
| xdut.xcore.xqce* | 4.2 | 6.0 |
| xdut.xcore.xqcb* | 0.8 | 1.4 |
| xdut.xcore.xrcb* | 1.0 | 1.1 |
| xdut.xcore.xmscb* | 1.0 | 0.9 |

## Noise at ss_cold

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 45.0 | 42.9 |
| xdut.xmip | 18.1 | 17.5 |
| xdut.xrf | 18.1 | 17.4 |
| xdut.xmin | 9.2 | 9.1 |
| xdut.xcore.xqce* | 3.9 | 6.1 |
| xdut.xcore.xqcb* | 0.7 | 1.3 |
| xdut.xcore.xmscb* | 1.0 | 0.9 |
| xdut.xcore.xrcb* | 0.9 | 1.0 |

## Noise at ff_hot_low

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 38.0 | 36.7 |
| xdut.xrf | 19.5 | 18.7 |
| xdut.xmip | 17.2 | 16.6 |
| xdut.xmin | 9.8 | 9.8 |
| xdut.xcore.xqce* | 5.3 | 6.6 |
| xdut.xcore.xqcb* | 1.5 | 2.0 |
| xdut.xcore.xrcb* | 1.8 | 1.8 |
| xdut.xcore.xrce* | 1.6 | 1.6 |

## Rows at tt

| row | figure | limit | ngspice | met |
|---|---|---|---|---|
| s11 | sp.s11_max_db | at most -10 | -12.07 | yes |
| gain_ac | ac.gain_min_db | at least 14 | 21.41 | yes |
| gain_sp | sp.gain_min_db | at least 14 | 21.41 | yes |
| noise_figure | noise.nf_max_db | at most 4.5 | 3.731 | yes |
| gain_imbalance | sp.gain_imbalance_db | at most 0.5 | 0.03595 | yes |
| phase_imbalance | sp.phase_imbalance_deg | at most 5 | 1.621 | yes |
| stability | sp.mu_min | at least 1 | 1.378 | yes |
| supply_current | op.idd_ma | at most 10 | 7.54 | yes |
| vce_dc | op.vce_max_v | at most 1.5 | 0.5247 | yes |
| iref_headroom | op.iref_headroom_v | at least 0.3 | 0.8316 | yes |

The rows gain_tran, gain_agreement, gain_imbalance_mc, phase_imbalance_mc, vce_peak, iip3 are not checked by the first sizing, because their benches
(tran, twotone) or their mismatch samples are not run here.

Rows missed at tt: 0.

## Supply current at every corner

The op bench runs at every corner of the specification. The model reaches the corners whose process,
HBT corner and temperature the tables hold.

| corner | model (mA) | ngspice (mA) | VCE max (V) | within the limit |
|---|---|---|---|---|
| tt | 7.57 | 7.54 | 0.525 | yes |
| ss_cold | 6.30 | 6.17 | 0.630 | yes |
| ff_hot | 9.22 | 9.12 | 0.434 | yes |
| ff_hot_low | 7.13 | 7.07 | 0.488 | yes |
| sf | not reached | 7.56 | 0.527 | yes |
| fs | not reached | 7.51 | 0.523 | yes |

The largest supply current is 9.12 mA at ff_hot, against at most 10 mA.
