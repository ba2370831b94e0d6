Design review of balun_lna
==========================

The plan of balun_lna went through a design review before design work, and its findings R1 to
R11 changed it. A second reading of the plan found the cases C1 and C2, and a review of the landed
project in a clean clone with an empty HOME found D1 to D4. This table gives each finding in short, its
severity, the fix or the reason for none, and the test or run that now covers it. Where nothing
covers it yet, the row names the pending row of ``signoff/pending`` that holds it open.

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
       both arms' input admittances (225 ohm), and its inverter gain at tt is 3.11 at 3 GHz in
       the model and in ngspice (doc/first_sizing.md, ``make first-doc``).
   * - R2
     - Source followers strong enough for the gain break the 10 mA row.
     - blocker
     - Each side has an NMOS common-source buffer, AC-coupled from its collector, with an rppd
       drain load. The netlister draws the buffers so (tests/test_netlist.py).
     - The ac and sp benches give the gain at all 23 corners in ``signoff run``, least 17.65 dB at
       x_ss_wcs_hot_low_iref_low on the schematic (doc/spec_corners.md), and 14.29 dB there with the
       wiring allowance of the refinement (doc/refine.md). tests/test_benches.py
       finds the .ac and .sp gains equal within 0.01 dB at 3 GHz at tt. The first sizing's report
       gives the gain at tt, ss_cold and ff_hot_low with 30 fF on each collector and each buffer
       gate (least 15.67 dB at ff_hot_low) beside the model and ngspice on the schematic (18.91
       and 18.09 dB there, doc/first_sizing.md). The tran bench gives the transient gain at all
       23 corners in ``signoff run``, least 17.65 dB at x_ss_wcs_hot_low_iref_low
       (doc/transient_corners.md).
   * - R3
     - The noise budget left out the balun's shot noise, RC and the load ports.
     - serious
     - The noise is taken per device from .noise, and the inverter carries most of the current.
     - The noise bench (benches/noise.sp) runs at all 23 corners in ``signoff run`` and prints
       the largest devices and arrays at 3 GHz by name (astavi/noise.py). On the schematic the
       worst noise figure is 4.19 dB at x_ss_wcs_hot_low_iref_low (doc/spec_corners.md), and
       4.48 dB there with the wiring allowance of the refinement (doc/refine.md). At tt RF
       (17.6 %), the inverter PMOS (15.4 %) and the inverter NMOS (10.5 %) are the largest
       parts of the output noise power after the source (44.3 %), and the CE arm adds 5.5 %
       (``signoff sim signoff/balun_lna.toml noise --corner tt --schematic``, post.log of its run).
       tests/test_noise.py compares the method with a hand calculation of a 50 ohm source, a
       50 ohm series resistor and a 50 ohm load (F = 6) at 27 C and 85 C within 0.02 dB. The first sizing's
       report puts the shares of its noise network beside those of the noise bench at tt,
       ss_cold and ff_hot_low (at tt RF 18.4 and 17.8 %, the inverter PMOS 16.6 and 16.1 %, the CE
       arm 4.0 and 5.7 %, model and ngspice, doc/first_sizing.md), and tests/test_equations.py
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
       op, ac, sp and noise benches at all 23 corners, and S11 is -10.90 dB at
       x_ss_cold_iref_high, 0.10 dB short of the 1 dB aim. On the bare schematic the refinement's
       own runs give S11 of -11.26 dB there, and ``signoff run`` measures S11 at all 23 corners
       with the sp bench (doc/spec_corners.md). The first point scored -0.0741 (S11 of -10.26 dB
       with the wiring) and the refined point -0.0105. tests/test_equations.py compares the
       S11 of the loaded inverter at 3 GHz with ngspice within 0.3 dB, and
       tests/test_simulate.py compares the batch runs with each point run alone (S11 within
       0.02 dB).
   * - R5
     - VBE-copied arm currents differ by about 13 % sigma, and the old CB reference had no
       headroom.
     - blocker
     - Both emitter currents are forced by NMOS sinks of 12 mirror units each, copies of the
       reference diode. Every matched device is an array of repeated units.
     - The op bench prints the CE to CB current ratio at every corner (doc/op_corners.md, 0.990
       to 0.999), and tests/test_op.py checks it and the pick of the larger VCE against unequal
       sinks (one arm at three quarters of the other's units, in both orders). ``signoff run``
       runs the sp bench over the 40 fixed-seed mismatch samples at tt. On the schematic the
       worst gain imbalance is 0.440 dB (sample 7) and the worst phase imbalance 2.52 degrees
       (sample 10), against 0.37 dB and 2.2 degrees in the probe with ideal bias sources
       (doc/spec_corners.md, Table 2).
   * - R6
     - With forced currents, a CB arm at half its area moves the imbalance only 0.33 to 0.44 dB.
     - serious
     - The planted fault takes the CB arm to 2 of its 8 units. Every array size is its own
       field of the design point.
     - tests/test_netlist.py changes cb_units alone. The fault cb_emitter_area
       (tests/faults/cb_emitter_area.patch, 2 of 8 units) fails spec:gain_imbalance at all 23
       corners in ``signoff run``, 0.86 to 1.73 dB (worst at x_ss_cold_iref_high). The half-area
       case (tests/misses/cb_half_area.patch, 4 of 8 units) was a listed miss of the
       gain-imbalance row at the earlier design point. At the refined point ``make patched-runs``
       finds that the row catches it at 3 of the 23 corners (0.56 dB at x_ss_cold_iref_high), the
       phase-imbalance row at 19 (7.60 degrees at x_ss_wcs_hot_low_iref_low) and the mismatch
       rows in 16 and 40 of their 40 samples (0.79 dB and 7.10 degrees in their worst samples,
       doc/patched_runs.md). tests/test_benches.py checks that the gain-imbalance row catches it.
       The design is not weakened to catch it.
   * - R7
     - signoff runs each bench in its own folder, so the transient bench never sees the .ac and
       .sp gains.
     - serious
     - The tran deck runs .ac, .sp and the transient sines in one control block on one circuit
       with three 50 ohm ports, and its post script (astavi/tran.py) prints the three gains at
       0.5, 1.5 and 3 GHz and their largest spread.
     - ``signoff run`` runs the tran bench at all 23 corners. The largest spread is 0.0070 dB at
       x_ss_cold_iref_high and the least transient gain 17.65 dB at x_ss_wcs_hot_low_iref_low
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
       spec:phase_imbalance at all 23 corners in ``signoff run``.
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
     - The fault mirror_ratio in signoff/balun_lna.toml fails spec:supply_current on the
       schematic (16.38 mA at ff_hot in the full signoff run of this design point). It is caught at
       22 of the 23 corners. The one it misses is ss_cold (9.91 mA in the fault's own run), the
       slow process at 1.08 V with iref_scale 0.9, because the doubled inverter current is limited
       by the inverter's own headroom there. That corner is a listed miss.
   * - R11
     - An objective over every row runs the transients for every candidate, about a day.
     - serious
     - The refinement uses op, sp, ac and noise only, and the transients run on the last few
       candidates.
     - ``astavi refine`` runs only the op, ac, sp and noise benches, each generation as one
       ngspice process for each corner, and its report (doc/refine.md) gives the candidates and
       the wall time of every generation. ``make bench-simulate`` times 48 candidates at three
       corners as one batch for each corner and as one process for each candidate: the batch
       takes 21.0 s and one process a candidate 52.8 s, a ratio of 2.51 (doc/bench_simulate.md). The tran and twotone benches
       run in ``signoff run`` on the design point that the refinement wrote, at every corner,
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
       0.245 V and 7 % more sink current. The op bench gives 0.237 V against 0.128 V at ss_cold.
   * - C2
     - The corners never cross a high reference current with the low supply, and a crossing run
       only with the op bench cannot see an S11 miss.
     - serious
     - signoff/balun_lna.toml adds the crossings of the ranges (ss with bcs passives, ff with wcs
       passives, ss hot, ff cold, each at both supply ends and both reference ends) and ss_cold
       with iref_scale 1.1 as corners of its own, so every bench runs there.
     - The op bench at all 17 crossings (doc/op_corners.md). At ss_cold with iref_scale 1.1 the
       inverter output is 0.337 V against an NMOS VDSAT of 0.200 V, and the supply current stays
       at or under 9.70 mA at the crossings. ``make study-table`` runs the small-signal study on
       the schematic at all 23 corners (doc/study_corners.md). ``signoff run`` runs the sp, ac
       and noise benches at every crossing (doc/spec_corners.md). At the first point of the
       earlier review S11 missed at two crossings (-9.50 dB at x_ss_cold_iref_high and -9.96 dB
       at x_ss_wcs_hot_low_iref_high). ``astavi refine`` scores every crossing, and at the point
       that it wrote the worst S11 on the schematic is -11.26 dB at x_ss_cold_iref_high, with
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
       reference branch reads 40.0000 uA at tt and the supply current falls from 7.635 to
       6.428 mA. ``test_batch_takes_each_candidates_reference_current`` runs 50 and 40 uA in one
       batch. A point without ``iref_ua`` writes no netlist. The mirror-ratio hand check at 40 uA
       is a listed miss (strict xfail), 6.43 mA against 5.62 mA, because the copies' excess grows
       as the current falls. On a patched copy, ``iref_ua`` a fifth up is caught by
       supply_current (11.21 mA at ff_hot, doc/patched_runs.md).
   * - D3
     - Of the fault draw with seed 77813, RF 300 to 360 ohm and r_base_ce 20 to 2 kohm were hidden
       by the open S11 row on the schematic, and iref_ua 50 to 60 was never simulated.
     - serious
     - S11 is met on the schematic at the refined point, and the reference current reaches the
       benches (D2). The three are patches of tests/draw/, carried over to the refined point.
     - ``make patched-runs`` (doc/patched_runs.md): RF a fifth up (236 to 283.2 ohm) is caught by
       s11 (-9.68 dB at x_ss_cold_iref_high), iref_ua 50 to 60 uA by supply_current.
       r_base_ce 20 to 2 kohm is caught by no row, because the block stays inside the
       specification (S11 -11.12 dB against -11.26 dB unpatched). It stays in the pending row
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

Other findings
--------------

The supply current of the design point at tt is 7.64 mA in the op bench, against 7.03 mA from the
reference current times the drawn mirror ratios (+8.7 %), so
``test_supply_current_matches_the_mirror_ratios`` now passes its 10 % bound. Over the corners the
supply current spreads from 5.63 mA at ss_cold to 9.80 mA at ff_hot (doc/spec_corners.md), a ratio
of 1.74 against the 1.22 of the reference currents alone. ``make study-spread`` runs the op bench
at ss_cold, tt and ff_hot for each mirror stage and for changes of the bias
(doc/current_spread.md). The inverter copy carries most of the spread (1.22 from ss_cold to
ff_hot), because its drain follows vdd less the VSG of the inverter PMOS while the VDS of its
diode falls. The NMOS feed of the PMOS mirror adds 1.15 and the buffer copies 1.11. Three size
changes were run as attempts: a mirror unit of l 2 or 4 um (1.69 and 1.65), a PMOS unit of l 1 um
(1.70) and a buffer length of 0.18 or 0.25 um (1.73 and 1.72). None comes near 1.22. Changes of
the bias topology do more (a cascode on the inverter mirror's diode gives 1.60, and with a
cascoded reference 1.43), but each adds devices and nodes, so each needs a review before it is
built, and none is reviewed or built yet. The spread stays open in the pending row
astavi:sizing:refine.

The extracted balun_core takes 0.8 dB of gain at 3 GHz and adds 0.1 to 0.2 degrees of phase
imbalance in ``make study-core`` (doc/balun_core.md). At ff_hot_low the least gain with the
extracted core is 17.45 dB, 3.45 dB above the specification, before the inverter, the buffers and
their wiring are drawn. The refinement's wiring allowance (30 fF on each collector, against the
11 to 12 fF that ``make core-wiring`` finds in the core) leaves 14.29 dB at
x_ss_wcs_hot_low_iref_low (doc/refine.md).

The transient benches found three limits of the simulation that the plan did not name. First,
ngspice's transient stops with "timestep too small" when the DC blocks on the outputs are 1 F, so
the tran and twotone benches use 1 nF DC blocks, which read 0.0016 dB under the ac bench at 3 GHz
at tt (``test_tran_bench_agrees_with_the_ac_bench``). Second, with 1 nF blocks an abrupt start of
the two tones leaves the blocks an offset that decays over about 100 ns. In the cubic hand check of
tests/test_twotone.py, run before the change below, it put a floor about 106 dB under the tones, read the third-order product at
-55 dBm 1.2 dB high, and pulled the intercept 0.17 dB under the hand value. The twotone bench now
starts its tones on a raised cosine over 10 ns, and the hand check holds its 0.1 dB bound. Third,
above -30 dBm per tone the CE emitter's DC level sags over about 1 us and its value depends on
the time step without converging between 20 and 2 ps (doc/twotone_convergence.md,
``make study-twotone``). The twotone bench therefore stops at -30 dBm, where the emitter level and
the peak VCE agree within 10 mV between steps of 10 and 2 ps. The cause of the step dependence
was not found, and the peak VCE above -30 dBm stays open in the pending row
balun_lna:spec:vce_peak.

IIP3, a stretch row, is -25.2 to -21.4 dBm over the 23 corners on the schematic
(doc/transient_corners.md), 13 to 17 dB under the -8 dBm of the seed paper. Where the block
compresses first was not studied.
