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
