# Transient benches of balun_lna

The specification checks the differential gain three ways and asks that they agree within
0.2 dB, bounds the collector-emitter voltage of every npn13G2 at 1.5 V during a two-tone run at
its largest input level, and asks for an IIP3 of at least -8 dBm as a stretch row. Two benches
measure these rows, and signoff runs both at all 24 corners of `signoff/balun_lna.toml`.

| Bench | Rows | Deck and post script |
|---|---|---|
| tran | gain_tran (tran.gain_min_db), gain_agreement (tran.gain_spread_db) | benches/tran.sp, benches/tran_post.py (astavi/tran.py) |
| twotone | vce_peak (twotone.vce_peak_v), iip3 (twotone.iip3_dbm, stretch) | benches/twotone.sp, benches/twotone_post.py (astavi/twotone.py) |

After a signoff run, `make transient-table` writes the figures of both benches at every corner
into doc/transient_corners.md, and `make spec-table` puts the four rows beside the others in
doc/spec_corners.md.

## The tran bench

signoff runs each bench in its own folder, so the tran bench runs .ac, .sp and the transient
sines on one circuit in one ngspice run. The circuit is that of the sp bench, three 50 ohm ports
(1 in, 2 outp, 3 outn), whose port sources keep their 50 ohm in .ac and in the transient too. The
DC blocks are 1 nF, because ngspice's transient stops with "timestep too small" when the output
blocks are 1 F. At tt the 1 nF blocks read 0.0014 dB under the ac bench's 1 F blocks at 3 GHz after
extraction (19.4575 against 19.4589 dB in the signoff run).

| Quantity | Value |
|---|---|
| transient frequencies | 0.5, 1.5 and 3 GHz, swept by .ac and .sp in 0.5 GHz steps |
| drive | a sine of 1 mV EMF (-56 dBm available), copied onto the node emf |
| time step | fixed, a hundredth of the period (tmax equal to the step, then linearize) |
| settling time | 20 ns |
| window | 20 ns, 10, 30 and 60 periods |

The post script fits an offset, a sine and a cosine at the drive frequency to v(outp) - v(outn)
and to v(emf) over the window, by least squares, and takes the gain as twice the differential
amplitude over the EMF amplitude. It does not pick peaks. The .ac gain is twice the differential
output over the 1 V EMF of the port, and the .sp gain is 20 log10 |S21 - S31|. The bench prints
the three gains at each frequency, gain_min_db (the least transient gain), gain_spread_db (the
largest spread of the three methods at one frequency), the settling time, the periods and the
largest drift. It refuses a run whose transient gain changes by more than 0.01 dB between the two
halves of the window, one whose source does not fit 1 mV, and a missing, empty, truncated,
garbled or uneven waveform.

## The twotone bench

Two tones at 1.00 and 1.02 GHz, both whole multiples of the 20 MHz resolution, drive the block
through a 50 ohm source with 1 nF DC blocks and 50 ohm loads. Each of seven levels, -60 to
-30 dBm per tone in 5 dB steps, is one transient.

| Quantity | Value |
|---|---|
| input power | available power of one tone into 50 ohm, A^2/(8 x 50 ohm) for an EMF amplitude A |
| start | a raised cosine over the first 10 ns |
| time step | fixed 10 ps |
| settling time | 50 ns |
| window | 50 ns, one period of the resolution |

The tones start on a raised cosine, because an abrupt start leaves the DC blocks an offset that
decays over 100 ns and puts a floor about 106 dB under the tones. The post script takes the
lines of v(outp) - v(outn) and of v(emf) by FFT over the window, and checks that each level's
tones read its power within 0.01 dB and that no other line of the source reaches 1e-4 of them.
For each third-order product (2 f1 - f2 beside f1, 2 f2 - f1 beside f2) it takes the longest run
of at least three levels whose every step has a slope within 3 +- 0.3 dB/dB, fits the slopes of
the product and of its fundamental there, and extrapolates lines of slope 1 and 3 through the run
to the intercept. iip3_dbm is the lesser of the two. Where a product has no such run, the bench
reports no IIP3 and fails.

