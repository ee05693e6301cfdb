=====================================
Unbalanced PA: design notes
=====================================

1. Purpose
==========

These notes keep each design failure met while the macro was built, with its
cause and fix, each recorded attempt at a missed limit, and the figures of the
supporting runs. Sections 2.1 to 2.7 and the first attempts of section 3
belong to the first cut (input coupling -4 dB, main 300 um, aux 900 um),
sections 2.8 to 2.12 and section 4 to revision 3 of the plan, sections 2.15
to 2.22 and the revision-4 attempts of section 3 to revision 4, which holds
both stages' operating points over the corners, and sections 2.23 to 2.28
and 7 to revision 4.1, which repairs what the review of revision 4's build
found in the bias and the drawn cores. Sections 2.29 to 2.34 belong to the
correction that followed once the sub-PAs were simulated finger by finger
and the sweep was held to steady state. Sections 2.13, 5, 6, 8, 10 and 11
give the design as it now stands. Each figure names the run that made it and
says whether it comes from the schematic (xschem netlists with junction
areas) or from the extracted layout of the sub-PAs. The sign-off figures of
the current design are in the datasheet's generated tables and are not
repeated here.

2. Design failures and fixes
============================

2.1 Main replica left floating
------------------------------

The first ``main_pa`` and ``aux_pa`` schematics named the replica node
``vrep`` and ``vthr`` while the ports were ``ibias`` and ``ithr``, so the bias
current never reached the replica and both gates sat at 0 V (operating point of
a scratch deck with ideal bias currents). The replica nodes were renamed to
their ports.

2.2 Aux replica starved by the shift current
--------------------------------------------

The shift current is sunk from the shift node through the shift resistor, so
it is drawn out of the replica node. With ``ithr_aux`` and ``ishift_aux`` both
near 10 uA the replica carried almost nothing and its gate voltage depended on
the difference of two mirrors. The wake bench showed an aux gate that settled
in 0.5 to 1.8 us over ten mismatch samples. ``tracking_bias`` now returns a
copy of the shift current into ``ithr_aux`` (M21 to M24), so the replica
carries exactly its own threshold current.

2.3 Slow aux gate settling
--------------------------

With the replica fixed, the aux gate still settled 1.5 us after wake at tt.
Two poles were slow. The shift mirror used 4 um lvt devices whose 40 pF of gate
was charged by 10 uA, and the 28 kohm shift resistor drove the 7 pF gate network
through a 5.2 kohm feed. The mirror length went to 1 um, the threshold current
to 40 uA and the shift current to 160 uA (shift resistor 3 kohm), the aux feed
resistor to 2 kohm and the aux stabiliser return to 2 pF. ``wake`` at tt went
from 1549 ns to 544 ns, and ``signoff run`` gives 670 ns at ss_cold. The bias
draws 0.62 mA at tt.

2.4 Gate swing of the first main device
---------------------------------------

A 120 um main device needed 0.33 mA/um at the class-B peak, and a scratch
sweep of the main path alone put its gate at 2.7 V peak. The main went to
300 um, which carries the peak at 0.13 mA/um. The gate still reaches 2.35 V at
+12 dBm (section 3.2).

2.5 Path phase
--------------

With 2 nH of series inductance at the aux input the aux port voltage of the
output hybrid led by 35 degrees against the ideal quadrature, which cost power
at the isolated port. A scratch sweep of the input inductor from 2 to 7 nH
gave the best peak power at 5 nH. ``path`` then showed the aux 12.8 degrees
behind the main at peak drive at tt, and a spread of 15.4 degrees at ss_hot
against the project's 15 degree row. At 4 nH the aux is 0.5 degrees behind at
tt and the spread is 4.6 to 9.7 degrees over the four corners, for the same
peak power and efficiency within 0.1 dB and 0.1 points. The spread is taken
over the drive steps from 6 dB below the top to the top on which the aux
delivers within 10 dB of the main. On the lowest of those steps at tt the
class-C aux gives -3.3 dBm against 14.5 dBm for the main, so its phase there
adds almost nothing to the combined output, and counting it gave 34 degrees
at 5 nH.

2.6 Small-signal grid
---------------------

A logarithmic grid from 10 MHz with 40 points a decade ends at 19.95 GHz, and
the post script refused it for not reaching 20 GHz. The wide sweep now uses a
linear grid of 1999 points, which ends at 20 GHz.

2.7 Burst time step
-------------------

A 5 ps limit on the whole burst run stopped ngspice with "timestep too small"
on a kit cell's enable edge, after 3.5 minutes. The burst runs with a 1 ns
limit, and ngspice's error control sets the step during the RF burst. At tt the
burst gives 18.5 dBm against 18.7 dBm for the +12 dBm step of the sweep at
3.3 V, which agrees within the gate-bias shift that class-C rectification
leaves after 30 ns.

2.8 Aux cascode gate not at RF ground
-------------------------------------

With the aux widened to 1.62 mm under a 6 mm cascode, the aux path gave
13.2 dBm at the top drive step (``path`` scratch copy, tt), 3 dB less than the
first cut's 900 um aux. The cascode's gate capacitance (about 7 pF) sat against
an 8 pF local bypass, so ``vcas_aux`` followed the cascode source and the
cascode starved: the CS drain fell to 0.07 V while the cascode drain stayed at
1.5 V. An ideal 1 nF bypass gave 18.2 dBm. A scan of the bypass (15, 30, 60 and
120 pF) and of the cascode width (3.6, 4.8 and 6 mm) led to a 4.8 mm cascode
with a 30 pF MIM bypass (four 61 um squares), 16.3 dBm at tt. The first cut's
aux, with 8 pF against a 3.6 mm cascode, had the same fault in a milder form,
which explains part of the low aux gain recorded in section 3.1.

2.9 Aux cascode replica out of headroom
---------------------------------------

The first ``vcas_aux`` source stacked a 10 um g5v0d10v5 diode on a 10 um
nfet_01v8 diode at 100 uA. The stack needed 1.05 V plus 0.70 V, so the pfet
source ran in triode with 25 mV across it and ``vcas_aux`` sat at 1.75 V, set
by the supply rather than by the replica (operating point of the ``path``
run, tt). The replica went to 100 um, the offset to a 50 um nfet_01v8_lvt, and
the current to 250 uA, which also charges the 30 pF bypass within the wake
budget. ``vcas_aux`` is now 1.60 V at tt and 1.47 V at ff_hot.

2.10 Back-off ratio at ff_hot after the main was widened
--------------------------------------------------------

Widening the main from 400 to 450 um for gain took ``de_ratio`` at ff_hot from
0.82 to 0.765 (``sweep``, ff_hot, 3.6 V). The wider main had more gain, so the
back-off point moved to a lower drive where the main was 2.8 dB short of its
top power. The main load line was raised (series arm 5.6 to 6.0 nH) and the
vdd_pa part of the shift current halved (its resistor 36 to 72 um), so the aux
gives more power at 3.6 V and the back-off point moves up. ``de_ratio`` at
ff_hot is now 0.825, with psat at ss_hot 15.6 dBm.

2.11 Quiescent current under mismatch
-------------------------------------

The 450 um main at 253 uA of replica current drew 7.6 mA at tt, and one of ten
mismatch samples reached 9.46 mA against the 9.2 mA budget per sample
(``wake``, tt). The replica current went to 210 uA (6.3 mA at tt), and the worst
sample is now 7.96 mA.

2.12 Matches detuned by the drawn cores
---------------------------------------

With both sub-PAs simulated from their extracted layouts, the matches tuned on
the schematic missed four locked rows (``signoff sim`` at the four corners):
peak power 13.7 dBm at ss_hot, small-signal gain 5.7 dB at ss_cold, back-off
efficiency 15.1 % at ss_hot and ``de_ratio`` 0.748 at ff_hot. The gain fell
1.4 dB from 2.3 to 2.5 GHz, a resonance moved down. The drawn main adds about
0.3 pF on its drain (mostly the source-drain strip fringe of the cascode and
the vcas line) and 0.1 pF on its gate. The drawn aux adds about 0.34 pF on its
gate, from each finger's gate contact and its fringe to the contact strips,
and about 0.6 pF on its drain. The main's drain shunt went from 0.5 to
0.2 pF and its input inductor from 5.5 to 5.3 nH. The aux input inductor went
from 4.5 to 3.5 nH, its stabiliser from 200 to 400 ohm, its choke from 2.5 to
1.6 nH and its output series arm from 1.3 to 3.5 nH, and its shift resistor
from 4.1 to 3.35 kohm, so that it reaches its power with the smaller gate
swing. Scratch sweeps and path runs at the four corners chose each value.
Every locked row is met again with the drawn cores (section 4.4).

2.13 Finger-by-finger extracted netlists
----------------------------------------

Magic extracts each finger of a generated device as a device of its own, so
the extracted aux holds 1,052 MOS devices and the main 322, and one sweep
staircase on them takes about 9 minutes a corner against 40 s.
``layout/merge_fingers.py`` writes each set of identical fingers (model,
nets, length, width, junction areas and perimeters) once, with ``m`` set to
their count, and keeps every extracted capacitor: 11 devices in the aux and
19 in the main. ngspice stamps such a device as that many parallel devices,
each with its own body-resistor network, so the grouped netlist is the
finger-by-finger one. The kit's ``mult`` is set to the same count, so that a
group draws the mismatch of its whole area. Each block's configuration names
the grouped netlist under ``extracted``, which signoff checks against the
schematic and against its own extraction's capacitance.

The ``fingers`` bench runs the sweep's staircase once on the grouped
netlists and once on the finger-by-finger ones at every corner, and the
rows ``grouped_psat`` (0.05 dB) and ``grouped_de_peak`` (0.2 pp) hold the
difference, which the datasheet, section 4.1, gives: the round-off of two
solves of one circuit. The finger staircase takes about 9 minutes a corner. Section 2.29 keeps the earlier
merge, which was not equivalent.

2.14 Main replica port left open
--------------------------------

Widening the main to 180 fingers made its CS row wider than its cascode row,
which moved the enable cluster to the right. The ibias label then sat beyond
the end of the replica line, and LVS reported the port ibias with no device.
The cluster is now placed from the feed resistor's far end as well as from the
rows, so the replica line always runs under the label.

2.15 Cascode-gate bypasses far too small
----------------------------------------

The cascode gates sat on 3.9 pF inside main_pa (with 10.9 pF more at the far
end of the vcas line, in tracking_bias) and 31 pF inside aux_pa. Path runs at
ss_hot with the bypass swept against an ideal 1 nF bypass at the cascode gate
(scratch copies of the revision-3 ``path`` run, sub-PAs extracted) showed
that the bypass costs far more than its ripple suggests. The 4.8 mm aux
cascode's source impedance is under 1 ohm at its peak current, so 31 pF
(2.1 ohm at 2.4 GHz) cost 1.9 dB of aux power; 60, 130, 200, 300 and 450 pF
cost 1.04, 0.47, 0.29, 0.17 and 0.09 dB. The main's 3.9 pF alone cost 1.0 dB,
and 16, 32 and 64 pF cost 0.19, 0.09 and 0.04 dB. The DC level of either line
did not move, so the loss is the gate's AC impedance and not rectification.
Both bypasses are now placed in the sub-PAs in two stacked MIM layers
(cap_mim_m3_1 under cap_mim_m3_2): 33 pF on vcas and 200 pF on vcas_aux
(section 3.5), and the far 10.9 pF is gone.

2.16 A 5 V series switch on vcas_aux that could not conduct
-----------------------------------------------------------

Making every device on vcas_aux a 5 V device first put a pfet_g5v0d10v5 in
series between the 1.8 V mirror and vcas_aux, with its gate at vss. Its
threshold is near 1.35 V at ss_cold, so with 1.62 V across it the line
settled at 0.99 V at ss_cold and 1.20 V at ss_hot and never within 1 %
(scratch ``wake`` runs). The mirror itself is now made of 5 V pfets
(M34, M35), and its gate line is pulled to vdd_bias in sleep, so no series
switch is needed.

2.17 A native follower below the main's drain
---------------------------------------------

The first follower of the main gate loop was a native nfet_03v3_nvt, chosen
for headroom. Its gate-source voltage is negative, so the sense node sat at
0.47 V at ff_hot, under the main's 0.95 V drain, and the cascode replica ran
backwards: the loop lost control and the main drew 11 mA at ff_hot (scratch
``wake``). The follower is an lvt device in weak inversion (200 um at
10 uA), which puts the sense node at 1.17 to 1.46 V over the corners, above
the main's drain and under the compliance of its pfet source at 1.62 V.

2.18 Vgs/R cell out of headroom at 1.62 V
-----------------------------------------

The first device-voltage-over-resistor cell stacked a regular pass device
and a regular pfet diode on the lvt gate voltage. At ss_cold the stack needed
1.65 V, so the pass device ran in triode and the cell's node sat at 0.29 V
where 0.59 V was meant (scratch ``wake``). The pass device and the pfet
mirror are lvt, and the mirror's length went from 1 to 2 um, because at 1 um
the output copy lost 10 % against its diode at 1.62 V and took the cell's
rise at cold with it.

2.19 A shift that did not rise at cold
--------------------------------------

With a reference part in the shift current as well as the lvt part, the
shift came out flat over the corners (0.556 to 0.586 V), where ss_cold needs
the deepest. The reference part is PTAT, and across the n-diffusion shift
resistor, whose own temperature coefficient is 1.4e-3 per K, it rose about
0.05 V from cold to hot and cancelled the lvt part's fall. The shift current
is now the lvt part alone (section 3.3).

2.20 Loop gain by voltage injection only
----------------------------------------

