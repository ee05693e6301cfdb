========================================
Unbalanced PA: design review of the plan
========================================

1. Scope
========

The architecture plan (revision 2) went through one review before design work, by
reviewers who had no part in it and worked only from the requirements and the
plan. A second set of cases came later from reading the plan and the
requirements, with no simulation. Each case below has its fix in the plan or
the circuit and the run that must show it. "Covered" means that the bench or
row exists and runs in CI now, and "open" says what is still missing.

2. First review
===============

The table below lists the first review's findings in the order they were
raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and what is covered now
   * - 1
     - A four-arm branch-line with Q-10 inductors loses 1.4 dB (-6 dB
       output) and 1.6 dB (-4 dB input), so S21 at ss_hot falls to about
       4.6 dB and peak power to 16.3 dBm.
     - serious
     - Lumped coupled-inductor hybrids, k at most 0.75, with a MIM capacitor
       from every node to vss and across each end.
     - Bench ``hybrid`` (both hybrids alone, three-port S-parameters) with the
       project rows ``input_hybrid_loss``, ``output_hybrid_loss``,
       ``input_hybrid_split``, ``output_hybrid_coupling`` and
       ``hybrid_isolation`` at every corner; row ``gain`` at ss_hot. Covered.
   * - 2
     - vcas fed from vdd_bias through a resistor: a resistor large enough for
       the sleep budget settles in 6.6 us, one small enough to settle draws
       180 uA in sleep.
     - serious
     - A pfet-switched vcas network in ``tracking_bias`` (0.74 kohm in series,
       10.9 pF MIM, nfet pull-down in sleep).
     - ``wake`` prints ``settle_vcas_ns``; row ``powerdown`` (``sleep`` at
       ff_hot); row ``burst_typical``. Covered.
   * - 3
     - Pulling every bias node to vss turns pfet mirrors fully on, 0.1 to
       0.4 mA a branch in sleep.
     - serious
     - One power-down rule: nfet-gate lines to vss by nfets, pfet-gate lines
       to vdd_bias by pfets, a series switch in every DC path from a supply.
     - Row ``powerdown`` (``sleep`` at ff_hot prints the current of each
       supply). The listing of single devices above 100 nA is not printed yet.
   * - 4
     - A wake bench with only the bias and the sub-PA cores misses the main
       stack's current and the DC blocks' capacitance, so settling is
       understated 10 to 40 times.
     - serious
     - ``wake`` runs the whole analog core with hybrids, matches and 50 ohm
       ports, and takes current from both supplies.
     - Rows ``bias_settle``, ``quiescent`` and ``quiescent_mismatch``. The
       planted fault ``main_feed_resistor`` draws and enters the main feed
       resistor ten times too long; ``signoff run`` counts it caught by
       ``bias_settle``. Covered.
   * - 5
     - A sequencer clocked in sleep draws 7.5 to 11 uA at ff_hot, over the
       power-down budget, and a bench with the clock held cannot see it.
     - serious
     - The counter's clock is gated by ``sky130_fd_sc_hd__dlclkp``; only the
       wake synchroniser sees clk.
     - ``sleep`` at ff_hot with the gate-level sequencer at transistor level
       and a free 32 MHz clock, averaged over 32 cycles; the sequencer's
       testbench (bench ``sequencer``) has a wake that arrives while the
       clock is gated. Covered.
   * - 6
     - The wake budget closes only at typical; at ss_cold the reference
       current falls and MIM rises, for about 1.2 us.
     - serious
     - res_high_po in the reference, settling budgeted at ss_cold, ``ready``
       timed from en_aux plus the slowest settling.
     - Rows ``startup``, ``bias_settle`` and ``burst_ready`` at every corner.
       Covered.
   * - 7
     - A shift that tracks mobility and poly but not vdd_pa lets the aux
       conduct at back-off at 3.6 V, so ``de_ratio`` falls to 0.75 at ff_hot.
     - serious
     - A vdd_pa term in ishift through res_high_po and a g5v0d10v5 series
       switch.
     - ``sweep`` prints ``de_ratio`` and ``iaux_bo_ma`` at every corner;
       the typical runs at 3.0, 3.3 and 3.6 V are in the design notes.
       Row ``de_ratio`` and project row ``aux_backoff_current`` at every
       corner. Revision 4 drops the vdd_pa term (design notes, section 3.3).
       Covered.
   * - 8
     - A 2.5 V swing leaves out the choke drop and the slow knee, for about
       16.5 dBm at typical.
     - serious
     - Choke drop and knee in R_opt; aux cascode 3.6 mm.
     - Bench ``path`` prints swing, choke drop and power of each path; row
       ``psat`` at 3.0 V at every corner. Covered.
   * - 9
     - A burst at a 4 ps step over 1.25 us takes about 13 CPU minutes, and
       the whole sign-off about 60 minutes on 2 cores.
     - serious
     - ``burst`` wakes with RF off at a 1 ns step, then runs a 30 ns burst.
     - The CI log of ``signoff run``, with each run's time.
   * - 10
     - Unequal insertion phase of the paths costs 0.4 to 1.5 dB of peak
       power.
     - minor
     - Equal insertion phase within 15 degrees between back-off and peak.
     - Project row ``path_phase`` (bench ``path``).
   * - 11
     - The plan put the aux input 90 degrees behind, while in a branch-line it
       leads.
     - minor
     - The plan only says that the paths are in quadrature and add in phase
       at the output.
     - Row ``psat``.

