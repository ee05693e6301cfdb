# =============================================================================
# aux_pa.tcl : auxiliary sub-PA core, drawn with the kit's device generators
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes (xschem/aux_pa.sch)
# -----------------------------------------------------------------------------
set cs_nf       648     ;# M1 fingers
set cs_w        2.5     ;# M1 and M3 finger width
set cs_l        0.15
set rep_nf      2       ;# M3 fingers in each of two groups
set cas_nf      368     ;# M2 fingers, 4784 um
set cas_w       13
set cas_l       0.5
# R1's length moves the left end only. Lengths of 40, 55.5 and 70 um were
# drawn and passed DRC and LVS in scratch copies.
set shift_l     46      ;# R1, n-diffusion
set shift_w     1
set feed_l      3.1     ;# R2
set res_w       0.69
set shift_cap   10      ;# C1 side
set mim_w       23.8    ;# C2 unit; C3 units are 0.4 um narrower
set mim_l       421     ;# one unit at each cascode bar, 441 pF in all
set switch_w    1       ;# M4
set inv_p_w     1       ;# M5
set inv_n_w     0.5     ;# M6
set logic_l     0.15
set group_max   40      ;# fingers in one cascode group

# -----------------------------------------------------------------------------
# Straps and their currents
# -----------------------------------------------------------------------------
# Currents are the worst of the four corners on the +12 dBm step of the path
# bench, run on the previous extracted layout both as it was and with the
# bypasses of the present schematic. Ratings are the kit's technology LEF at
# Tj = 90 C derated by 0.56 for 105 C, the factor that Black's law with
# Ea = 0.9 eV and n = 2 gives for an equal lifetime. Metal1 and metal2 then
# carry 3.4 mA/um rms and 1.57 mA/um average, metal3 and metal4 8.3 and 3.8,
# metal5 12.5 and 5.7. The LEF rates cuts for average current only, so each
# cut is held to that figure in rms: 0.16 mA a via1, 0.27 mA a via2 or via3,
# 1.39 mA a via4.
#
# rf_out bus, 118.8 mA rms and 42.7 mA average in the drain (ss_cold),
# whose peak is 205.9 mA at tt with the present bypass (176.5 mA at tt and
# 183.6 mA at ss_cold on the previous layout as it was): metal3 alone needs
# 14.3 um for the rms and 11.2 um for the average. Over the shorter cascode
# row (313 um against 406 um) a 30 um bus had 64 fF less to the rest by
# extraction, which moved the output match (14.1 deg of path phase spread at
# ff_hot against 12.4). At 42 um the path phase spread is at most 14.4 deg
# over the four corners and six crossings of the supply and process ranges.
set out_bus     42.0
# Finger strips: two half fingers share a strip, 0.37 mA rms and 0.13 mA
# average on 0.32 um of metal2 (1.09 and 0.50 mA allowed), through three
# via1 cuts (0.48 mA); 0.65 mA rms on 0.5 um in the cascode (1.7 mA
# allowed), through 15 cuts.
set cs_strip    0.32
set cas_strip   0.50
set cs_split    0.2     ;# half gap between source and drain vias
set cas_split   1.7
# Mid band, metal2 between the rows. Each cascode source strip brings its
# current down onto it over the CS row, and the CS drain strips take it off
# within a few um, so along its length it carries only the difference, at
# most 0.9 % of the drain current (equal shares a strip): 1.1 mA rms and
# 0.4 mA average (ss_cold) on 2.0 um (6.8 and 3.1 mA allowed), or on the
# 0.9 um beside a tap-strap hole (3.1 and 1.4 mA allowed).
set mid_band    2.0
set cs_strap    0.3     ;# metal1, fed every 0.96 um by a via stack
# Cascode gate, 67.1 mA rms into M2 (tt, on the previous layout of 4800 um).
# A group of 37 fingers takes 6.7 mA; each metal1 strap segment from a bar
# carries a quarter, 1.7 mA on 0.8 um (2.7 mA allowed). A bar shared by two
# groups carries 6.7 mA through 138 via1 and 74 via2 cuts (20.0 mA
# allowed), an end bar half of that through 92 via1 and 74 via2 cuts.
set cas_strap   0.8
set bar_width   0.8
# vcas_aux line, metal3 over the cascode between its strips. Each bypass
# strap lands on its own bar, so no segment from a strap to its bar has
# resistance to speak of (under 0.01 ohm by sheet resistance, where the
# previous layout had up to 0.53 ohm). With the bypass current shared
# equally by the units and drawn by each bar for its fingers, the line
# carries at most 2.8 mA rms, between the first two bars, on 3 um (25 mA
# allowed). The previous layout's straps, off their bars, put 7.6 mA on it.
set vcas_width  3.0
# Bypass straps, one from each of eleven units to the vcas_aux line:
# 62.6 mA rms leaves the 440 pF bypass in all (tt; 59.1 at ff_hot, 59.0 at
# ss_cold, from a scratch copy of the path run on the previous layout with
# a probe in series with the bypass), 5.7 mA a strap, on 4 um of metal4
# (33 mA allowed). Each is 15.9 um long to the line, 0.19 ohm, and lands on
# it through 63 via3 cuts (17 mA allowed).
set strap_width 4.0
# rf_in, 23.1 mA rms at the port (ss_cold). The metal5 trunk over the CS
# row carries half of it each way on 4.9 um (61 mA allowed). Each of its 33
# taps takes about 1 mA through 2 via4 cuts and 7 via3 cuts on each line.
# From the port to the farthest finger, the one beside a replica group at
# x = 236.4 um, the metal adds to 1.42 ohm by sheet resistance: 83.2 um of
# trunk (0.48 ohm), 0.6 um of line (0.04 ohm) and 2.2 um of strap under the
# line's gap (0.90 ohm). The line of the previous layout had 24.4 ohm end
# to end.
set tap_width   3.0
set tap_pitch   10.0    ;# most distance between trunk taps
set gap_clear   1.5     ;# rf_in lines stop this far from a replica group

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
set top         aux_pa
source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# CS row: M1 and M3 in one diffusion
# -----------------------------------------------------------------------------
# Each M3 group lies inside the M1 diffusion at a quarter and three quarters
# of the row, 78 um from the nearer end. Its fingers have 0.017 per um of
# 1/(sa + L/2) + 1/(sb + L/2), against the array's mean of 0.036 that the
# end fingers raise, which moves the copy's current by about 1 % (design
# notes, section 7).
set quarter [expr {$cs_nf / 4}]
proc repeat {kind count} {
    return [lrepeat $count $kind]
}
set cs_diffusions [list [concat [repeat dv 2] [repeat a $quarter] [repeat r $rep_nf] \
    [repeat a [expr {$cs_nf - 2 * $quarter}]] [repeat r $rep_nf] [repeat a $quarter] [repeat dv 2]]]
