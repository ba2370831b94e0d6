# First sizing of balun_lna

This report is written by `astavi size specs/balun_lna.toml` with the tables in build/tables. The sizing takes
the equations of astavi/equations.py with the kit's gm/ID and gm/IC tables, and the figures beside
them come from ngspice runs of the first point with the sign-off's op, ac, sp and noise benches
on the schematic, at tt, ss_cold, ff_hot_low.

## Choices

The scan of 327 choices of inverter gm/ID, buffer gm/ID and buffer current kept inverter
gm/ID 8, buffer gm/ID 10 and a buffer current of 800 uA, with
a least model margin of -0.11 over S11, NF and the gain less 1.5 dB
(in dB) and the supply current at its worst corner (in tenths of its limit).
The model carries 30 fF of wiring on each collector, 30 fF on each buffer gate and 20 fF on the input.

| quantity | value |
|---|---|
| inverter Wn, Wp at L = 0.13 um | 108 um, 264 um |
| RF from the match | 225 ohm |
| RC, RD | 815 ohm, 430 ohm |
| Cc = Cb | 15 pF |
| buffer units | 4 x 8 um on 2 fingers |
| emitter sinks | 12 mirror units each |

## Branch currents at tt

The mirror ratios give the currents that the sizing aims at. The model puts every copy at its own VDS
through the tables, so its column differs from the first where a copy sits at another VDS than its
diode. Each diode is one finger of its copies. The tables are of ten-finger devices, so a device on
fewer fingers (the buffer units and the PMOS mirror units) differs from them somewhat.

| branch | mirror ratios (uA) | model (uA) | ngspice (uA) |
|---|---|---|---|
| inverter | 4556 | 4909 | 4851 |
| CE arm | 300 | 312 | 308 |
| CB arm | 300 | 312 | 309 |
| CE buffer | 800 | 983 | 969 |
| CB buffer | 800 | 983 | 969 |
| supply current with iref | 7100 | 7881 | 7784 |

## Figures at each corner

The model and ngspice lines are on the schematic without wiring. The line with wiring adds the
allowance of the specification, which the scan sized for.

| corner | inverter out (V) | S11 max (dB) | gain min (dB) | NF max (dB) | gain imbalance (dB) | phase imbalance (deg) | S11 at 3 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt model | 0.562 | -10.77 | 22.85 | 3.38 | 0.108 | 1.20 | -10.77 |
| tt ngspice | 0.563 | -11.60 | 21.78 | 3.55 | 0.036 | 1.62 | -11.60 |
| tt model with wiring | 0.562 | -10.26 | 19.42 | 3.50 | 0.106 | 1.24 | -10.26 |
| ss_cold model | 0.390 | -10.34 | 22.15 | 3.48 | 0.126 | 1.22 | -10.34 |
| ss_cold ngspice | 0.390 | -11.15 | 21.03 | 3.68 | 0.043 | 1.70 | -11.15 |
| ss_cold model with wiring | 0.390 | -9.89 | 18.59 | 3.63 | 0.123 | 1.28 | -9.89 |
| ff_hot_low model | 0.543 | -11.17 | 18.91 | 3.98 | 0.078 | 1.62 | -11.17 |
| ff_hot_low ngspice | 0.543 | -12.17 | 18.09 | 4.14 | 0.020 | 1.94 | -12.17 |
| ff_hot_low model with wiring | 0.543 | -10.69 | 15.67 | 4.20 | 0.076 | 1.63 | -10.69 |

## Stage gains