3. Second review
================

The following cases were raised by reading the plan and the requirements.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and what is covered now
   * - 1
     - The RF rows are judged in a configuration of kind models, where the
       sub-PAs stay schematic. Wiring resistance and gate-drain capacitance
       of the drawn aux cascode could cost 2 dB of gain at ss_hot while the
       row still passes.
     - serious
     - Once the sub-PAs are drawn, the whole-core benches take the extracted
       ``main_pa`` and ``aux_pa`` at every corner.
     - The sub-PAs are drawn, and every whole-core bench takes their
       extracted netlists (capacitance, fingers merged) at every corner. The
       drawn cores detuned the matches, which were retuned until every locked
       row was met again (design notes, section 2.12). Covered.
   * - 2
     - A wake bench with one enable edge omits the sequencer's delays, so an
       aux gate that needs 850 ns after its own enable passes, while the real
       macro settles 1.1 us after wake.
     - serious
     - ``wake`` applies en_ref, en_main and en_aux with the sequencer's
       delays (three clock edges of synchroniser, then 4 and 8 cycles) and
       measures ``settle_ns`` from the wake edge. ``burst`` runs the real
       sequencer and times ``ready`` against the later gate.
     - Rows ``bias_settle`` and ``burst_ready``. Covered.
   * - 3
     - Letting the main take the input through port puts the two paths 180
       degrees apart, so at peak the output power goes to the isolated
       resistor.
     - serious
     - The option is dropped. The main always takes the input coupled port
       and the output through port, and its share of the drive is set by the
       input coupling alone.
     - Row ``psat`` and project row ``path_phase``.

4. Review of revision 3
=======================