The loop bench breaks the main gate loop at ibias_main, where both sides are
high-impedance, so a voltage injection alone reads the loop gain wrong by the
ratio of the two impedances. The bench takes Middlebrook's result from
Tian's two runs. On a test loop with a known loaded gain of 9.0909 the first
sign of the current loop gain was wrong and gave -10.9; with the current into
the return side taken as the one through the injection source it gives
9.0909.

2.21 Gain and aux power lost to the redrawn gate lines
------------------------------------------------------

The revision-4 bias was tuned on the previous extracted cores, patched to the
new schematics. The redrawn cores (section 7) feed each gate row from a
metal5 trunk over two metal3 lines, which adds 207 fF on the aux rf_in and
65 fF on the main's. A sign-off run on them missed ``main_gain``: 17.27 dB at
ss_hot against 17.5, and psat at ss_hot fell to 15.20 dBm. Cause: the added
gate capacitance detunes both input matches towards less gain. Fix, from a
scan in scratch copies of the ``path`` and ``sweep`` runs at the four corners:
main replica mirror M10 from 288 to 320 um (20 times iref), main stabiliser
from 225 to 240 ohm (10 um of generic poly), and the aux shift resistor from
31 to 26 um (about 3.1 kohm), which gives the aux back the power that the
deeper class C had cost. The next sign-off run met every row (section 10).

2.22 vcas_aux too slow with a 440 pF bypass
-------------------------------------------

Doubling the aux cascode-gate bypass (section 3.5) in a scratch ``wake`` run
left vcas_aux settling at 1572 ns at ss_cold and 1022 ns at ff_hot (limit
1000 ns). Cause: the 400 um precharge switch, about 0.2 kohm at ss_cold,
charged 440 pF only to 1.34 V in the 125 ns between en_main and en_aux, and
at ff_hot the line, precharged to vdd_bias, fell back to its 1.41 V through
the replica stack with a time constant that grows with the bypass. Fix: the
switch at 1000 um (about 80 ohm), and the vcas_aux mirror and its replica
stack 1.6 times wider at the same density, which keeps the stack's time
constant near that of the 200 pF line. The mirror M35 (16:1) conducts its
full copy only at ff_hot: a scratch copy of the sign-off ``wake`` runs that
read its settled operating point gives 371 uA there, with 0.57 V across it
against a Vdsat of 0.21 V and the line at 1.406 V, and 237, 164 and 18 uA at
tt, ss_hot and ss_cold, with 197, 92 and 7 mV across it and the line at
1.602, 1.527 and 1.613 V, close to vdd_bias. Settling is then at most
790 ns (ff_hot) in the sign-off run, at 0.14 mA more bias current.

2.23 Aux replica current set by the difference of two copies
------------------------------------------------------------

The aux threshold replica carried its threshold current (M14) plus the shift
current's return (M29) less its sink (M25), two 3.2 times copies of about
150 uA. M25's drain sat at the shift node (0.24 to 0.30 V) and the copy that
fed the return's pfet diode at 0.36 to 0.95 V, against 0.41 to 0.55 V on the
shift diode, so the replica ran 6 % (ss_cold) to 45 % (ff_hot) above its
own current. Cause: mirrors of one current at unequal drain voltages, with
L = 1 um lvt devices whose current moves about 20 % per volt of drain. Fix,
in two steps measured in scratch copies of the wake run with every device's
operating point saved (section 11 has the final record):

* The return now copies the same pfet diode (M19) as the copy M22 that feeds
  the shift diode, at 1.6 times, through a switch of the same density as
  M22's, so both pfets see about the same drain voltage (0.50 and 0.50 V at
  ss_cold). The separate copy branch (the old M27, M28 and M30) is gone.
  With the shift diode still a plain diode, the sink fell 7.4 % short of
  its 1.6 times copy at ss_cold (0.30 V on its drain against 0.55 V on its
  diode), which left the replica 20 % high.
* The shift diode M24 sits under a cascode M45, with R3 (45 um of the same
  n-diffusion) between the cascode gates and the bottom gates, so M24's
  drain is I R3 plus a small Vgs difference, 0.23 to 0.25 V, within about
  50 mV of the sink's. The replica's error is then -2.9 % (ss_cold), -0.8 %
  (ss_hot and tt) and 0 % (ff_hot), printed by ``wake`` as
  ``replica_error_pct``.

The sink M25 stays a single device. The shift node, which is the aux gate's
DC level, sits at 0.294, 0.260, 0.260 and 0.233 V at ss_cold, ss_hot, tt and
ff_hot, and leaves M25 237, 178, 190 and 149 mV beyond its Vdsat; a cascode
under it would have had to fit two devices into that headroom, with about
0.1 V left for both at ff_hot, so the diode was cascoded instead, to the
sink's drain voltage.

The shift copies went from 3.2 to 1.6 times with the shift resistor R1 in
aux_pa from 26 to 46 um. At 52 um (twice the old length) psat at ss_hot
fell to 15.50 dBm, because the replica no longer carries the extra 15 to
23 uA that had raised the aux gate at tt and ff_hot; 46 um gives 15.97 dBm
there (scratch ``sweep`` at the four corners). de_ratio at ff_hot was 0.832
before and is 0.835 in the sign-off run.

2.24 vcas_aux as a clamp, and a precharge that overshot
-------------------------------------------------------

vcas_aux is the gate of a diode-connected copy of the aux cascode on an lvt
offset diode, fed by the 5 V mirror M35. The stack needs more than
vdd_bias at the slow corners, so M35 is in triode there and the line sits on
or near the rail, which gives the aux its cascode headroom; at ff_hot the
replica sets the line, which keeps the aux Vgd within the thin-oxide limit.
It is kept as such a clamp. In the final design M35 carries 14 uA with 7 mV
across it at ss_cold (line 1.612 V on a 1.62 V rail), 134 uA with 93 mV at
ss_hot (1.527 V), 192 uA with 197 mV at tt (1.601 V) and 302 uA with
0.57 V at ff_hot (1.406 V). The other choice, a replica in control at every
corner, was tried in a scratch copy of ``sweep`` and ``path`` at ss_hot with
the line forced to the levels it would take: at 1.31 V psat at 3.0 V is
15.05 dBm and the aux path alone gives 11.10 dBm, and at 1.22 V (tracking
the cascode threshold too) psat is 14.53 dBm, under the 15 dBm limit,
against 15.96 dBm and 13.53 dBm with the clamp (the sign-off run).

The precharge switch took the line to vdd_bias before en_aux at every
corner, 37 % over its final value at ff_hot and 11.6 % at tt. Attempts, each
a scratch ``wake`` run at the four corners:

1. A switched copy of the whole clamp (mirror and stack) 30 and 45 times
   wider, biased from iref. The level is exact, but iref reaches
   tracking_bias only 60 to 80 ns after en_main, so at ss_cold the line was
   at 0.21 V when en_aux rose and had not settled by 2 us.
2. The same copy biased from a resistor, available at once: at ss_cold it
   was too weak to charge 440 pF in 125 ns (settling 1340 ns), and at
   ff_hot it still ended 7.6 % high.
3. The switch with a clamp stack 30 to 90 times the replica stack switched in
   beside it, released through an inverter after the switch: the clamp then
   pulled the line 100 to 150 mV under its final value in the few
   nanoseconds between the two edges, and the mirror needed up to 1220 ns
   to bring it back.
4. Final: the clamp stack (M49, M50, 69 times M37 and M38) is switched by
   M51 directly from en_aux_b, so it opens with en_aux, and the precharge
   NAND is widened to 8 um so that the switch M44 (780 um) turns off within
   a gate delay. The line stops at 1.46 V at ff_hot (3.7 % over) and at or
   under its final value at the other corners (under 0.01 % over), and
   ``cascode_settle`` is at most 760 ns at the four corners and 767 ns at
   the crossings (section 5). M35 went from 16 to 13 times its diode, with
   the replica stack scaled with it (130 and 65 um), which keeps the line's
   level and speeds the final approach at ss_hot.

2.25 Reference start-up branch that never turned off
----------------------------------------------------

The start-up pull-up M10 (0.42 by 8 um, full gate drive) kept 0.77 uA at
ss_cold and 2.15 uA at ff_hot flowing into M11 once the reference ran, 9 to
17 % of iref. Attempts, in scratch copies of ``startup`` and of a wake run
that saves the reference's devices:

1. A latch that cut M10 off once an lvt copy of the core current raised a
   "running" node: the branch fell to leakage, but at ss_cold on the 10 us
   supply ramp pgate lagged the supply, the latch set before kick rose, and
   the reference stayed at 5 nA.
2. M10 as eight pfets of 0.42 by 20 um in series (a keeper): 0.01 to 0.09 uA
   once running, but kick then charged through the stack's channel
   capacitance, start-up took 1.5 to 3.1 us after the enable edge and the
   ss_cold ramp copy did not start.
3. Final: the keeper of attempt 2, with kick held high in sleep by M13 and
   carried up with the supply by C8 (130 fF of MIM to vdd_bias), the
   injector M12 passing a switch M14 that opens in sleep, and M11 at 4 by
   1 um, because at 1 um wide it left kick at 0.64 V 2 us after the enable
   edge at ss_cold, still discharging C8. The branch carries 0.03 %
   (ss_hot) to 0.66 % (ff_hot) of iref, printed by ``wake`` as
   ``startup_branch_pct``, and ``startup`` gives 97 to 123 ns after the
   enable edge and a start within the 10 us ramp at every corner.

Scratch decks run once at the four corners, outside CI: an enable dip of 1
and 30 ns while running and a 1 and 30 ns pulse from sleep followed by a
steady enable each return iref to its full value (8.55, 10.70, 10.47 and
12.69 uA); a 1 and 30 ns pulse alone leaves the reference off (under 7 nA);
supply ramps of 10 us, 100 us and 1 ms with the enable tied high start it
every time.

2.26 Bias devices too close to triode
-------------------------------------

At ss_cold and 1.62 V, the 20 times source M10 had 43 mV of Vds beyond
Vdsat, the Vgs/R pass device M18 30 mV and the shift copy M22 96 mV. Cause:
the ibias_main node sits a follower's Vgs above the main gate, and v_copy an
lvt pfet's Vgs under the rail. Fix: the pgate mirrors three times wider at
the same ratios (M8 192, M10 960, M14 180, M16 48 um), the follower M11 at
800 um with its sink M12 halved to 1:2 with iref, which lowers its Vgs, M19
and M22 three times wider and M18 twice, and the shift switch M23 at 24 um.
``wake`` prints the least margin over the mirror outputs and pass devices
listed in the deck as ``saturation_margin_mv``: 113 mV at worst over the
four corners and 110 mV at the crossings. The first fix, with the follower
sink unchanged, left M10 at 78 mV at crossing (a) of section 5; halving the
sink current and the wider pgate mirrors gave it 119 mV there. The switches,
the diodes and the clamp mirror M35 are left out of the figure, each for
the reason written in the deck. The halved follower current lowers the
main gate loop's phase margin from 74.3 to 71.8 degrees (ss_hot).

2.27 Bias current over its budget
---------------------------------

The bias drew 0.94 mA at tt and 1.14 mA at ff_hot against 0.9 and 1.0 mA.
The shift sink and return went from about 150 uA each to about 80 uA, the
separate 50 uA copy branch of the return is gone, and the clamp mirror runs
at 13 rather than 16 times its diode. The sign-off run gives 0.76 mA at tt
and 0.93 mA at ff_hot (``bias_current_typical`` and ``bias_current``), and
the enabled total at ff_hot falls from 9.51 to 9.43 mA.

2.28 Aux output match moved by the shorter cascode row
------------------------------------------------------

The redrawn aux cascode row (section 7) is 313 um long against 406 um, so
its 30 um rf_out bus had 64 fF less to the rest by extraction, and the path
phase spread at ff_hot went from 12.4 to 14.1 degrees (scratch ``path``,
extracted). The bus was widened to give the capacitance back without
retuning the match, and its width was chosen from scratch ``path`` runs at
the four corners and the six crossings of section 5, where the phase spread
had missed at crossing (e) in revision 4 (15.45 degrees):

* 39 um: 11.6 degrees at ff_hot, but 15.11 degrees at crossing (e);
* 46 um: 13.3 degrees at (e), but 15.44 degrees at (b);
* 42 um (final): at most 14.4 degrees over the corners and crossings, at (b)
  and (e).

2.29 A finger merge that was not equivalent
-------------------------------------------

The sub-PA netlists of every whole-core and path bench summed each row's
parallel fingers into one device with nf set to their count (648 aux
fingers, 368 aux cascode fingers). The kit's nfet_01v8 and nfet_g5v0d10v5
models use ``rbodymod = 1`` with a fixed 50 ohm body-resistor network a
device, which nf does not scale, so each merged row put all its drain
junctions behind one network: a lossy shunt on ``mid`` and on each sub-PA
output at 2.4 GHz. DC current, gm and Cgg agreed exactly, and the merged
netlists had been checked against LVS and the extraction's capacitance, but
never simulated against the finger-by-finger netlist. At tt the whole-core
staircase read 17.67 dBm and 33.0 % peak drain efficiency on the merged
netlist and 18.18 dBm and 36.2 % on the finger-by-finger one. A 100-finger
test deck at tt (Vgs 0.6 V, Vds 1 V) gave a drain conductance at 2.4 GHz of
0.164 mS for one device with nf = 100 and 0.124 mS both for 100 devices and for one device
with m = 100. Fix: each set of identical fingers is one device with m set to
its count (section 2.13), and the ``fingers`` bench holds it to the
finger-by-finger netlist at every corner.

2.30 Sweep read before the bias settled
---------------------------------------

