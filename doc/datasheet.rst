==========================================================
Unbalanced PA: 2.4 GHz power amplifier macro on SKY130
==========================================================

1. Description
==============

The macro is a 2.4 GHz power amplifier for a low-power OFDM transceiver,
built to hold its drain efficiency at 6 dB below peak output power. An input
quadrature hybrid sends 0.24 of the drive to a main sub-PA in deep class AB
and 0.67 to a larger auxiliary sub-PA in class C. An output hybrid with a
coupling of -7 dB adds both in phase at ``rf_out``. A matched hybrid gives no
load modulation, so at back-off, where only the main conducts, the drain
efficiency is the main's own times the output hybrid's through share (0.74).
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

                 input hybrid (-6 dB)                     output hybrid (-7 dB)
    rf_in --+--> coupled --> main_match --> main_pa (class AB) --> through --+--> rf_out
            |                                                                |
            +--> through --> aux_match  --> aux_pa  (class C)  --> coupled --+
            |                                                                |
           50 ohm (isolated)                                   50 ohm (isolated)

    beta_reference --> tracking_bias --> ibias_main, vbias_main, ithr_aux, ishift_aux, vcas, vcas_aux
    wake_sequencer --> en_ref, en_main, en_aux, ready

Both sub-PAs are an ``nfet_01v8`` common-source device under an
``nfet_g5v0d10v5`` cascode. The main is 450 um wide under a 1.3 mm cascode,
the aux 1.62 mm under a 4.78 mm cascode. The reference current is PTAT over an
n-diffusion resistance, and the main carries a fixed multiple of it: a 1/30
replica sits under a replica of the main cascode, and a follower loop holds
the replica's drain at the main's drain voltage. The main's gain therefore
holds over temperature and process. The aux gate is held a set distance
below threshold by a replica less a shift, an lvt gate voltage scaled by two
resistors of one diffusion, which rises at cold, so the aux turns on where
the main saturates. The shift current and the copy returned into the replica
are mirrored from one diode, the return 1.5 % wider for the sink's higher
drain voltage, so the replica carries its own current within 3 %.

The aux cascode gate ``vcas_aux`` comes from a clamp: a 5 V mirror into a
diode-connected replica of the aux cascode on an lvt offset diode. The
replica sets the line only at ff_hot; at the slow corners the stack needs
more than ``vdd_bias``, the mirror runs in triode, and the line sits on or
near the rail, which gives the weakest aux its cascode headroom. The table
below gives the line and the mirror's current at each corner (wake bench,
settled, operating points read in a copy of the sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - vcas_aux
     - Mirror current
     - Set by
   * - ss_cold
     - 1.612 V
     - 14 uA
     - the rail (1.62 V), mirror in triode
   * - ss_hot
     - 1.527 V
     - 134 uA
     - 0.09 V under the rail, mirror in triode
   * - tt
     - 1.601 V
     - 192 uA
     - 0.2 V under the rail (1.8 V), the mirror 32 mV beyond its Vdsat
   * - ff_hot
     - 1.406 V
     - 302 uA
     - the replica

