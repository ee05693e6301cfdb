==========================================================
Unbalanced PA: 2.4 GHz power amplifier macro on SKY130
==========================================================

1. Description
==============

The macro is a 2.4 GHz power amplifier for a low-power OFDM transceiver,
built to hold its drain efficiency at 6 dB below peak output power. An input
quadrature hybrid sends 0.24 of the drive to a main sub-PA in deep class AB
and 0.67 to a larger auxiliary sub-PA in class C. An output hybrid with a
coupling of -6 dB adds both in phase at ``rf_out``. A matched hybrid gives no
load modulation, so at back-off, where only the main conducts, the drain
efficiency is the main's own times the output hybrid's through share (0.68).
A beta-multiplier reference and a threshold-tracking replica bias set both
gates, and a wake-up sequencer steps the bias enables and raises ``ready``.

The features below are the specification's limits, each met at every
sign-off corner with the sub-PAs extracted. The measured figures are in
section 4.

* At least 15 dBm saturated output power at a 3.0 V drain supply
* At least 17 % drain efficiency at 6 dB back-off, and at least 0.8 of the
  peak efficiency there
* At most 10 mA enabled at every corner, at most 10 uA in sleep at ff_hot
* Bias and cascode-gate lines settled within 1 us of wake, before ``ready``
* Python behavioural model within 3 percentage points of the transistors

The block diagram below shows the signal path and the bias.

.. code-block:: text

                 input hybrid (-6 dB)                     output hybrid (-6 dB)
    rf_in --+--> coupled --> main_match --> main_pa (class AB) --> through --+--> rf_out
            |                                                                |
            +--> through --> aux_match  --> aux_pa  (class C)  --> coupled --+
            |                                                                |
           50 ohm (isolated)                                   50 ohm (isolated)

    beta_reference --> tracking_bias --> ibias_main, vbias_main, ithr_aux, ishift_aux, vcas, vcas_aux
    wake_sequencer --> en_ref, en_main, en_aux, ready

Both sub-PAs are an ``nfet_01v8`` common-source device under an
``nfet_g5v0d10v5`` cascode. The main is 450 um wide under a 1.3 mm cascode,
the aux 1.62 mm under a 4.8 mm cascode. The reference current is PTAT over an
n-diffusion resistance, and the main carries a fixed multiple of it: a 1/30
replica sits under a replica of the main cascode, and a follower loop holds
the replica's drain at the main's drain voltage. The main's gain therefore
holds over temperature and process. The aux gate is held a set distance
below threshold by a replica less a shift, an lvt gate voltage scaled by two
resistors of one diffusion, which rises at cold, so the aux turns on where
the main saturates. The hybrids are lumped coupled-inductor couplers with
``cap_mim_m3_1``, and their inductors are Q-10 models outside the drawn core.

2. Pin description
==================

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 62

   * - Pin
     - Direction
     - Domain
     - Description
   * - rf_in
     - input
     - RF
     - 50 ohm input, DC blocked
   * - rf_out
     - output
     - RF
     - 50 ohm output, DC blocked
   * - vdd_pa
     - supply
     - 3.0 to 3.6 V
     - drain supply of both sub-PAs, and the supply term of the aux shift
   * - vdd_bias
     - supply
     - 1.62 to 1.98 V
     - bias, cascode gates and sequencer
   * - vss
     - ground
     -
     - one substrate ground
   * - clk
     - input
     - vdd_bias
     - 32 MHz reference clock, running in sleep
   * - rst_n
     - input
     - vdd_bias
     - asynchronous reset, active low
   * - wake
     - input
     - vdd_bias
     - burst request, synchronised inside
   * - ready
     - output
     - vdd_bias
     - high 40 clk cycles after en_ref, a fixed count that exceeds the settling of every bias line

3. Operating conditions
=======================

The macro is specified over the conditions below. The four sign-off corners
are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot
(3.6 V, 105 C), with the bias supply at 1.8, 1.62, 1.62 and 1.98 V, and the
kit's resistor and MIM corners moving with the process.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Drain supply vdd_pa
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Bias supply vdd_bias
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Carrier frequency
     - 2.3
     - 2.4
     - 2.5
     - GHz
   * - Available input power
     - -20
     -
     - +12
     - dBm
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Clock frequency
     -
     - 32
     -
     - MHz