The sweep measured each 12 ns step from 4 ns after its start. The aux gate
is fed through its shift node and feed resistor with a time constant of
about 80 ns, and its mean voltage first dips with the drive and then
recovers, so the staircase read the aux weaker than in steady state. Held
drives at tt with the finger-by-finger netlist gave psat 18.28 dBm against
18.18 dBm on the staircase, and de_ratio 0.794 against 0.819, because near
the back-off point a 0.1 dB rise of psat costs about 0.8 points of
efficiency there. The comparison of section 6 in revision 3 had held only
the back-off and top steps of the tt staircase, before the class-C depth
changed. Fix: the sweep holds every deciding drive for 300 ns (section 6).

2.31 Back-off ratio with the faithful netlist
---------------------------------------------

With the netlist of section 2.29 and the steady sweep, the revision-4.1
circuit gave de_ratio 0.732 at ss_cold and 0.794 at tt (0.77 at tt and
3.0 V), and the aux drew 1.8 mA at back-off at ss_cold. Cause: both
sub-PAs deliver more, so psat rose by about 0.5 dB and the 6 dB back-off
target moved past the main's saturation into the stretch where the main is
overdriven and the aux has barely turned on (ss_cold staircase: 11.07 dBm
and 31.4 % at +2 dBm, 11.60 dBm and 28.1 % at +6 dBm). At ss_cold psat sat
6.7 dB above the output at the main's saturation, where the coupler is
meant to put 6.0 dB.

Fix, at the first attempt: a weaker output coupling, which lowers the aux's
share of the output and raises the back-off factor 1 - Co^2. The model of
each corner, with its output hybrid's transfers scaled, gave de_ratio 0.90
to 0.94 for a coupling of 0.19, against 0.71 to 0.83 at the drawn 0.23 to
0.25, with psat 0.2 dB lower and the EVM within 2 % of its value. A nodal
solve of the coupled-inductor hybrid at Q 10, over 2.3 to 2.5 GHz and the
MIM and poly corners, chose 2.3 nH, k 0.74, Cg 7 um and Cm 13 um squares:
coupling 0.18 to 0.20 at tt, and by the ``hybrid`` bench an isolation of
24.8 dB and a loss of 0.29 dB at worst over the corners, against 22.8 dB
and 0.33 dB for the -6 dB hybrid. The
isolated-port resistor went from 42 to 48 um wide, because it now takes
19.2 mA rms at +12 dBm at tt. The sign-off figures are in section 10.

2.32 Path phase spread with the faithful netlist
------------------------------------------------

The path phase spread read 17.1 degrees at ss_hot (limit 15), where the
merged netlist had given 10.9 degrees at worst. The aux is now within
10 dB of the main on the +9 dBm step at ss_hot, so that step counts, and
there the aux lags its own top-step phase by about 20 degrees. The lag is
in the aux drain current, not at its gate, whose phase moves by 4 degrees
over the same steps: at turn-on the cascode carries little current across
the large ``mid`` capacitance. Attempts, each a scratch ``path`` run at the
four corners and then at the twelve crossings of section 5:

1. Aux input inductor 3.5 nH in place of 3.7 nH: 13.6 degrees at worst over
   the corners, but 15.8 degrees at (i) and 17.7 at (k), where the aux
   leads at the top step.
2. The same with the main's gate shunt at 10 um and its input inductor at
   4.9 nH, so that the main's phase follows the MIM corner as the aux's
   does: 13.2 degrees over the corners and 17.1 at (k), with 0.35 dB less
   main gain.
3. A MIM shunt of 0.3 or 0.6 pF at the aux gate with the input inductor
   re-resonated, to dilute the gate capacitance's change at turn-on: the
   aux lost 1.6 to 4.3 dB of power.
4. A shallower class C, the shift resistor R1 of ``tracking_bias`` at 95,
   97, 100 and 105 um in place of 90 um: at 100 and 105 um a lower step
   came within 10 dB at (b) or ss_hot and read 18.5 and 19.9 degrees.
   Final: 97 um, 11.8 degrees at worst over the corners in the sign-off
   run and 14.7 degrees at (k) over the crossings. The shift is 0.76 times the lvt gate voltage
   where it was 0.82 times, and the aux draws 0.98 mA at back-off at
   ss_cold (1.2 mA allowed).

2.33 Aux replica error after the shallower shift
------------------------------------------------

With R1 at 97 um the aux replica ran 6.1 % under its own current at
ss_cold (limit 5 %). The shift node, the sink's drain, rose by about
30 mV with the smaller shift, while the shift diode's drain, which its
cascode holds at I R3 plus a Vgs difference, fell with the smaller current.
Attempts, each a scratch ``wake`` run at the corners and crossings: R3 at
50 um gave -4.5 % but left the cascode M45 103 mV beyond its Vdsat at
ff_hot, and 55 um gave -2.9 % with 80 mV, under the 100 mV rule; M24 and
M25 at L 2 um changed nothing. Final: the return M29 is 311.8 um, 1.5 %
over the sink's 1.6:1, which centres the systematic error that the sink's
higher drain voltage leaves: -2.5 % (ss_cold) to 0.6 % (ff_hot), with
127 mV of headroom at worst.

2.34 Start-up branch at the typical-transistor crossings
--------------------------------------------------------

At ff, -40 C and 1.98 V, a crossing first run here, the reference's start-up
branch carried 1.07 % of iref (limit 1 %), and 1.00 % at tt with the same
supplies and temperature. The keeper of eight pfets in series conducts
more at the high supply, while iref, PTAT, is least at cold. Fix: ten
pfets in series, 0.57 % at worst over the crossings and 0.008 to 0.16 %
over the corners. Start-up after the enable edge and on the 10 us ramp is
unchanged (``startup``), and scratch copies of the bench with 100 us and
1 ms supply ramps started the reference at the four corners and at
crossings (e) and (k). The enable dips and lone pulses of section 2.25 were
not run again.

3. Missed limits and attempts
=============================

3.1 Back-off efficiency ratio (de_ratio, at least 0.8)
------------------------------------------------------

The ratio is 0.76 to 0.77 at tt (``sweep``, ``--at vdd=3.0,3.3,3.6``). At the
back-off point (12.7 dBm at 3.3 V) the main path runs at about 43 % and the
output hybrid passes 0.68 of it, so with the aux off the macro would reach
29 %. The aux stage already draws 2.4 to 2.7 mA there, which brings back-off
efficiency to 26 %. The aux also delivers too little at peak: ``path`` gives
16.7 dBm for the aux against 14.7 dBm for the main, a power ratio of 1.6
instead of 3, so the back-off point falls below the main's saturation.

Attempt 1 (class-C depth, ``sweep`` at tt 3.3 V). The shift resistor went
from 1.75 to 2.5 and 3 kohm, which cut the aux current at back-off from 7.6 to
4.4 and 2.8 mA and raised the ratio from 0.738 to 0.752 and 0.759. The peak
power fell from 19.2 to 18.7 dBm. The 3 kohm value was kept.

Attempt 2 (wider aux with deeper class C, ``sweep`` at tt 3.3 V). An aux of
1125, 1350 and 1800 um with shift resistors of 3.3 to 5.7 kohm and input
inductors of 3 to 4.5 nH gave ratios from 0.70 to 0.80. The one setting that
reached 0.802 (1350 um, 3.8 kohm, 4.5 nH) lowered the peak power to 17.6 dBm
and the back-off efficiency to 25.8 %, which would leave about 14.7 dBm at
ss_hot against the 15 dBm psat limit. The 900 um aux was kept.

Attempt 3 (aux input network and bias, a scratch grid of the aux path alone
with ideal bias at tt). Stabiliser resistors of 100 ohm to open, gate biases
of 0.1 to 0.35 V, input inductors of 2 to 6 nH and widths of 900 to 1800 um
were run at the aux drive of the back-off point (+1 dBm) and of the peak
(+9 dBm). No setting delivered more than 17.5 dBm at +9 dBm, and every setting
that gave more than 16.5 dBm drew over 7 mW at +1 dBm. The aux is limited by
its drive: the large class-C gate behind Q-10 inductors cannot be matched
with low loss, so its large-signal gain stays near 8 dB.

The first cut left the row pending, and the plan was revised (revision 3).

Revision 3, attempt 1 (``signoff sim`` sweep at the four corners, schematic).
Input coupling -6 dB, main 400 um, aux 1.62 mm under a 4.8 mm cascode on its
own 30 pF-bypassed gate (section 2.8), main gate network 200 ohm. The ratio
was 0.74 to 0.79: the aux drew 0.7 to 7 mA at back-off.

Revision 3, attempt 2 (scratch sweeps at the four corners). The shift
resistor went from 3.0 to 3.6 and 4.1 kohm, and the main load line was raised
(series arm 4.4 to 5.0, 5.6 and 6.2 nH, shunt 0.36 to 0.5 and 0.7 pF). With
3.6 kohm, 5.6 nH and 0.5 pF the ratio was 0.82 to 0.90 at the four corners,
with psat 15.5 dBm at ss_hot.

Revision 3, attempt 3 (scratch sweeps at the four corners). The main went to
450 um for gain (section 3.4), which moved the ratio at ff_hot to 0.765
(section 2.10). A scan of the vdd_pa part of the shift (36, 48, 72 and 108 um
of resistor), of the shift resistor (3.6 to 4.5 kohm) and of the series arm
(5.6 to 6.4 nH) gave the chosen point: 72 um, 4.1 kohm and 6.0 nH. The ratio
is now 0.825 to 0.884 (``signoff sim`` at the four corners, schematic), and
the row is met. With the drawn cores it is 0.816 to 0.907 (section 4.4).

Revision 4, with the class-C depth of section 3.3, held the ratio at 0.85 or
more at every corner on the merged netlist. Simulated finger by finger and
in steady state it was 0.732 at ss_cold and 0.794 at tt (section 2.31), and
the -7.2 dB output hybrid of that section, the first attempt, brings it to
0.850 at ss_cold and 0.892 at tt in the sign-off run, and to 0.867 at worst
over the crossings (section 5). The margin is in section 10.

3.2 Thin-oxide voltage (thin_oxide, at most 1.98 V)
---------------------------------------------------

The main gate reaches 2.34 V at tt and 2.5 V at ss_hot on the +12 dBm step
(``sweep``), while the aux stays at 2.0 V (Vgd). The main saturates about
9 dB of drive below the top of the range, so its gate swing at +12 dBm is
about 2.8 times that at saturation.

Attempt 1 (main width, scratch sweep of the main path). The main went from
120 to 300 um, which took the peak gate voltage from 2.7 V to 2.35 V at tt.

A lower gate-network resistance would cut the swing but cost gain: 220 ohm in
place of 400 ohm would bring the gate to about 2.0 V and the small-signal gain
at ss_cold from 7.8 dB to about 5.2 dB, below the 7 dB limit. The first cut
left the row pending.

Revision 3 (``signoff sim`` sweep and path at the four corners, schematic).
The main takes 0.24 of the drive, not 0.36, and its gate network went from
400 to 250 and 200 ohm (main path gain at tt 19.0, 17.9 and 17.1 dB on a
400 um main). At 200 ohm the main gate peak on the +12 dBm step is 1.75 V at
tt, 1.83 V at ss_cold, 1.84 V at ss_hot and 1.70 V at ff_hot, and the aux Vgd
is 1.77 V at ff_hot. The row takes 1.90 V worst (ss_hot) and is met, and
1.85 V with the drawn cores (section 4.4). The main gate amplitude on the
+12 dBm step fell from 1.54 V to 0.95 V at tt, 4.2 dB below the first cut.

Revision 4. The figure now counts every thin-oxide device with a terminal on
a node that carries RF: both common-source devices, both replicas and the
sleep switches on their gate lines, the main loop's follower and its sink,
and the shift sink, return mirror and threshold switch (eleven devices, listed
in the ``sweep`` deck). The common-source main still sets it, at ss_cold. The
stabiliser went from 200 to 225 ohm for main gain (section 3.4), and the main
runs 5.0 mA at ss_cold where it ran 3.8 mA, so its gate DC and swing both
rose: the worst is about 1.90 V, against 1.94 V with a 255 ohm stabiliser
(scratch sweeps). The margin is in section 10.

3.3 Aux current at back-off (aux_backoff_current, at most 1.2 mA)
-----------------------------------------------------------------

This project row holds the class-C depth that the plan budgets. Revision 3,
with the drawn cores, met it at ss_hot (0.68 mA) and ff_hot (0.17 mA) and
missed it at ss_cold (3.99 mA) and tt (1.39 mA). The cause, as measured on
that run: the shift V(ithr_aux) - V(ishift_aux) was smallest at ss_cold
(0.31 V against 0.40 V at tt), because its reference part followed the beta
multiplier (6.8 uA at ss_cold against 10.1 uA at tt), while the cold aux was
the strongest. ``path`` gave an aux power ratio at the top step of 2.09 at
ss_cold against the 1.73 that the main's compression needs, so the 6 dB
back-off point sat above what the saturated main gives alone, and the aux had
to conduct there. The input hybrid does not favour the aux at ss_cold: its
through share, the aux's drive, is lowest there (0.651 against 0.674 at tt),
and its coupled share, the main's, highest (``hybrid``).

Attempts 1 to 4 belong to revision 3.

Attempt 1 (scratch sweeps at the four corners, 400 um main). A deeper shift
(resistor 3.6 to 4.1 and 4.5 kohm) cut the ss_cold current from 4.3 to 3.2 and
3.1 mA, and cost psat at ss_hot: 15.5, 15.3 and 15.2 dBm.

Attempt 2 (same runs). Moving the shift towards its vdd_pa part (reference
mirror 128 to 96 and 64 um, supply resistor 36 to 27 and 22 um) raised the
ss_cold current to 4.9 and 5.6 mA, so the supply part is not the lever.