The hybrids are lumped coupled-inductor couplers with ``cap_mim_m3_1``, and
their inductors are Q-10 models outside the drawn core.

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
     - drain supply of both sub-PAs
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
the sequencer's routed layout from the flow. Power-down is specified at
ff_hot alone, and its figure is given as a maximum; its source, "sequencer
cells without capacitance", is stated in section 6. RF figures are at 2.4 GHz into 50 ohm. Output back-off is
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
     - 16.76
     - 17.47
     - 17.73
     - dBm
     - sweep, extracted
   * - Saturated output power
     - corner supply
     - 16.76
     - 18.15
     - 18.15
     - dBm
     - sweep, extracted
   * - Peak drain efficiency
     - corner supply
     - 31.3
     - 34.4
     - 35.8
     - %
     - sweep, extracted
   * - Drain efficiency at 6 dB back-off
     - corner supply
     - 27.5
     - 30.7
     - 30.7
     - %
     - sweep, extracted
   * - Drain efficiency at 6 dB back-off
     - 10 mismatch samples, tt
     - 30.5
     -
     - 31.0
     - %
     - sweep, extracted
   * - Back-off over peak drain efficiency
     - corner supply
     - 0.850
     - 0.892
     - 0.892
     -
     - sweep, extracted
   * - Power gain at peak output
     - corner supply
     - 4.76
     - 6.15
     - 6.15
     - dB
     - sweep, extracted
   * - Power-added efficiency at peak output
     - corner supply
     - 20.8
     - 26.0
     - 26.2
     - %
     - sweep, extracted
   * - Power gain at back-off
     - corner supply
     - 6.90
     - 8.86
     - 9.59
     - dB
     - sweep, extracted
   * - Input power at back-off
     - corner supply
     - 2.47
     - 3.29
     - 4.83
     - dBm
     - sweep, extracted
   * - AM-PM, -20 to +12 dBm drive
     - corner supply
     - 4.4
     - 10.8
     - 14.4
     - deg
     - sweep, extracted
   * - Aux DC current at back-off
     - corner supply
     - 0.68
     - 0.68
     - 0.98
     - mA
     - sweep, extracted
   * - Class-C shift below the aux replica
     - quiescent point
     - 0.403
     - 0.426
     - 0.447
     - V
     - sweep, extracted
   * - Largest thin-oxide terminal voltage
     - drive sweep
     - 1.588
     - 1.729
     - 1.921
     - V
     - sweep, extracted
   * - Saturated output power, 12 ns staircase
     - corner supply
     - 16.65
     - 18.08
     - 18.08
     - dBm
     - sweep, extracted
   * - Back-off over peak, 12 ns staircase
     - corner supply
     - 0.865
     - 0.900
     - 0.900
     -
     - sweep, extracted
   * - Output power drift of a held drive
     - last 50 ns of 300 ns
     - 0.0012
     - 0.0013
     - 0.0032
     - dB
     - sweep, extracted
   * - Drain efficiency drift of a held drive
     - last 50 ns of 300 ns
     - 0.0027
     - 0.0028
     - 0.0080
     - pp
     - sweep, extracted
   * - Peak output power, grouped against finger netlist
     - 12 ns staircase
     - 0.0000
     - 0.0000
     - 0.0000
     - dB
     - fingers, extracted
   * - Peak drain efficiency, grouped against finger netlist
     - 12 ns staircase
     - 0.0000
     - 0.0000
     - 0.0000
     - pp
     - fingers, extracted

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
     - 10.98
     - 11.51
     - 11.66
     - dB
     - smallsignal, extracted
   * - Small-signal gain, most
     - 2.3 to 2.5 GHz
     - 11.43
     - 11.80
     - 12.17
     - dB
     - smallsignal, extracted
   * - Input return loss, least
     - 2.3 to 2.5 GHz
     - 8.01
     - 8.61
     - 9.11
     - dB
     - smallsignal, extracted
   * - Stability factor mu, least
     - 10 MHz to 20 GHz
     - 1.0009
     - 1.0011
     - 1.0013
     -
     - smallsignal, extracted
   * - Stability factor mu, least
     - where S21 is above -20 dB
     - 1.268
     - 1.294
     - 1.305
     -
     - smallsignal, extracted
   * - Main path small-signal gain
     - path alone, -26 dBm
     - 18.32
     - 19.43
     - 19.43
     - dB
     - path, extracted
   * - Path insertion-phase spread
     - back-off to peak
     - 4.8
     - 7.7
     - 11.8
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
     - 0.277
     - 0.278
     - 0.286
     - dB
     - hybrid, schematic
   * - Output hybrid coupling Co^2, most
     - 2.3 to 2.5 GHz
     - 0.182
     - 0.201
     - 0.221
     -
     - hybrid, schematic
   * - Output hybrid port isolation
     - 2.3 to 2.5 GHz
     - 24.8
     - 38.5
     - 38.5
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
     - 5.99
     - 7.64
     - 9.51
     - mA
     - wake, extracted
   * - Quiescent current
     - 10 mismatch samples, tt
     - 7.12
     -
     - 8.20
     - mA
     - wake, extracted
   * - Gate-bias settling, later of both
     - from one enable edge, 1 %
     - 481
     - 581
     - 685
     - ns
     - wake, extracted
   * - Cascode-gate settling, later of both
     - from one enable edge, 1 %
     - 366
     - 366
     - 760
     - ns
     - wake, extracted
   * - Cascode-gate excursion past final
     - vcas or vcas_aux, after wake
     - 0.00
     - 0.00
     - 3.75
     - %
     - wake, extracted
   * - Bias supply current
     - enabled, no drive
     - 0.513
     - 0.746
     - 0.918
     - mA
     - wake, extracted
   * - Bias headroom beyond Vdsat, least
     - mirror outputs and pass devices
     - 127
     - 203
     - 203
     - mV
     - wake, extracted
   * - Aux replica current error
     - return less sink, of threshold
     - -2.51
     - -0.13
     - 0.65
     - %
     - wake, extracted
   * - Reference start-up branch
     - share of iref, running
     - 0.01
     - 0.01
     - 0.16
     - %
     - wake, extracted
   * - Reference start-up
     - enable edge or supply ramp, 5 %
     - 97
     - 101
     - 122
     - ns
     - startup, extracted
   * - Main gate loop start-up
     - enable edge or supply ramp, 1 %
     - 143
     - 150
     - 244
     - ns
     - startup, extracted
   * - Main gate loop phase margin
     - double injection
     - 71.8
     - 72.8
     - 74.0
     - deg
     - loop, extracted
   * - Main gate loop unity-gain frequency
     - double injection
     - 5.8
     - 7.7
     - 8.5
     - MHz
     - loop, extracted
   * - Power-down current
     - every enable low, clock running
     -
     -
     - 1.59
     - uA
     - sleep, extracted, sequencer cells without capacitance
   * - Ready after wake
     - 32 MHz clock
     - 1,317
     - 1,317
     - 1,317
     - ns
     - burst, extracted
   * - Ready after the later gate settles
     - 32 MHz clock
     - 658
     - 763
     - 863
     - ns
     - burst, extracted
   * - Ready after the last of four lines settles
     - gates and cascode gates
     - 601
     - 763
     - 797
     - ns
     - burst, extracted
   * - Burst output power from sleep
     - +12 dBm burst after ready
     - 16.50
     - 17.95
     - 17.95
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
     - 0.66
     - 0.66
     - 1.30
     - pp
     - model, behavioural model
   * - Saturated output power
     - corner supply
     - 16.39
     - 18.06
     - 18.22
     - dBm
     - model, behavioural model
   * - Drain efficiency at 6 dB back-off
     - corner supply
     - 26.8
     - 31.3
     - 31.6
     - %
     - model, behavioural model
   * - Small-signal gain
     - 2.4 GHz
     - 11.05
     - 11.97
     - 11.98
     - dB
     - model, behavioural model
   * - EVM, 256-QAM OFDM
     - 7.2 dB below peak, no predistortion
     - 14.6
     - 16.5
     - 19.5
     - %
     - model, behavioural model
   * - Mean drain efficiency of that signal
     - 7.2 dB below peak
     - 22.4
     - 26.6
     - 27.7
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
``vdd_bias`` through a 5 V switch, so that its 440 pF bypass settles in time,
and a copy of the clamp's replica stack 69 times wider holds the line near
its final level meanwhile; it opens with ``en_aux``. The line passes its
final value by at most the figure of section 4.3 after wake. While
``vcas_aux`` precharges, ``vdd_bias`` supplies many times its enabled
current for 4 clock cycles, which the bias supply and its decoupling must
deliver.

