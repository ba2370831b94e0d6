# astavi

astavi sizes an RF block on IHP SG13G2 from a written specification and proves it at transistor
level, in layout and after extraction. The first block is balun_lna, an inductorless 0.5 to 3 GHz
single-to-differential LNA at 1.2 V. It has a current-set push-pull inverter with rppd feedback,
a common-emitter and common-base npn13G2 balun with forced emitter currents, and an NMOS
common-source buffer on each side, all biased from one reference current through CMOS mirrors.

## Set-up

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout,
Magic, Netgen, Python 3.11 or 3.13 and the sign-off command `signoff`. Two commands do the rest:

```
make        # builds balun_lna from its design point through GDS and runs signoff on it
make test   # runs the tests
```

Both create a virtual environment in `.venv` with the first `python3` on your `PATH`, and install
the package and its test tools there. The project runs on Python 3.11 and 3.13, and CI has been run
with both. A virtual environment of Python 3.12 or later starts without setuptools, so the test
tools list setuptools, which tests/test_packaging.py imports to build the package.

## Sign-off

The project signs off with the machine's `signoff` command, which is a tool the project needs and
does not ship. It reads `signoff/balun_lna.toml`, which includes the locked specification
`signoff/balun_lna.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the
list of figures not yet met and parts of the specification not yet built.

## The tool

| Step | Command | Writes |
|---|---|---|
| Tables | `astavi tables` (`make tables`) | build/tables/sg13_lv_nmos.csv, sg13_lv_pmos.csv and npn13G2.csv |
| First sizing | `astavi size specs/balun_lna.toml` (`make first`) | build/balun_lna/first.toml and the budget report build/balun_lna/first.md |
| Refinement | `astavi refine specs/balun_lna.toml` (`make refine`) | designs/balun_lna.toml and the report build/balun_lna/refine.md |
| Batch runs | `astavi simulate DESIGN... --corners C...` | every figure of the op, ac, sp and noise benches, tagged with its candidate and corner, in build/simulate/figures.csv |
| Netlist | `astavi netlist designs/balun_lna.toml` | build/netlist/balun_lna.spice, build/netlist/balun_core.spice and the bench parameters build/netlist/balun_lna.params.spice |
| Layout | `astavi layout designs/balun_lna.toml` | build/gds/balun_core.gds and build/gds/balun_lna.gds, each with the table of its current-carrying wires (CELL.wires.json) |
| Layout check | `make check-layout` | guard ring, centroids and dummies of balun_core and of the whole block, and the mirrored output paths of the block, printed |
| Current density | `make check-current` | the width and via cuts of every bias wire against the kit's current densities at ff_hot, printed (`make current-table` puts the table into doc/balun_lna.md) |
| Wire resistance | `make check-resistance` | the resistance of the input and output wires against the project's own limits, printed |

The committed view views/balun_lna.lef is the LEF abstract of the drawn block that `make lef` writes
(`astavi lef build/gds/balun_lna.gds`, into build/lef/balun_lna.lef), and signoff's rebuilt check
compares the two byte for byte.

The specification `specs/balun_lna.toml` repeats the rows and corners of the locked limits and the
project's own row `iref_headroom` of `signoff/balun_lna.toml` (a test keeps them equal) and adds the choices that the sizing starts from in `[sizing]`: the
current margin under the supply-current limit, the arm current, the unit counts that mismatch
sets, the headroom bounds and the wiring that extraction will add (30 fF on each collector and
buffer gate, 20 fF on the input).

`astavi tables` sweeps sg13_lv_nmos and sg13_lv_pmos (ten 4 um fingers, L from 0.13 to 2 um, VDS
from 0.1 to 1.3 V, VGS from 0.2 to 1.2 V) and one npn13G2 (VBE from 0.6 to 1.0 V) at tt, ss_cold
and ff_hot_low, one ngspice process per corner, and writes gm/ID, gm/gds, ft, the capacitances
and the channel-noise factor gamma for the MOS devices and gm/IC, beta, ft, VBE and the
capacitances for the npn. `astavi size` scans the inverter's and buffers' gm/ID and the buffer
current with the equations of astavi/equations.py (the push-pull inverter, its match and gain,
the CE and CB arms and the buffers, after the reference paper "A Wideband Single-to-Differential
Low-Noise Amplifier", Section II, extended with the real loads and a per-device noise network).
It keeps the choice with the largest least margin over S11, gain, NF and supply current, takes RF
from the match, writes the point, and then runs the op, ac, sp and noise benches on it at
tt, ss_cold and ff_hot_low and the op bench at every locked corner. The report puts the model's
branch currents, stage gains, figures and per-device noise shares beside those of ngspice. The
command exits non-zero when a row that these benches measure is missed at tt. `make first-doc`
copies the report to doc/first_sizing.md.

`astavi refine` starts from the first sizing and searches ten sizes (the inverter's NMOS and PMOS
fingers, its current through the PMOS mirror units, RF, RC, the arm current through the emitter-sink
units, the buffer current through its PMOS mirror units, the buffer width, RD and Cc = Cb) by
differential evolution (best1bin), with a fixed seed and a budget counted in candidate evaluations
(the specification's `[refine]`). Each candidate runs the op, ac, sp and noise benches, with the
wiring allowance of `[sizing]` on the input, the collectors and the buffer gates, at a working set
of the corners of `signoff/balun_lna.toml`. The set starts as the corners that hold the worst
figure of each row when the first point runs at every corner, the crossings included. Every
`check_interval` generations and at the end, the `checked_candidates` best candidates that no check
has run yet run at every corner. A corner where one of them holds the worst figure of a row joins
the set (at most `working_corners` corners, the best checked candidate's worst corners first, then
those of least margin), and the population runs at the corners that
joined, so every candidate is scored at the same corners. The refined point is the candidate of the
best score at every corner among those that a full check ran there. A candidate's score is the
least margin over the rows at the corners of the set, each divided by the size of its limit.
S11 is scored 1 dB inside its limit to leave
room for the input wiring of the whole layout, and the supply current 0.75 mA inside its limit
(`supply_margin_ma`), three times the spread that 40 mismatch samples of the op bench gave at
ff_hot (0.254 mA sigma, from `signoff sim signoff/balun_lna.toml op --corner ff_hot --schematic
--samples 40` on the first refinement of the cascoded bias, which had spent the current up to
9.59 mA and reached 10.10 mA in one sample). A candidate that misses a row's own limit scores
below -1, so it ranks below every candidate that meets all the rows. The command writes the best point to
`designs/balun_lna.toml`, whose first line says that astavi refine wrote it, and a report of each
generation and full check, the final figures at every corner and the worst corner of each row. It exits non-zero
when the final point lacks any figure. `make refine-doc` copies the report to doc/refine.md and sets
the worst corner of each row beside that of the refinement before the bias change
(doc/refine_before_bias.md).

The candidates of a generation run as one ngspice process for each corner, through spicelib. The
deck loads the models once and walks the candidates with alterparam and reset. Sizes that differ
between the candidates are parameters of one netlist, an array whose count differs is one
instance with the kit's multiplier m, and a capacitor array whose count differs is one cap_cmim of
the same area. The measurement is the code of the benches' own post scripts (astavi/rf.py and
astavi/noise.py) and the benches' control blocks. Every figure is tagged with its candidate and
corner. A candidate that stops ngspice fails alone, and the candidates after it run again in a new
process. A missing, duplicated, non-finite or out-of-range figure leaves the candidate without a
score, which counts as the worst. `make bench-simulate` times 48 candidates at three corners as a
batch and as one process for each candidate.

ngspice, as built with OpenMP on this machine, evaluates the devices on two threads unless its
variable `num_threads` says otherwise, and it does not read OMP_NUM_THREADS. Every deck that the
project runs therefore gets an init file with `set num_threads=1` after the kit's own lines
(astavi.kit.init_file), so that each ngspice run takes one core. The `signoff` command runs its
own decks with its own set-up.

The design point `designs/balun_lna.toml` holds every size of the block. Each array of matched
devices is a count of repeated unit instances in its own field, and the netlister repeats the
instance rather than give it a multiplier. The block has no ideal element. Its only external
bias is the reference current at the port `iref`, which the benches supply from an ideal source.
The nominal reference current is the point's `iref_ua`, which the first sizing copies from the
specification. `astavi netlist` writes it as `.param iref_nom` into build/netlist/balun_lna.params.spice,
which signoff includes in every bench through the `[spice]` table of `signoff/balun_lna.toml`, and
the refinement, the studies and the hand checks of the tests read the same field. A bench carries
no reference current of its own, so a point without `iref_ua` is refused and a bench run without
the parameters file stops on the undefined `iref_nom`.

The reference current enters a diode of `ref_units` NMOS mirror units at `iref`, so the port sits at
one VGS, and that gate drives the emitter sinks and the NMOS feed. The feed's drain is held near
the reference diode's VDS by a cascode of `feed_cascode_units` mirror units, whose gate sits on a
stack of `cascode_bias_units` diode-connected mirror units fed from vdd through an rppd of
`r_cascode_bias`. That gate depends on vdd and the resistor alone, so no loop of the bias has a
state without current and no start-up circuit is needed. The feed sinks the current of a PMOS
diode, whose copies feed the NMOS diodes of the inverter and buffer mirrors. The inverter mirror
diode has `inverter_cascode_units` devices of its own size above it with their gate at vdd. At the
slow and low-supply corners they work as a cascode whose source sits one VGS under vdd, and at the
fast corners with the high supply they run in triode. Both ways they lower the diode's VDS towards
the inverter's output level, which lies well under the diode's VGS at the slow corners. The
block assumes a reference current within 10 % of `iref_ua` (the corners' `iref_scale` of 0.9 to
1.1) and a source that works with the port between 0.30 V (x_ff_wcs_hot_low_iref_low) and 0.44 V
(x_ss_bcs_cold_high_iref_high), at least 0.64 V under vdd at every corner. The op bench prints
that headroom as `iref_headroom_v`, and the project's own row `iref_headroom` of
`signoff/balun_lna.toml` holds it at 0.3 V or more. These levels come from the signoff run on the
schematic of the present design point (doc/spec_corners.md), and doc/current_spread.md gives the
block's figures with a PMOS mirror source in place of the ideal one.

## Benches

signoff runs six benches at every corner of `signoff/balun_lna.toml`, the six locked corners and
the 18 crossings of the ranges that the project adds, on the netlist that it extracts from the drawn
block. The extraction holds the wiring capacitance but no wire resistance: with resistance, signoff
ties each npn13G2 terminal to one node of its net, so the resistance between the balun's emitters
and their capacitors follows where that node falls (the pending row astavi:extraction:rc).
`make check-resistance` checks the resistance of the input and output wires in its place. Each bench drives the block from a 50 ohm
source through a DC block and loads each output with 50 ohm through another. The DC blocks are
1 F, except in the two transient benches, where they are 1 nF because ngspice's transient stops
(timestep too small) with 1 F on the outputs.

| Bench | Deck | Prints |
|---|---|---|
| op | benches/op.sp | supply current, the largest VCE, the arm and mirror levels |
| sp | benches/sp.sp, benches/sp_post.py | s11_max_db, gain_min_db, gain_imbalance_db, phase_imbalance_deg, mu_min and the frequency of each |
| ac | benches/ac.sp | gain_min_db, twice the differential output over the source EMF |
| noise | benches/noise.sp, benches/noise_post.py | nf_max_db, and the five largest devices and arrays at 3 GHz in its post.log |
| tran | benches/tran.sp, benches/tran_post.py | gain_min_db (the least transient gain) and gain_spread_db, with the .ac, .sp and transient gain at each transient frequency, the settling time and the periods fitted |
| twotone | benches/twotone.sp, benches/twotone_post.py | vce_peak_v, iip3_dbm, the IIP3 of each third-order product, the fitted slopes and the levels they span, and the output lines of every level in its post.log |

The sp bench runs ngspice's .sp with three 50 ohm ports (1 in, 2 outp, 3 outn) over the band (0.5
to 3 GHz in 50 MHz steps) and from 0.1 to 20 GHz in 100 MHz steps for stability. Its post script
(astavi/rf.py) applies the polarity rule of the specification before the phase imbalance, takes mu
from the mixed-mode two-port of the input and the differential output, and writes the three-port
data of the run as balun_lna.s3p into the run folder, which any RF tool can open. The noise post
script (astavi/noise.py) takes the noise figure as the total output noise over the part of the
source resistor, both at the circuit temperature. The mismatch rows run the sp bench over 40
fixed-seed samples at tt.

The tran bench runs .ac, .sp and three transient sines (0.5, 1.5 and 3 GHz, 1 mV of EMF) on the
same circuit in one ngspice run, because signoff runs each bench in its own folder. Each sine runs
for 20 ns of settling and a window of 20 ns, in fixed steps of a hundredth of its period, and its
post script (astavi/tran.py) takes the amplitude by a least-squares fit of a sine at the drive
frequency over the window, not by peak picking. It refuses a run whose gain changes by more than
0.01 dB between the two halves of the window. The twotone bench drives two tones at 1.00 and
1.02 GHz at seven levels from -60 to -30 dBm per tone (available power into 50 ohm), each for
50 ns of settling and one 50 ns period of the 20 MHz resolution, in steps of 10 ps. Its post script
(astavi/twotone.py) takes the lines by FFT, fits IIP3 over the longest run of levels whose
third-order slope stays within 3 +- 0.3 dB/dB and reports the lesser of the two products, and
takes the peak VCE of both arms over the whole run at -30 dBm. doc/transient_benches.md gives the
choices of both benches and their figures at every corner.

While you design, `signoff sim signoff/balun_lna.toml sp --corner ss_cold --schematic` prints the
figures of one bench at one corner, and `make op-corners` prints the op bench at all six locked
corners. After a signoff run, `make schematic-values` runs every bench on the schematic at every
corner. It keeps a row that misses on the schematic for the table, and stops on any other exit
status of signoff sim, on a bench that prints no row and on a row line that is neither met nor
missed (tests/test_schematic_values.py). `make spec-table` writes every row at every corner and the mismatch rows into
doc/spec_corners.md, the schematic beside the extracted block, with the extracted wiring
capacitance of each signal net beside the wiring allowance that the refinement assumed. `make op-table` writes the operating point of every corner, the
crossings of the ranges included, into doc/op_corners.md. `make study-table` runs a small-signal
study (S11, gain, imbalance and NF at three frequencies, from .ac and .noise with its own method)
on the schematic at every corner and writes doc/study_corners.md. The sign-off figures are those
of the benches in doc/spec_corners.md, and the study stays as a second simulation to compare them
with. After a signoff run, `make study-core` compares the block's schematic with the same schematic
around the balun_core that signoff extracts on its own, at four corners, and `make core-wiring` sums
the extracted wiring capacitance on the collectors of balun_core.
`make study-spread` runs the op bench for each stage of the bias mirrors, for the design point with
one part of its bias taken away or one size changed, and for the saturation of every stacked bias
device at ss_cold, ff_hot_low and the high-reference crossings (astavi.bias.saturation_misses). It
also runs the op, ac, sp and noise benches with the reference current from a PMOS mirror fed from
vdd in place of the ideal source, and writes doc/current_spread.md.
`make study-vmax` runs the op bench and the batch of the design point at every corner, compares the
voltage of every rppd against its substrate terminal with the vmax of the kit's r3_cmc model, counts
the vmax warnings of the logs, and writes doc/rppd_vmax.md.
`make patched-runs` applies each patch of tests/draw/ and tests/misses/ to a copy of the project,
runs every row there, and writes which rows catch it into doc/patched_runs.md. Those runs gate
nothing. Since the block is drawn, the target fails: its `signoff run --only spec` judges the
extracted block and asks for a GDS that the copies don't build (pending rows astavi:draw:*), so
doc/patched_runs.md gives the refined point, with 12 emitter-sink units and rc of 944 ohm. The
faults that gate are the `[[fault]]` entries of `signoff/balun_lna.toml`.

Every patch of tests/faults/, tests/draw/ and tests/misses/ is generated by tests/make_patches.py
from the table tests/patches.toml. A row names the file, the field (`section.key` of a TOML file,
or one exact line of another file), and either the new value or a factor on the value now in the
file, so a fifth more or a half is taken from the present design point. After `astavi refine`
rewrites the design point, or a field of it changes, run `make patches` to write every patch again.
tests/test_patches.py fails while a committed patch differs from what the table gives for the
present tree.

The design point reader refuses a point that the kit can't draw, such as a fractional finger
count, a MOS length under 0.13 um or a cap_cmim side outside 1.14 to 75 um, and names the field.

## Packages

This release imports `klayout` (from PyPI, to read GDS in the tests), `numpy` (for the sp, noise,
tran and twotone measurements and the differential evolution of the refinement), `spicelib` (which
starts the batch runs of ngspice) and, in the tests only, `pytest`, `scikit-rf`, which reads the written
Touchstone files back and checks the mixed-mode transform, and `setuptools`. Setuptools
finds every package under astavi/, so an install that is not editable holds them all
(tests/test_packaging.py builds the package into a folder and imports every module from there). The
layout is drawn with the kit's PCells in the KLayout program (`klayout -zz`), where the kit's
library SG13_dev is set up. Every other package that the plan names (optuna, pygmid and
klayout-pex) is listed by PyPI, so no stand-in is needed. klayout-pex installs only on
Python 3.12, so it will get a virtual environment of its own when the extraction comparison is
built.

## Documents

- doc/first_sizing.md holds the budget report of the first sizing, which `make first-doc` copies
  from the run of `astavi size specs/balun_lna.toml`.
- doc/refine.md holds the report of the refinement that wrote the design point (all but the three
  fields that the point's header names as changed after it), which
  `make refine-doc` copies from the run of `astavi refine specs/balun_lna.toml`, with the worst
  corner of each row beside that of the earlier point. Its last section, which
  `make refine-bench-doc` writes, sets a run of that search at every corner beside the
  working-set search from the same first point, seed and budget.
- doc/refine_working_set.md holds the report of the working-set search of that benchmark
  (`make refine-bench`). Its point was not written into the design point.
- doc/refine_before_bias.md holds the report of the refinement before the bias change, which
  doc/refine.md is compared with.
- doc/bench_simulate.md holds the benchmark of batch runs against one process a candidate, the
  time of ngspice on one and two threads, where a hot crossing spends its time, and the wall time
  of the refinement at every corner and at the working set.
- doc/rppd_vmax.md holds the rppd voltages of the design point against the vmax of the kit's
  resistor model.
- doc/current_spread.md holds the study of the supply-current spread, the saturation of the bias
  devices and the block with a reference source fed from vdd.
- doc/op_corners.md holds the operating point at every corner, with the command that made it.
- doc/spec_corners.md holds every row of the specification at every corner and the mismatch rows,
  from a signoff run, with the command that made it.
- doc/transient_benches.md holds the choices of the tran and twotone benches, their hand checks,
  and the transient gain, IIP3 and peak VCE at every corner.
- doc/twotone_convergence.md holds the study of the two-tone bench's step and settling time.
- doc/patched_runs.md holds the rows that catch each patched copy (the survivors of the fault
  draws with seeds 20261222 and 77813, and the half-area CB arm), from `make patched-runs`.
- doc/study_corners.md holds the small-signal study at every corner, with the command that made it.
- doc/balun_lna.md describes the drawn block: its floorplan, devices, checks, the table of its
  bias wires, its area and its figures after extraction.
- doc/balun_core.md describes the drawn balun cell, its checks and its figures after extraction.
- doc/design_review.rst holds the findings of the design review and what covers each of them.
- studies/ holds short ngspice studies of the plan's open cases, which `make studies` runs.