Magnitudes of each stage's voltage gain at the band edges, from the model without wiring and from
ngspice (.ac of the op bench's circuit).

| corner | edge | inverter | CE arm | CB arm | CE buffer | CB buffer |
|---|---|---|---|---|---|---|
| tt model | low | 3.52 | 8.30 | 8.41 | 0.38 | 0.38 |
| tt ngspice | low | 3.53 | 7.82 | 7.85 | 0.38 | 0.38 |
| tt model | high | 3.11 | 6.15 | 6.20 | 0.38 | 0.38 |
| tt ngspice | high | 3.11 | 5.50 | 5.52 | 0.38 | 0.38 |
| ss_cold model | low | 3.20 | 9.20 | 9.33 | 0.35 | 0.35 |
| ss_cold ngspice | low | 3.25 | 8.54 | 8.58 | 0.34 | 0.34 |
| ss_cold model | high | 2.78 | 6.48 | 6.54 | 0.35 | 0.35 |
| ss_cold ngspice | high | 2.82 | 5.67 | 5.69 | 0.34 | 0.34 |
| ff_hot_low model | low | 3.56 | 5.81 | 5.86 | 0.34 | 0.34 |
| ff_hot_low ngspice | low | 3.54 | 5.60 | 5.61 | 0.33 | 0.33 |
| ff_hot_low model | high | 3.22 | 4.49 | 4.52 | 0.34 | 0.34 |
| ff_hot_low ngspice | high | 3.16 | 4.15 | 4.16 | 0.33 | 0.33 |

## Noise at tt

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 45.9 | 44.2 |
| xdut.xrf | 18.4 | 17.8 |
| xdut.xmip | 16.6 | 16.1 |
| xdut.xmin | 9.2 | 9.3 |
| xdut.xcore.xqce* | 4.0 | 5.7 |
| xdut.xcore.xqcb* | 0.9 | 1.4 |
| xdut.xcore.xrcb* | 1.0 | 1.0 |
| xdut.xcore.xmscb* | 0.9 | 0.8 |

## Noise at ss_cold

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 44.9 | 42.8 |
| xdut.xmip | 18.5 | 17.8 |
| xdut.xrf | 17.5 | 16.9 |
| xdut.xmin | 9.3 | 9.2 |
| xdut.xcore.xqce* | 3.9 | 6.0 |
| xdut.xcore.xqcb* | 0.7 | 1.3 |
| xdut.xcore.xmscb* | 1.1 | 1.0 |
| ron | 0.8 | 1.0 |

## Noise at ff_hot_low

Shares of the output noise power at 3 GHz. The model takes each
MOS channel as 4kT gamma gm with gamma from the tables, the HBTs' collector and base shot noise,
and every resistor, and leaves out the HBTs' base resistance.

| device | model (%) | ngspice (%) |
|---|---|---|
| rs | 40.0 | 38.5 |
| xdut.xrf | 18.7 | 18.0 |
| xdut.xmip | 16.6 | 16.1 |
| xdut.xmin | 9.5 | 9.5 |
| xdut.xcore.xqce* | 5.1 | 6.3 |
| xdut.xcore.xqcb* | 1.5 | 2.0 |
| xdut.xcore.xrcb* | 1.7 | 1.8 |
| ron | 1.5 | 1.7 |

## Rows at tt

| row | figure | limit | ngspice | met |
|---|---|---|---|---|
| s11 | sp.s11_max_db | at most -10 | -11.6 | yes |
| gain_ac | ac.gain_min_db | at least 14 | 21.78 | yes |
| gain_sp | sp.gain_min_db | at least 14 | 21.78 | yes |
| noise_figure | noise.nf_max_db | at most 4.5 | 3.549 | yes |
| gain_imbalance | sp.gain_imbalance_db | at most 0.5 | 0.0362 | yes |
| phase_imbalance | sp.phase_imbalance_deg | at most 5 | 1.621 | yes |
| stability | sp.mu_min | at least 1 | 1.325 | yes |
| supply_current | op.idd_ma | at most 10 | 7.784 | yes |
| vce_dc | op.vce_max_v | at most 1.5 | 0.5247 | yes |

The rows gain_tran, gain_agreement, gain_imbalance_mc, phase_imbalance_mc, vce_peak, iip3 are not checked by the first sizing, because their benches
(tran, twotone) or their mismatch samples are not run here.

Rows missed at tt: 0.

## Supply current at every corner

The op bench runs at every corner of the specification. The model reaches the corners whose process,
HBT corner and temperature the tables hold.

| corner | model (mA) | ngspice (mA) | VCE max (V) | within the limit |
|---|---|---|---|---|
| tt | 7.88 | 7.78 | 0.525 | yes |
| ss_cold | 5.80 | 5.75 | 0.630 | yes |
| ff_hot | 10.06 | 9.95 | 0.434 | yes |
| ff_hot_low | 7.37 | 7.31 | 0.488 | yes |
| sf | not reached | 7.77 | 0.527 | yes |
| fs | not reached | 7.80 | 0.523 | yes |

The largest supply current is 9.95 mA at ff_hot, against at most 10 mA.