``doc/wake.png`` shows both gate biases and ``ready`` after ``wake`` at the
four corners (burst bench). The wake and burst benches run the sequencer in
ngspice's d_cosim, and each enable leaves it through a kit buffer cell at
transistor level; only the sleep bench runs the sequencer's synthesized
gates at transistor level. The sequencer is routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd (``make flow``), and its timing is in section 4.4.

.. image:: wake.png

6. Power-down
=============

With every enable low the bias lines rest at their rails: nfet gate lines at
``vss``, pfet gate lines at ``vdd_bias``, ``vcas`` and ``vcas_aux`` at
``vss``, and a series switch opens every DC path from a supply. The
sequencer's counter clock is gated, and only the two ``wake`` synchroniser
flops see ``clk``. The power-down current in section 4 is taken from both
supplies at ff_hot with the 32 MHz clock running, averaged over 32 cycles.
The sequencer runs as its synthesized gates, each the kit's schematic cell
netlist without cell or wiring capacitance, so the clock's switching current
is understated.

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
     - 22,298 um2
     - 450 um common-source row with its 1/30 replica at a common centroid in the array's diffusion, 1.3 mm cascode within the common-source row's span with its cascode replica, vcas switch and 33 pF vcas bypass in two stacked MIM layers
   * - aux_pa
     - 201,570 um2
     - 1.62 mm common-source row with its replica at a common centroid in the array's diffusion, 4.78 mm cascode within the common-source row's span, shift resistor, enable switches and 441 pF vcas_aux bypass in two stacked MIM layers, one unit under each cascode bar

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
same command runs the whole-macro sweep on transistors, with its deciding
drives held to steady state as the sweep bench holds them, and the model's
back-off efficiency is compared with it. The model figures are in section 4.