set cs_gap      2.0
set rep_dir     down
set rep_gate    diode

source [file join [file dirname [info script]] rows.tcl]
draw_cs_row

# -----------------------------------------------------------------------------
# Cascode row, centred on the CS row
# -----------------------------------------------------------------------------
# The cascode diffusion (2.0 to 312.8 um) lies within the CS row's (-0.1 to
# 315.0 um), so every cascode source reaches the mid band over CS fingers
# and no source current runs along the band past the row's ends. The
# previous 480 fingers of 10 um overhung it by 44 um at each end.
set cas_gap 2.2
set groups  [expr {($cas_nf + $group_max - 1) / $group_max}]
set cas_span [expr {$cas_nf * $cas_pitch + ($groups - 1) * $cas_gap}]
set x [expr {($cs_width - $cas_span) / 2.0}]
set cas_groups {}
for {set i 0} {$i < $groups} {incr i} {
    set nf [expr {$cas_nf * ($i + 1) / $groups - $cas_nf * $i / $groups}]
    lappend cas_groups [list cas $nf $x]
    set x [expr {$x + $nf * $cas_pitch + $cas_gap}]
}
set bars [draw_cas_row]
set cas_x     [expr {($cs_width - $cas_span) / 2.0 - 0.55 - $bar_width}]
set cas_right [expr {$cs_width - $cas_x}]

# -----------------------------------------------------------------------------
# Feed resistor R2 from rf_in to ishift, shift resistor R1 on to ithr
# -----------------------------------------------------------------------------
set res [string map {. p} $res_w]
set feed [device sky130_fd_pr__res_high_po_$res l $feed_l guard 0]
set feed_half [expr {[cell_width $feed 90] / 2.0}]
set feed_x [expr {-2.5 - $feed_half}]
place $feed $feed_x 0 90
set east [expr {$feed_x + $feed_half}]
rect metal1 [expr {$east - 2.0}] -0.2 [expr {$east - 0.1}] [lindex $rf_top 1]
drop [expr {$east - 2.0}] [lindex $rf_top 0] [expr {$east - 0.1}] [lindex $rf_top 1]

set ishift_x [expr {$feed_x - $feed_half - 0.5}]
set shift [device sky130_fd_pr__res_generic_nd w $shift_w l $shift_l guard 0]
set shift_half [expr {[cell_width $shift 90] / 2.0}]
set shift_x [expr {$ishift_x - 0.5 - $shift_half}]
place $shift $shift_x 0 90
set west [expr {$shift_x - $shift_half}]
rect metal1 [expr {$west + 0.1}] [lindex $rep_line 0] [expr {$west + 2.0}] 0.2
drop [expr {$west + 0.1}] [lindex $rep_line 0] [expr {$west + 2.0}] [lindex $rep_line 1]

# ishift joins the two resistors, and a metal3 line takes it left to C1.
rect metal1 [expr {$ishift_x - 1.5}] -0.3 [expr {$ishift_x + 1.5}] 0.5
drop [expr {$ishift_x - 0.8}] -0.3 [expr {$ishift_x + 0.8}] 0.5

