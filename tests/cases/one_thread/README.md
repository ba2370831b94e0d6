# Figures of one design point before the one-thread init file

`figures_two_threads.csv` was written by `astavi simulate` of the commit before ngspice was kept
on one thread (c36f564, when each ngspice process of the batch runs evaluated the devices on two
OpenMP threads), with

```
astavi simulate tests/cases/one_thread/design.toml --corners tt ss_cold x_ff_wcs_hot_high_iref_high --out OUT --jobs 1
```

`design.toml` is a copy of the design point of that commit. tests/test_simulate.py runs the same
point at the same corners with today's batch runs and compares every figure with this file.

The fields pmos_dummies, mirror_dummies, diode_dummies and the buffers' dummies were added to
design.toml when the design point gained them for the drawn block. Each dummy has every terminal on
one supply, so it carries no current; the test of this fixture compares the figures again.