``doc/backoff_model.png`` shows drain efficiency against output back-off on
transistors and on the model at the four corners. The transistor points at
the peaks and on either side of the 6 dB back-off point are held drives in
steady state, and the others are 12 ns staircase steps, which read slightly
low (section 4.1).

.. image:: backoff_model.png

The EVM figure uses an OFDM signal with 256-QAM on 52 of 64 bins, 64 symbols
from a fixed seed, clipped and filtered in band to a 7.2 dB PAPR, at a mean
output 7.2 dB below the model's peak. EVM is taken on the demodulated bins
after one least-squares complex gain, with no predistortion. The stretch limit
of 5 % is missed at every corner, because the gain falls by 5.4 to 6.7 dB
from small signal to peak (sweep bench of the last sign-off run, sub-PAs
extracted). ``make records`` runs a 1,024-symbol record on the model at each
corner (1,024 OFDM symbols, seed 2400, from the model bench at each corner of
the last design; about 5 minutes on 4 cores). The table below was taken from
it. A predistortion table fitted from the model is later work.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean back-off
     - EVM, worst corner
     - ACLR at 20 MHz, worst corner
     - Mean drain efficiency, least
   * - 7.2 dB
     - 19.5 % (ss_cold)
     - -21.5 dBc (ss_cold)
     - 22.4 % (ss_hot)
   * - 9.0 dB
     - 13.6 % (ss_cold)
     - -25.3 dBc (ss_cold)
     - 18.3 % (ss_hot)
   * - 12.0 dB
     - 5.3 % (tt)
     - -33.3 dBc (tt)
     - 10.9 % (ss_hot)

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
(``hybrid_isolation``), which also moves the model's peak power by 1.0 dB
at tt (``signoff sim`` of the hybrid and model benches with the patch applied
to a copy), and ``en_aux`` raised on the main's count in the sequencer
(``sequencer_bench``). The sub-PA netlists that every whole-core bench
simulates group identical fingers, and the ``fingers`` bench holds them to
the finger-by-finger extraction at every corner (section 4.1).

Every locked and project row is met at the four corners. The following
figures are not met, or not built, and stand as written:

* Input return loss, a stretch row of 10 dB, missed at every corner
  (section 4.2).
* EVM on the model, a stretch row of 5 %, missed at every corner
  (section 4.5).
* The specification's later work, listed in ``signoff/pending``: the 2.2 to
  2.6 GHz band sweep and a predistortion table fitted from the model are not
  built yet.

The benches were also run once at twelve crossings of the process, supply
and temperature ranges that the sign-off corners do not cover, six of them
with typical transistors; every row's figure meets its limit there (design
notes, section 5).