Attempt 3 (same runs). Moving it towards the reference part (mirror 192 and
256 um, supply resistor 54 and 72 um) cut the ss_cold current to 2.9 and
1.6 mA, with psat at ss_hot 15.3 and 15.1 dBm and ``de_ratio`` at ff_hot 0.811
and 0.804, both too close to their limits to keep.

Attempt 4 (scratch sweeps with the drawn cores). A shift resistor of 3.35 and
3.73 kohm gave 3.4 and 2.6 mA at ss_cold, and ``de_ratio`` at ff_hot of 0.82
and 0.78; at 4.1 kohm the ratio at ff_hot was 0.71, because the drawn aux then
delivers too little at 3.6 V.

Attempts 5 to 7 belong to revision 4, with the new main bias (section 3.4)
and the 200 pF vcas_aux bypass, in scratch sweeps at the four corners with
the previous extracted cores patched to the new schematics.

Attempt 5. The old shift network with its resistor at 6, 7.5 and 9 um of
high-resistance poly gave 1.43, 0.11 and 0.003 mA at ss_hot and 2.47, 0.57
and 0.02 mA at tt, but 4.35, 3.32 and 2.16 mA at ss_cold. ss_cold needed
10.5 um (0.15 mA), where psat at ss_hot had fallen to about 15.5 dBm. One
shift for every corner cannot serve ss_cold and ss_hot together: ss_cold needs
about 0.1 V more than the other corners.

Attempt 6. A part that rises at cold, an lvt gate voltage over n-diffusion
(M16 to M23 in ``tracking_bias``), beside the reference part, with the shift
resistor made of the same diffusion. The shift came out flat (section 2.19),
and at 25 um of resistor the current was 0.71 mA at ss_cold and 0.08 to
0.15 mA at the hot corners, deeper there than psat at ss_hot can pay for.

Attempt 7. The lvt part alone, with no reference or vdd_pa part. The shift is
then the lvt gate voltage times the ratio of two resistors of one diffusion,
so it falls with temperature like a threshold and does not follow sheet
resistance. A scan of the shift resistor (26, 29, 31 and 33 um) chose 31 um
(3.66 kohm at tt): the aux current at back-off is at most 0.25 mA at every
corner, and ``de_ratio`` at least 0.85. The vdd_pa part was not needed: at
tt the sweep at 3.0, 3.3 and 3.6 V gives ``de_ratio`` 0.878, 0.886 and 0.890
and 0.10, 0.09 and 0.09 mA at back-off (``signoff sim`` with ``--at``), and
at the 3.6 V crossings the current stays under 0.34 mA (section 5). The row is
met and has left the pending list.

After the cores were redrawn (section 2.21) the resistor was shortened to
26 um (about 3.1 kohm) to give back aux power, and revision 4.1 doubled it
again with half the shift current (section 2.23). The sign-off run of
revision 4 gave at most 0.55 mA (ff_hot). With the 7 % shallower shift of
section 2.32 and the steady sweep, the last sign-off run gives at most
0.98 mA (ss_cold), with the shift at 0.40 to 0.45 V over the corners; the
figures are in the datasheet, section 4.1.

3.4 Main path gain (main_gain, at least 17.5 dB)
------------------------------------------------

This project row holds the main stage gain. Revision 3 held it at 16.5 dB,
and revision 4 raises it to 17.5 dB at every corner with a spread of at most
2 dB over the four.

Attempts 1 to 3 belong to revision 3, against 16.5 dB.

Attempt 1 (scratch path runs, 400 um main). The gate network at 400, 250 and
200 ohm gave 19.0, 17.9 and 17.1 dB at tt. Only 200 ohm holds the thin-oxide
row, and with it ss_cold gives 15.5 dB.

Attempt 2 (same). A 17 % higher replica current on the 400 um main gave
16.5 dB at ss_cold, at 7.4 mA of main current at tt, above the 6.4 mA budget.

Attempt 3 (scratch path and ``signoff sim`` at the four corners). A 450 um
main at the same density gave 17.1 dB at ss_cold and 17.6 dB at ss_hot, with
7.6 mA at tt, and its worst mismatch sample reached 9.46 mA (section 2.11).
With the current back at 6.3 mA the 450 um main gives the 16.0 dB above. A
beta multiplier with generic poly in place of high-resistance poly gave 15.0 dB
at ss_cold, worse. With the drawn cores revision 3 gave 16.55 dB at ss_cold,
17.15 dB at ss_hot, 18.8 dB at tt and 20.3 dB at ff_hot.

Revision 4 started from the main path gain against main current, with ideal
replica currents in scratch copies of the ``path`` run. At equal current the
hot corners give the least gain (ss_hot 17.70 and ff_hot 17.49 dB at 6.6 mA,
against 18.8 dB at tt), so the main needs at least 6.7 mA at both hot corners,
and at most 8.6 mA at ff_hot for the total current (section 3.6). The
revision-3 mirror error (main current over replica current 24.7, 27.8, 29.7
and 35.4 at ss_cold, ss_hot, tt and ff_hot for a 1/30 replica) is gone with
the loop of finding 29 in the review: with the replica under a cascode
replica, the ratio is 31.1 to 31.6 at every corner.

Attempt 4. The loop with a mix of the beta-multiplier current and a Vgs/R
current, as the plan proposes. The beta multiplier gives 0.68, 0.96, 1 and
1.52 times its tt current at ss_cold, ss_hot, tt and ff_hot, and every
Vgs/R current falls at ss_hot as well, because high-resistance poly is 14 %
high there and rises with temperature. A search over two-term mixes of the
probed currents (beta multiplier, lvt, regular and pfet gate voltages over
poly) found no mix that holds the hot window and the 2 dB spread: the best
missed by 0.5 %.

Attempt 5. The beta multiplier in weak inversion (M5 80 um and M6 640 um at
L 1 um, K 8), so its current is PTAT over poly (0.70, 1.02, 1 and 1.42), and
the stabiliser at 255 ohm for 0.5 dB more gain. The main path gave 18.50,
17.81, 19.31 and 19.73 dB: a 1.92 dB spread, with 8.3 mA at ff_hot.

Attempt 6. The same reference with its resistor of n-diffusion, which spreads
7 % over the resistance corners where high-resistance poly spreads 14 %. Its
current is then 0.82, 1.02, 1 and 1.21 times tt, and the main runs at 5.0,
6.3, 6.3 and 7.7 mA. With the stabiliser at 225 ohm, the length that keeps
the thin-oxide row's margin, the main path gives 18.85, 17.99, 19.12 and
19.01 dB in scratch runs.

Attempt 7. Attempt 6 on the redrawn cores missed at ss_hot (17.27 dB, section
2.21). M10 at 320 um (20 times iref, 6.8 mA of main current at tt) and the
stabiliser at 240 ohm give 18.88, 17.95, 19.20 and 19.15 dB at ss_cold,
ss_hot, tt and ff_hot in the sign-off run: 1.25 dB of spread. Row met. The
margin is in section 10 below.

3.5 Cost of the cascode-gate bypasses (at most 0.1 dB)
----------------------------------------------------------

The plan sizes each cascode-gate bypass so that it costs at most 0.1 dB of
that sub-PA's power at the +12 dBm step against an ideal bypass at ss_hot,
counting only capacitance placed along the cascode row. The figures below
come from scratch copies of the ``path`` run at ss_hot with the revision-4
bias, with an ideal 1 nF bypass at the cascode gate as the reference.

The main's 33 pF (two stacked MIM layers of 10 units of 28.5 um) costs
0.084 dB. Met.

The aux met it at the fourth attempt.

Attempt 1 (section 2.15, single MIM layer). 31, 60, 130 and 450 pF cost 1.9,
1.04, 0.47 and 0.09 dB on the revision-3 bias. 450 pF of one MIM layer would
be about 220,000 um2.

Attempt 2. Two stacked MIM layers of 55 units of 30 um, 200 pF in about
100,000 um2 of MIM (50,000 um2 of footprint), placed along the vss bus. On
the revision-4 bias it costs 0.26 dB; 300 and 420 pF would cost 0.15 and
0.087 dB.

Attempt 3. A narrower aux cascode, whose source impedance is higher, so that
the same bypass costs less. With 200 pF a 4.2 mm cascode costs 0.24 dB and a
3.6 mm one 0.20 dB against their own ideal bypass, but they lose 0.4 and
1.1 dB of aux power outright against the 4.8 mm cascode.

Attempt 4. The twelve stacked units lengthened from 146.5 to 322 um, 440 pF
in 110,000 um2 of footprint (220,000 um2 of MIM over both layers). Scratch
copies of the ``path`` run at ss_hot on the redrawn cores, against an ideal
1 nF bypass: 200 pF 0.25 dB, 1.75 times 0.12 dB, 2 times 0.093 dB, 2.2 times
0.075 dB and 2.5 times 0.060 dB. 2.2 times was kept, for margin over the
strap resistance that capacitance-only extraction leaves out. The larger
line needed a faster charge (section 2.22). Met, at 0.075 dB; the aux outline
grows from 86,589 to 162,771 um2. The main's 33 pF was not changed.

3.6 Total enabled current (total_current, at most 10 mA at every corner)
-------------------------------------------------------------------------

The specification holds the enabled quiescent current at typical; this
project row holds it at every corner. Revision 3 drew 12.5 mA at ff_hot,
because the main followed the beta multiplier (1.52 times its tt current at
ff_hot) and the mirror error added 11 %. With the revision-4 reference and
loop the main draws 1.21 times its tt current at ff_hot, and the bias draws
less at ff_hot (0.97 mA against 1.37 mA), mostly because the vcas_aux line was
fed 210 uA by a 5 V mirror in place of 25 times iref. After the retune of
section 2.21 (main current up 11 %) and the wider vcas_aux mirror of section
2.22 the sign-off run gives 9.51 mA at ff_hot, the worst corner. Row met,
with 0.49 mA of margin.

3.7 Path phase spread (path_phase, at most 15 degrees)
------------------------------------------------------

This project row was met at every corner and crossing on the merged
netlist (10.9 degrees at worst) and missed at ss_hot (17.1 degrees) once the
sub-PAs were simulated finger by finger. It is met again at the fourth
attempt, a 7 % shallower class C; section 2.32 gives the attempts.

4. Supporting runs
==================

4.1 Drive sweep
---------------

The sweep was run at the four corners with ``signoff sim
signoff/unbalanced_pa.toml sweep --corner tt,ss_cold,ss_hot,ff_hot``, on the
schematic, with the matches as they were before the layout (section 2.12). Peak power is taken at 3.0 V, the other figures at the corner's own
drain supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - psat at 3.0 V (dBm)
     - DE peak (%)
     - DE back-off (%)
     - de_ratio
     - Aux current at back-off (mA)
     - Thin-oxide peak (V)
   * - tt
     - 17.12
     - 28.6
     - 25.3
     - 0.884
     - 1.03
     - 1.75
   * - ss_cold
     - 17.50
     - 29.0
     - 24.0
     - 0.829
     - 4.31
     - 1.89
   * - ss_hot
     - 15.60
     - 24.2
     - 21.1
     - 0.873
     - 0.78
     - 1.90
   * - ff_hot
     - 16.18
     - 27.2
     - 22.5
     - 0.825
     - 0.08
     - 1.78

4.2 Sub-PA paths
----------------

Each path was driven alone with the share of the drive that its hybrid port
gives it at tt (0.24 and 0.67), with ``signoff sim signoff/unbalanced_pa.toml
path`` at the four corners, on the schematic, with the matches as they were
before the layout. The back-off drive is where the
two paths, summed by the output hybrid's equation with their measured phases,
are 6 dB below their top step, and delta is the main's shortfall there against
its +12 dBm power.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main gain (dB)
     - Main at +12 dBm (dBm)
     - Delta (dB)
     - Main gate peak (V)
     - Aux at +12 dBm (dBm)
     - Aux I1 (mA)
     - Aux swing (V)
     - Aux Vgd peak (V)
     - Kp top, needed
     - Phase spread (deg)
   * - tt
     - 18.6
     - 14.5
     - 1.39
     - 1.75
     - 16.0
     - 68.0
     - 1.84
     - 1.66
     - 1.42, 1.52
     - 12.1
   * - ss_cold
     - 16.0
     - 13.3
     - 1.03
     - 1.83
     - 16.7
     - 73.3
     - 1.97
     - 1.46
     - 2.20, 1.79
     - 12.8
   * - ss_hot
     - 16.7
     - 12.7
     - 1.72
     - 1.84
     - 13.2
     - 49.0
     - 1.32
     - 1.65
     - 1.13, 1.19
     - 8.3
   * - ff_hot
     - 20.3
     - 15.4
     - 2.54
     - 1.70
     - 13.9
     - 53.6
     - 1.46
     - 1.77
     - 0.70, 0.76
     - 10.6

The main's conduction angle on the +12 dBm step is 211 degrees at tt, with a
78 mA channel peak, and the aux's is 159 degrees with a 144 mA peak (a scratch
copy of the ``path`` run at tt that saved each CS device's drain current). The
main is biased at 14 uA/um, 6.3 mA for 450 um, which is deep class AB: the
specification names it class B, and the quiescent current buys the small-signal
gain row.

4.3 Hybrids
-----------

Each hybrid was run alone with ``signoff sim signoff/unbalanced_pa.toml hybrid``
at the four corners. Powers are shares of the incident power, worst over 2.3
to 2.5 GHz. The input hybrid's values come from a nodal solve in numpy at Q 10
with the kit's MIM and poly formulas, which the bench reproduces to the printed
digits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input coupled
     - Input loss (dB)
     - Input isolation (dB)
     - Output coupled
     - Output loss (dB)
     - Output isolation (dB)
   * - tt
     - 0.226 to 0.253
     - 0.32
     - 48.9
     - 0.220 to 0.246
     - 0.32
     - 40.6
   * - ss_cold
     - 0.245 to 0.273
     - 0.33
     - 26.9
     - 0.239 to 0.267
     - 0.33
     - 26.6
   * - ss_hot
     - 0.245 to 0.273
     - 0.33
     - 22.9
     - 0.240 to 0.267
     - 0.33
     - 22.8
   * - ff_hot
     - 0.206 to 0.232
     - 0.32
     - 28.5
     - 0.200 to 0.225
     - 0.31
     - 28.8