4. Electrical characteristics
=============================

Every figure in this section comes from one ``signoff run
signoff/unbalanced_pa.toml`` (the run that CI makes), at the four corners
unless the condition says otherwise. Min and Max are the least and greatest
over the corners, and Typ is the tt corner. The last column names the bench
and the source: "extracted" means the whole macro on transistors with main_pa
and aux_pa as their extracted layouts (capacitance only) and every other
block as its schematic with estimated wire loads, "schematic" means the
bench's blocks are all schematics, "behavioural model" means the model of
section 8, "RTL" means the sequencer's testbench in Icarus, and "routed" means
the sequencer's routed layout from the flow. Power-down is specified at ff_hot alone, and its figure is given
as a maximum. RF figures are at 2.4 GHz into 50 ohm. Output back-off is
counted from the peak output power of the same sweep.

The tables are written by ``make datasheet`` from the run folders of that
run, and must not be edited by hand.

.. characteristics begin
   Generated by python3 -m model.datasheet (make datasheet); edit model/datasheet.py, not this table.

4.1 Large signal at 2.4 GHz
---------------------------

The drive sweep gives the large-signal figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Bench, source
   * - Saturated output power
     - vdd_pa = 3.0 V
     - 15.97
     - 17.12
     - 17.26
     - dBm
     - sweep, extracted
   * - Saturated output power
     - corner supply
     - 15.97
     - 17.73
     - 17.73
     - dBm
     - sweep, extracted
   * - Peak drain efficiency
     - corner supply
     - 28.4
     - 32.8
     - 33.7
     - %
     - sweep, extracted
   * - Drain efficiency at 6 dB back-off
     - corner supply
     - 25.1
     - 28.4
     - 29.2
     - %
     - sweep, extracted
   * - Drain efficiency at 6 dB back-off
     - 10 mismatch samples, tt
     - 28.3
     -
     - 28.5
     - %
     - sweep, extracted
   * - Back-off over peak drain efficiency
     - corner supply
     - 0.832
     - 0.866
     - 0.885
     -
     - sweep, extracted
   * - Power gain at peak output
     - corner supply
     - 3.97
     - 5.74
     - 5.74
     - dB
     - sweep, extracted
   * - Power-added efficiency at peak output
     - corner supply
     - 17.0
     - 24.0
     - 24.0
     - %
     - sweep, extracted
   * - Power gain at back-off
     - corner supply
     - 7.11
     - 8.48
     - 9.03
     - dB
     - sweep, extracted
   * - Input power at back-off
     - corner supply
     - 2.00
     - 3.25
     - 4.15
     - dBm
     - sweep, extracted
   * - AM-PM, -20 to +12 dBm drive
     - corner supply
     - 5.3
     - 9.9
     - 13.1
     - deg
     - sweep, extracted
   * - Aux DC current at back-off
     - corner supply
     - 0.17
     - 0.32
     - 0.55
     - mA
     - sweep, extracted
   * - Class-C shift below the aux replica
     - quiescent point
     - 0.448
     - 0.468
     - 0.476
     - V
     - sweep, extracted
   * - Largest thin-oxide terminal voltage
     - drive sweep
     - 1.588
     - 1.729
     - 1.909
     - V
     - sweep, extracted

4.2 Small signal and passive networks
-------------------------------------