Revision 3 of the plan moved the drive split after the first transistor cut.
Its review read the first cut's measured figures against the new plan and
computed them with numpy, and found the cases below. Each is numbered as in the
review. The figures in the last column come from ``signoff run`` at the four
corners with the drawn sub-PAs extracted, unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and what is covered now
   * - 12
     - With the input coupling at -6 dB the aux gets 1.23 dB more drive, so
       at the first cut's bias it draws about 5 mA at back-off, and the DC
       bias has only about 0.3 V left above 0 V to deepen class C.
     - serious
     - The aux is 1.62 mm (1.8 times the first cut) under a 4.8 mm cascode,
       its shift resistor is 4.1 kohm, and its cascode gate has its own
       30 pF bypass, so it reaches its power at a smaller gate swing.
     - ``sweep`` prints ``iaux_bo_ma`` at every corner and runs 10 mismatch
       samples at tt (rows ``de_backoff_mismatch`` and
       ``de_ratio_mismatch``); ``path`` prints ``aux_idc_bo_ma``. Revision 3
       missed the project row ``aux_backoff_current`` at ss_cold and tt;
       revision 4 meets it at every corner (finding 19). Covered.
   * - 13
     - Kp = 3 assumes a main that limits hard, while the first cut's main
       was 1.2 dB short of its top power at the back-off drive.
     - serious
     - Kp follows from the main's measured compression,
       Kp = (t/c)(2 x 10^(-delta/20) - 1)^2.
     - ``path`` prints ``main_delta_db``, ``kp_needed`` and ``kp_top`` at
       every corner. Covered.
   * - 14
     - The split alone leaves the main gate at about 2.2 V at ss_cold on the
       +12 dBm step.
     - serious
     - Main 450 um at a gate network of 200 ohm, with 0.24 of the drive.
     - Project row ``thin_oxide`` at every corner; ``path`` prints
       ``main_gate_pk_v``. Covered.
   * - 15
     - The aux Vgd reaches about 2.3 V at ff_hot with its cascode gate on
       the 1.98 V ``vcas``.
     - serious
     - ``vcas_aux`` from a diode-connected g5v0d10v5 replica on an lvt
       offset, fed 250 uA from the reference and pulled to vss in sleep.
     - Project row ``thin_oxide`` takes the aux Vgd at every corner;
       ``path`` prints ``aux_vgd_pk_v``; ``wake`` prints
       ``settle_vcas_aux_ns``; ``sleep`` prints ``vcas_aux_max``. Covered.
   * - 16
     - The aux fundamental current falls 2.9 dB from tt to ss_hot, so a
       load line set for tt leaves the aux short at ss_hot.
     - serious
     - The aux output match sets about 27 ohm at the drain, and ``psat`` is
       held at ss_hot.
     - ``path`` prints ``aux_i1_ma`` and ``aux_swing_top_v``. The aux
       fundamental still falls by more than 1.3 dB from tt to ss_hot, so the
       aim is not met; row ``psat``, which the aim protects, is met at
       ss_hot.
   * - 17
     - A 1/60 replica let one mismatch sample raise the main current by
       27 %, so a 7 mA main gives 9.1 mA on that sample.
     - minor
     - A 1/30 replica, the main at 6.3 mA at tt.
     - Row ``quiescent_mismatch`` (10 samples at tt). Covered.

5. Review of the drawn design and revision 4
============================================