No current-density figure for poly resistors is shipped with the kit on this
machine. The isolated-port resistors are sized with the figure of the SKY130
documentation, Device Details, P+ poly precision resistors (500 uA per um of
width): the output one for 20 mA rms, 42 um wide, and the input one for
6.7 mA rms, 14 um wide. Both are 46.5 ohm at tt, so that their spread over
the corners (43.6 to 57.7 ohm) is centred on 50 ohm. The output hybrid has
since been solved again for -7.2 dB, with its resistor 48 um wide
(section 2.31), and its figures are in the datasheet, section 4.2.

4.4 Sign-off figures with the drawn cores
-----------------------------------------

The following table gives the sweep, small-signal and path figures of the
last ``signoff run signoff/unbalanced_pa.toml`` of revision 4, in which
main_pa and aux_pa are their extracted layouts (capacitance, fingers merged)
and every other block is its schematic. Peak power is taken at 3.0 V, the
other figures at the corner's own drain supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - psat at 3.0 V (dBm)
     - DE peak (%)
     - DE back-off (%)
     - de_ratio
     - Aux current at back-off (mA)
     - Thin-oxide peak (V)
     - Gain, 2.3 to 2.5 GHz (dB)
     - Main path gain (dB)
   * - tt
     - 17.12
     - 32.8
     - 28.4
     - 0.866
     - 0.32
     - 1.73
     - 10.98
     - 19.20
   * - ss_cold
     - 17.26
     - 33.7
     - 29.2
     - 0.867
     - 0.17
     - 1.91
     - 11.09
     - 18.88
   * - ss_hot
     - 15.97
     - 28.4
     - 25.1
     - 0.885
     - 0.19
     - 1.90
     - 10.40
     - 17.95
   * - ff_hot
     - 16.52
     - 30.5
     - 25.4
     - 0.832
     - 0.55
     - 1.59
     - 10.59
     - 19.15

The input return loss, a stretch row, is 8.65 dB worst (ff_hot) and
10.15 dB best (ss_cold); the input matches were tuned for gain and not for
return loss. Revision 3's figures of the same run are in section 10.

5. Crossings
============

The ``sweep``, ``path``, ``smallsignal``, ``wake``, ``loop`` and
``startup`` benches were run once at twelve crossings that the
specification's ranges allow and the sign-off corners do not cover, on the
final design with the grouped sub-PA netlists: ``signoff sim`` on a scratch
configuration that adds the crossings to the project's. Columns: (a) ss, R
and C low, -40 C, 3.0 V, 1.62 V; (b) ff, R and C low, 105 C, 3.0 V, 1.62 V;
(c) ff, R and C high, 105 C, 3.6 V, 1.98 V; (d) ss, R and C high, 105 C,
3.6 V, 1.98 V; (e) ss, R and C high, -40 C, 3.6 V, 1.98 V; (f) ff, R and C
low, -40 C, 3.0 V, 1.62 V; (g) to (j) tt, R and C typical, at -40 C,
3.0 V, 1.62 V (g), 105 C, 3.0 V, 1.62 V (h), -40 C, 3.6 V, 1.98 V (i) and
105 C, 3.6 V, 1.98 V (j); (k) ff, R and C low, -40 C, 3.6 V, 1.98 V; (l) tt
at 27 C, 3.0 V, 1.62 V. psat is taken at 3.0 V at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - (a)
     - (b)
     - (c)
     - (d)
     - (e)
     - (f)
   * - psat at 3.0 V (at least 15 dBm)
     - 16.96
     - 16.66
     - 17.36
     - 17.27
     - 18.06
     - 17.27
   * - de_bo_pct (at least 17 %)
     - 32.0
     - 27.8
     - 28.5
     - 28.6
     - 32.5
     - 32.9
   * - de_ratio (at least 0.8)
     - 0.948
     - 0.886
     - 0.876
     - 0.878
     - 0.887
     - 0.961
   * - iaux_bo_ma (at most 1.2 mA)
     - 0.05
     - 0.54
     - 0.83
     - 0.73
     - 0.45
     - 0.09
   * - vmax_thin_v (at most 1.98 V)
     - 1.75
     - 1.62
     - 1.82
     - 1.87
     - 1.88
     - 1.64
   * - gain_min_db (at least 7 dB)
     - 11.53
     - 10.55
     - 11.55
     - 11.61
     - 12.51
     - 11.45
   * - irl_min_db (stretch, 10 dB)
     - 8.31
     - 7.97
     - 8.81
     - 8.83
     - 9.14
     - 8.21
   * - mu_min (at least 1)
     - 1.0009
     - 1.0009
     - 1.0013
     - 1.0013
     - 1.0013
     - 1.0009
   * - ref_start_ns (at most 500 ns)
     - 130
     - 97
     - 123
     - 124
     - 104
     - 34
   * - loop_start_ns (at most 1000 ns)
     - 204
     - 170
     - 177
     - 192
     - 137
     - 167
   * - loop_phase_margin_deg (at least 45)
     - 74.0
     - 72.1
     - 74.8
     - 72.3
     - 73.4
     - 73.5
   * - main_gain_ss_db (at least 17.5 dB)
     - 19.66
     - 18.71
     - 18.85
     - 18.98
     - 20.10
     - 19.62
   * - phase_spread_deg (at most 15)
     - 6.1
     - 7.0
     - 11.5
     - 8.0
     - 11.8
     - 7.5
   * - settle_ns, gate biases (at most 1000 ns)
     - 547
     - 488
     - 601
     - 593
     - 660
     - 577
   * - settle_cas_ns, cascode gates (at most 1000 ns)
     - 344
     - 614
     - 762
     - 405
     - 391
     - 387
   * - cascode_overshoot_pct (at most 10 %)
     - 0.04
     - 0.00
     - 5.53
     - 0.58
     - 1.15
     - 0.05
   * - iq_ma (at most 10 mA)
     - 7.29
     - 8.69
     - 7.88
     - 8.31
     - 6.85
     - 6.93
   * - ibias_ma (at most 1.0 mA)
     - 0.627
     - 0.821
     - 0.756
     - 0.806
     - 0.697
     - 0.660
   * - saturation_margin_mv (at least 100 mV)
     - 108
     - 132
     - 124
     - 156
     - 260
     - 231
   * - replica_error_pct (-5 to 5 %)
     - -2.16
     - 0.19
     - 0.60
     - 0.27
     - -1.08
     - -0.69
   * - startup_branch_pct (at most 1 %)
     - 0.01
     - 0.01
     - 0.22
     - 0.01
     - 0.19
     - 0.01
   * - hold_drift_db (at most 0.02 dB)
     - 0.0016
     - 0.0017
     - 0.0037
     - 0.0035
     - 0.0015
     - 0.0008

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - (g)
     - (h)
     - (i)
     - (j)
     - (k)
     - (l)
   * - psat at 3.0 V (at least 15 dBm)
     - 17.57
     - 16.84
     - 17.77
     - 17.14
     - 17.37
     - 17.28
   * - de_bo_pct (at least 17 %)
     - 32.7
     - 27.9
     - 32.5
     - 28.1
     - 32.2
     - 30.3
   * - de_ratio (at least 0.8)
     - 0.933
     - 0.880
     - 0.912
     - 0.867
     - 0.939
     - 0.899
   * - iaux_bo_ma (at most 1.2 mA)
     - 0.31
     - 0.81
     - 0.38
     - 0.87
     - 0.22
     - 0.66
   * - vmax_thin_v (at most 1.98 V)
     - 1.76
     - 1.75
     - 1.72
     - 1.70
     - 1.60
     - 1.75
   * - gain_min_db (at least 7 dB)
     - 11.48
     - 10.70
     - 12.38
     - 11.34
     - 12.47
     - 11.12
   * - irl_min_db (stretch, 10 dB)
     - 8.76
     - 8.38
     - 8.81
     - 8.42
     - 8.25
     - 8.59
   * - mu_min (at least 1)
     - 1.0011
     - 1.0011
     - 1.0011
     - 1.0011
     - 1.0009
     - 1.0011
   * - ref_start_ns (at most 500 ns)
     - 58
     - 109
     - 92
     - 109
     - 84
     - 96
   * - loop_start_ns (at most 1000 ns)
     - 202
     - 198
     - 115
     - 166
     - 97
     - 189
   * - loop_phase_margin_deg (at least 45)
     - 73.5
     - 72.1
     - 73.9
     - 72.9
     - 74.4
     - 72.5
   * - main_gain_ss_db (at least 17.5 dB)
     - 19.43
     - 18.58
     - 20.34
     - 19.23
     - 20.61
     - 19.03
   * - phase_spread_deg (at most 15)
     - 5.1
     - 9.4
     - 13.0
     - 9.1
     - 14.7
     - 5.1
   * - settle_ns, gate biases (at most 1000 ns)
     - 617
     - 544
     - 599
     - 535
     - 556
     - 592
   * - settle_cas_ns, cascode gates (at most 1000 ns)
     - 369
     - 745
     - 543
     - 448
     - 574
     - 565
   * - cascode_overshoot_pct (at most 10 %)
     - 0.02
     - 0.00
     - 2.78
     - 1.95
     - 4.60
     - 0.00
   * - iq_ma (at most 10 mA)
     - 6.41
     - 8.09
     - 7.27
     - 8.83
     - 7.79
     - 7.22
   * - ibias_ma (at most 1.0 mA)
     - 0.567
     - 0.745
     - 0.745
     - 0.856
     - 0.799
     - 0.652
   * - saturation_margin_mv (at least 100 mV)
     - 197
     - 147
     - 241
     - 142
     - 222
     - 206
   * - replica_error_pct (-5 to 5 %)
     - -1.57
     - -0.03
     - -0.30
     - 0.45
     - 0.43
     - -0.52
   * - startup_branch_pct (at most 1 %)
     - 0.01
     - 0.01
     - 0.40
     - 0.07
     - 0.57
     - 0.01
   * - hold_drift_db (at most 0.02 dB)
     - 0.0007
     - 0.0021
     - 0.0008
     - 0.0023
     - 0.0005
     - 0.0012

Every figure meets its row's limit at every crossing, and the input return
loss, a stretch row, is missed at each as at the corners. de_ratio is
0.867 at worst, at (j). The path phase spread is 14.7 degrees at (k), where
the aux leads the main at its top steps; the attempts that bore on it are in
section 2.32. Before the changes of sections 2.32 to 2.34 the start-up
branch carried 1.07 % of iref at (k), and the 3.5 nH aux input inductor of
attempt 1 gave a spread of 17.7 degrees there.

6. Sweep steady state
=====================

The sweep bench (``python3 -m model.sweep``) runs the 12 ns staircase of
16 drives, each step measured from 4 ns after its start, and then holds the
steps that decide the rows: the peak of output power, the peak of drain
efficiency, and the two steps whose outputs bracket the 6 dB back-off
target. Each is held for 300 ns in one further run, in rising order, and
measured over its last 10 ns. The staircase with the held steps in place of
its own is the sweep's table, and every figure is read from it as the
staircase's would be, the back-off point interpolated between the two held
steps. Where the steady figures make another step deciding, that step is
held in a further run, up to three; a sweep that still moves after three
fails. Both runs must start from one operating point, so a mismatch sample
is the same circuit in each. The rows ``steady_output`` (0.02 dB) and
``steady_efficiency`` (0.1 pp) hold the change of each held step's output
and efficiency over its last 50 ns; section 2.30 gives the reason.

In the last sign-off run every corner, supply and mismatch sample needed
one hold run of three steps, and the drift over the last 50 ns was at most
0.0032 dB and 0.008 pp. The datasheet, section 4.1, gives psat and de_ratio
of both the staircase and the steady table. The staircase reads psat 0.07
to 0.11 dB low at every corner and supply, and the ratio up to 0.043 high,
at ss_cold, where the aux gate's mean recovers after each step and the aux
then conducts more at back-off. Each sweep run takes about 3 minutes on one
core in place of 40 s.

7. Layout
=========

Both sub-PA cores are drawn by a Magic Tcl script each (``layout/main_pa.tcl``
and ``layout/aux_pa.tcl``) with the kit's device generators. ``make layout``
writes the GDS, ``make extracted`` the grouped extracted netlists, and
``make layout-plots`` the pictures ``doc/main_pa_layout.png`` and
``doc/aux_pa_layout.png``, each a full view with an inset of one replica
group. The areas come from the last ``signoff run`` on
``signoff/main_pa.toml`` and ``signoff/aux_pa.toml``, which give zero DRC
errors and an LVS match for both; the rest is read from the scripts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - CS row
     - Cascode row
     - Cascode-gate bypass
   * - main_pa
     - 22,298
     - 180 fingers of 2.5 um from -0.1 to 99.2 um, the replica's 6 in two
       groups inside the array's diffusion
     - 97 fingers of 13.4 um from 0.6 to 98.5 um, in 7 bar groups, around
       two cascode-replica groups of 2 fingers of 10 um with 2 dummies on
       each side
     - vcas 33.2 pF: 5 units of 17.4 by 95.3 um in metal3 MIM with the
       second MIM layer stacked, one at each bar or pair of bars
   * - aux_pa
     - 201,570
     - 648 fingers of 2.5 um from -0.1 to 315.0 um, the replica's 4 in two
       groups inside the array's diffusion
     - 368 fingers of 13 um from 2.0 to 312.8 um, in 11 bar groups
     - vcas_aux 440.9 pF: 11 units of 23.8 by 421 um stacked the same way,
       one under each bar