The small-signal, path and hybrid benches give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Bench, source
   * - Small-signal gain, least
     - 2.3 to 2.5 GHz
     - 10.40
     - 10.98
     - 11.09
     - dB
     - smallsignal, extracted
   * - Small-signal gain, most
     - 2.3 to 2.5 GHz
     - 10.79
     - 11.20
     - 11.47
     - dB
     - smallsignal, extracted
   * - Input return loss, least
     - 2.3 to 2.5 GHz
     - 8.65
     - 9.44
     - 10.15
     - dB
     - smallsignal, extracted
   * - Stability factor mu, least
     - 10 MHz to 20 GHz
     - 1.0009
     - 1.0011
     - 1.0014
     -
     - smallsignal, extracted
   * - Stability factor mu, least
     - where S21 is above -20 dB
     - 1.307
     - 1.338
     - 1.368
     -
     - smallsignal, extracted
   * - Main path small-signal gain
     - path alone, -26 dBm
     - 17.95
     - 19.20
     - 19.20
     - dB
     - path, extracted
   * - Path insertion-phase spread
     - back-off to peak
     - 5.1
     - 11.0
     - 12.4
     - deg
     - path, extracted
   * - Input hybrid loss, most
     - 2.3 to 2.5 GHz
     - 0.318
     - 0.325
     - 0.338
     - dB
     - hybrid, schematic
   * - Input hybrid main share
     - 2.3 to 2.5 GHz, least
     - 0.207
     - 0.226
     - 0.245
     -
     - hybrid, schematic
   * - Output hybrid loss, most
     - 2.3 to 2.5 GHz
     - 0.314
     - 0.321
     - 0.334
     - dB
     - hybrid, schematic
   * - Output hybrid coupling Co^2, most
     - 2.3 to 2.5 GHz
     - 0.225
     - 0.246
     - 0.266
     -
     - hybrid, schematic
   * - Output hybrid port isolation
     - 2.3 to 2.5 GHz
     - 22.8
     - 43.1
     - 43.1
     - dB
     - hybrid, schematic

4.3 Bias, wake-up and power-down
--------------------------------

The wake, start-up, sleep and burst benches give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Bench, source
   * - Quiescent current
     - enabled, no drive
     - 6.04
     - 7.77
     - 9.51
     - mA
     - wake, extracted
   * - Quiescent current
     - 10 mismatch samples, tt
     - 7.44
     -
     - 8.42
     - mA
     - wake, extracted
   * - Gate-bias settling, later of both
     - from one enable edge, 1 %
     - 635
     - 635
     - 721
     - ns
     - wake, extracted
   * - Cascode-gate settling, later of both
     - from one enable edge, 1 %
     - 407
     - 727
     - 790
     - ns
     - wake, extracted
   * - Reference start-up
     - enable edge or supply ramp, 5 %
     - 56
     - 56
     - 169
     - ns
     - startup, extracted
   * - Main gate loop start-up
     - enable edge or supply ramp, 1 %
     - 128
     - 168
     - 248
     - ns
     - startup, extracted
   * - Main gate loop phase margin
     - double injection
     - 74.3
     - 74.8
     - 79.7
     - deg
     - loop, extracted
   * - Main gate loop unity-gain frequency
     - double injection
     - 8.3
     - 10.9
     - 12.0
     - MHz
     - loop, extracted
   * - Power-down current
     - every enable low, clock running
     -
     -
     - 1.28
     - uA
     - sleep, extracted
   * - Ready after wake
     - 32 MHz clock
     - 1,317
     - 1,317
     - 1,317
     - ns
     - burst, extracted
   * - Ready after the later gate settles
     - 32 MHz clock
     - 623
     - 709
     - 709
     - ns
     - burst, extracted
   * - Ready after the last of four lines settles
     - gates and cascode gates
     - 556
     - 620
     - 683
     - ns
     - burst, extracted
   * - Burst output power from sleep
     - +12 dBm burst after ready
     - 15.80
     - 17.54
     - 17.54
     - dBm
     - burst, extracted

4.4 Wake-up sequencer
---------------------

The sequencer's testbench and its routed layout give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Bench, source
   * - Testbench mismatches
     - against the reference model
     -
     -
     - 0
     -
     - sequencer, RTL
   * - Unknown outputs after reset
     - Icarus
     -
     -
     - 0
     -
     - sequencer, RTL
   * - Routing, antenna and DRC violations
     - stock OpenROAD flow
     -
     -
     - 0
     -
     - flow, routed
   * - Setup slack, worst
     - ss 1.60 V and ff 1.95 V, 5 % derate
     - 12.943
     -
     -
     - ns
     - flow, routed
   * - Hold slack, worst
     - ss 1.60 V and ff 1.95 V, 5 % derate
     - 0.146
     -
     -
     - ns
     - flow, routed

4.5 Behavioural model
---------------------

