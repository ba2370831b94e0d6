# Batch runs against one ngspice process a candidate

`make bench-simulate` (benches/bench_simulate.py) runs 48 candidates of balun_lna at tt, ss_cold
and ff_hot twice on three processes at once. The candidates are the design point and 47 points drawn
around it as `astavi refine` draws its first generation (the specification's `[refine]` seed and
spread). In the first mode each corner is one batch process, which loads the models once and walks
the 48 candidates with alterparam and reset. In the second mode each candidate and corner is an
ngspice process of its own, 144 in all. Both modes run the op, ac, noise and sp benches of every
candidate and read the figures with the same code, and the benchmark fails if any run lacks a
figure. It is a benchmark and not a test, so nothing gates on its figures.

| Run | Batch, 3 processes (s) | One process a candidate, 144 processes (s) | Ratio of wall times |
|---|---|---|---|
| `make bench-simulate` | 21.0 | 52.8 | 2.51 |
| two runs of each mode as a whole process, in turn (medians) | 25.3 | 68.4 | 2.71 (2.59 to 2.84) |

The second line times `.venv/bin/python benches/bench_simulate.py --mode batch` and
`--mode single` as whole processes, two runs of each in turn on the same machine, and gives the
medians and the range of the ratio pair by pair. The one-a-candidate mode also took 2.70 times the
CPU time of the batch (median of the two pairs), so the difference is in the work done and not in
how the runs share the cores. All 288 runs of `make bench-simulate` gave every figure.

## One thread for each ngspice run

ngspice on this machine is built with OpenMP. It evaluates the devices on two threads unless its
variable `num_threads` is set, and it does not read OMP_NUM_THREADS, so each process of the
earlier batch runs took two cores' worth of time. Eight such processes at once asked for sixteen
threads on eight cores. Every deck that the project runs now gets an init file that ends with
`set num_threads=1` (astavi.kit.init_file).

| Run | Two threads each | One thread each |
|---|---|---|
| `benches/bench_simulate.py --mode batch --candidates 20 --all-corners --jobs 8 --threads N`, wall time of two runs (s) | 180.3, 182.8 | 39.8, 38.9 |
| the same, user time of the whole process (s) | 1403, 1406 | 231, 234 |

The four runs ran in turn on an otherwise idle machine, 20 candidates drawn around the design
point at all 23 corners, eight processes at once. Every run gave every figure.

A batch deck of 20 candidates at x_ff_wcs_hot_high_iref_high, run alone with
`/usr/bin/time -v ngspice -b`, took 10.4 s of wall time and 17.0 s of user time on two threads,
and 10.5 s and 10.3 s on one. The second thread adds CPU time and saves no wall time.
tests/test_simulate.py runs the design point at tt, ss_cold and x_ff_wcs_hot_high_iref_high and
compares every figure with those that the runs on two threads printed (tests/cases/one_thread),
within 0.01 dB, 0.01 deg and 0.1 %. Every figure came out the same to the printed digit.

## Where a hot crossing spends its time

A copy of the batch deck of 20 candidates at x_ff_wcs_hot_low_iref_high, with a `shell` time
stamp before each bench and analysis, ran alone on one thread. It took 14.5 s.

| Part | Time for 20 candidates (s) |
|---|---|
| reset, two for each candidate | 2.87 |
| noise | 2.45 |
| sp, 0.1 to 20 GHz (stability) | 2.37 |
| ac | 2.32 |
| op | 1.97 |
| sp, 0.5 to 3 GHz (band) | 1.96 |
| wrdata of both sp sweeps | 0.28 |
| the rest | 0.3 |

Each of the five analyses of a candidate solves the DC operating point again, and that solve is
most of each analysis's time. The op bench of one candidate needed 372 Newton iterations at
x_ff_wcs_hot_low_iref_high (`rusage` after `op`, 0.12 s), 157 at tt, 161 at ss_cold and 60 at
x_ff_bcs_cold_low_iref_low, where it took 0.02 s. In the batch logs of 20 candidates, ngspice
fell back to dynamic gmin stepping in every analysis at 19 of the 23 corners and printed "The
temperature limiting function received NaN" from the npn13G2 model at those corners. The direct
Newton solve fails there after its 100 iterations. Only the fast cold crossings with best-case
passives solve directly for most candidates. At the hot crossings with worst-case passives, the
gmin steps themselves take about 270 iterations, against about 60 at tt. A lone npn13G2 shows
the same NaN at VBE 0.85 V and 85 C, and with all its terminals at 0 V at 27 C, but not at -40 C
or 0 C. These are properties of the kit's model in this ngspice, so the decks keep their
analyses and the design keeps its dummies.

