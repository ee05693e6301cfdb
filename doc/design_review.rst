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