vce_peak_v is the largest of v(cce) - v(ece) and v(ccb) - v(ecb) over the whole run at the top
level. Each arm's npn13G2 units share their collector, base and emitter nets and the dummies
have all terminals on vss, so these two differences cover every npn13G2 of the block. The bench
stops at -30 dBm per tone. Above that level the CE emitter's DC level sags over about 1 us, and
its value depends on the time step without converging between 20 and 2 ps, so the peak VCE there
is not established (doc/twotone_convergence.md, `make study-twotone`). At -30 dBm the fundamental
of the run at tt has already compressed by about 3 dB (post.log of the twotone bench in the
signoff run), and the peak VCE of the bench's 100 ns run is within 2 mV of that of the last
window of a 200 ns run. Runs longer than 200 ns were made at -20 dBm only, and the -35 dBm level,
which the IIP3 fit reaches at 12 of the 24 corners (doc/transient_corners.md), was not part
of the study.

## Hand checks

| Check | Test | Bound |
|---|---|---|
| transient, .ac and .sp gains of a resistive divider in the tran deck, against a nodal analysis with its DC blocks and ports | tests/test_tran.py | 0.005 dB |
| IIP3 of a cubic stand-in, y = 3 x - 400 x^3, in the twotone deck, against sqrt((4/3) abs(a1/a3)) converted to available power as the bench defines it (-10.00 dBm) | tests/test_twotone.py | 0.1 dB |
| vce_peak_v against the largest VCE read from the raw waveforms of the run (twotone_top.raw), for the cubic stand-in and for the design at tt | tests/test_twotone.py | 1 mV |
| the tran bench's .ac gain against the ac bench at tt, at 3 GHz | tests/test_benches.py | 0.005 dB |

The tests also put each figure just past its limit (a spread of 0.21 dB, a gain of 13.99 dB, a
peak VCE of 1.51 V), take unequal values in both orders (the least gain and the widest spread at
the first and the last frequency, the lower and the upper product the larger, the larger VCE in
either arm) and refuse a third-order slope outside 3 +- 0.3.

## Results

The figures below come from `signoff run signoff/balun_lna.toml` on the netlist that it extracts
from the drawn block, tabulated by `make transient-table` (doc/transient_corners.md), beside those
of `signoff sim` of both benches on the schematic (`make schematic-values`, Table 5 of
doc/spec_corners.md).

| Row | Worst on the schematic | Corner | Worst after extraction | Corner | Limit |
|---|---|---|---|---|---|
| gain_tran | 17.62 dB | x_ss_wcs_passives_bcs_hot_low_iref_low | 14.38 dB | x_ss_wcs_passives_bcs_hot_low_iref_low | at least 14 dB |
| gain_agreement | 0.0055 dB | x_ss_cold_iref_high | 0.0052 dB | ss_cold | at most 0.2 dB |
| vce_peak | 0.802 V | x_ss_cold_iref_high | 0.793 V | x_ss_cold_iref_high | at most 1.5 V |
| iip3 (stretch) | -24.71 dBm | x_ss_cold_iref_high | -24.42 dBm | ss_cold | at least -8 dBm |

After extraction the three methods agree within 0.0052 dB at every corner and frequency. IIP3
lies between -24.4 and -19.8 dBm over the corners, 11.8 to 16.4 dB under the -8 dBm of the seed paper,
and the stretch row is missed at every corner, on the schematic and after extraction. Where the
block compresses first was not studied. The twotone bench probes v(xdut.cce), v(xdut.ece),
v(xdut.ccb) and v(xdut.ecb), which the netlist that signoff extracts keeps under the schematic's
net names, so both runs probe the same nets.