Revision 3 was built and both sub-PAs were drawn and extracted. The drawn
design was then read side by side for four kinds of fault: the circuit's
netlists and waveforms, the layout of the two sub-PAs, the measurements
against cases with known answers, and the project tried as a new user would.
Single benches were run at single corners in copies of the project.
Revision 4 of the plan was read against the requirements and the measured
figures, and computed with numpy, with no simulation. The cases are numbered
on from the revision-3 review. Figures of the current design are in the
datasheet's generated tables and in the design notes, sections 3 and 10,
and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and what is covered now
   * - 18
     - The nfet_01v8 sleep pull-down on vcas sees 2.17 V drain to source at
       ff_hot on the +12 dBm step, because vcas carries 0.2 V of 2.4 GHz
       ripple on 1.98 V, and the thin-oxide figure read only the two
       common-source devices.
     - serious
     - Every device with a terminal on vcas or vcas_aux is a g5v0d10v5
       (switches, pull-downs, the vcas_aux mirror and precharge). The
       thin-oxide figure takes every thin-oxide device with a terminal on a
       node that carries RF.
     - Project row ``thin_oxide`` at every corner, over eleven devices listed
       in the ``sweep`` deck. Covered.
   * - 19
     - The bias does not hold either stage over the corners: main current
       3.8 to 11.1 mA, main path gain 16.55 to 20.3 dB, class-C shift 0.31
       to 0.50 V, 3.99 mA of aux current at back-off at ss_cold, 12.5 mA
       enabled at ff_hot.
     - serious
     - A weak-inversion reference on n-diffusion, so iref is PTAT over a
       resistance that spreads 7 % over the corners; the main replica held
       under a cascode replica by a follower loop; a shift current that is an
       lvt gate voltage over n-diffusion, dropped across a shift resistor of
       the same diffusion.
     - Project rows ``main_gain`` (raised to 17.5 dB), ``total_current`` and
       ``aux_backoff_current`` at every corner. Covered, all three met.
   * - 20
     - beta_reference has no wire load, tracking_bias estimates on its ports
       only, and the matches' and hybrids' internal nodes none.
     - serious
     - An estimate on every internal net of every schematic block, with its
       basis, and on every route between blocks at the top level
       (``strap_estimates``, ``route_estimates``, ``bias_routes``).
     - The hybrid rows and the path and sweep rows run with the estimates.
       Covered.
   * - 21
     - The drawn replicas are edge fingers in diffusions of their own, and
       with the kit's diffusion-stress terms they need 24 mV (main) and
       28 mV (aux) more gate voltage than an array finger, so both cores'
       own quiescent rows fail at ff_hot. The benches pass no stress terms.
     - serious
     - Each replica group drawn where its fingers see the array's sa and sb.
     - The quiescent benches run once outside CI with sa, sb and sd from the
       drawn geometry, before and after (design notes, section 7). Not in
       CI, because the extraction passes no stress terms.
   * - 22
     - The aux gate line carries 26.8 mA/um rms at its port end and the
       vcas_aux strap about 30 mA/um, against 14.9 mA/um for metal3 and
       metal4 at 90 C in the kit's technology LEF.
     - serious
     - Every drawn RF line sized for its rms and average current within the
       rating derated for 105 C, with current, width and derating beside the
       line in the script.
     - The layout scripts' comments. Not checked by a bench or a row.
   * - 23
     - Capacitance-only extraction leaves out the aux gate line's 7.9 ohm,
       which cost 0.28 dB of psat at ss_hot.
     - serious
     - Every gate feed at most 2 ohm from its port to the farthest finger by
       sheet resistance.
     - One ``parasitics = "rc"`` extraction of each drawn core outside CI,
       reduced to the equal-current series resistance of each feed and run
       in the sweep at ss_hot: the metal costs 0.02 dB of psat (design notes,
       section 7). Not in CI.
   * - 24
     - A sweep cut short passed its post script and would have read the
       pending aux current row as met; a test pinned that behaviour.
     - serious
     - The post scripts take the deck's step count and refuse fewer or more
       steps; files that are not text give a plain error.
     - Tests of the refusal replace the pinning test. Covered.
   * - 25
     - The model side of the agreement row is untested: back-off read on the
       drive axis, a 3 dB back-off, the phase sign, swapped shares, the
       OFDM signal's mean efficiency and its drive level all pass the tests.
     - serious
     - A known-answer test for each.
     - Open. These tests belong to the predistortion work, and the model is
       unchanged here.
   * - 26
     - ``make records`` cannot fail, and with PDK_ROOT unset ``make all``
       stops at "Error 10" naming nothing.
     - minor
     - pipefail on the records reader; PDK_ROOT exported and a missing kit
       named at once.
     - Run with the input removed and with PDK_ROOT pointing at an empty
       folder. Covered.
   * - 27
     - The README's table of worst figures showed tt where ff_hot and ss_hot
       are worse, and the datasheet said the wake and burst benches run the
       sequencer at transistor level.
     - minor
     - The README gives each row's worst corner beside the specification's
       own; the datasheet says that wake and burst run the sequencer in
       d_cosim with kit buffers, and only sleep runs its gates.
     - Reading against the run. Covered.
   * - 28
     - The printed working margin of mu sat at the 10 GHz edge of its window,
       where S21 is 0.002.
     - minor
     - The margin is the least mu over the frequencies where abs(S21) is
       above -20 dB.
     - ``smallsignal`` prints it (``mu_work_min``). Covered.
   * - 29
     - A cascoded diode cannot hold the main replica's drain at the main's,
       because the main's drain sits above the replica's gate at tt and
       ff_hot; the drain error was about 30 % of the spread.
     - serious
     - A loop: the replica under a cascode replica in the main's cascode row,
       and an lvt follower from the stack's top back to the gate line. The
       loop holds the main at 31.1 to 31.6 times the replica current at
       every corner.
     - Project rows ``loop_phase_margin`` (bench ``loop``, double
       injection) and ``loop_start`` (bench ``startup``, after the enable
       edge and after a slow supply ramp). Covered.
   * - 30
     - A 50 mV ripple target on vcas_aux needs 113 to 195 pF, today's mirror
       settles only 40 pF within the wake budget, and no row judged the
       cascode gates' settling.
     - serious
     - Each bypass sized from its cost against an ideal bypass at ss_hot, in
       two stacked MIM layers along its row; vcas_aux precharged from
       vdd_bias while en_main is high and en_aux low; the settling of both
       lines and ready after them judged.
     - Project rows ``cascode_settle`` and ``ready_after_lines``, met at
       every corner. Both bypasses meet the 0.1 dB aim in scratch ``path``
       runs at ss_hot (33 pF, 0.084 dB; 440 pF, 0.075 dB), which CI does not
       repeat (design notes, section 3.5). Covered.
   * - 31
     - The gain spread, the gain floor and the bias current were each
       budgeted twice with different values.
     - minor
     - One figure each.
     - None needed.
   * - 32
     - The wiring budget cited a current rating at 105 C, where the kit gives
       90 C only.
     - minor
     - The 90 C figure with a stated derating.
     - None needed.
   * - 33
     - Once both ends of a route are drawn, its estimate leaves with the
       blocks' schematics and the route carries no load.
     - minor
     - Routes between blocks carry their estimates at the top level.
     - Reading the top level. Covered.
   * - 34
     - No run could show that the replica stress fix works.
     - minor
     - The one-off stress run of finding 21.
     - That run (design notes, section 7).
   * - 35
     - The band sweep repeated the small-signal run at each frequency.
     - minor
     - One small-signal run a corner.
     - Open: the band sweep belongs to the later work.

