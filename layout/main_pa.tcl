# =============================================================================
# main_pa.tcl : main sub-PA core, drawn with the kit's device generators
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes (xschem/main_pa.sch)
# -----------------------------------------------------------------------------
set cs_nf       180     ;# M1 fingers
set cs_w        2.5     ;# M1 and M3 finger width
set cs_l        0.15
set rep_nf      3       ;# M3 fingers in each of two groups
set cas_nf      97      ;# M2 fingers, 1299.8 um
set cas_w       13.4
set cas_l       0.5
set cas_rep_nf  2       ;# M7 fingers in each of two groups
set cas_rep_w   10      ;# M7 finger width
set feed_l      10      ;# R1
set res_w       0.69
set bias_cap    22      ;# C1 side
set mim_w       17.4    ;# C2 unit; C3 units are 0.4 um narrower
set mim_l       95.3    ;# five units along the bars, 33 pF in all
set switch_w    1       ;# M4
set inv_p_w     1       ;# M5
set inv_n_w     0.5     ;# M6
set logic_l     0.15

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
# rf_out bus, 41.4 mA rms and 24.0 mA average in the drain (ff_hot), whose
# peak is 74.4 mA: metal3 alone needs 5.0 um for the rms and 6.3 um for the
# average. It stays 13 um wide, as the output match was tuned with its
# capacitance. Over the shorter cascode row it has 16 fF less by
# extraction.
set out_bus     13.0
# Finger strips: two half fingers share a strip, 0.46 mA rms and 0.27 mA
# average on 0.32 um of metal2 (1.09 and 0.50 mA allowed), through three
# via1 cuts (0.48 mA); 0.86 mA rms on 0.5 um in the cascode (1.7 mA
# allowed), through 15 cuts.
set cs_strip    0.32
set cas_strip   0.50
set cs_split    0.2     ;# half gap between source and drain vias
set cas_split   1.7
# Mid band, metal2 between the rows. Each cascode source strip brings its
# current down onto it over the CS row, and the CS drain strips take it off
# nearby, so along its length it carries only the difference. That is at
# most 3.9 % of the drain current (equal shares a strip), beside M7 B where
# no M2 finger lies over M1: 1.6 mA rms and 0.9 mA average (ff_hot) on
# 2.0 um (6.8 and 3.1 mA allowed), or on the 0.9 um beside a tap-strap hole
# (3.1 and 1.4 mA allowed).
set mid_band    2.0
set cs_strap    0.3     ;# metal1, fed every 0.96 um by a via stack
# Cascode gate, 28.7 mA rms into M2 (ff_hot, on the previous layout of
# 1300 um). A group of 27 fingers takes 8.0 mA; each metal1 strap segment
# from a bar carries a quarter, 2.0 mA on 0.8 um (2.7 mA allowed). The bar
# shared by the middle groups carries 7.8 mA through 141 via1 and 76 via2
# cuts (20.5 mA allowed), each other bar at most 4.0 mA through 94 via1 and
# 76 via2 cuts (15.0 mA allowed).
set cas_strap   0.8
set bar_width   0.8
# vcas line, metal3 over the cascode between its strips. Three straps land
# on their bars; the two beside the M7 groups are kept off the replica and
# land 3.5 um from the nearer bar. The worst segment from a strap to its bar
# is 11.0 um, from the strap at x = 30.0 um to the bar at 19.1 um past M7 A,
# 0.17 ohm by sheet resistance. With the bypass current shared equally by
# the units and drawn by each bar for its fingers, the line carries at most
# 4.8 mA rms, from the strap at 69.0 um to the bar at 72.5 um, on 3 um
# (25 mA allowed). The previous layout's four straps put 10.1 mA on it.
set vcas_width  3.0
# Bypass straps, one from each of five units to the vcas line: 5.7 mA rms
# each (28.7 / 5) on 3 um of metal4 (25 mA allowed). Each is 16.1 um long
# to the line, 0.25 ohm, and lands on it through 49 via3 cuts (13 mA
# allowed).
set strap_width 3.0
# rf_in, 8.0 mA rms at the port (ss_hot). The metal5 trunk over the CS row
# carries half of it each way on 4.9 um (61 mA allowed). Each of its 10
# taps takes under 1 mA through 2 via4 cuts and 7 via3 cuts on each line.
# From the port to the farthest finger, the one beside a replica group at
# x = 77.2 um, the metal adds to 0.95 ohm by sheet resistance: 31.9 um of
# trunk (0.19 ohm), 1.1 um of line (0.06 ohm) and 1.7 um of strap under the
# line's gap (0.70 ohm).
set tap_width   3.0
set tap_pitch   10.0    ;# most distance between trunk taps
set gap_clear   1.5     ;# rf_in lines stop this far from a replica group

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
set top         main_pa
source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Replica wiring
# -----------------------------------------------------------------------------
# M3's gate pads meet on a metal3 line down to vbias: the top pad through
# the vss strip above it, the bottom pads through the drain strip below
# them, where each strip's own metal2 leaves the side free.
proc draw_replica_gate {group} {
    global yt cs_strap drop_y rep_line
    lassign $group r0 r1 r2
    set xf0 [lindex $r0 0]
    set xf1 [lindex $r1 0]
    set xf2 [lindex $r2 0]
    if {[lindex $r1 2] eq "rep"} {
        set x_rep [lindex $r1 4]; set x_vss [lindex $r2 4]
    } else {
        set x_rep [lindex $r2 4]; set x_vss [lindex $r1 4]
    }
    rect metal1 [expr {$xf0 - 0.145}] [expr {-$yt - $cs_strap}] [expr {$xf2 + 0.145}] -$yt
    drop_cut $x_rep [expr {-$drop_y}]
    rect metal1 [expr {min($xf1 - 0.145, $x_vss - 0.16)}] $yt [expr {max($xf1 + 0.145, $x_vss + 0.16)}] [expr {$yt + $cs_strap}]
    drop_cut $x_vss $drop_y
    rect metal3 [expr {min($x_rep, $x_vss) - 0.2}] [lindex $rep_line 0] \
        [expr {max($x_rep, $x_vss) + 0.2}] [expr {$drop_y + 0.2}]
}