Each cascode row lies within its common-source row, so no cascode source
current runs along the 2 um metal2 mid band beyond the CS fingers. In
revision 4 the rows were 130 and 480 fingers of 10 um, wider than the CS rows
(the aux from -44.4 to 359.3 um), and the outer fingers' current crossed the
band at up to twice its derated rating. With equal shares per strip, the
largest current along the band is now 1.1 mA rms and 0.4 mA average in the
aux (ss_cold) and 1.6 mA rms and 0.9 mA average in the main (ff_hot), against
6.8 mA rms and 3.1 mA average allowed on 2 um (3.1 and 1.4 mA at a 0.9 um
hole); these are estimates from the strip sharing, not a measurement from
path waveforms. The 13 um fingers broke the kit's latch-up rule (n-diffusion
within 15 um of a p-tap), so the tap strip moved to the band's upper edge.

Every aux bypass strap lands on its own cascode bar, so no segment of the
vcas_aux line from a strap to its bar has any length; in the main, three
straps land on their bars and two 3.5 um from the nearer one, and the worst
segment is 0.17 ohm. In revision 4 the aux straps sat every 35.9 um against
bars every 33.8 um and 9 of 24 segments were 0.35 to 0.53 ohm. The line
currents, with the bypass current shared equally by its units and each bar
drawing in proportion to its fingers, are 2.8 mA rms in the aux line and
4.8 mA in the main's (7.6 and 10.1 mA on the revision-4 drawing). Each bar
takes its group's gate current through 138 via1 and 74 via2 cuts on the
shared aux bars (92 and 74 on the two end bars), and 94 via1 and 76 via2 on
six main bars (141 and 76 on the shared middle bar).

The extracted netlists add 20.3 pF between vcas_aux and vss and 1.7 pF
between vcas and vss beyond the MIM devices. This is counted twice. Magic's
technology file holds an overlap rule for metal4 over metal3 (84 aF/um2),
and its MIM layers are placed out of order, so the MIM's top plate does not
shield metal4 from metal3 in its count; one 23.8 by 421 um unit extracts
0.88 pF between its plates on top of the device, and the same two metal
plates with no MIM give 0.88 pF. The kit's MIM model (2 fF/um2 of area and
0.19 fF/um of perimeter) already holds the whole plate-to-plate capacitance,
and its bottom plate sits on vss here. The extracted bypass is therefore
about 4.6 % high. The setup is the kit's and was left alone. The bypass
cost of section 3.5 (0.075 dB for the aux against 0.1 dB) was measured with
the extracted figure, and a bypass 4.6 % smaller was not simulated.

The stress and resistance runs below were made on the revision-4 drawing
and were not repeated on this one. The redrawn replicas keep their place in
the array's diffusion; by the drawn geometry the main replica's fingers have
1/(sa+L/2) + 1/(sb+L/2) of 0.35 to 0.48 per um against the array's mean of
0.24, and the aux replica's 0.017 against 0.036.

Diffusion stress. The benches leave sa, sb and sd at zero. A scratch script
read sa and sb for every drawn finger from the GDS and set them on the
finger-by-finger extracted netlists of the quiescent benches of
``signoff/main_pa.toml`` and ``signoff/aux_pa.toml``, once on the previous
drawing (replica groups in diffusions of their own) and once on this one. The
results, in mA, flat (sa = sb = 0) and with stress:

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - main, previous drawing, flat / stress
     - 4.89 / 6.45
     - 5.67 / 7.01
     - 6.11 / 7.76
     - 7.41 / 9.07 (limit 9)
   * - main, this drawing, flat / stress
     - 6.45 / 6.60
     - 6.45 / 6.57
     - 6.51 / 6.65
     - 6.60 / 6.73
   * - aux, previous drawing, flat / stress
     - 4.95 / 8.29
     - 6.04 / 8.89
     - 6.67 / 10.37
     - 8.59 / 12.28 (limit 11.5)
   * - aux, this drawing, flat / stress
     - 4.95 / 5.02
     - 6.04 / 6.10
     - 6.67 / 6.75
     - 8.59 / 8.70

The main's flat figures differ between the drawings because its quiescent
bench now holds the replica under its cascode replica, as the revision-4
bias does. With the replicas in the array's diffusion, stress moves the main
by 2 % and the aux by 1 %, against 22 % and 43 % before. These runs were made
before the retune of section 2.21, which changed no replica.

