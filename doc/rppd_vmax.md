# rppd voltages of balun_lna against vmax

balun_lna holds 15 rppd resistors. Each is an instance of the kit's rppd subcircuit, whose body is the r3_cmc model with the third terminal, the substrate tie on vss, as its control node. When you run the project's batch, ngspice can print many warnings such as `WARNING: V(i1,c) voltage is greater than specified by vmax` for these resistors. This document says what vmax bounds and compares the voltage of every rppd of the design point with it at every corner.

The document is written by studies/rppd_vmax.py from the design point designs/balun_lna.toml. You can write it again from the project's root with `make study-vmax`, which runs the command below.

```
.venv/bin/python studies/rppd_vmax.py designs/balun_lna.toml doc/rppd_vmax.md
```

Every run takes the corner libraries and the options (`.option rshunt=1e12`) of signoff/balun_lna.toml. The op runs are kept in build/studies/rppd_vmax/op/CORNER and the batch runs in build/studies/rppd_vmax/batch/CORNER.

## What vmax bounds

In r3_cmc, V(i1,c) and V(i2,c) are the voltages of the internal nodes i1 and i2 against the control node (nc in the model's port list). The nodes i1 and i2 are the two ends of the resistor body, behind the contact resistance of terminals 1 and 2. The kit's rppd ties the control node to its third terminal, so in balun_lna these are the voltages of the body ends against vss.

The kit's rppd model card (res_rppd) sets no vmax, so vmax keeps the r3_cmc default of 9.9e+09 V that the model's Verilog-A source in the kit declares. ngspice reported the same value for each of the 15 instances in every op run of this study.

The model only warns. Besides its declaration, the source names vmax in 2 statements. Each compares the magnitude of V(i1,c) or V(i2,c) with vmax and issues a warning, after the currents of the static evaluation have been computed. vmax enters no equation, so the model computes the same currents and charges on either side of it. The variables vmax_a, vmax_p and vmax_b of the same source are other quantities (the voltages where the diode currents are linearized).

The source describes vmax as the maximum voltage with respect to the control node and declares it beside the other usage checks of the model, which the kit's card also leaves at their defaults (lmax 9.9e+09 um, wmax 9.9e+09 um, jmax 100 A/um). A default of 9.9e+09 V stands for no limit, so vmax as the kit sets it states neither a range where the model holds nor a rating of the device. The kit's process specification (SG13G2 Process Specification, Rev. 1.2, section 2.8, Rppd) gives no voltage limit for rppd either. The only rating that it gives is a maximum current density.

## Voltage of each rppd

The op bench (benches/op.sp) ran at each corner. For each rppd the study read both terminals and both internal body ends against the substrate terminal. The table gives the greatest magnitude over these four nodes and over the corners. The dummies (xrdum1, xrdum2) have every terminal on vss.

| resistor | cell | terminals | corner of the greatest | greatest V | vmax V | past vmax |
|---|---|---|---|---|---|---|
| xrcas | balun_lna | vdd, ncas | ff_hot | 1.320 | 9.9e+09 | no |
| xrgn | balun_lna | gn, ninv | x_ss_bcs_cold_low_iref_high | 0.756 | 9.9e+09 | no |
| xrf | balun_lna | in, o1 | x_ff_wcs_hot_high_iref_low | 0.728 | 9.9e+09 | no |
| xrce1 | balun_core | vdd, rce_1 | ff_hot | 1.320 | 9.9e+09 | no |
| xrce2 | balun_core | rce_1, ce_c | x_ss_bcs_cold_high_iref_low | 1.201 | 9.9e+09 | no |
| xrcb1 | balun_core | vdd, rcb_1 | ff_hot | 1.320 | 9.9e+09 | no |
| xrcb2 | balun_core | rcb_1, cb_c | x_ss_bcs_cold_high_iref_low | 1.201 | 9.9e+09 | no |
| xrdum1 | balun_core | vss, vss | tt | 0.000 | 9.9e+09 | no |
| xrdum2 | balun_core | vss, vss | tt | 0.000 | 9.9e+09 | no |
| xrbce | balun_lna | bce, vb | x_ss_bcs_cold_high_iref_low | 1.319 | 9.9e+09 | no |
| xrbb | balun_lna | vdd, vb | ff_hot | 1.320 | 9.9e+09 | no |
| xrgce | balun_lna | gce, nbuf | x_ss_bcs_cold_high_iref_high | 0.665 | 9.9e+09 | no |
| xrdce | balun_lna | vdd, outn | ff_hot | 1.320 | 9.9e+09 | no |
| xrgcb | balun_lna | gcb, nbuf | x_ss_bcs_cold_high_iref_high | 0.665 | 9.9e+09 | no |
| xrdcb | balun_lna | vdd, outp | ff_hot | 1.320 | 9.9e+09 | no |

These figures come from the op runs (build/studies/rppd_vmax/op/CORNER/run.log) at every corner of signoff/balun_lna.toml (24).

## Each corner

For each corner, the table gives the greatest rppd voltage against the substrate, the first resistor in netlist order that holds it and the number of resistors past vmax, from the op run. It also counts the vmax warnings in the log of the op run and in the log of the batch run (op, ac, noise and sp of the design point). The last column counts the batch's warnings that fall inside an analysis before ngspice notes that its gmin or source stepping is complete, that is while ngspice still searches for the operating point.

| corner | greatest V | resistor | past vmax | op warnings | batch warnings | batch warnings before stepping ends |
|---|---|---|---|---|---|---|
| tt | 1.200 | xrcas | 0 | 0 | 0 | 0 |
| ss_cold | 1.080 | xrcas | 0 | 0 | 0 | 0 |
| ff_hot | 1.320 | xrcas | 0 | 14 | 64 | 64 |
| ff_hot_low | 1.080 | xrcas | 0 | 9 | 45 | 45 |
| sf | 1.200 | xrcas | 0 | 0 | 0 | 0 |
| fs | 1.200 | xrcas | 0 | 0 | 0 | 0 |
| x_ss_bcs_cold_low_iref_low | 1.080 | xrcas | 0 | 0 | 0 | 0 |
| x_ss_bcs_cold_low_iref_high | 1.080 | xrcas | 0 | 0 | 0 | 0 |
| x_ss_bcs_cold_high_iref_low | 1.320 | xrcas | 0 | 0 | 0 | 0 |
| x_ss_bcs_cold_high_iref_high | 1.320 | xrcas | 0 | 0 | 0 | 0 |
| x_ff_wcs_hot_low_iref_low | 1.080 | xrcas | 0 | 21 | 623 | 623 |
| x_ff_wcs_hot_low_iref_high | 1.080 | xrcas | 0 | 26 | 357 | 357 |
| x_ff_wcs_hot_high_iref_low | 1.320 | xrcas | 0 | 76 | 478 | 478 |
| x_ff_wcs_hot_high_iref_high | 1.320 | xrcas | 0 | 20 | 593 | 593 |
| x_ss_wcs_hot_low_iref_low | 1.080 | xrcas | 0 | 112 | 68 | 68 |
| x_ss_wcs_hot_low_iref_high | 1.080 | xrcas | 0 | 1 | 648 | 648 |
| x_ss_wcs_hot_high_iref_low | 1.320 | xrcas | 0 | 4 | 558 | 558 |
| x_ss_wcs_hot_high_iref_high | 1.320 | xrcas | 0 | 2 | 109 | 109 |
| x_ff_bcs_cold_low_iref_low | 1.080 | xrcas | 0 | 0 | 0 | 0 |
| x_ff_bcs_cold_low_iref_high | 1.080 | xrcas | 0 | 0 | 0 | 0 |
| x_ff_bcs_cold_high_iref_low | 1.320 | xrcas | 0 | 0 | 0 | 0 |
| x_ff_bcs_cold_high_iref_high | 1.320 | xrcas | 0 | 0 | 0 | 0 |
| x_ss_wcs_passives_bcs_hot_low_iref_low | 1.080 | xrcas | 0 | 154 | 581 | 581 |
| x_ss_cold_iref_high | 1.080 | xrcas | 0 | 0 | 0 | 0 |

These figures come from the op runs and from the batch runs (build/studies/rppd_vmax/batch/CORNER/run1/batch.log) at every corner of signoff/balun_lna.toml (24).

## Reading

No rppd is past vmax at any corner. The greatest voltage is 1.320 V, which 6 resistors reach (the first is xrcas at ff_hot), against a vmax of 9.9e+09 V. The resistors are therefore inside the range where the kit's model holds as far as vmax goes, and this is no finding of the design.

The batch runs printed 4124 vmax warnings. The model warns only when a body end sits more than 9.9e+09 V from the substrate, while every rppd node sits within 1.320 V of vss at the operating point. The warnings therefore come from iterates that ngspice tried on its way to the operating point, not from the operating point itself. The log agrees, since 4124 of them fall inside an analysis before ngspice notes that its gmin or source stepping is complete. The resistors named in them are xrbb, xrbce, xrcas, xrcb1, xrcb2, xrce1, xrce2, xrdcb, xrdce, xrf, xrgcb, xrgce, xrgn.

The op runs of this study printed 439 vmax warnings. The op bench and the batch hold the same circuit lines in a different order, and their supply currents differ by at most 0.0 nA at these corners, so both reach the same operating point.

## What was run and what was not

The study wrote the netlist of the design point with astavi netlist and ran the op bench at every corner of signoff/balun_lna.toml (24). It then ran the project's batch (op, ac, noise and sp) of the design point alone at the same corners, only to count the warnings. ngspice ran one process at a time. The study read the kit's resistor corners, its rppd model card and the r3_cmc Verilog-A source in the kit. The statement on the process specification comes from reading its rppd section, not from a run.

The tran and twotone benches, mismatch samples and the extracted netlist were not run, so the signal swing on top of the operating point was not checked. The batch of many candidates that the refinement runs was not run. The current density of each rppd was not compared with the rating of the process specification.
