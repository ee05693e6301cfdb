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
       ``bias_settle`` (1416 to 1704 ns against 1000 ns). Covered.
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
       ``de_ratio`` is met at every corner (0.816 worst, ff_hot), and the
       aux current at back-off is held by finding 12.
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
Its review worked the first cut's measured figures through the new plan by
hand and with numpy, and found the cases below. Each is numbered as in the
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
       ``de_ratio_mismatch``); ``path`` prints ``aux_idc_bo_ma``. The
       project row ``aux_backoff_current`` (at most 1.2 mA) is met at ss_hot
       and ff_hot and missed at ss_cold (3.99 mA) and tt (1.39 mA) with the
       drawn cores, and stands in the pending list. ``de_ratio`` is met at
       every corner (0.816 worst, ff_hot).
   * - 13
     - Kp = 3 assumes a main that limits hard, while the first cut's main
       was 1.2 dB short of its top power at the back-off drive.
     - serious
     - Kp follows from the main's measured compression,
       Kp = (t/c)(2 x 10^(-delta/20) - 1)^2.
     - ``path`` prints ``main_delta_db``, ``kp_needed`` and ``kp_top`` at
       every corner. Covered: with the drawn cores delta is 1.1 to 2.5 dB, and
       the aux delivers within 0.05 of the Kp that this delta needs at every
       corner but ss_cold (2.09 against 1.73).
   * - 14
     - The split alone leaves the main gate at about 2.2 V at ss_cold on the
       +12 dBm step.
     - serious
     - Main 450 um at a gate network of 200 ohm, with 0.24 of the drive.
     - Project row ``thin_oxide`` at every corner (1.85 V worst with the
       drawn cores); ``path`` prints ``main_gate_pk_v``. Covered.
   * - 15
     - The aux Vgd reaches about 2.3 V at ff_hot with its cascode gate on
       the 1.98 V ``vcas``.
     - serious
     - ``vcas_aux`` from a diode-connected g5v0d10v5 replica on an lvt
       offset, fed 250 uA from the reference and pulled to vss in sleep.
     - Project row ``thin_oxide`` takes the aux Vgd at every corner;
       ``path`` prints ``aux_vgd_pk_v`` (1.73 V at ff_hot); ``wake``
       prints ``settle_vcas_aux_ns``; ``sleep`` prints ``vcas_aux_max``.
       Covered.
   * - 16
     - The aux fundamental current falls 2.9 dB from tt to ss_hot, so a
       load line set for tt leaves the aux short at ss_hot.
     - serious
     - The aux output match sets about 27 ohm at the drain, and ``psat`` is
       held at ss_hot.
     - ``path`` prints ``aux_i1_ma`` and ``aux_swing_top_v``. The aux
       drain current still falls 3.0 dB from tt (132 mA) to ss_hot (93 mA),
       so the 1.3 dB aim is not met. Row ``psat`` is met at ss_hot
       (15.7 dBm with the drawn cores), which is what the aim protects.
   * - 17
     - A 1/60 replica let one mismatch sample raise the main current by
       27 %, so a 7 mA main gives 9.1 mA on that sample.
     - minor
     - A 1/30 replica, the main at 6.3 mA at tt.
     - Row ``quiescent_mismatch`` (10 samples at tt): 7.99 mA worst.
       Covered.