Currents and ratings. Every bus, strap and via array is sized in the script
beside the line, for its rms and average current on the +12 dBm step of the
path bench at the worst corner, against the kit's technology LEF ratings at
90 C derated by 0.56 for 105 C (Black's law, Ea 0.9 eV, n 2). The aux bypass
passes 62.6 mA rms at tt (scratch copy of the path run with a probe in series
with the bypass), 5.7 mA in each of its eleven 4 um metal4 straps (33 mA
allowed). The aux rf_out bus is 42 um of metal3 (section 2.28).

Gate feeds. Each rf_in is fed from a metal5 trunk over the CS row down to
two metal3 lines, with taps at most 10 um apart. By sheet resistance the
metal from the port to the farthest finger adds 0.95 ohm in the main and
1.42 ohm in the aux, where the previous single metal3 line had 24.4 ohm end to
end. A scratch copy of each configuration with ``parasitics = "rc"``
extracted both cores (2 min 18 s for the aux) and a scratch script solved the
resistor network of rf_in from the port to every gate node: 623.5 to
625.7 ohm in the aux over 648 gate nodes and 623.5 to 625.2 ohm in the main
over 180. The common 623.5 ohm is the part of Magic's reduced network that
every finger shares (gate poly and contacts); the spread across the fingers,
which the metal feed sets, is 2.2 ohm in the aux and 1.7 ohm in the main.
A path run on the resistive netlist itself (about 62,000 resistors in the
aux) was stopped after 206 minutes without a result, so the network was
reduced instead. A scratch script read the rf_in resistors of each RC
extraction and solved the network with every gate node drawing an equal share
of the current, which gives the series resistance that dissipates the same
power: 3.598 ohm in the main and 1.124 ohm in the aux. Of that, the per-finger
623.5 ohm over the finger count (3.464 and 0.962 ohm) belongs to the fingers,
and the metal feed adds 0.133 ohm in the main and 0.162 ohm in the aux. These
were put in series with each sub-PA's rf_in in scratch copies of the top
level, and ``signoff sim signoff/unbalanced_pa.toml sweep --corner ss_hot``
gave psat at 3.0 V as follows.

.. list-table::
   :header-rows: 1

   * - Series resistance at rf_in, main / aux (ohm)
     - psat at ss_hot (dBm)
     - Change (dB)
   * - none (sign-off run)
     - 15.97
     -
   * - metal feed, equal-current equivalent, 0.133 / 0.162
     - 15.95
     - -0.02
   * - metal feed and per-finger part, 3.598 / 1.124
     - 15.83
     - -0.14
   * - port to farthest finger, lumped, 1.7 / 2.2
     - 15.71
     - -0.26

The drawn metal therefore costs 0.02 dB of psat at ss_hot, and the last row
is a bound that no finger reaches, because it puts the farthest finger's
path in series with every finger. The per-finger part is gate poly and
contacts, which the kit's nfet_01v8 model leaves out whatever the feed. Lumped
at each device's gate terminal, as in the extracted network, it costs a
further 0.12 dB; spread along a finger, as it is in silicon, it acts as a
fraction of that resistance (a third for a finger contacted at one end). It is not a wire resistance and no row includes it, so it is
recorded here as a known omission of the simulations.

The tap strip between the rows is strapped to the vss bus along its length,
at most 27.4 um between straps (4.3 ohm to its farthest point, against 28 ohm
from the row ends before). The two scripts share their drawing helpers
(``layout/draw.tcl``), the floor plan and finger rows (``layout/rows.tcl``) and
the enable cluster (``layout/switch.tcl``).

The planted layout fault leaves out the via stack that joins the main feed
resistor to the replica line, so the resistor's ibias end floats. LVS refuses
it, and ``signoff run signoff/main_pa.toml`` counts it as caught.

8. Behavioural model
====================

8.1 Structure and agreement
---------------------------

``model/unbalanced_model.py`` holds the coupler equations of "Unbalanced Power
Amplifier: An Architecture for Broadband Back-Off Efficiency Enhancement",
section II, and a model that replaces the ideal hybrids and sub-PAs of that
section with simulated ones. The ``model`` bench (``python3 -m model.bench``)
runs three decks at each corner through the corner's header and cell netlist,
with the sub-PAs extracted: ``benches/model_hybrids.sp`` gives both hybrids'
waves at 2.4 GHz for 1 V incident waves, ``benches/path.sp`` drives each
sub-PA path with the share of the drive that the simulated input hybrid gives
it, and ``benches/sweep.sp`` is the whole-macro drive sweep. The path deck
gives each sub-PA's complex gain (AM-AM and AM-PM) and drain current against
its own available input power, and the bias current drawn from ``vdd_pa``
beside both drains. The model then sums the sub-PA output waves through the
output hybrid's simulated transfers to the output and to the isolated port.

The isolated-port resistor's AC current cannot be probed inside the kit's
resistor, so its resistance is read at the operating point (46.4 ohm at tt, model
bench)
and the isolated-port voltage is referred to 50 ohm through it.

The table below gives the model bench at the four corners from ``make
records`` (the bench's own runs, sub-PAs extracted and grouped, other blocks
schematic). The transistor figures come from the steady sweep of the same
command (section 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Main share
     - Psat model / transistors (dBm)
     - DE at back-off model / transistors (%)
     - de_bo_error_pp
     - Small-signal gain model (dB)
   * - tt, 3.3 V
     - 0.240
     - 18.06 / 18.15
     - 31.3 / 30.7
     - 0.66
     - 11.97
   * - ss_cold, 3.0 V
     - 0.259
     - 17.38 / 17.73
     - 31.6 / 30.4
     - 1.12
     - 11.99
   * - ss_hot, 3.0 V
     - 0.258
     - 16.39 / 16.76
     - 26.8 / 27.6
     - 0.74
     - 11.06
   * - ff_hot, 3.6 V
     - 0.220
     - 18.22 / 18.06
     - 28.8 / 27.5
     - 1.30
     - 11.64

The model was right at the first attempt, and it has needed no change for
the grouped netlists or the steady sweep. It is low by up to 0.37 dB of peak
power at the slow corners, where the aux drives the output hybrid's coupled
port with a reflection that the path deck, terminated in 50 ohm, does not
see. Its path tables come from the 12 ns staircase of the path deck, while
the transistor figure is held to steady state, and the difference stays
within 1.3 pp of back-off efficiency.

8.2 EVM (stretch row evm, at most 5 %)
--------------------------------------

The test signal is an OFDM signal with 256-QAM on 52 bins of a 64-point
transform, four times oversampled, 64 symbols from seed 256, clipped and
filtered in band 32 times to 7.2 dB PAPR (7.20 dB measured). EVM is taken on
the demodulated bins against the model's input, after one least-squares
complex gain. In the last sign-off run it is missed at every corner, from
14.6 % (ff_hot) to 19.5 % (ss_cold), at a mean output 7.2 dB below the
model's peak, where the mean drain efficiency is 22.4 to 27.7 %.

The cause is the gain curve of the unbalanced PA itself. From small signal
to peak the gain of the transistor sweep falls by 5.4 dB at ff_hot to 6.7 dB
at ss_hot, because the main compresses from the back-off drive on and the
class-C aux only partly makes up for it, and the phase moves by 4 to 14
degrees. The signal's peaks cross that whole range. The long record below
(``make records``, 1,024 symbols from seed 2400) shows that 5 % is reached
only at about 12 dB of mean back-off, where the mean drain efficiency is 11
to 15 %. A predistortion table fitted from this model is named by the
specification as later work, and the row is a stretch row, so no attempt
was made to trade back-off efficiency for linearity. The row is not listed
in ``signoff/pending``, because the sign-off command refuses a pending row
under which nothing fails, and a missed stretch row fails nothing; it was
listed there once and taken out for that reason. The input return loss
stretch row is handled the same way.

.. list-table::
   :header-rows: 1

   * - Mean back-off (dB)
     - EVM tt / ss_cold / ss_hot / ff_hot (%)
     - ACLR at 20 MHz, worst (dBc)
     - Mean DE tt / ss_cold / ss_hot / ff_hot (%)
   * - 7.2
     - 16.5 / 19.5 / 17.4 / 14.6
     - -21.5
     - 26.6 / 27.7 / 22.4 / 23.7
   * - 9.0
     - 12.9 / 13.6 / 12.4 / 11.7
     - -25.3
     - 22.3 / 23.7 / 18.3 / 18.9
   * - 12.0
     - 5.3 / 4.9 / 4.8 / 4.8
     - -33.3
     - 13.8 / 15.1 / 10.9 / 11.2

8.3 Fault that moves the model
------------------------------

The planted fault ``tests/faults/output_coupling_caps.patch`` gives the output
hybrid's coupling capacitors the shunt capacitors' size. With it applied to a
copy, ``signoff sim`` of the hybrid and model benches at tt gave an output
coupling of 0.09 in place of 0.20 and an isolation of 15.9 dB in place of
38.5 dB, and the model's peak power fell from 18.06 to 17.02 dBm, while its
back-off efficiency went from 31.3 to 31.0 %. The transistors fell further,
to 16.07 dBm and 26.5 %, so the model missed them by 4.5 pp there, beyond
the 3 pp that the agreement row allows for the design itself. The fault's
row is ``hybrid_isolation``, on the short hybrid bench, which reads 15.1 to
18.3 dB over the corners with the patch.

8.4 Long records
----------------

``make records`` failed at every corner on revision 4: the model bench
measures the enabled current from ``vdd_pa`` beside both drains, which comes
out at -0.07 to -0.15 uA with no drive, and the model refused a negative
idle current. The model now takes a negative idle current down to 1 uA as
measured and refuses a larger one with a message; a test writes a parameter
file and reads it back at idle currents from 2.5e-4 to -1e-6 A, and refuses
-1.01e-6 A and more. ``make records RECORDS_CORES=4`` on the final design
ran the model bench at the four corners and the 1,024-symbol records in
4 min 39 s. The records, on the model, at 7.2 dB mean back-off:

.. list-table::
   :header-rows: 1

   * - Corner
     - psat (dBm)
     - Pout (dBm)
     - EVM (%)
     - ACLR (dB)
     - Mean DE (%)
   * - tt
     - 18.06
     - 10.86
     - 16.47
     - -22.9
     - 26.6
   * - ss_cold
     - 17.37
     - 10.17
     - 19.52
     - -21.5
     - 27.7
   * - ss_hot
     - 16.39
     - 9.19
     - 17.37
     - -22.7
     - 22.4
   * - ff_hot
     - 18.22
     - 11.02
     - 14.59
     - -24.1
     - 23.7

At 12 dB mean back-off the EVM is 4.8 to 5.3 %. The same run gives the model's
back-off efficiency within 0.66 (tt) to 1.30 pp (ff_hot) of the transistors.

9. Sequencer flow
=================

``make flow`` (``flow/run_flow.sh``) takes the wake sequencer through the
kit's stock OpenROAD flow on sky130hd, from synthesis to the final report and
KLayout's DRC of the final GDS, with the slow corner at ss 1.60 V and -40 C
and the fast corner at ff 1.95 V and -40 C. At 1.60 V the cold ss view times
slower than ss at 100 C (12.55 against 12.74 ns of setup slack), because the
cells are in temperature inversion, and 1.95 V is the highest fast view that
the kit characterises, 30 mV below the top of the bias supply. Repair and
the final timing use a 5 % derate (0.95 early, 1.05 late), and the final
timing is read on the routed database with its extracted parasitics and one
corner's Liberty at a time (``flow/sta.tcl``). The clock gate
(``sky130_fd_sc_hd__dlclkp_1``) passes ``clk`` to the counter, so the gated
flops stay on ``clk`` and the gate's enable gets the cell's own setup and hold
checks. The flow's own LVS is not used.

From the ``flow`` bench (a run of about 1.5 min on one core), the routed
block has no routing, antenna or DRC violation, and its worst slack is
12.94 ns of setup at the slow corner and 0.146 ns of hold at the fast corner,
for 90 instances in a 1,982 um2 core.

Two traps were met. The flow's port buffering picked the delay cell
``clkdlybuf4s15_1`` for every port, so ``BUFFER_PORTS_ARGS`` names
``buf_2``. The sequencer bench rebuilds its Icarus image only when it is out
of date, and in a copy whose build is newer than the patched source the
planted logic fault gave no failure, so that fault's build forces the rebuild
(``make -B``). With the patch the bench gives 918 failures, and none without.

10. Margins at the worst corner
===============================

The table below gives each row's worst figure and its margin to the limit
for revision 3 (the last sign-off run with the drawn revision-3 cores, as
kept in that revision's README and datasheet), revision 4 (its last
``signoff run`` of the three configurations), revision 4.1 (its last
``signoff run``, on sub-PA netlists merged into nf and a staircase sweep)
and the current design (the last ``signoff run`` of the three
configurations, all three ending SIGNOFF PASS, on grouped finger netlists
and the steady sweep, whose tables the README and datasheet carry). In every
run main_pa and aux_pa are their extracted layouts and every other block is
its schematic.
Timing rows with a lower bound of 0 take their margin from the upper bound.
"Not recorded" marks a revision-3 figure that no committed document kept;
the revision-4 figures of rows added with revision 4.1 come from the review
of revision 4's operating points.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 18 19 19

   * - Row
     - Limit
     - Revision 3: worst, margin
     - Revision 4: worst (corner), margin
     - Revision 4.1: worst (corner), margin
     - Finger netlists, steady sweep: worst (corner), margin
   * - ``psat``
     - at least 15 dBm
     - 15.70 dBm, 0.70 dB
     - 15.97 dBm (ss_hot), 0.97 dB
     - 15.96 dBm (ss_hot), 0.96 dB
     - 16.76 dBm (ss_hot), 1.76 dB
   * - ``de_backoff``
     - at least 17 %
     - 23.7 %, 6.7 pp
     - 25.1 % (ss_hot), 8.1 pp
     - 25.3 % (ss_hot), 8.3 pp
     - 27.5 % (ff_hot), 10.5 pp
   * - ``de_ratio``
     - at least 0.8
     - 0.816, 0.016
     - 0.832 (ff_hot), 0.032
     - 0.835 (ff_hot), 0.035
     - 0.850 (ss_cold), 0.050
   * - ``gain``
     - at least 7 dB
     - 8.42 dB, 1.42 dB
     - 10.40 dB (ss_hot), 3.40 dB
     - 10.50 dB (ss_hot), 3.50 dB
     - 10.98 dB (ss_hot), 3.98 dB
   * - ``stability``
     - at least 1
     - 1.0009, 0.0009
     - 1.0009 (ff_hot), 0.0009
     - 1.0009 (ff_hot), 0.0009
     - 1.0009 (ff_hot), 0.0009
   * - ``bias_settle``
     - at most 1000 ns
     - 712 ns, 288 ns
     - 721 ns (ss_hot), 279 ns
     - 685 ns (ss_cold), 315 ns
     - 685 ns (ss_cold), 315 ns
   * - ``startup``
     - at most 500 ns
     - 74 ns, 426 ns
     - 169 ns (ss_cold), 331 ns
     - 123 ns (ss_hot), 377 ns
     - 122 ns (ss_hot), 378 ns
   * - ``quiescent``
     - at most 10 mA, tt
     - 7.41 mA, 2.59 mA
     - 7.77 mA (tt), 2.23 mA
     - 7.66 mA (tt), 2.34 mA
     - 7.64 mA (tt), 2.36 mA
   * - ``quiescent_mismatch``
     - at most 10 mA, tt
     - 7.99 mA, 2.01 mA
     - 8.42 mA (tt, sample 6), 1.58 mA
     - 8.11 mA (tt, sample 4), 1.89 mA
     - 8.20 mA (tt, sample 9), 1.80 mA
   * - ``powerdown``
     - at most 10 uA
     - 1.24 uA, 8.76 uA
     - 1.28 uA (ff_hot), 8.72 uA
     - 1.58 uA (ff_hot), 8.42 uA
     - 1.59 uA (ff_hot), 8.41 uA
   * - ``burst_typical``
     - at least 15 dBm, tt
     - 17.56 dBm, 2.56 dB
     - 17.54 dBm (tt), 2.54 dB
     - 17.48 dBm (tt), 2.48 dB
     - 17.95 dBm (tt), 2.95 dB
   * - ``burst_ready``
     - at least 0 ns
     - 631 ns, 631 ns
     - 623 ns (ss_hot), 623 ns
     - 659 ns (ss_cold), 659 ns
     - 658 ns (ss_cold), 658 ns
   * - ``model_agreement``
     - at most 3 pp
     - 1.06 pp, 1.94 pp
     - 1.45 pp (ss_hot), 1.55 pp
     - 1.41 pp (ss_hot), 1.59 pp
     - 1.30 pp (ff_hot), 1.70 pp
   * - ``sequencer_bench``, ``sequencer_reset``, ``flow_violations``
     - 0
     - 0, 0 and 0
     - 0, 0 and 0
     - 0, 0 and 0
     - 0, 0 and 0
   * - ``flow_setup``, ``flow_hold``
     - at least 0 ns
     - 12.94 ns and 0.146 ns
     - 12.94 ns and 0.146 ns
     - 12.94 ns and 0.146 ns
     - 12.94 ns and 0.146 ns
   * - ``input_hybrid_loss``
     - at most 0.4 dB
     - 0.335 dB, 0.065 dB
     - 0.338 dB (ss_hot), 0.062 dB
     - 0.338 dB (ss_hot), 0.062 dB
     - 0.338 dB (ss_hot), 0.062 dB
   * - ``output_hybrid_loss``
     - at most 0.45 dB
     - 0.332 dB, 0.118 dB
     - 0.334 dB (ss_hot), 0.116 dB
     - 0.334 dB (ss_hot), 0.116 dB
     - 0.286 dB (ss_hot), 0.164 dB
   * - ``input_hybrid_split``
     - at least 0.20
     - 0.206, 0.006
     - 0.207 (ff_hot), 0.007
     - 0.207 (ff_hot), 0.007
     - 0.207 (ff_hot), 0.007
   * - ``input_hybrid_split_max``
     - at most 0.28
     - 0.273, 0.007
     - 0.272 (ss_cold), 0.008
     - 0.272 (ss_cold), 0.008
     - 0.272 (ss_cold), 0.008
   * - ``output_hybrid_coupling``
     - at most 0.28
     - 0.267, 0.013
     - 0.266 (ss_cold), 0.014
     - 0.266 (ss_cold), 0.014
     - 0.221 (ss_hot), 0.059
   * - ``hybrid_isolation``
     - at least 20 dB
     - 22.8 dB, 2.8 dB
     - 22.8 dB (ss_hot), 2.8 dB
     - 22.8 dB (ss_hot), 2.8 dB
     - 24.8 dB (ss_hot), 4.8 dB
   * - ``thin_oxide``
     - at most 1.98 V
     - 1.848 V, 0.132 V
     - 1.909 V (ss_cold), 0.071 V
     - 1.912 V (ss_cold), 0.068 V
     - 1.921 V (ss_cold), 0.059 V
   * - ``path_phase``
     - at most 15 deg
     - 14.0 deg, 1.0 deg
     - 12.4 deg (ff_hot), 2.6 deg
     - 10.9 deg (ff_hot), 4.1 deg
     - 11.8 deg (ss_hot), 3.2 deg
   * - ``de_backoff_mismatch``
     - at least 17 %, tt
     - 27.0 %, 10.0 pp
     - 28.3 % (tt, sample 6), 11.3 pp
     - 28.8 % (tt, sample 7), 11.8 pp
     - 30.5 % (tt, sample 2), 13.5 pp
   * - ``de_ratio_mismatch``
     - at least 0.8, tt
     - not recorded
     - 0.861 (tt, sample 6), 0.061
     - 0.872 (tt, sample 2), 0.072
     - 0.886 (tt, sample 2), 0.086
   * - ``aux_backoff_current``
     - at most 1.2 mA
     - 3.99 mA, missed by 2.79 mA
     - 0.55 mA (ff_hot), 0.65 mA
     - 0.38 mA (ff_hot), 0.82 mA
     - 0.98 mA (ss_cold), 0.22 mA
   * - ``main_gain``
     - at least 17.5 dB (16.5 dB in revision 3)
     - 16.55 dB, 0.05 dB over 16.5
     - 17.95 dB (ss_hot), 0.45 dB
     - 18.12 dB (ss_hot), 0.62 dB
     - 18.32 dB (ss_hot), 0.82 dB
   * - ``total_current``
     - at most 10 mA
     - 12.48 mA, no row then
     - 9.51 mA (ff_hot), 0.49 mA
     - 9.43 mA (ff_hot), 0.57 mA
     - 9.51 mA (ff_hot), 0.49 mA
   * - ``cascode_settle``
     - at most 1000 ns
     - 821 ns for vcas_aux alone, no row then
     - 790 ns (ff_hot), 210 ns
     - 760 ns (ss_hot), 240 ns
     - 760 ns (ss_hot), 240 ns
   * - ``ready_after_lines``
     - at least 0 ns
     - not recorded, no row then
     - 556 ns (ff_hot), 556 ns
     - 602 ns (ss_hot), 602 ns
     - 601 ns (ss_hot), 601 ns
   * - ``loop_phase_margin``
     - at least 45 deg
     - no loop
     - 74.3 deg (ff_hot), 29.3 deg
     - 71.8 deg (ss_hot), 26.8 deg
     - 71.8 deg (ss_hot), 26.8 deg
   * - ``loop_start``
     - at most 1000 ns
     - no loop
     - 248 ns (ss_cold), 752 ns
     - 332 ns (ss_cold), 668 ns
     - 244 ns (ss_cold), 756 ns
   * - ``cascode_overshoot``
     - at most 10 %
     - no row
     - 37 % at ff_hot (no row then)
     - 3.7 % (ff_hot), 6.3 pp
     - 3.7 % (ff_hot), 6.3 pp
   * - ``bias_current``
     - at most 1.0 mA
     - no row
     - 1.14 mA at ff_hot (no row then)
     - 0.93 mA (ff_hot), 0.07 mA
     - 0.92 mA (ff_hot), 0.08 mA
   * - ``bias_current_typical``
     - at most 0.9 mA, tt
     - no row
     - 0.94 mA (no row then)
     - 0.76 mA (tt), 0.14 mA
     - 0.75 mA (tt), 0.15 mA
   * - ``saturation_margin``
     - at least 100 mV
     - no row
     - 30 mV at ss_cold (no row then)
     - 113 mV (ff_hot), 13 mV
     - 127 mV (ff_hot), 27 mV
   * - ``replica_error``
     - -5 to 5 %
     - no row
     - 6 to 45 % (no row then)
     - -2.9 % (ss_cold), 2.1 pp
     - -2.5 % (ss_cold), 2.5 pp
   * - ``startup_branch``
     - at most 1 %
     - no row
     - 9 to 17 % (no row then)
     - 0.66 % (ff_hot), 0.34 pp
     - 0.16 % (ff_hot), 0.84 pp
   * - ``main_iq`` (main_pa configuration)
     - 4 to 9 mA
     - not recorded
     - 6.54 mA (ff_hot), 2.46 mA
     - 6.53 mA (ff_hot), 2.47 mA
     - 6.58 mA (ff_hot), 2.42 mA
   * - ``aux_iq`` (aux_pa configuration)
     - 4 to 11.5 mA
     - not recorded
     - 5.10 mA (ss_cold), 1.10 mA
     - 5.08 mA (ss_cold), 1.08 mA
     - 4.94 mA (ss_cold), 0.94 mA
   * - ``steady_output``
     - at most 0.02 dB
     - no row
     - no row
     - no row
     - 0.0032 dB (ss_hot), 0.017 dB
   * - ``steady_efficiency``
     - at most 0.1 pp
     - no row
     - no row
     - no row
     - 0.008 pp (ss_cold), 0.092 pp
   * - ``grouped_psat``
     - at most 0.05 dB
     - no row
     - no row
     - no row
     - 4e-7 dB (ss_cold), 0.05 dB
   * - ``grouped_de_peak``
     - at most 0.2 pp
     - no row
     - no row
     - no row
     - 1e-7 pp (ss_cold), 0.2 pp

Against revision 4.1, seven margins shrank, and the figures of the two
revisions come from different netlists and sweeps (sections 2.29 and 2.30),
which account for most of each change:

* ``aux_backoff_current``, from 0.82 to 0.22 mA (0.98 mA at ss_cold): the
  steady holds let the aux gate recover, and the class C is 7 % shallower
  for the path phase (section 2.32).
* ``thin_oxide``, from 0.068 to 0.059 V: the main gate at ss_cold reads
  1.917 V on the finger netlist before any change and 1.921 V now.
* ``path_phase``, from 4.1 to 3.2 degrees (section 2.32).
* ``total_current``, from 0.57 to 0.49 mA at ff_hot, ``aux_iq`` from 1.08 to
  0.94 mA and ``main_iq`` from 2.47 to 2.42 mA: the grouped netlist's DC
  currents differ from the nf merge's by about 1 to 3 %, before any circuit
  change (9.51 mA at ff_hot on the revision-4.1 circuit).
* ``quiescent_mismatch``, from 1.89 to 1.80 mA: each group of fingers now
  draws its own mismatch sample.
* ``burst_ready``, by 1 ns.

The de_ratio margin grew from 0.035 to 0.050, and psat's from 0.96 to
1.76 dB. The working stability margin, the least mu over the frequencies
where abs(S21) is above -20 dB, is printed by ``smallsignal`` as
``mu_work_min``. The two stretch rows are missed: input return loss 8.01 dB
at ff_hot against 10 dB, which the grouped netlist moved from 8.69 dB before
any circuit change (8.04 dB), and the model's EVM 19.5 % at ss_cold against
5 %, which was 20.0 %.


11. Operating points of the bias
================================

The tables below give the settled operating point of the whole core after
wake at the four corners, with no RF. They come from a scratch copy of the
sign-off ``wake`` bench that saves every device of ``beta_reference`` and
``tracking_bias`` and reads it at the end of its 2 us run, on the final
schematics with both sub-PAs extracted and grouped (section 2.13). Each cell of the first table gives the drain current in
uA, then Vds and Vdsat in V (magnitudes for a pfet); switches that carry no
current in operation are left out, and "ref." marks a device of
``beta_reference``.

.. list-table::
   :header-rows: 1
   :widths: 10 22 17 17 17 17

   * - Device
     - Role
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - M5
     - iref input diode
     - 8.55 / 0.784 / 0.136
     - 10.7 / 0.757 / 0.230
     - 10.5 / 0.760 / 0.185
     - 12.7 / 0.742 / 0.244
   * - M7
     - pgate sink, 4:1 with M5
     - 37.4 / 0.448 / 0.140
     - 46 / 0.673 / 0.236
     - 45.3 / 0.740 / 0.190
     - 54 / 1.047 / 0.249
   * - M8
     - pfet mirror diode
     - 37.4 / 1.172 / 0.073
     - 46 / 0.946 / 0.108
     - 45.3 / 1.059 / 0.092
     - 54 / 0.932 / 0.113
   * - M10
     - ibias_main source, 5:1 with M8
     - 178 / 0.209 / 0.073
     - 225 / 0.412 / 0.108
     - 222 / 0.552 / 0.092
     - 270 / 0.893 / 0.113
   * - M11
     - main loop follower
     - 3.76 / 0.754 / 0.035
     - 4.97 / 0.803 / 0.057
     - 4.85 / 0.997 / 0.045
     - 6.12 / 1.229 / 0.056
   * - M12
     - follower sink
     - 3.76 / 0.865 / 0.131
     - 4.97 / 0.816 / 0.222
     - 4.85 / 0.802 / 0.179
     - 6.12 / 0.750 / 0.236
   * - M14
     - aux threshold source
     - 34.2 / 0.473 / 0.073
     - 42.8 / 0.666 / 0.108
     - 42.2 / 0.777 / 0.092
     - 51.1 / 1.109 / 0.113
   * - M15
     - threshold switch
     - 34.2 / 0.369 / 0.138
     - 42.8 / 0.243 / 0.203
     - 42.2 / 0.305 / 0.170
     - 51.1 / 0.206 / 0.212
   * - M16
     - Vgs/R drive source
     - 8.99 / 0.312 / 0.073
     - 11.3 / 0.483 / 0.108
     - 11.1 / 0.622 / 0.092
     - 13.5 / 0.933 / 0.113
   * - M17
     - Vgs/R cell device
     - 8.99 / 1.308 / 0.063
     - 11.3 / 1.136 / 0.111
     - 11.1 / 1.177 / 0.088
     - 13.5 / 1.046 / 0.117
   * - M18
     - Vgs/R pass device
     - 53.9 / 0.231 / 0.071
     - 39.2 / 0.563 / 0.099
     - 47.3 / 0.662 / 0.082
     - 41.2 / 1.110 / 0.095
   * - M19
     - shift mirror diode
     - 53.9 / 0.798 / 0.120
     - 39.2 / 0.530 / 0.152
     - 47.3 / 0.596 / 0.145
     - 41.2 / 0.374 / 0.170
   * - M22
     - shift copy into M24
     - 52.4 / 0.503 / 0.120
     - 39.9 / 0.751 / 0.152
     - 48.2 / 0.834 / 0.145
     - 43.8 / 1.202 / 0.170
   * - M23
     - shift switch
     - 52.4 / 0.292 / 0.104
     - 39.9 / 0.163 / 0.130
     - 48.2 / 0.219 / 0.117
     - 43.8 / 0.113 / 0.137
   * - M45
     - cascode of the shift diode
     - 52.4 / 0.329 / 0.053
     - 39.9 / 0.240 / 0.078
     - 48.2 / 0.269 / 0.066
     - 43.8 / 0.207 / 0.080
   * - M24
     - shift diode
     - 52.4 / 0.227 / 0.056
     - 39.9 / 0.215 / 0.081
     - 48.2 / 0.220 / 0.069
     - 43.8 / 0.212 / 0.083
   * - M25
     - shift sink, 1.6:1
     - 86.2 / 0.326 / 0.056
     - 64.9 / 0.291 / 0.081
     - 78.4 / 0.288 / 0.069
     - 70.8 / 0.255 / 0.083
   * - M29
     - shift return, 1.62:1 with M22
     - 85.3 / 0.505 / 0.120
     - 64.8 / 0.748 / 0.152
     - 78.4 / 0.835 / 0.145
     - 71.1 / 1.200 / 0.170
   * - M46
     - return switch
     - 85.3 / 0.340 / 0.105
     - 64.8 / 0.165 / 0.131
     - 78.4 / 0.250 / 0.118
     - 71.1 / 0.119 / 0.137
   * - M33
     - clamp mirror input
     - 18.5 / 0.363 / 0.140
     - 22.8 / 0.546 / 0.236
     - 22.5 / 0.675 / 0.190
     - 27 / 0.997 / 0.249
   * - M34
     - clamp mirror diode
     - 18.5 / 1.255 / 0.131
     - 22.8 / 1.071 / 0.211
     - 22.5 / 1.122 / 0.171
     - 27 / 0.979 / 0.216
   * - M35
     - vcas_aux clamp mirror
     - 14.5 / 0.007 / 0.125
     - 134 / 0.093 / 0.206
     - 192 / 0.197 / 0.165
     - 302 / 0.572 / 0.212
   * - M37
     - aux cascode replica
     - 14.3 / 1.001 / 0.037
     - 133 / 0.935 / 0.092
     - 192 / 0.988 / 0.079
     - 301 / 0.874 / 0.117
   * - M38
     - lvt offset diode
     - 14.3 / 0.611 / 0.039
     - 133 / 0.591 / 0.091
     - 192 / 0.613 / 0.077
     - 301 / 0.530 / 0.115
   * - M49
     - precharge clamp (off)
     - 0.252 / 0.738 / 0.035
     - 0.359 / 0.420 / 0.057
     - 0.264 / 0.541 / 0.045
     - 0.306 / 0.302 / 0.057
   * - M50
     - precharge clamp (off)
     - 0.093 / 0.403 / 0.039
     - 0.154 / 0.169 / 0.067
     - 0.105 / 0.245 / 0.053
     - 0.148 / 0.053 / 0.071
   * - ref. M3
     - reference pfet diode
     - 8.6 / 0.924 / 0.212
     - 10.7 / 0.765 / 0.326
     - 10.4 / 0.788 / 0.289
     - 12.4 / 0.646 / 0.378
   * - ref. M4
     - reference pfet mirror
     - 8.63 / 1.007 / 0.212
     - 10.8 / 1.107 / 0.326
     - 10.6 / 1.246 / 0.289
     - 12.8 / 1.488 / 0.378
   * - ref. M5
     - reference nfet diode
     - 8.63 / 0.612 / 0.041
     - 10.8 / 0.512 / 0.067
     - 10.6 / 0.553 / 0.054
     - 12.8 / 0.491 / 0.069
   * - ref. M6
     - weak-inversion device
     - 8.6 / 0.637 / 0.034
     - 10.7 / 0.765 / 0.055
     - 10.4 / 0.938 / 0.044
     - 12.4 / 1.241 / 0.055
   * - ref. M7
     - reference output
     - 8.55 / 0.835 / 0.212
     - 10.7 / 0.862 / 0.326
     - 10.5 / 1.038 / 0.289
     - 12.7 / 1.236 / 0.378
   * - ref. M10
     - start-up keeper, last device
     - 0.00103 / 1.041 / 0.049
     - 0.000807 / 0.908 / 0.064
     - 0.00175 / 1.037 / 0.066
     - 0.0244 / 1.144 / 0.194
   * - ref. M11
     - start-up pull-down
     - 0.000865 / 0.000 / 0.039
     - 0.00126 / 0.000 / 0.065
     - 0.00185 / 0.000 / 0.052
     - 0.0271 / 0.002 / 0.067

The replica currents and their ratios to iref are given below. The aux
replica's error is its current against M14's; ``wake`` prints the same
quantity from the return and the sink as ``replica_error_pct``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Current (uA) or ratio
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - iref (reference output)
     - 8.55
     - 10.7
     - 10.5
     - 12.7
   * - main replica (ibias_main)
     - 178
     - 225
     - 222
     - 270
   * - main replica over iref
     - 20.8
     - 21.0
     - 21.2
     - 21.2
   * - aux threshold current (M14)
     - 34.2
     - 42.8
     - 42.2
     - 51.1
   * - aux threshold over iref
     - 4.00
     - 4.00
     - 4.03
     - 4.02
   * - aux replica current
     - 33.4
     - 42.7
     - 42.1
     - 51.4
   * - aux replica error (%)
     - -2.51
     - -0.23
     - -0.13
     - 0.65
   * - shift sink (M25)
     - 86.2
     - 64.9
     - 78.4
     - 70.8
   * - shift return (M29)
     - 85.3
     - 64.8
     - 78.4
     - 71.1
   * - shift sink over iref
     - 10.07
     - 6.07
     - 7.49
     - 5.58
   * - vcas_aux clamp mirror (M35)
     - 14.5
     - 134
     - 192
     - 302
   * - start-up branch (% of iref)
     - 0.012
     - 0.008
     - 0.017
     - 0.192
   * - supply current (mA)
     - 0.510
     - 0.668
     - 0.757
     - 0.922

The node voltages of the bias are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Node voltage (V)
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - ithr_aux
     - 0.774
     - 0.705
     - 0.713
     - 0.659
   * - ishift_aux
     - 0.326
     - 0.291
     - 0.288
     - 0.255
   * - shift_gate
     - 0.556
     - 0.456
     - 0.489
     - 0.419
   * - shift_tail
     - 0.227
     - 0.215
     - 0.220
     - 0.213
   * - shift_input
     - 0.822
     - 0.704
     - 0.745
     - 0.663
   * - cold_source
     - 1.117
     - 0.869
     - 0.966
     - 0.778
   * - return_source
     - 1.115
     - 0.872
     - 0.965
     - 0.780
   * - ibias_main
     - 1.410
     - 1.207
     - 1.247
     - 1.087
   * - vbias_main
     - 0.866
     - 0.817
     - 0.803
     - 0.751
   * - v_copy
     - 0.821
     - 1.090
     - 1.204
     - 1.606
   * - v_node
     - 0.590
     - 0.527
     - 0.541
     - 0.495
   * - cas_pgate
     - 0.363
     - 0.547
     - 0.676
     - 0.998
   * - vcas
     - 1.620
     - 1.620
     - 1.800
     - 1.980
   * - vcas_aux
     - 1.612
     - 1.527
     - 1.601
     - 1.406