The model bench gives the figures below, beside the transistors of the same command.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Bench, source
   * - Back-off efficiency, model against transistors
     - same corner
     - 0.22
     - 0.22
     - 1.45
     - pp
     - model, behavioural model
   * - Saturated output power
     - corner supply
     - 15.64
     - 17.64
     - 17.86
     - dBm
     - model, behavioural model
   * - Drain efficiency at 6 dB back-off
     - corner supply
     - 23.6
     - 28.2
     - 28.2
     - %
     - model, behavioural model
   * - Small-signal gain
     - 2.4 GHz
     - 10.35
     - 11.42
     - 11.42
     - dB
     - model, behavioural model
   * - EVM, 256-QAM OFDM
     - 7.2 dB below peak, no predistortion
     - 14.5
     - 16.6
     - 19.5
     - %
     - model, behavioural model
   * - Mean drain efficiency of that signal
     - 7.2 dB below peak
     - 19.5
     - 24.0
     - 24.5
     - %
     - model, behavioural model
   * - PAPR of that signal
     - measured
     - 7.20
     - 7.20
     - 7.20
     - dB
     - model, behavioural model

.. characteristics end

5. Wake-up timing
=================

The sequencer counts ``clk`` cycles from the synchronised ``wake``. The
events below follow one rising edge of ``wake``. A ``wake`` that falls
during the sequence takes it back from its current state, and reset clears
every output.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Event
     - Cycles after en_ref
     - Time at 32 MHz
   * - en_ref rises
     - 0
     - two to three cycles after wake
   * - en_main rises
     - 4
     - 125 ns
   * - en_aux rises
     - 8
     - 250 ns
   * - ready rises
     - 40
     - 1,250 ns

When ``wake`` falls, ``ready`` and ``en_aux`` drop at once, ``en_main`` one
cycle later and ``en_ref`` one after that. ``ready`` is a fixed count and
senses no bias line. The settling of both gate biases and both cascode-gate
lines, and the time from the last of them to ``ready``, are in section 4.3.
While ``en_main`` is high and ``en_aux`` low, ``vcas_aux`` is precharged from
``vdd_bias`` through a 5 V switch, so that its 440 pF bypass settles in time.

``doc/wake.png`` shows both gate biases and ``ready`` after ``wake`` at the
four corners (burst bench). The wake and burst benches run the sequencer in
ngspice's d_cosim, and each enable leaves it through a kit buffer cell at
transistor level; only the sleep bench runs the sequencer's routed gates at
transistor level. The sequencer is routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd (``make flow``), and its timing is in section 4.4.

.. image:: wake.png

6. Power-down
=============

With every enable low the bias lines rest at their rails: nfet gate lines at
``vss``, pfet gate lines at ``vdd_bias``, ``vcas`` and ``vcas_aux`` at
``vss``, and a series switch opens every DC path from a supply. The
sequencer's counter clock is gated, and only the two ``wake`` synchroniser
flops see ``clk``. The power-down current in section 4 is taken from both
supplies at ff_hot with the 32 MHz clock running and the sequencer's routed
gates at transistor level, averaged over 32 cycles.

7. Layout
=========

Both sub-PA cores are drawn by Magic Tcl scripts with the kit's device
generators. The hybrids, matches and bias blocks are not drawn, and their
inductors are models outside the core. Each core passes its own
configuration with zero DRC errors and an LVS match, and the areas below are
those that ``signoff run`` reports on ``signoff/main_pa.toml`` and
``signoff/aux_pa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Area
     - Content
   * - main_pa
     - 16,328 um2
     - 450 um common-source row with its 1/30 replica at a common centroid in the array's diffusion, 1.3 mm cascode with its cascode replica, vcas switch and 33 pF vcas bypass in two stacked MIM layers
   * - aux_pa
     - 162,771 um2
     - 1.62 mm common-source row with its replica at a common centroid in the array's diffusion, 4.8 mm cascode, shift resistor, enable switches and 440 pF vcas_aux bypass in two stacked MIM layers

.. image:: main_pa_layout.png

.. image:: aux_pa_layout.png

8. Behavioural model
====================