# -----------------------------------------------------------------------------
# Left end: C1 and the enable cluster
# -----------------------------------------------------------------------------
set left      [expr {min($cas_x, $west) - 1.5}]
set right     [expr {$cas_right + 1.5}]
set cluster_x [expr {$left - 7.5}]
set cluster_y 0
set shift_cx  [expr {$cluster_x - 1.5 - 3.0 - $shift_cap / 2.0 - 0.93}]
set row_left  [expr {$shift_cx - $shift_cap / 2.0 - 0.93 - 1.0}]
lassign [place_end_cap $shift_cap $shift_cx] line_start plate_right
rect metal3 $line_start -0.3 [expr {$ishift_x + 1.2}] 0.5
rect metal4 [expr {$plate_right - 1.0}] -0.25 [expr {$line_start + 1.2}] 0.45
rect via3 [expr {$line_start + 0.1}] -0.21 [expr {$line_start + 1.1}] 0.41

# -----------------------------------------------------------------------------
# rf_in: lines over the straps, gate drops, trunk and taps
# -----------------------------------------------------------------------------
set rf_spans [draw_rf_lines [expr {$east - 2.0}] [expr {$cs_width + 0.5}] $gap_clear]
draw_array_gates $rf_spans

# -----------------------------------------------------------------------------
# Bypass row: C2 and C3 stacked, one unit under each cascode bar
# -----------------------------------------------------------------------------
# The units are cut to the bar pitch, so that every unit lies along the
# cascode row and straps up to its own bar. Straps keep clear of C1's line
# and of the replica groups, trunk taps of every strap, and the tap strip's
# added straps of all of them.
set targets  [lmap bar $bars {expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}}]
set mim_left [bypass_left $targets $mim_w]
set mim_units [llength $targets]
draw_buses [expr {min($row_left, $mim_left)}] \
    [expr {max($right, [bypass_right $mim_left $mim_units $mim_w])}] $left $right
set zones [list [list [expr {$row_left - 1.0}] [expr {$line_start + 1.2}]]]
foreach zone [merge_zones $keepout $gap_clear] {
    lappend zones [list [expr {[lindex $zone 0] - 1.0}] [expr {[lindex $zone 1] + 1.0}]]
}
lassign [draw_bypass_row $mim_left $mim_w $mim_l $strap_width $zones $targets] \
    row_right straps vss_straps
foreach xc $straps {
    lappend zones [list [expr {$xc - $strap_width / 2.0}] [expr {$xc + $strap_width / 2.0}]]
}
set zones [concat $zones $vss_straps]
set trunk_x [draw_trunk $rf_spans $zones]
foreach x [lindex $trunk_x 2] {
    lappend zones [list [expr {$x - $tap_width / 2.0}] [expr {$x + $tap_width / 2.0}]]
}
# The tap strip's straps end up at most 28.0 um apart and 16.7 um from its
# left end, so its 1.15 um of metal1 has 1.8 ohm to its farthest point.
draw_band_straps [expr {$left + 1.0}] [expr {$right - 1.0}] $vss_straps $zones 18.0

# -----------------------------------------------------------------------------
# Buses, lines and taps
# -----------------------------------------------------------------------------
set vcas_left [expr {min($cas_x, [lindex $straps 0] - $strap_width / 2.0)}]
draw_shield $rf_spans
set rep_right [expr {[lindex $rep_fingers end 0] + 1.5}]
rect metal3 [expr {$cluster_x + 6.2}] [lindex $rep_line 0] $rep_right [lindex $rep_line 1]
bus $cas_x $out_bot $cas_right $out_top
rect metal3 $vcas_left [lindex $vcas_y 0] $cas_right [lindex $vcas_y 1]
foreach zone [merge_zones $keepout $gap_clear] {
    draw_patch [expr {[lindex $zone 0] - 1.0}] [expr {[lindex $zone 1] + 1.0}]
}

# -----------------------------------------------------------------------------
# Enable inverter M5, M6 and power-down switch M4
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] switch.tcl]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set trunk_mid [expr {([lindex $trunk_x 0] + [lindex $trunk_x 1]) / 2.0}]
port_label rf_in    metal5 [expr {$trunk_mid - 1}] [lindex $trunk_y 0] [expr {$trunk_mid + 1}] [lindex $trunk_y 1]
port_label rf_out   metal3 [expr {$cas_right - 2}] $out_bot $cas_right $out_top
port_label ithr     metal3 [expr {$rep_right - 1}] [lindex $rep_line 0] $rep_right [lindex $rep_line 1]
port_label ishift   metal3 [expr {$ishift_x - 1.2}] -0.3 [expr {$ishift_x + 1.2}] 0.5
port_label vcas_aux metal3 [expr {$cas_right - 1}] [lindex $vcas_y 0] $cas_right [lindex $vcas_y 1]
port_label en       metal1 [expr {$x + 1}] [expr {$y - 1.6}] [expr {$x + 2}] [expr {$y - 1.3}]
port_label vdd_bias metal1 [expr {$x - 0.6}] [expr {$y + 1.7}] [expr {$x + 0.6}] [expr {$y + 2.1}]
port_label vss      metal3 $row_left $vss_bot [expr {$row_left + 2}] $vss_top

select top cell
gds write $top