What was tried on the decks, and not kept:

- A `.nodeset` of every node at the solved operating point. The direct solve still failed
  (281 iterations in all), because the NaN comes from the model and not from the start.
- `.option noopiter`, which skips the direct solve. The op took 271 iterations instead of 372,
  and the whole batch at x_ff_wcs_hot_high_iref_high took 0.95 of the time (medians of three runs
  of each, in turn, 13.1 s and 13.8 s). At the cold corners, where the direct solve converges in
  60 iterations, it would force gmin stepping, and the option would change the decks that
  signoff also runs.
- `.option itl1=25`, which fails the direct solve sooner. Six corners of 20 candidates took 20.1 s
  instead of 16.0 s.

The log is small beside the waves. Generation 0 of the search at every corner wrote 9.5 MB of
batch logs and 619 MB of waves at 23 corners, most of it noise.raw, which holds 1061 vectors at 51
points (1.3 MB for each candidate and corner) because astavi.noise checks that the devices add up
to the total. The refinement now deletes the waves of a batch whose runs all gave every figure,
and keeps them where a run has a problem. The vmax warnings that fill the logs of the hot
crossings are the subject of the document "rppd voltages of balun_lna against vmax".

A candidate's figures also depend a little on the batch that it runs in, which is a listed miss
of tests/test_simulate.py. Where a size differs between the candidates of a batch, the resistor
lengths are exact expressions of it and each mirror array is one instance with m. A point that
runs alone gets lengths rounded to 1 nm and repeated instances, as the netlist that signoff reads.
The first sizing's point scored -1.0185 alone and -1.0190 in a batch of 20, and its S11 at
x_ss_cold_iref_high moved by 0.005 dB.

## The refinement

All three runs refined the first sizing's point (build/balun_lna/first.toml of `make first`) with
the seed, budget and population of the specification's `[refine]`, eight processes at once.

| Search | ngspice threads | Search time in the report (s) | Whole command (s) | Runs of a candidate at a corner | Score at every corner |
|---|---|---|---|---|---|
| at every corner, `astavi refine ... --jobs 8` at commit c36f564 | 2 | 3131 | 3196 | 7360 | 0.0158 |
| the same with `set num_threads=1` added to its init file | 1 | 635 | 648 | 7360 | 0.0158 |
| working set, `make refine-bench` | 1 | 282 | 294 | 2755 | 0.0204 |

The whole command's time is the elapsed time of `/usr/bin/time -v`, which includes the final runs
at every corner with and without the wiring allowance. The first two runs gave the same sizes and
the same figures as the report of the refinement that wrote the design point (the document
"Refinement of balun_lna"), which took 1047 s on the machine of an earlier day. While the run on
two threads went, short test runs and one study process shared the machine for a few minutes, so
its time is a little long. The other two ran alone.

One thread gives 4.9 times the speed of the search at every corner, and the working set a further
2.3 times, 11 times in all, with 320 candidates in each. The working-set search ran 8 corners a
generation, checked 3 candidates at every corner after generations 4, 8, 12 and 15, and no corner
joined the set after the first point. Its refined point scores 0.0204 at every corner against
0.0158. It is worse than the other at the worst corner of gain (14.54 dB against 15.12 dB with
the wiring allowance, at x_ss_wcs_hot_low_iref_low), of the phase imbalance (2.72 against 2.55
deg), of stability (1.274 against 1.282) and of VCE (0.639 against 0.617 V), because the score is
the least normalised margin. Its binding rows are the supply current at ff_hot (9.046 mA) and NF
at ff_hot_low (4.403 dB), and it gave gain margin for them. The side-by-side tables are in the
last section of "Refinement of balun_lna", and the full report of the working-set search is the
document "Refinement of balun_lna by the working-set search". Its point was not written into the
design point, which stays the one that signoff runs.