``model/unbalanced_model.py`` follows the coupler equations of "Unbalanced
Power Amplifier: An Architecture for Broadband Back-Off Efficiency
Enhancement", section II. At each corner the ``model`` bench simulates both
hybrids at 2.4 GHz and each sub-PA path with its match and choke, driven by
the share that the simulated input hybrid gives it, and builds the model from
those tables: AM-AM, AM-PM and drain current of each sub-PA against its own
input power, and both hybrids' transfers including the isolated ports. The
same command runs the whole-macro sweep on transistors, and the model's
back-off efficiency is compared with it. The model figures are in section 4.

``doc/backoff_model.png`` shows drain efficiency against output back-off on
transistors and on the model at the four corners.

.. image:: backoff_model.png

The EVM figure uses an OFDM signal with 256-QAM on 52 of 64 bins, 64 symbols
from a fixed seed, clipped and filtered in band to a 7.2 dB PAPR, at a mean
output 7.2 dB below the model's peak. EVM is taken on the demodulated bins
after one least-squares complex gain, with no predistortion. The stretch limit
of 5 % is missed at every corner, because the gain falls by 5.1 to 6.8 dB
from small signal to peak (sweep bench of the last sign-off run, sub-PAs
extracted). ``make records`` runs a 1,024-symbol record on the model at each
corner. The table below was taken from it on revision 3's model, whose EVM
was 8.5 to 15.3 %; on the current design ``make records`` stops at its
parameter files, so the table has not been remade (section 10). A
predistortion table fitted from the model is later work.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean back-off
     - EVM, worst corner
     - ACLR at 20 MHz, worst corner
     - Mean drain efficiency, least
   * - 7.2 dB
     - 15.3 % (ff_hot)
     - -24.1 dBc
     - 19.3 %
   * - 9.0 dB
     - 11.6 % (tt)
     - -26.6 dBc
     - 14.4 %
   * - 12.0 dB
     - 5.0 % (tt)
     - -33.8 dBc
     - 7.9 %

9. Curves
=========

Output power, gain and drain efficiency against available input power at the
four corners, with tt and ff_hot also at 3.0 V (``make plots``, sweep bench,
extracted sub-PAs):

.. image:: sweep_corners.png

S-parameters and the stability factor mu against frequency (``make plots``,
smallsignal bench, extracted sub-PAs):

.. image:: sparameters.png

10. Verification status
=======================

Every row of the specification is judged by ``signoff run`` at the four
corners. The sequencer passes its self-checking testbench and the reset test
in Icarus, and its routed layout is timed at the slow and fast corners with
a 5 % derate. Four faults are planted as patches on a copy, and the sign-off
run counts each as caught: a main feed resistor ten times too long
(``bias_settle``), the main feed resistor's via stack left out of the layout
(LVS), the output hybrid's coupling capacitors at the shunt size
(``hybrid_isolation``), which also moves the model's peak power by 0.8 dB
at tt (``signoff sim`` of the hybrid and model benches with the patch applied
to a copy),
and ``en_aux`` raised on the main's count in the sequencer
(``sequencer_bench``).

Every locked and project row is met at the four corners. The following
figures are not met and stand as written:

* Input return loss, a stretch row of 10 dB, missed at three corners
  (section 4.2).
* EVM on the model, a stretch row of 5 %, missed at every corner
  (section 4.5).
* Two crossings outside the sign-off corners, listed in ``signoff/pending``:
  the path phase spread is 15.45 degrees against 15 at ss, R and C high,
  -40 C, 3.6 V and 1.98 V, and the main gate loop bench refuses ss, R and C
  low, -40 C, 3.0 V and 1.62 V, where the loop gain at 1 kHz is under the
  20 dB that the bench asks for.
* Two wiring budgets of the drawn cores, listed in ``signoff/pending``: the
  mid band between the rows carries the source current of the cascode
  fingers beyond the common-source row at up to twice its derated rating,
  and 9 of the 24 vcas_aux segments exceed 0.4 ohm.
* ``make records`` stops on the current model, because the model bench
  writes an idle current of about -0.1 uA and the model refuses a negative
  current, so the 1,024-symbol records of section 8 are revision 3's.
