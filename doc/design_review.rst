Design review of balun_lna
==========================

The plan of balun_lna went through a design review before design work, and its findings R1 to
R11 changed it. A second reading of the plan found the cases C1 and C2. This table gives each finding in short, its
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
     - The ac and sp benches give the gain at all 23 corners in ``signoff run``, least 15.34 dB at
       x_ss_wcs_hot_low_iref_low on the schematic (doc/spec_corners.md), and tests/test_benches.py
       finds the .ac and .sp gains equal within 0.01 dB at 3 GHz at tt. The first sizing's report
       gives the gain at tt, ss_cold and ff_hot_low with 30 fF on each collector and each buffer
       gate (least 15.67 dB at ff_hot_low) beside the model and ngspice on the schematic (18.91
       and 18.09 dB there, doc/first_sizing.md). The tran gain is not written yet, pending row
       balun_lna:spec:gain_tran.
   * - R3
     - The noise budget left out the balun's shot noise, RC and the load ports.
     - serious
     - The noise is taken per device from .noise, and the inverter carries most of the current.
     - The noise bench (benches/noise.sp) runs at all 23 corners in ``signoff run`` and prints
       the largest devices and arrays at 3 GHz by name (astavi/noise.py). On the schematic the
       worst noise figure is 4.07 dB at x_ss_wcs_hot_low_iref_low (doc/spec_corners.md). At tt
       the inverter PMOS (16.6 %), RF (14.7 %) and the inverter NMOS (10.4 %) are the largest
       parts of the output noise power after the source (46.5 %), and the CE arm adds 4.6 %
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
     - S11, gain, noise and current are solved together. The first point keeps the probe's
       inverter (Wn 80 um, Wp 160 um, RF 300 ohm).
     - The sp bench (benches/sp.sp) measures S11 at all 23 corners in ``signoff run``. On the
       schematic it misses at x_ss_cold_iref_high (-9.50 dB) and x_ss_wcs_hot_low_iref_high
       (-9.96 dB), and ss_cold keeps 0.11 dB (doc/spec_corners.md). The design is mended in
       the refinement, pending rows balun_lna:spec:s11/schematic and astavi:sizing:refine.
       ``astavi size`` scores S11 with 20 fF on the input together with gain, NF and the supply
       current at its worst corner. Its first point gives S11 of -11.15 dB at ss_cold in ngspice
       and -9.89 dB in the model with the wiring (doc/first_sizing.md), so the first sizing does
       not leave the margin that the refinement must find. tests/test_equations.py compares the
       S11 of the loaded inverter at 3 GHz with ngspice within 0.3 dB.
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
       corners in ``signoff run``, 0.79 to 1.58 dB (worst at x_ss_cold_iref_high). The half-area
       case (tests/misses/cb_half_area.patch, 4 of 8 units) is a listed miss of the
       gain-imbalance row. ``make patched-runs`` gives 0.26 to 0.49 dB over the 23 corners
       (worst at x_ss_wcs_hot_low_iref_low), inside the 0.5 dB row (doc/patched_runs.md). The
       same run shows that the phase-imbalance row catches it at 9 corners (worst 6.06 degrees at
       x_ss_wcs_hot_low_iref_low) and that the mismatch rows catch it (0.67 dB and 5.49 degrees
       in their worst samples). The design is not weakened to catch it.
       tests/test_benches.py keeps the gain-imbalance case as a listed miss (strict xfail).
   * - R7
     - signoff runs each bench in its own folder, so the transient bench never sees the .ac and
       .sp gains.
     - serious
     - The tran deck runs .ac, .sp and the transient sines in one control block.
     - Not yet, pending row balun_lna:spec:gain_agreement.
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
     - Every figure is tagged with its candidate and corner.
     - Not yet, pending row astavi:sizing:refine.
   * - R10
     - A mirror error in one arm moves the supply current too little to reach the 10 mA row.
     - serious
     - The planted fault halves the reference diode (2 units to 1), which doubles every branch.
     - The fault mirror_ratio in signoff/balun_lna.toml fails spec:supply_current on the
       schematic (15.6 mA at ff_hot in the full signoff run of this design point). It is caught at
       20 of the 23 corners. The three it misses are the slow process at 1.08 V with iref_scale
       0.9 (ss_cold 9.35 mA, x_ss_bcs_cold_low_iref_low 9.37 mA and x_ss_wcs_hot_low_iref_low
       9.62 mA, from ``signoff sim`` on a patched copy), because the doubled inverter current is
       limited by the inverter's own headroom there. Those corners are a listed miss.
   * - R11
     - An objective over every row runs the transients for every candidate, about a day.
     - serious
     - The refinement uses op, sp, ac and noise only, and the transients run on the last few
       candidates.
     - Not yet, pending row astavi:sizing:refine.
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
       inverter output falls to 0.307 V against an NMOS VDSAT of 0.236 V, and the supply current
       stays at or under 9.34 mA. ``make study-table`` runs the small-signal study on the schematic
       at all 23 corners (doc/study_corners.md). S11 misses at two crossings, -9.50 dB at
       x_ss_cold_iref_high and -9.96 dB at x_ss_wcs_hot_low_iref_high, and ss_cold keeps 0.11 dB
       (-10.11 dB). ``signoff run`` now runs the sp, ac and noise benches at every crossing and
       finds the same two S11 misses (doc/spec_corners.md). The design is not mended yet, and
       the misses stand in the pending row balun_lna:spec:s11/schematic.

Other findings
--------------

The supply current of the first point at tt is 7.39 mA, against 6.11 mA from the reference current
times the drawn mirror ratios. The op bench prints the current per um of each copy against that of
its diode (``signoff sim signoff/balun_lna.toml op --corner tt --schematic``). The L = 0.13 um
buffer copies sit at about 1.09 V against 0.51 V on their diode and carry 59 % more than the ratio
of the diode's own current (721 uA a side against 454 uA), and the NMOS feed of the PMOS mirror
sits at 0.64 V against 0.37 V on the reference diode and carries 11.8 % more, which every PMOS-fed
branch takes on. The drain levels are those of the nodes outp, nbuf, pb and iref in the deck of the
same run, printed by ngspice with the bench's own set-up. The test
``test_supply_current_matches_the_mirror_ratios`` is kept as a listed miss that fails the test run
once it starts to pass. The design point sets its PMOS unit counts for the currents that the
simulation gives, and the first sizing will take the output conductance from the gm/gds tables.

The extracted balun_core takes 0.8 dB of gain at 3 GHz and adds 0.2 degrees of phase imbalance in
``make study-core`` (doc/balun_core.md). At ff_hot_low the least gain with the extracted core is
15.19 dB, 1.19 dB above the specification, before the inverter, the buffers and their wiring are
drawn. That margin belongs to R2 and R4, and the refinement must keep it.