# M7 beside its M3 group, and the replica drain (rep_mid) from M3 up to M7's
# source through notches in the mid band. The hop and the metal4 riser sit
# over the dummies, on the side away from the rest of the replica.
proc draw_replica_drain {centre m7 side} {
    global cs_strips cas_pitch cas_rep_w cas_l cas_y cas_split mid_bot mid_top notch \
        out_bot ibias_y rep_mid_y
    set xs {}
    foreach strip $cs_strips {
        lassign $strip x net
        if {$net eq "rep" && abs($x - $centre) < 4} {
            lappend xs $x
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    clear metal2 [expr {$x1 - 0.46}] $mid_bot [expr {$x2 + 0.46}] [expr {$mid_bot + $notch}]
    rect metal2 [expr {$x1 - 0.16}] $mid_bot [expr {$x2 + 0.16}] [expr {$mid_bot + 0.4}]

    set nf 6
    set cell [device sky130_fd_pr__nfet_g5v0d10v5 w $cas_rep_w l $cas_l nf $nf guard 0]
    place $cell [expr {$m7 + $nf * $cas_pitch / 2.0}] $cas_y
    set c0 $m7
    set c6 [expr {$m7 + $nf * $cas_pitch}]
    set yin [expr {$cas_rep_w / 2.0 - 0.06}]
    clear metal2 [expr {$c0 - 0.5}] [expr {$mid_top - $notch}] [expr {$c6 + 0.5}] $mid_top
    rect metal2 [expr {$c0 - 0.25}] [expr {$mid_top - 0.55}] [expr {$c6 + 0.25}] [expr {$mid_top - 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [expr {$m7 + $k * $cas_pitch}]
        if {$k == 3} {
            strip_via $c [expr {$cas_y + $cas_split}] [expr {$cas_y + $yin}]
            rect metal2 [expr {$c - 0.25}] [expr {$cas_y + $cas_split}] [expr {$c + 0.25}] [expr {$out_bot - 0.4}]
            rect via2 [expr {$c - 0.14}] [expr {[lindex $ibias_y 0] + 0.1}] [expr {$c + 0.14}] [expr {[lindex $ibias_y 1] - 0.1}]
            rect metal3 [expr {$c - 0.35}] [lindex $ibias_y 0] [expr {$c + 0.35}] [lindex $ibias_y 1]
            rect via3 [expr {$c - 0.2}] [expr {[lindex $ibias_y 0] + 0.1}] [expr {$c + 0.2}] [expr {[lindex $ibias_y 1] - 0.1}]
        } else {
            strip_via $c [expr {$cas_y - $yin}] [expr {$cas_y - $cas_split}]
            rect metal2 [expr {$c - 0.25}] [expr {$mid_top - 0.55}] [expr {$c + 0.25}] [expr {$cas_y - $cas_split}]
        }
    }

    # Gates of the two M7 fingers reach the vcas line over their own poly.
    set top_pad [expr {$cas_y + $cas_rep_w / 2.0 + 0.39}]
    foreach k {2 3} {
        set g [expr {$m7 + ($k + 0.5) * $cas_pitch}]
        rect metal1 [expr {$g - 0.07}] [expr {$cas_y - 0.3}] [expr {$g + 0.07}] $top_pad
        rect metal1 [expr {$g - 0.13}] [expr {$cas_y - 0.3}] [expr {$g + 0.13}] [expr {$cas_y + 0.3}]
        drop_cut $g $cas_y
    }

    # Dummy pads join their outer strips on the replica drain: a bar over
    # both pads, and a plate from the strip ends up to it.
    foreach pair {{0 1} {4 5}} strips {{0 1} {5 6}} {
        lassign $pair f1 f2
        set g1 [expr {$m7 + ($f1 + 0.5) * $cas_pitch}]
        set g2 [expr {$m7 + ($f2 + 0.5) * $cas_pitch}]
        set c1 [expr {$m7 + [lindex $strips 0] * $cas_pitch}]
        set c2 [expr {$m7 + [lindex $strips 1] * $cas_pitch}]
        foreach sign {1 -1} {
            set pad_in    [expr {$cas_y + $sign * ($cas_rep_w / 2.0 + 0.16)}]
            set pad_out   [expr {$cas_y + $sign * ($cas_rep_w / 2.0 + 0.39)}]
            set strip_end [expr {$cas_y + $sign * ($cas_rep_w / 2.0 - 0.1)}]
            rect metal1 [expr {$g1 - 0.23}] [expr {min($pad_in, $pad_out)}] [expr {$g2 + 0.23}] [expr {max($pad_in, $pad_out)}]
            rect metal1 [expr {$c1 - 0.115}] [expr {min($strip_end, $pad_out)}] [expr {$c2 + 0.115}] [expr {max($strip_end, $pad_out)}]
        }
    }

    # Hop from the M3 notch to the M7 notch, then a metal4 riser to rep_mid
    if {$side eq "right"} {
        set h1 [expr {$centre + 0.6}]; set h2 [expr {$centre + 2.0}]
    } else {
        set h1 [expr {$centre - 2.0}]; set h2 [expr {$centre - 0.6}]
    }
    rect metal3 $h1 $mid_bot $h2 [expr {$mid_top - 0.15}]
    rect via2 [expr {$h1 + 0.1}] [expr {$mid_bot + 0.06}] [expr {$h2 - 0.1}] [expr {$mid_bot + 0.34}]
    rect via2 [expr {$h1 + 0.1}] [expr {$mid_top - 0.49}] [expr {$h2 - 0.1}] [expr {$mid_top - 0.21}]
    rect metal4 $h1 [expr {$mid_top - 0.55}] $h2 [lindex $rep_mid_y 1]
    rect via3 [expr {$h1 + 0.1}] [expr {$mid_top - 0.5}] [expr {$h2 - 0.1}] [expr {$mid_top - 0.18}]
    return [list $h1 $h2]
}

# -----------------------------------------------------------------------------
# CS row: M1 in three diffusions, M3 at a quarter and three quarters
# -----------------------------------------------------------------------------
# Each M3 group shares its diffusion with M1 on its source side. An odd group
# ends on a drain strip, so four dummies on the replica drain end the
# diffusion there. The replica fingers, 2 to 3 um from that end, have 0.35
# to 0.48 per um of 1/(sa + L/2) + 1/(sb + L/2) against the array's mean of
# 0.24, which moves the copy's current by about 2 % (design notes,
# section 7).
set middle_cs   92      ;# M1 fingers of the middle diffusion
set side_nf [expr {($cs_nf - $middle_cs) / 2}]
proc repeat {kind count} {
    return [lrepeat $count $kind]
}
set cs_diffusions [list \
    [concat [repeat dv 2] [repeat a $side_nf] [repeat r $rep_nf] [repeat dr 4]] \
    [repeat a $middle_cs] \
    [concat [repeat dr 4] [repeat r $rep_nf] [repeat a $side_nf] [repeat dv 2]]]
set cs_gap      2.0
set rep_dir     up
set rep_gate    line

source [file join [file dirname [info script]] rows.tcl]
draw_cs_row

# Replica groups A and B, each as a list of its finger records
set rep_a [lrange $rep_fingers 0 [expr {$rep_nf - 1}]]
set rep_b [lrange $rep_fingers $rep_nf end]
set centre_a [lindex $rep_a 1 0]
set centre_b [lindex $rep_b 1 0]

# -----------------------------------------------------------------------------
# Cascode row: M2 around two M7 groups under the M3 groups
# -----------------------------------------------------------------------------
# M7 is two dummies, two fingers and two dummies, with its drain strip over
# the middle finger of M3 so that both share the row's centroid. The cascode
# diffusion (0.6 to 98.5 um) lies within the CS row's (-0.1 to 99.2 um), so
# no source current runs along the mid band past the row's ends. The
# previous 130 fingers of 10 um overhung it by 13 um at each end.
set m7_nf   [expr {$cas_rep_nf + 4}]
set m7_a    [expr {$centre_a - 3 * $cas_pitch}]
set m7_b    [expr {$centre_b - 3 * $cas_pitch}]
set cas_gap 2.2
set side_cas  22        ;# M2 fingers beyond each M7 group
set middle_nf [expr {$cas_nf - 2 * $side_cas}]
set middle_w  [expr {$middle_nf * $cas_pitch + $cas_gap}]
set slack     [expr {($m7_b - $m7_a - $m7_nf * $cas_pitch - $middle_w) / 2.0}]
set middle_x  [expr {$m7_a + $m7_nf * $cas_pitch + $slack}]
set half_nf   [expr {$middle_nf / 2}]
set other_nf  [expr {$middle_nf - $half_nf}]
set side_x    [expr {$m7_a - $slack - $side_cas * $cas_pitch}]
set cas_groups [list \
    [list cas $side_cas $side_x] \
    [list m7 $m7_nf $m7_a] \
    [list cas $half_nf $middle_x] \
    [list cas $other_nf [expr {$middle_x + $half_nf * $cas_pitch + $cas_gap}]] \
    [list m7 $m7_nf $m7_b] \
    [list cas $side_cas [expr {$m7_b + $m7_nf * $cas_pitch + $slack}]]]
set bars [draw_cas_row]
set cas_x     [expr {$side_x - 0.55 - $bar_width}]
set cas_right [expr {$m7_b + $m7_nf * $cas_pitch + $slack + $side_cas * $cas_pitch + 0.55 + $bar_width}]

# -----------------------------------------------------------------------------
# Feed resistor R1, from rf_in to vbias
# -----------------------------------------------------------------------------
set feed [device sky130_fd_pr__res_high_po_[string map {. p} $res_w] l $feed_l guard 0]
set feed_half [expr {[cell_width $feed 90] / 2.0}]
set feed_x [expr {-2.5 - $feed_half}]
place $feed $feed_x 0 90
set east [expr {$feed_x + $feed_half}]
set west [expr {$feed_x - $feed_half}]
rect metal1 [expr {$east - 2.0}] -0.2 [expr {$east - 0.1}] [lindex $rf_top 1]
drop [expr {$east - 2.0}] [lindex $rf_top 0] [expr {$east - 0.1}] [lindex $rf_top 1]
rect metal1 [expr {$west + 0.1}] [lindex $rep_line 0] [expr {$west + 2.0}] 0.2
drop [expr {$west + 0.1}] [lindex $rep_line 0] [expr {$west + 2.0}] [lindex $rep_line 1]

# -----------------------------------------------------------------------------
# Left end: C1 and the enable cluster
# -----------------------------------------------------------------------------
set left      [expr {min($cas_x, $west) - 1.5}]
set right     [expr {max($cs_width, $cas_right) + 1.5}]
set cluster_x [expr {$left - 7.5}]
set cluster_y 0
set bias_x    [expr {$cluster_x - 1.5 - 3.0 - $bias_cap / 2.0 - 0.93}]
set row_left  [expr {$bias_x - $bias_cap / 2.0 - 0.93 - 1.0}]
lassign [place_end_cap $bias_cap $bias_x] rep_start plate_right

# -----------------------------------------------------------------------------
# rf_in: lines over the straps, gate drops, trunk and taps
# -----------------------------------------------------------------------------
set rf_spans [draw_rf_lines [expr {$east - 2.0}] [expr {$cs_width + 0.5}] $gap_clear]
draw_array_gates $rf_spans

# -----------------------------------------------------------------------------
# Bypass row: C2 and C3 stacked, one unit at each bar or pair of bars
# -----------------------------------------------------------------------------
# A unit sits under each end bar, under the middle bar and under each pair
# of bars that flank an M7 group, so that every unit lies along the cascode
# row. The strap beside M7 A lands right of it, which leaves the place left
# of it to an rf_in trunk tap. Straps keep clear of C1 and of the replica groups, trunk taps of
# every strap, and the tap strip's added straps of all of them.
set bar_x   [lmap bar $bars {expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}}]
set targets [list [lindex $bar_x 0] [lindex $bar_x 2] [lindex $bar_x 3] \
    [expr {([lindex $bar_x 4] + [lindex $bar_x 5]) / 2.0}] [lindex $bar_x 6]]
set mim_left  [bypass_left $targets $mim_w]
set mim_units [llength $targets]
draw_buses [expr {min($row_left, $mim_left)}] \
    [expr {max($right, [bypass_right $mim_left $mim_units $mim_w])}] $left $right
set zones [list [list [expr {$row_left - 1.0}] [expr {$rep_start + 1.2}]]]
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
# The tap strip's straps end up at most 21.9 um apart and 16.1 um from its
# right end, so its 1.15 um of metal1 has 1.8 ohm to its farthest point.
draw_band_straps [expr {$left + 1.0}] [expr {$right - 1.0}] $vss_straps $zones 18.0

# -----------------------------------------------------------------------------
# Buses, lines and taps
# -----------------------------------------------------------------------------
set vcas_left [expr {min($cas_x, [lindex $straps 0] - $strap_width / 2.0)}]
draw_shield $rf_spans
rect metal3 $rep_start [lindex $rep_line 0] [expr {$centre_b + 1.5}] [lindex $rep_line 1]
bus $cas_x $out_bot $cas_right $out_top
rect metal3 $vcas_left [lindex $vcas_y 0] $cas_right [lindex $vcas_y 1]

# C1 on vbias: its top plate runs right at the height of the vbias line.
rect metal4 [expr {$plate_right - 1.0}] [expr {[lindex $rep_line 0] + 0.05}] \
    [expr {$rep_start + 1.2}] [expr {[lindex $rep_line 1] - 0.05}]
rect via3 [expr {$rep_start + 0.1}] [expr {[lindex $rep_line 0] + 0.09}] \
    [expr {$rep_start + 1.1}] [expr {[lindex $rep_line 1] - 0.09}]

# -----------------------------------------------------------------------------
# M3 gates on the vbias line, and the replica drain up to M7
# -----------------------------------------------------------------------------
set ibias_y   [list [expr {$out_bot - 1.3}] [expr {$out_bot - 0.5}]]
set rep_mid_y [list [expr {$cas_y + 2.1}] [expr {$cas_y + 2.7}]]
set risers {}
foreach group [list $rep_a $rep_b] centre [list $centre_a $centre_b] m7 [list $m7_a $m7_b] side {right left} {
    draw_replica_gate $group
    lappend risers [draw_replica_drain $centre $m7 $side]
}
rect metal4 [lindex $risers 0 0] [lindex $rep_mid_y 0] [lindex $risers 1 1] [lindex $rep_mid_y 1]
rect metal4 [expr {$centre_a - 0.4}] [lindex $ibias_y 0] [expr {$centre_b + 0.4}] [lindex $ibias_y 1]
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
port_label ibias    metal4 $centre_a [lindex $ibias_y 0] [expr {$centre_a + 1}] [lindex $ibias_y 1]
port_label vbias    metal3 [expr {$rep_start + 1.5}] [lindex $rep_line 0] [expr {$rep_start + 2.5}] [lindex $rep_line 1]
port_label vcas     metal3 [expr {$cas_right - 1}] [lindex $vcas_y 0] $cas_right [lindex $vcas_y 1]
port_label en       metal1 [expr {$x + 1}] [expr {$y - 1.6}] [expr {$x + 2}] [expr {$y - 1.3}]
port_label vdd_bias metal1 [expr {$x - 0.6}] [expr {$y + 1.7}] [expr {$x + 0.6}] [expr {$y + 2.1}]
port_label vss      metal3 $row_left $vss_bot [expr {$row_left + 2}] $vss_top

select top cell
gds write $top
