Design review of balun_lna
==========================

The plan of balun_lna went through a design review before design work, and its findings R1 to
R11 changed it. A second reading of the plan found the cases C1 and C2, and a review of the landed
project in a clean clone with an empty HOME found D1 to D4. B1 comes from the review of a
cascoded reference, which was not built, and B2 to B5 from one reviewer of the bias that was
built. That reviewer got only the
specification and the changed plan, rebuilt the block from the plan's sizes of the first sizing's
point, and ran op, ac, noise, stability, power-up, supply-sweep, mismatch and on-chip source
probes at the corners. That reviewer found no blocker, and found that no bias loop has a state
without current (the power-up transients at ss_cold, ff_hot and a cold fast crossing settle on the
operating point with iref first and with vdd first) and that the new bias devices add less than
4e-6 dB of noise figure. E1 to E16 come from one reviewer of the refinement's search at a working
set of corners, who got only the specification and the changed plan (The tool), read both, reasoned
with a small numerical model of its own and ran no ngspice. F1 to F9 come from one reviewer of the
plan's Layout section as changed for the whole block, who got only the specification and that
changed plan, read both, read the kit's Magic extraction file, its KLayout LVS and DRC decks and its
layout-rule and process documents, and ran small ngspice probes with the kit's MOS and HBT models
and ideal passives. This table gives each finding in short, its
severity, the fix or the reason for none, and the test or run that now covers it. Where nothing
covers it yet, the row names the pending row of ``signoff/pending`` that holds it open. A finding
on the refinement's own search that was not built says Open and is held in the pending row
astavi:sizing:refine.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first stage gains 3.3 to 4.2, not 6, once the inverter's output resistance and the
       real balun load are counted.
     - serious
     - RF follows from the match, and the gain is taken with ro and every load on the inverter
       output.
     - tests/test_equations.py compares the feedback inverter's input resistance, gain,
       matched RF and matched gain (astavi/equations.py) with a hand calculation each and with
       ngspice runs of the same circuit with 206 ohm and 100 ohm loads, within 0.5 % with ideal
       elements, and with sg13_lv_nmos and sg13_lv_pmos at tt within 1 % at 100 MHz and 0.3 dB
       of S11 at 3 GHz. ``astavi size specs/balun_lna.toml`` takes RF from the match with ro and
       both arms' input admittances (215 ohm), and its inverter gain at tt is 2.95 at 3 GHz in
       the model and 2.97 in ngspice (doc/first_sizing.md, ``make first-doc``).
   * - R2
     - Source followers strong enough for the gain break the 10 mA row.
     - blocker
     - Each side has an NMOS common-source buffer, AC-coupled from its collector, with an rppd
       drain load. The netlister draws the buffers so (tests/test_netlist.py).
     - The ac and sp benches give the gain at all 24 corners in ``signoff run``, least 17.62 dB at
       x_ss_wcs_passives_bcs_hot_low_iref_low on the schematic (doc/spec_corners.md), and 15.12 dB at
       x_ss_wcs_hot_low_iref_low at the refined point with the wiring allowance of the refinement
       (doc/refine.md). tests/test_benches.py
       finds the .ac and .sp gains equal within 0.01 dB at 3 GHz at tt. The first sizing's report
       gives the gain at tt, ss_cold and ff_hot_low with 30 fF on each collector and each buffer
       gate (least 15.58 dB at ff_hot_low) beside the model and ngspice on the schematic (18.62
       and 17.78 dB there, doc/first_sizing.md). The tran bench gives the transient gain at all
       24 corners in ``signoff run``, least 14.38 dB at x_ss_wcs_passives_bcs_hot_low_iref_low
       (doc/transient_corners.md).
   * - R3
     - The noise budget left out the balun's shot noise, RC and the load ports.
     - serious
     - The noise is taken per device from .noise, and the inverter carries most of the current.
     - The noise bench (benches/noise.sp) runs at all 24 corners in ``signoff run`` and prints
       the largest devices and arrays at 3 GHz by name (astavi/noise.py). On the schematic the
       worst noise figure is 4.57 dB at x_ss_wcs_passives_bcs_hot_low_iref_low, over the 4.5 dB
       limit (doc/spec_corners.md), and 4.426 dB at ff_hot_low at the refined point with
       the wiring allowance of the refinement (doc/refine.md). At tt RF (17.1 %), the inverter
       PMOS (16.1 %) and the inverter NMOS (10.8 %) are the largest parts of the output noise
       power after the source (40.9 %), and the CE arm adds 6.3 %
       (post.log and noise.raw of the noise bench at tt in the ``signoff run`` that wrote
       doc/spec_corners.md, with the units of each device summed).
       tests/test_noise.py compares the method with a hand calculation of a 50 ohm source, a
       50 ohm series resistor and a 50 ohm load (F = 6) at 27 C and 85 C within 0.02 dB. The first sizing's
       report puts the shares of its noise network beside those of the noise bench at tt,
       ss_cold and ff_hot_low (at tt RF 19.1 and 18.4 %, the inverter PMOS 17.2 and 16.6 %, the CE
       arm 4.2 and 6.0 %, model and ngspice, doc/first_sizing.md), and tests/test_equations.py
       compares the network and the inverter's closed-form noise factor with ngspice .noise.
   * - R4
     - S11 at 3 GHz is bounded by the inverter's gate capacitance, and ss_cold is tightest.
     - blocker
     - S11, gain, noise and current are solved together. ``astavi refine`` scores S11 at every
       corner, the crossings included, 1 dB inside its limit, with 20 fF of wiring on the input,
       30 fF on each collector and 30 fF on each buffer gate, and a candidate that misses any
       other row ranks below every candidate that meets them all.
     - ``astavi refine specs/balun_lna.toml`` wrote the design point from the first sizing in 320
       candidate evaluations (doc/refine.md). With the wiring allowance it meets every row of the
       op, ac, sp and noise benches at all 23 corners, and S11 is -11.30 dB at
       x_ss_cold_iref_high, which holds the 1 dB aim with 0.30 dB to spare. On the bare schematic
       the refinement's own runs give S11 of -11.58 dB there, and ``signoff run`` measures S11 at
       all 24 corners with the sp bench (doc/spec_corners.md). The first point scored -1.0190,
       under the -1 of a candidate that misses a row's own limit, and the refined point 0.0158
       (doc/refine.md). tests/test_equations.py compares the
       S11 of the loaded inverter at 3 GHz with ngspice within 0.3 dB, and
       tests/test_simulate.py compares the batch runs with each point run alone (S11 within
       0.02 dB).
   * - R5
     - VBE-copied arm currents differ by about 13 % sigma, and the old CB reference had no
       headroom.
     - blocker
     - Both emitter currents are forced by NMOS sinks of 14 mirror units each, copies of the
       reference diode. Every matched device is an array of repeated units.
     - The op bench prints the CE to CB current ratio at every corner (doc/op_corners.md, 0.9885
       to 0.9990), and tests/test_op.py checks it and the pick of the larger VCE against unequal
       sinks (one arm at three quarters of the other's units, in both orders). ``signoff run``
       runs the sp bench over the 40 fixed-seed mismatch samples at tt. On the schematic the
       worst gain imbalance is 0.42 dB (sample 10) and the worst phase imbalance 2.88 degrees
       (sample 10), against 0.37 dB and 2.2 degrees in the probe with ideal bias sources
       (doc/spec_corners.md, Table 2).
   * - R6
     - With forced currents, a CB arm at half its area moves the imbalance only 0.33 to 0.44 dB.
     - serious
     - The planted fault takes the CB arm to 2 of its 8 units. Every array size is its own
       field of the design point.
     - tests/test_netlist.py changes cb_units alone. The fault cb_emitter_area
       (tests/faults/cb_emitter_area.patch, 2 of 8 units) fails spec:gain_imbalance at all 24
       corners in ``signoff run``, 0.90 to 1.83 dB (worst at x_ss_cold_iref_high). The half-area
       case (tests/misses/cb_half_area.patch, 4 of 8 units) was a listed miss of the
       gain-imbalance row at the earlier design point. At the refined point ``make patched-runs``
       finds that the row catches it at 6 of the 23 corners (0.56 dB at
       x_ss_wcs_hot_low_iref_low), the phase-imbalance row at 9 (6.08 degrees at
       x_ss_wcs_hot_low_iref_low) and the mismatch rows in 7 and 8 of their 40 samples (0.61 dB
       and 5.57 degrees in their worst samples, doc/patched_runs.md). tests/test_benches.py
       checks that the gain-imbalance row catches it. The design is not weakened to catch it.
   * - R7
     - signoff runs each bench in its own folder, so the transient bench never sees the .ac and
       .sp gains.
     - serious
     - The tran deck runs .ac, .sp and the transient sines in one control block on one circuit
       with three 50 ohm ports, and its post script (astavi/tran.py) prints the three gains at
       0.5, 1.5 and 3 GHz and their largest spread.
     - ``signoff run`` runs the tran bench at all 24 corners. The largest spread is 0.0052 dB at
       ss_cold and the least transient gain 14.38 dB at x_ss_wcs_passives_bcs_hot_low_iref_low
       (doc/transient_corners.md). tests/test_tran.py runs the same deck on a resistive divider
       and holds the .ac, .sp and transient gains within 0.005 dB of a nodal analysis of the
       divider with its DC blocks and ports (0.0002 dB at most in its run), checks each figure just past its limit (spread
       0.21 dB, gain 13.99 dB) and refuses missing, empty, truncated, uneven and unsettled
       waveforms. tests/test_benches.py finds the tran bench's .ac gain at 3 GHz within 0.005 dB
       of the ac bench at tt.
   * - R8
     - The wrapped phase formula gives the same value with the outputs exchanged.
     - serious
     - The sp measurement applies the polarity rule first. The design point names the arm of
       each output in ``[ports]``, so a patch can swap them.
     - tests/test_netlist.py swaps the ports in the netlist. astavi/rf.py reads the phase of
       S21 - S31 at 0.5 GHz and reports 180 degrees when it is more than 90 degrees from zero.
       tests/test_rf.py gives 180 degrees with S21 and S31 exchanged, and tests the rule at 89 and
       91 degrees. tests/test_benches.py swaps the ports in the design point and reads 180 degrees
       at tt. The fault output_swap (tests/faults/output_swap.patch) fails
       spec:phase_imbalance at all 24 corners in ``signoff run``, with 180 degrees at each.
   * - R9
     - In a batch, a candidate that fails shifts the figures of the ones after it.
     - serious
     - Every figure is tagged with its candidate and corner: each candidate's part of the batch
       log lies between markers that name it, and each writes its sp and noise data into a
       folder of its own. A candidate that stops ngspice fails alone, and the candidates after
       it run again in a new process. A missing, duplicated, non-finite or out-of-range figure
       leaves the candidate without a score, which counts as the worst, and ``astavi refine``
       exits non-zero when its final point lacks any figure.
     - tests/test_simulate.py runs a batch of three with a middle candidate of negative inverter
       width, which stops ngspice: the first and third keep the figures that each gives alone
       (within 0.02 dB), the middle one scores the worst and is never picked. A stand-in for
       ngspice that cuts the log inside the second of three candidates (tests/cases) makes
       ``astavi simulate`` run the third again and exit 1. An empty log and a garbled log (a
       figure printed twice, a malformed number, an infinite gain) fail every figure that they
       touch and exit 1. tests/test_refine.py picks the best score with NaN first and last, and
       runs ``astavi refine`` with the final runs' idd_ma taken out, which exits 1.
   * - R10
     - A mirror error in one arm moves the supply current too little to reach the 10 mA row.
     - serious
     - The planted fault halves the reference diode (2 units to 1), which doubles every branch.
     - The fault mirror_ratio in signoff/balun_lna.toml fails spec:supply_current after
       extraction at all 24 corners in the ``signoff run`` of this design point, with 11.26 to
       15.89 mA over the corners and the most at ff_hot.
   * - R11
     - An objective over every row runs the transients for every candidate, about a day.
     - serious
     - The refinement uses op, sp, ac and noise only, and the transients run on the last few
       candidates.
     - ``astavi refine`` runs only the op, ac, sp and noise benches, each generation as one
       ngspice process for each corner, and its report (doc/refine.md) gives the candidates and
       the wall time of every generation. ``make bench-simulate`` times 48 candidates at three
       corners as one batch for each corner and as one process for each candidate: the batch
       takes 21.0 s and one process a candidate 52.8 s, a ratio of 2.51, measured at the design
       point before the bias change (doc/bench_simulate.md). The tran and twotone benches run in
       ``signoff run`` on the design point, at every corner,
       and not inside the refinement. At tt the tran bench takes about 20 s and the twotone
       bench about 80 s for one corner, against a few seconds for the op, ac, sp and noise
       benches of one candidate in a batch.
   * - C1
     - The PMOS mirror that fed the base replica had about 20 mV of VSD at ss_cold, so the bases
       and emitters sag and the sinks leave saturation.
     - serious
     - The replica and its PMOS mirror are replaced by an rppd of 5 kohm from vdd to the
       decoupled base node, so the emitters sit at vdd minus VBE.
     - ``make studies`` runs studies/base_bias_headroom.sp at ss_cold. The plan's scheme gives a
       PMOS VSD of 0.10 V against a VDSAT of 0.19 V, a replica current of 12.2 uA instead of
       18 uA, and emitters at 0.147 V, 19 mV above the sink VDSAT. The rppd gives emitters at
       0.245 V and 7 % more sink current. The op bench gives emitters at 0.232 V (CE) and
       0.239 V (CB) against a sink VDSAT of 0.128 V at ss_cold (doc/op_corners.md).
   * - C2
     - The corners never cross a high reference current with the low supply, and a crossing run
       only with the op bench cannot see an S11 miss.
     - serious
     - signoff/balun_lna.toml adds the crossings of the ranges (ss with bcs passives, ff with wcs
       passives, ss hot, ff cold, each at both supply ends and both reference ends) and ss_cold
       with iref_scale 1.1 as corners of its own, so every bench runs there.
     - The op bench at all 18 crossings (doc/op_corners.md). At ss_cold with iref_scale 1.1 the
       inverter output is 0.315 V against an NMOS VDSAT of 0.214 V, and the supply current stays
       at or under 9.01 mA at the crossings. ``make study-table`` runs the small-signal study on
       the schematic at all 24 corners (doc/study_corners.md). ``signoff run`` runs the sp, ac and noise benches at every crossing
       (doc/spec_corners.md). At the first point of the
       earlier review S11 missed at two crossings (-9.50 dB at x_ss_cold_iref_high and -9.96 dB
       at x_ss_wcs_hot_low_iref_high). ``astavi refine`` scores every crossing, and at the point
       that it wrote the worst S11 on the schematic is -11.58 dB at x_ss_cold_iref_high, with
       every row met at every crossing.
   * - D1
     - On a machine whose ``python3`` is 3.13, ``python3 -m venv`` installs no setuptools, so
       tests/test_packaging.py stops with ModuleNotFoundError and .ci/run stops at ``make test``.
     - serious
     - The test tools of pyproject.toml list setuptools, and the README names Python 3.11 and
       3.13.
     - ``test_the_package_declares_what_it_imports`` reads every import line of the package, the
       benches, the studies and the tests (the scripts that the tests run included) and fails on
       a module whose distribution is not declared. .ci/run passed on a clean clone with
       ``python3`` at 3.13 and at 3.11.
   * - D2
     - Every bench set ``.param iref_nom=50u`` itself, so a design point at 60 uA gave exactly the
       figures of the one at 50 uA in every row.
     - serious
     - ``astavi netlist`` writes the point's ``iref_ua`` as ``.param iref_nom`` into
       build/netlist/balun_lna.params.spice, which signoff includes in every bench through
       ``[spice]``. The benches carry no reference current, and the refinement's batch decks, the
       first sizing, ``astavi.study`` and ``make study-spread`` take the same field.
     - ``test_reference_current_comes_from_the_design_point``: at 40 uA the op bench's
       reference branch reads 40.0000 uA at tt and the supply current falls from 7.596 to
       6.313 mA. ``test_batch_takes_each_candidates_reference_current`` runs 50 and 40 uA in one
       batch. A point without ``iref_ua`` writes no netlist. The mirror-ratio hand check at 40 uA
       (tests/test_op.py) reads 6.313 mA against 5.885 mA from the ratios, within its 10 %
       bound. The buffer copy's excess grows as the current falls (7.6 % at 50 uA and
       13.7 % at 40 uA), and the feed's stays small (-1.9 and -0.4 %). On a patched copy,
       ``iref_ua`` a fifth up is caught by supply_current (10.48 mA at ff_hot, 3 of the 23
       corners outside, doc/patched_runs.md).
   * - D3
     - Of the fault draw with seed 77813, RF 300 to 360 ohm and r_base_ce 20 to 2 kohm were hidden
       by the open S11 row on the schematic, and iref_ua 50 to 60 was never simulated.
     - serious
     - S11 is met on the schematic at the refined point, and the reference current reaches the
       benches (D2). The three are patches of tests/draw/, carried over to the refined point.
     - ``make patched-runs`` (doc/patched_runs.md): RF a fifth up (235 to 282 ohm) is caught by
       s11 (-9.93 dB at x_ss_cold_iref_high), iref_ua 50 to 60 uA by supply_current.
       r_base_ce 20 to 2 kohm is caught by no row, because the block stays inside the
       specification (S11 -11.44 dB against -11.58 dB unpatched). It stays in the pending row
       astavi:draw:77813.
   * - D4
     - The patches carried three lines of context from the design point, so a change of RF or of
       the sink units made five of them fail to apply or apply with fuzz.
     - serious
     - tests/make_patches.py writes every patch of tests/faults/, tests/draw/ and tests/misses/
       from the table tests/patches.toml, whose rows name a field and a new value or a factor on
       the present one (``make patches``). Each header says that the patch is generated.
     - tests/test_patches.py: every committed patch equals the generator's output and applies
       without fuzz, and on a copy whose RF and sink units are changed the regenerated patches
       all apply. A missing, repeated or unchanged field and a garbled table are refused with
       nothing written.
   * - B1
     - A cascoded reference stacks two diodes at the iref port, which then sits at 0.90 V at
       ss_cold, and a PMOS mirror source fed from vdd delivers only 87 to 90 % of its current
       there. The benches feed iref from an ideal source, so no row shows it.
     - blocker
     - The reference stays at one VGS. The NMOS feed has a cascode of one mirror unit whose gate
       sits on two stacked mirror-unit diodes fed from vdd through a 25 kohm rppd, and the
       inverter mirror diode has a device of its own size above it with its gate at vdd. The
       PMOS mirror unit is 8 um / 1 um on two fingers. The op bench prints ``iref_headroom_v``,
       and the project's row ``iref_headroom`` of signoff/balun_lna.toml holds it at 0.3 V or
       more. The refinement scores the same row.
     - ``signoff run`` gives at least 0.639 V of headroom at x_ss_bcs_cold_low_iref_high on the
       schematic (doc/spec_corners.md). ``make study-spread`` runs the op, ac, sp and noise
       benches with iref from a 1:1 PMOS mirror of eight PMOS units fed from vdd at ss_cold,
       ff_hot and x_ss_wcs_hot_low_iref_low. It delivers 1.011 to 1.036 times its set current,
       and with the wiring allowance the gain at x_ss_wcs_hot_low_iref_low is 15.92 dB against
       15.78 dB with the ideal source (doc/current_spread.md). tests/test_refine.py and
       tests/test_optable.py check the row and the figure just past the limit and without the
       figure, and tests/test_op.py compares the cascode gate at tt with a hand calculation of
       two stacked VGS (0.717 V against 0.734 V in the op bench).
   * - B2
     - The review of the changed plan found that the device above the inverter mirror diode is
       not in triode at most corners, as the plan said. In the reviewer's op runs it is
       saturated at 11 of the 23 corners, every slow corner among them (0.219 V over VDSAT at
       ss_cold), and works as a follower from vdd there. It still narrows the spread, from 1.61
       to 1.48 in those runs.
     - minor
     - The README and the sizing model describe it as a cascode at the slow and low-supply
       corners and a triode device at the fast corners with the high supply.
     - ``make study-spread`` prints its VDS over VDSAT at ss_cold, ff_hot_low and the nine
       high-reference crossings. It is in triode at 5 of these 11 corners, and without it the
       spread at the design point is 1.607 against 1.484 (doc/current_spread.md). The
       refinement does not see which state it is in.
   * - B3
     - The inverter mirror diode keeps little VDS over VDSAT at the slow, high-reference
       corners (80 mV at the first sizing's point, 62 mV in the worst of the reviewer's 40 mismatch
       samples), and more inverter current eats it. Only the supply row guards it.
     - minor
     - Not built. The saturation check of the study names any bias device under its VDSAT.
     - At the design point it keeps 86 mV at x_ss_bcs_cold_low_iref_high (doc/current_spread.md).
       The refinement does not score it, which stays open in the pending row
       astavi:sizing:refine.
   * - B4
     - The supply current at ff_hot spreads over mismatch (0.235 mA sigma in the reviewer's 40
       samples of the first sizing's point), mostly from the single-finger inverter mirror diode. The
       first refinement on the new bias spent the current up to 9.59 mA at ff_hot, and over
       40 samples its supply current reached 10.10 mA (0.254 mA sigma, ``signoff sim
       signoff/balun_lna.toml op --corner ff_hot --schematic --samples 40`` on that point, whose
       documents were written over by the second refinement).
     - serious
     - ``astavi refine`` aims the supply current at 9.25 mA, which keeps 0.75 mA (three sigma)
       for mismatch (``supply_margin_ma`` of the specification's ``[refine]``), and the
       refinement was run again with it.
     - The design point draws 9.21 mA at ff_hot (doc/spec_corners.md), and
       ``test_supply_current_holds_over_mismatch_at_ff_hot`` (tests/test_op.py) runs the op bench
       over the 40 fixed-seed samples at ff_hot, 8.81 to 9.99 mA (0.280 mA sigma) at this point.
   * - B5
     - The supply current still spreads 1.48 from ss_cold to ff_hot against 1.22 from the
       reference. The stack that biases the feed cascode carries 10 uA at ss_cold and 29 uA at
       ff_hot, so the feed copies 0.951 of its share at ss_cold, and the plain buffer mirror
       diode and the emitter sinks move most.
     - minor
     - Not built. The emitter sinks keep too little VDS at ss_cold for a cascode.
     - ``make study-spread`` gives 1.484 at the design point, with the emitter sinks at 1.255
       and the buffer copy at 1.150 (doc/current_spread.md). It stays open in the pending row
       astavi:sizing:refine.

   * - E1
     - The plan did not say whether the search scores with the wiring allowance. Without it, the
       tightest rows are not those of the allowance, and the refined point can miss NF once the
       wiring is added.
     - serious
     - Every candidate, every full check and the first of the final runs carry the allowance of
       ``[sizing]``. The run without it is for the report. A missed row is printed and listed in the
       report, and the command's exit code still says only whether a figure is missing.
     - The report of ``make refine-bench`` (doc/refine_working_set.md) names the allowance and gives
       the worst corner of each row with and without it.
   * - E2
     - The transient, mismatch and two-tone rows never run in the search, and the search can shrink
       matched devices, which costs mismatch margin unseen.
     - serious
     - Not built. signoff judges those rows on the design point, which this work did not change.
     - Open. signoff run on the design point in CI.
   * - E3
     - One candidate that stops ngspice could spoil the rest of its corner's batch.
     - serious
     - Already in the runner: a candidate that stops ngspice fails alone, and the candidates after
       it run again in a new process.
     - ``test_stop_inside_a_candidate_runs_the_rest_again`` (tests/test_simulate.py).
   * - E4
     - The batch deck with alterparam may not be the circuit of the netlist.
     - serious
     - Confirmed in part. Where a size differs between the candidates, resistor lengths are exact
       expressions and mirror arrays one instance with m, while a point alone gets lengths rounded
       to 1 nm and repeated instances. The final runs of the refined point run it alone, as the
       netlist that signoff reads. The batch is not changed.
     - Listed miss ``test_figures_of_a_point_do_not_depend_on_its_batch`` (tests/test_simulate.py).
       The first sizing's point scored -1.0185 alone and -1.0190 in a batch.
   * - E5
     - An init file that holds only the thread setting would drop the kit's OSDI models.
     - serious
     - The init file is the kit's file with ``set num_threads=1`` after it (astavi.kit.init_file).
     - ``test_init_file_keeps_ngspice_on_one_thread`` and
       ``test_one_thread_keeps_the_figures_of_two_threads`` (tests/test_simulate.py), every figure
       of three corners equal to the two-thread runs.
   * - E6
     - The specification holds 6 corners and the configuration 23, and the worst figures sit at the
       crossings.
     - serious
     - Already so: the refinement reads the corners of signoff/balun_lna.toml and prints their
       count, and a working set larger than them is refused.
     - ``test_a_working_set_larger_than_the_corners_is_refused`` (tests/test_refine.py).
   * - E7
     - The cap on the set could drop the only worst corner of a loose row.
     - minor
     - A full set keeps the bounding corners of the best candidate checked so far first, then fills
       by least margin. Every candidate is scored again from its stored runs after each check.
     - ``test_a_full_set_keeps_the_worst_corner_of_each_row_of_the_best_candidate``
       (tests/test_refine.py).
   * - E8
     - Only the worst corner of a row joins, so a near tie stays unwatched, and a corner found at
       the last check can only cause a fallback.
     - minor
     - Not built.
     - Open.
   * - E9
     - A full check could run again candidates that an earlier check ran at every corner.
     - minor
     - A full check runs the best candidates that no check has run yet.
     - ``test_a_full_check_runs_only_candidates_not_yet_checked`` (tests/test_refine.py).
   * - E10
     - The final choice settles near ties by one row only, and a point that misses a row is still
       written.
     - minor
     - Not built. The report gives the misses of the refined point.
     - Open.
   * - E11
     - A corner where no candidate converges gives every candidate the worst score, and the search
       loses its signal.
     - minor
     - Not built. A missing figure scores as the worst margin (R9).
     - Open.
   * - E12
     - The budget counts candidates, not runs or time, and a small set leaves cores idle.
     - minor
     - The report counts the runs of a candidate at a corner, and doc/bench_simulate.md gives the
       measured times. Splitting a corner's batch was not built.
     - doc/bench_simulate.md (The refinement).
   * - E13
     - 15 generations of 20 are short for ten sizes, so the seed can move the result as much as the
       parasitics that the closing loop tracks.
     - serious
     - Not built. For the closing loop on extracted parasitics.
     - Open.
   * - E14
     - Parasitics added as fixed capacitors go stale when the search moves the sizes far.
     - serious
     - Not built. For the closing loop on extracted parasitics.
     - Open.
   * - E15
     - Deleting the waves of complete batches could lose the waves of the refined point.
     - minor
     - The final runs of the refined point run outside the search's batches and keep their waves.
       Only the search's complete batches lose theirs.
     - ``test_waves_are_dropped_only_when_every_run_is_complete`` (tests/test_refine.py).
   * - E16
     - The normalisation of the margins was not stated.
     - minor
     - The report states it: each margin is divided by the size of its limit.
     - The report of ``astavi refine``.

   * - F1
     - balun_core is placed turned by 270 degrees. The kit's KLayout LVS reads an npn13G2's emitter
       width from its x-extent and its length from its y-extent, so every turned unit extracts with
       we and le exchanged, and klayout-pex, which runs that LVS first, would stop.
     - blocker
     - Open. signoff's Magic and netgen LVS matches the turned units. The kit's KLayout LVS needs a
       balun_core drawn with its axis horizontal and its units unturned, which is held in the
       pending row astavi:extraction:kpex.
     - ``test_npn13g2_units_keep_an_orientation_that_the_kits_lvs_reads`` (tests/test_layout_block.py),
       a listed miss.
   * - F2
     - The bias reaches the inverter and the buffers as gate voltages over rails that carry current.
       One mV between a diode's source and its copy's moves the copy's current by 0.84 % (probe),
       and the margins of the supply-current, gain-imbalance and noise rows leave a few mV.
     - blocker
     - The rails carry TopMetal1 over their Metal3 (18 against 88 mOhm per square), joined every
       20 um where no other wire crosses. No Kelvin return or diode beside each copy is drawn, and
       the extraction without wire resistance does not show the drops. Open in the pending row
       astavi:extraction:rc.
     - None yet.
   * - F3
     - The CE emitter's AC ground runs through the vss plates of Cb and their straps. 1 ohm there
       gives 0.085 dB of gain imbalance and 3 ohm 0.27 dB (probe).
     - serious
     - Each column of the vss capacitor rows has a 10 um Metal5 strap to the inner vss rail, and
       the rail carries TopMetal1. Magic's resistance extraction of an earlier drawing, with 4 um
       straps and no overlay, gave 3.3 ohm from the vss port to those plates. The strap is not tied
       to the inverter's and the sinks' ground apart from the rails. Open in astavi:extraction:rc.
     - None yet.
   * - F4
     - The collector nets inside balun_core are neither mirror images nor checked: each Metal5
       collector track crosses the other arm's lower wiring. 1 fF more on one collector costs
       0.054 dB and 0.19 degrees at 3 GHz (probe).
     - serious
     - None in this change. The block's layout check compares the output paths outside
       balun_core only. signoff's extraction gives both collectors' capacitances, which
       doc/spec_corners.md lists beside the refinement's allowance.
     - ``make spec-table`` after ``signoff run``.
   * - F5
     - At 3 GHz both plates of Cg and of each buffer coupling capacitor are one RF node, so the
       plate orientation saves nothing there, and the refinement's allowances do not count the
       bottom plates (about 14 fF for 2 pF and 62 fF for 10 pF).
     - serious
     - The netlist and the block's document (doc/balun_lna.md) state the orientation as a choice
       of wiring (one Metal5 plane for each net that six or seven capacitors share). The extracted
       capacitance of every signal net stands beside the allowance in doc/spec_corners.md; the
       refinement that closes on the extracted capacitances follows this change.
     - ``make spec-table`` after ``signoff run``.
   * - F6
     - Well ties outside the guard ring are not planned, and the kit's default deck checks only
       LU.b (NMOS to a p-tap within 20 um).
     - minor
     - Every transistor row and both inverter transistors have a tap strip beside them, an n-tap in
       the NWell of the PMOS row and the inverter's PMOS, within 5 um of every device.
     - ``signoff run`` (drc with the kit's default deck). The maximal deck is not run.
   * - F7
     - The current-density check looks at widths only, while each Via1 to Via4 cut carries at most
       0.4 mA.
     - minor
     - The wire tables give the via cuts of the inverter's straps and vdd bridge, the buffers'
       straps and the drain loads, and the check compares them with the per-cut limits.
     - ``make check-current``; tests/test_current.py.
   * - F8
     - A guard ring of several ptap1 cells may fail the kit's KLayout LVS, which merges it into one
       tap and compares its area and perimeter.
     - minor
     - Open with F1 in astavi:extraction:kpex.
     - None yet.
   * - F9
     - No vdd to vss decoupling is drawn, and an extraction without inductance judges stability
       against an ideal supply at the label.
     - minor
     - Open. No decoupling capacitor and no bench with supply inductance.
     - None yet.
   * - G1
     - After extraction, gain 13.74 dB at 3 GHz with slow transistors against fast passives, a
       crossing that no corner held.
     - minor
     - Corner added; emitter sinks 12 to 14 units, rc 944 to 809 ohm.
     - ``signoff run``: 14.38 dB.

Other findings
--------------

Before the bias change, the supply current of the design point spread from 5.629 mA at ss_cold
to 9.799 mA at ff_hot (doc/refine_before_bias.md), a ratio of 1.74 against the 1.22 of the
reference currents alone. The bias change puts a cascode on the NMOS feed of the PMOS mirror and a
device with its gate at vdd above the inverter mirror diode, and it draws the PMOS mirror unit at
8 um / 1 um on two fingers instead of 2 um / 0.5 um. At the design point, on the new bias, the supply
current spreads from 6.21 mA at ss_cold to 9.21 mA at ff_hot (doc/op_corners.md), a ratio of 1.484
(doc/current_spread.md). At tt the op bench reads 7.596 mA against 7.356 mA from the reference
current times the drawn mirror ratios, within the 10 % bound of ``test_supply_current_matches_the_mirror_ratios``
(tests/test_op.py). ``make study-spread`` writes the study of the
spread on the new bias into doc/current_spread.md. The spread stays open in the pending row
astavi:sizing:refine.

The extracted balun_core takes 0.8 dB of gain at 3 GHz and adds 0.18 to 0.27 degrees of phase
imbalance in ``make study-core`` (doc/balun_core.md). In that study the least gain with the
extracted core at ff_hot_low is 18.37 dB, 4.37 dB above the specification, before the inverter,
the buffers and their wiring are drawn. The refinement's wiring allowance (30 fF on each
collector, against the 11 to 12 fF that ``make core-wiring`` finds in the core) leaves 15.12 dB at
x_ss_wcs_hot_low_iref_low at the refined point (doc/refine.md).

The transient benches found three limits of the simulation that the plan did not name. First,
ngspice's transient stops with "timestep too small" when the DC blocks on the outputs are 1 F, so
the tran and twotone benches use 1 nF DC blocks, which read 0.0016 dB under the ac bench at 3 GHz at
tt at the design point before the bias change (``test_tran_bench_agrees_with_the_ac_bench``).
Second, with 1 nF blocks an abrupt start of the two tones leaves the blocks an offset that decays
over about 100 ns. In the cubic hand check of tests/test_twotone.py, run before the change below, it
put a floor about 106 dB under the tones, read the third-order product at -55 dBm 1.2 dB high, and
pulled the intercept 0.17 dB under the hand value. The twotone bench now starts its tones on a
raised cosine over 10 ns, and the hand check holds its 0.1 dB bound. Third, above -30 dBm per tone
the CE emitter's DC level sags over about 1 us and its value depends on the time step without
converging between 20 and 2 ps, measured at the design point before the bias change
(doc/twotone_convergence.md, ``make study-twotone``). The twotone bench therefore stops at -30 dBm,
where the emitter level and the peak VCE agreed within 10 mV between steps of 10 and 2 ps in that
study. The cause of the step dependence was not found, and the peak VCE above -30 dBm stays open in
the pending row balun_lna:spec:vce_peak.

IIP3, a stretch row, is -24.71 to -20.19 dBm over the 24 corners on the schematic
(doc/spec_corners.md), 12 to 17 dB under the -8 dBm of the seed paper. Where the block
compresses first was not studied.