6. Review of revision 4 as built
================================

Revision 4 was built and signed off with every row met. Its build was then
read side by side at the four corners: the bias from operating points and
waveforms of the whole core, the two drawn cores from their GDS and
extracted netlists, and the model, measurements and documents against cases
with known answers and as a new user would. A further reading of plan
revision 4.1 against the requirements and these operating points, with
numpy and no simulation, added cases 46 to 50. Revision 4.1 of the plan and
the circuit carry every fix. The design notes give the before and after
figures (sections 2.23 to 2.28, 5, 7, 10 and 11).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and what is covered now
   * - 36
     - The aux threshold replica carried its threshold current plus the
       shift current's return less its sink, two 150 uA copies at different
       drain voltages: 6 % (ss_cold) to 45 % (ff_hot) above its own current,
       skewed towards ff_hot where de_ratio was least.
     - serious
     - The shift diode M24 sits under a cascode (M45, with R3 between the
       cascode gates and the bottom gates), so its drain is within about
       50 mV of the sink's; the return M29 copies the same pfet diode as the
       copy that feeds M24, through a switch of the same density, so both
       pfets see one drain voltage. Shift copies halved (1.6 times), shift
       resistor from 26 to 46 um.
     - Project row ``replica_error`` (wake, at most 5 % either way) at every
       corner: -2.9 to 0 %. The operating-point record of design notes,
       section 11. Covered.
   * - 37
     - vcas_aux was set by its replica only at ff_hot; at the other corners
       its mirror ran in triode and the line sat on or near vdd_bias, which
       the notes and README did not say.
     - moderate
     - Kept as a clamp and stated as one: vdd_bias at ss_cold, near it at
       ss_hot and tt, the replica at ff_hot. The mirror's current is quoted
       at each corner beside the device, in the notes and in the datasheet.
     - ``thin_oxide`` and ``psat`` at every corner; the crossings rerun
       (design notes, section 5). Covered.
   * - 38
     - The precharge took vcas_aux to 1.93 V at ff_hot, 37 % over its final
       1.41 V, and the line settled at 790 ns.
     - moderate
     - A precharge clamp: a stack of the replica's two devices, 69 times
       wider, that conducts only while the line precharges, so the switch
       stops near the replica's level. The clamp opens with en_aux, one gate
       before the switch turns off.
     - Project row ``cascode_overshoot`` (wake, at most 10 %): 3.7 % worst
       at the sign-off corners (ff_hot), 5.6 % at the crossings;
       ``cascode_settle`` at most 760 ns at the corners and 767 ns at the
       crossings. Covered.
   * - 39
     - Both drawn cascode rows were wider than their common-source rows, so
       the outer cascode fingers' source current ran along the 2 um metal2
       mid band at twice its derated rating, four times at the tap-strap
       holes.
     - serious
     - Cascode rows of 368 fingers of 13 um (aux) and 97 of 13.4 um (main)
       within the CS span; the bypass rows re-cut to the bar pitch; the tap
       strip moved to the band's edge for the latch-up rule.
     - The scripts give the spans and the current along the band (1.1 mA
       rms in the aux, 1.6 mA in the main, against 6.8 mA allowed on 2 um);
       ``signoff run`` on both cores passes DRC and LVS. The current along
       the band was estimated from the strip shares, not measured from path
       waveforms. Covered, by estimate.
   * - 40
     - 9 of the 24 vcas_aux segments from a bypass strap to its bar were 0.35
       to 0.53 ohm against 0.4 ohm, and the line currents in the comments
       were low.
     - moderate
     - Each strap at its bar's x; line currents from the strip sharing.
     - The scripts give the worst segment (about 0 ohm in the aux, 0.17 ohm
       in the main). Covered.
   * - 41
     - ``make records`` failed at every corner on a measured idle current of
       -1e-7 A.
     - serious
     - A negative idle current down to 1 uA is taken as measured; a larger
       one is refused with a message. A round-trip test writes and reads a
       parameter file.
     - The test; ``make records`` at the four corners (design notes,
       section 8.4). Covered.
   * - 42
     - The README's results block was empty, the datasheet's tables were
       from revision 3, and the notes' layout section gave revision-3
       figures and cited a section that did not exist.
     - serious
     - Tables regenerated from the last sign-off run; the notes' layout and
       margins sections rewritten from the scripts and that run.
     - ``tests/test_datasheet.py`` fails on an empty results block, on a
       configured row missing from it, and on a row no longer configured.
       Covered.
   * - 43
     - The reference's start-up branch kept 9 to 17 % of iref for good.
     - minor
     - kick is held high in sleep and by 130 fF to vdd_bias, the injector
       passes a switch that opens in sleep, and a keeper of eight long pfets
       in series replaces the 1 uA pull-up.
     - Project row ``startup_branch`` (wake, at most 1 %): 0.03 to 0.66 %;
       ``startup`` and ``loop_start`` after the enable edge and a 10 us ramp.
       Enable pulses of 1 and 30 ns and ramps of 10 us to 1 ms were run once
       in scratch decks (design notes, section 2.25); CI runs only the edge
       and the 10 us ramp. Covered in part.
   * - 44
     - At ss_cold and 1.62 V, M10 of tracking_bias had 43 mV of Vds beyond
       Vdsat and M18 30 mV.
     - minor
     - Wider pgate mirrors and shift mirror, a wider follower at half the
       current, a wider Vgs/R pass device and shift switch.
     - Project row ``saturation_margin`` (wake, at least 100 mV over the
       devices listed in the deck): 113 mV worst at the sign-off corners and
       at least 110 mV at the crossings. Covered.
   * - 45
     - Model-side slips (finding 25) passed every test, a parameter file of
       bytes that are not text gave a traceback, and a cut-short sweep's
       refusal named no missing step.
     - minor
     - Known-answer tests, each checked to fail on its planted slip in a
       scratch copy; a plain error naming the file; the missing steps named.
     - ``tests/test_model_answers.py`` and the refusal tests. Covered.
   * - 46
     - A vcas_aux replica in control at every corner would sit about 0.2 V
       lower at the slow corners and cost the aux 1.6 to 3.5 dB at ss_hot.
     - serious
     - The clamp of case 37, with the mirror M35 the named exception to the
       100 mV rule.
     - A scratch ``sweep`` at ss_hot with the line forced to 1.31 and
       1.22 V gives psat 15.05 and 14.53 dBm against 15.96 dBm on the clamp
       (design notes, section 2.24). Run once, not in CI.
   * - 47
     - A precharge timed from the sequencer cannot suit both ss_cold and
       ff_hot.
     - moderate
     - The precharge clamp of case 38, whose level follows the replica's
       stack; its sleep current is in the power-down row.
     - ``cascode_overshoot`` and ``cascode_settle`` at every corner;
       ``powerdown`` at ff_hot. Covered.
   * - 48
     - The bias drew 0.94 mA at tt and 1.14 mA at ff_hot against 0.9 and
       1.0 mA.
     - moderate
     - Halved shift copies and no separate copy branch for the return.
     - Project rows ``bias_current`` (at most 1.0 mA at every corner) and
       ``bias_current_typical`` (at most 0.9 mA at tt). Covered.
   * - 49
     - The 5 % replica target sits inside mismatch: the return less the sink
       has a sigma of about 2.1 uA at ss_cold.
     - minor
     - The target is on the systematic error from the nominal operating
       points; the halved copies halve the mismatch term.
     - ``replica_error`` at the corners; the sweep's ten mismatch samples at
       tt. Covered.
   * - 50
     - The overshoot rule already failed at tt (11.6 %).
     - minor
     - The precharge clamp of case 38.
     - ``cascode_overshoot`` at tt: under 0.01 %. Covered.
   * - 51
     - Fingers merged into nf shared one body network; held steady and
       finger by finger, de_ratio was 0.732 at ss_cold.
     - serious
     - Fingers grouped with m; deciding drives held; -7.2 dB output hybrid.
     - Rows ``grouped_psat``, ``steady_output`` and ``de_ratio``. Covered.
