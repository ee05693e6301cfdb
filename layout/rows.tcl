# =============================================================================
# rows.tcl : floor plan and finger rows of a sub-PA core
# =============================================================================

# Sourced by each layout script after its sizes. The script gives the CS row
# as diffusions (cs_diffusions), each a list of finger kinds, and the cascode
# row as groups (cas_groups) with the x of their first strip.
#
#   a   array finger of M1, between a vss and a mid strip
#   r   replica finger, between a vss strip and a replica drain strip
#   dv  dummy with gate, source and drain on vss
#   dr  dummy with gate, source and drain on the replica drain
#
# Each diffusion is one generated device, so its gate pads alternate from the
# bottom. Array gates are fed through a via stack at every free strip
# position of their metal1 straps, from an rf_in metal3 line over each strap,
# so that away from the replica groups a gate sees at most one finger pitch
# of strap.

load $top
units microns

set cs_pitch  [finger_pitch sky130_fd_pr__nfet_01v8 $cs_w $cs_l]
set cas_pitch [finger_pitch sky130_fd_pr__nfet_g5v0d10v5 $cas_w $cas_l]

# -----------------------------------------------------------------------------
# Heights, from the CS row centre up and down
# -----------------------------------------------------------------------------
set yt        [expr {$cs_w / 2.0 + $pad_gap}]
set drop_y    [expr {$yt + $cs_strap / 2.0}]
set rf_top    [list [expr {$drop_y - 0.41}] [expr {$drop_y + 0.39}]]
set rf_bot    [list [expr {-$drop_y - 0.39}] [expr {-$drop_y + 0.41}]]
set mid_bot   [expr {$drop_y + 0.54}]
set mid_top   [expr {$mid_bot + $mid_band}]
set tap_mid   [expr {($mid_bot + $mid_top) / 2.0}]
# The tap strip under the mid band lies along its upper edge, so that the far
# edge of a 13 um cascode finger stays within the 15 um of LU.2 from its
# contacts. Its metal1 reaches down to tap_mid, where the vss straps land.
set tap_y     [expr {$mid_top - 0.25}]
set cas_y     [expr {$mid_top + 0.3 + $cas_strap + $pad_gap + $cas_w / 2.0}]
set out_bot   [expr {$cas_y + $cas_w / 2.0 + $pad_gap + $cas_strap + 0.3}]
set out_top   [expr {$out_bot + $out_bus}]
set vcas_y    [list [expr {$cas_y - $vcas_width / 2.0}] [expr {$cas_y + $vcas_width / 2.0}]]

set shield_y  [list [expr {[lindex $rf_bot 0] - 0.8}] [expr {[lindex $rf_bot 0] - 0.4}]]
set rep_line  [list [expr {[lindex $shield_y 0] - 0.9}] [expr {[lindex $shield_y 0] - 0.4}]]
set vss_top   [expr {[lindex $rep_line 0] - 0.45}]
set vss_bot   [expr {$vss_top - 1.5}]
set tap_low   [expr {$vss_top - 0.75}]
set mim_top   [expr {$vss_bot - 0.35}]

# The rf_in trunk stays clear of the replica line below the row and of the
# replica's metal4 riser above it.
set trunk_y   [list [expr {[lindex $rf_bot 0] + 0.15}] [expr {$mid_top - 1.0}]]
set notch     0.7     ;# depth of the replica's notches in the mid band

# -----------------------------------------------------------------------------
# Strip nets of one diffusion
# -----------------------------------------------------------------------------
proc strip_nets {kinds} {
    set first [lindex $kinds 0]
    set nets [list [expr {$first eq "dr" ? "rep" : "vss"}]]
    foreach kind $kinds {
        set left [lindex $nets end]
        switch $kind {
            a  { set pair {vss mid} }
            r  { set pair {vss rep} }
            dv { set pair {vss vss} }
            dr { set pair {rep rep} }
        }
        if {$left eq [lindex $pair 0]} {
            lappend nets [lindex $pair 1]
        } elseif {$left eq [lindex $pair 1]} {
            lappend nets [lindex $pair 0]
        } else {
            error "finger $kind cannot follow a $left strip"
        }
    }
    return $nets
}

# Via1 on part of a contact strip, whose metal1 is widened there to enclose
# it. The rest of the strip keeps the generator's width, so that metal1 can
# pass over a gate beside it.
proc strip_via {xs y1 y2} {
    rect metal1 [expr {$xs - 0.16}] [expr {$y1 - 0.05}] [expr {$xs + 0.16}] [expr {$y2 + 0.05}]
    rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
}

proc clear {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    erase $layer
}

# Metal1 from a gate pad (top or bottom) across to a contact strip
proc pad_stub {xs xf side yc w} {
    set inner [expr {$w / 2.0 - 0.05}]
    set outer [expr {$w / 2.0 + 0.39}]
    set level [expr {$w / 2.0 + 0.16}]
    if {$side eq "top"} {
        set ya [expr {$yc + $inner}]; set yb [expr {$yc + $outer}]; set yl [expr {$yc + $level}]
    } else {
        set ya [expr {$yc - $outer}]; set yb [expr {$yc - $inner}]; set yl [expr {$yc - $outer}]
        set level [expr {$yc - $level}]
    }
    rect metal1 [expr {$xs - 0.115}] $ya [expr {$xs + 0.115}] $yb
    if {$side eq "top"} {
        rect metal1 [expr {min($xs - 0.115, $xf - 0.145)}] $yl [expr {max($xs + 0.115, $xf + 0.145)}] $yb
    } else {
        rect metal1 [expr {min($xs - 0.115, $xf - 0.145)}] $ya [expr {max($xs + 0.115, $xf + 0.145)}] $level
    }
}

# -----------------------------------------------------------------------------
# CS row
# -----------------------------------------------------------------------------
# Draws every diffusion from x = 0 with cs_gap between them, and sets
# cs_width, cs_strips (x and net of each strip), rep_fingers (pad x, pad
# side, nets of the left and right strips, left strip x), array_runs and
# keepout (the x spans of replica fingers and their dummies).
proc draw_cs_row {} {
    global cs_diffusions cs_pitch cs_gap cs_w cs_l cs_strap cs_split cs_strip \
        yt drop_y mid_bot vss_top rep_dir rep_gate rep_line notch \
        cs_width cs_strips rep_fingers array_runs keepout
    set x 0
    set cs_strips {}
    set rep_fingers {}
    set array_runs {}
    set keepout {}
    set yin [expr {$cs_w / 2.0 - 0.06}]
    foreach kinds $cs_diffusions {
        set nf [llength $kinds]
        set nets [strip_nets $kinds]
        set cell [device sky130_fd_pr__nfet_01v8 w $cs_w l $cs_l nf $nf guard 0]
        place $cell [expr {$x + $nf * $cs_pitch / 2.0}] 0

        # Strips
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + $k * $cs_pitch}]
            set x1 [expr {$xs - $cs_strip / 2.0}]
            set x2 [expr {$xs + $cs_strip / 2.0}]
            set net [lindex $nets $k]
            if {$net eq "rep"} {
                set net [expr {$rep_dir eq "up" ? "rep_up" : "rep_down"}]
            }
            switch $net {
                vss {
                    strip_via $xs -$yin -$cs_split
                    rect metal2 $x1 $vss_top $x2 -$cs_split
                }
                mid {
                    strip_via $xs $cs_split $yin
                    rect metal2 $x1 $cs_split $x2 $mid_bot
                }
                rep_up {
                    strip_via $xs $cs_split $yin
                    rect metal2 $x1 $cs_split $x2 [expr {$mid_bot + 0.4}]
                }
                rep_down {
                    strip_via $xs -$yin -$cs_split
                    rect metal2 $x1 [lindex $rep_line 0] $x2 -$cs_split
                    rect via2 [expr {$xs - 0.14}] [expr {[lindex $rep_line 0] + 0.1}] \
                        [expr {$xs + 0.14}] [expr {[lindex $rep_line 1] - 0.1}]
                }
            }
            lappend cs_strips [list $xs [lindex $nets $k]]
        }

        # Gate pads: array runs, replica fingers and dummies
        set run {}
        for {set f 0} {$f <= $nf} {incr f} {
            set kind [expr {$f < $nf ? [lindex $kinds $f] : "end"}]
            if {$kind eq "a"} {
                lappend run $f
                continue
            }
            if {[llength $run]} {
                lappend array_runs [list $x [lindex $run 0] [lindex $run end]]
                set run {}
            }
            if {$kind eq "end"} {
                break
            }
            set xs [expr {$x + $f * $cs_pitch}]
            set xf [expr {$xs + $cs_pitch / 2.0}]
            set side [expr {$f % 2 == 0 ? "bottom" : "top"}]
            if {$kind eq "r"} {
                lappend rep_fingers [list $xf $side [lindex $nets $f] [lindex $nets [expr {$f + 1}]] $xs]
                # A diode-connected replica joins its pad to its own drain.
                if {$rep_gate eq "diode"} {
                    set xd [expr {[lindex $nets $f] eq "rep" ? $xs : $xs + $cs_pitch}]
                    pad_stub $xd $xf $side 0 $cs_w
                }
            } else {
                pad_stub $xs $xf $side 0 $cs_w
            }
            if {$kind in {r dr}} {
                lappend keepout [list $xs [expr {$xs + $cs_pitch}]]
            }
        }
        set x [expr {$x + $nf * $cs_pitch + $cs_gap}]
    }
    set cs_width [expr {$x - $cs_gap}]
}

# Straps and gate drops of the array runs
proc draw_array_gates {spans} {
    global array_runs cs_pitch cs_w yt cs_strap drop_y cs_strips
    foreach run $array_runs {
        lassign $run x first last
        foreach side {top bottom} {
            set pads {}
            for {set f $first} {$f <= $last} {incr f} {
                if {($f % 2 == 0) == ($side eq "bottom")} {
                    lappend pads [expr {$x + ($f + 0.5) * $cs_pitch}]
                }
            }
            if {![llength $pads]} {
                continue
            }
            set x1 [expr {[lindex $pads 0] - 0.145}]
            set x2 [expr {[lindex $pads end] + 0.145}]
            if {$side eq "top"} {
                rect metal1 $x1 $yt $x2 [expr {$yt + $cs_strap}]
                set y $drop_y
                set free vss
            } else {
                rect metal1 $x1 [expr {-$yt - $cs_strap}] $x2 -$yt
                set y [expr {-$drop_y}]
                set free mid
            }
            # A drop sits on a strip whose metal2 leaves this side free.
            foreach strip $cs_strips {
                lassign $strip xd net
                if {$net ne $free || $xd < $x1 + 0.16 || $xd > $x2 - 0.16} {
                    continue
                }
                foreach span $spans {
                    if {$xd > [lindex $span 0] + 0.3 && $xd < [lindex $span 1] - 0.3} {
                        drop_cut $xd $y
                        break
                    }
                }
            }
        }
    }
}

# rf_in metal3 lines over both straps, with gaps over the replica groups
proc draw_rf_lines {x_start x_end clear} {
    global keepout rf_top rf_bot
    set spans [list [list $x_start $x_end]]
    foreach zone [merge_zones $keepout $clear] {
        lassign $zone z1 z2
        set cut {}
        foreach span $spans {
            lassign $span s1 s2
            if {$z2 <= $s1 || $z1 >= $s2} {
                lappend cut $span
                continue
            }
            if {$z1 > $s1} { lappend cut [list $s1 $z1] }
            if {$z2 < $s2} { lappend cut [list $z2 $s2] }
        }
        set spans $cut
    }
    foreach span $spans {
        lassign $span s1 s2
        rect metal3 $s1 [lindex $rf_top 0] $s2 [lindex $rf_top 1]
        rect metal3 $s1 [lindex $rf_bot 0] $s2 [lindex $rf_bot 1]
    }
    return $spans
}

# The x nearest to x in lo..hi at which a shape of the given half width
# clears every zone, searched in 0.1 um steps
proc free_x {x half zones lo hi} {
    for {set step 0} {$step < 10000} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.1}] [expr {$x - $step * 0.1}]] {
            if {$candidate < $lo || $candidate > $hi} {
                continue
            }
            set clear 1
            foreach zone $zones {
                if {$candidate + $half > [lindex $zone 0] && $candidate - $half < [lindex $zone 1]} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $candidate
            }
        }
    }
    error "no free place for a shape near $x"
}

# Keep-out intervals widened by clear and merged where they touch
proc merge_zones {zones clear} {
    set zones [lsort -real -index 0 $zones]
    set merged {}
    foreach zone $zones {
        lassign $zone z1 z2
        set z1 [expr {$z1 - $clear}]
        set z2 [expr {$z2 + $clear}]
        if {[llength $merged] && $z1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($z2, [lindex $merged end 1])}]
        } else {
            lappend merged [list $z1 $z2]
        }
    }
    return $merged
}

# -----------------------------------------------------------------------------
# Cascode row
# -----------------------------------------------------------------------------
# Array groups are ringed by their gate straps, and one bar in each gap
# between groups drops from metal1 to the vcas line over the whole ring
# height. Replica groups (kind m7) are drawn by the cell's script.
proc draw_cas_row {} {
    global cas_groups cas_pitch cas_w cas_l cas_strap cas_split cas_strip \
        cas_y mid_top out_bot vcas_y pad_gap bar_width
    set yin [expr {$cas_w / 2.0 - 0.06}]
    set yt  [expr {$cas_y + $cas_w / 2.0 + $pad_gap}]
    set yb  [expr {$cas_y - $cas_w / 2.0 - $pad_gap}]
    set ring_top [expr {$yt + $cas_strap}]
    set ring_bot [expr {$yb - $cas_strap}]
    set offset [expr {$cas_strip / 2.0 + 0.3}]
    set bars {}
    set previous ""
    foreach group $cas_groups {
        lassign $group kind nf x
        set xn [expr {$x + $nf * $cas_pitch}]
        if {$kind ne "cas"} {
            set previous ""
            continue
        }
        set cell [device sky130_fd_pr__nfet_g5v0d10v5 w $cas_w l $cas_l nf $nf guard 0]
        place $cell [expr {($x + $xn) / 2.0}] $cas_y
        set left  [expr {$x - $offset}]
        set right [expr {$xn + $offset}]
        rect metal1 $left $yt $right $ring_top
        rect metal1 $left $ring_bot $right $yb

        # A bar is shared with the group on the left where the gap allows.
        if {$previous ne "" && $x - $previous < 2 * $offset + 2 * $bar_width + 0.3} {
            lset bars end 1 $left
        } else {
            lappend bars [list [expr {$left - $bar_width}] $left]
        }
        lappend bars [list $right [expr {$right + $bar_width}]]
        set previous $xn

        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + $k * $cas_pitch}]
            set x1 [expr {$xs - $cas_strip / 2.0}]
            set x2 [expr {$xs + $cas_strip / 2.0}]
            if {$k % 2 == 0} {
                strip_via $xs [expr {$cas_y - $yin}] [expr {$cas_y - $cas_split}]
                rect metal2 $x1 $mid_top $x2 [expr {$cas_y - $cas_split}]
            } else {
                strip_via $xs [expr {$cas_y + $cas_split}] [expr {$cas_y + $yin}]
                rect metal2 $x1 [expr {$cas_y + $cas_split}] $x2 $out_bot
            }
        }
    }

    # Bars: metal1 to metal2 along the ring, metal3 over them
    foreach bar $bars {
        lassign $bar x1 x2
        rect metal1 $x1 $ring_bot $x2 $ring_top
        rect metal2 $x1 $ring_bot $x2 $ring_top
        rect metal3 $x1 $ring_bot $x2 [expr {$ring_top - 0.1}]
        rect via1 [expr {$x1 + 0.05}] [expr {$ring_bot + 0.06}] [expr {$x2 - 0.05}] [expr {$ring_top - 0.06}]
        rect via2 [expr {$x1 + 0.05}] [expr {$ring_bot + 0.06}] [expr {$x2 - 0.05}] [expr {$ring_top - 0.16}]
    }
    return $bars
}

# -----------------------------------------------------------------------------
# rf_in trunk
# -----------------------------------------------------------------------------
# A metal5 trunk over the CS row, tapped down to both rf_in lines through a
# metal4 pad. Each span of the lines gets taps about tap_pitch apart,
# placed clear of the metal4 zones given. Returns the trunk's ends and the
# taps.
proc draw_trunk {spans zones} {
    global tap_width tap_pitch rf_top rf_bot trunk_y
    set kept {}
    set half [expr {$tap_width / 2.0 + 0.4}]
    foreach span $spans {
        lassign $span s1 s2
        set lo [expr {$s1 + 1.5 + $tap_width / 2.0}]
        set hi [expr {$s2 - 1.5 - $tap_width / 2.0}]
        if {$hi < $lo} {
            error "rf_in span $s1 to $s2 is too short for a tap"
        }
        # One tap as near each end of the span as the zones allow, and
        # evenly spaced ones between
        set count [expr {max(1, int(ceil(($hi - $lo) / $tap_pitch)))}]
        for {set i 0} {$i <= $count} {incr i} {
            set x [free_x [expr {$lo + $i * ($hi - $lo) / $count}] $half $zones $lo $hi]
            if {![llength $kept] || abs($x - [lindex $kept end]) > $tap_width + 0.8} {
                lappend kept $x
                lappend zones [list [expr {$x - $tap_width / 2.0}] [expr {$x + $tap_width / 2.0}]]
            }
        }
    }
    foreach x $kept {
        set x1 [expr {$x - $tap_width / 2.0}]
        set x2 [expr {$x + $tap_width / 2.0}]
        rect metal4 $x1 [lindex $rf_bot 0] $x2 [lindex $rf_top 1]
        foreach line [list $rf_top $rf_bot] {
            rect via3 [expr {$x1 + 0.1}] [expr {[lindex $line 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $line 1] - 0.1}]
        }
        via4_field $x1 [lindex $trunk_y 0] $x2 [lindex $rf_top 1]
    }
    set first [expr {[lindex $kept 0] - $tap_width / 2.0}]
    set last  [expr {[lindex $kept end] + $tap_width / 2.0}]
    rect metal5 $first [lindex $trunk_y 0] $last [lindex $trunk_y 1]
    return [list $first $last $kept]
}

# -----------------------------------------------------------------------------
# Buses and substrate taps
# -----------------------------------------------------------------------------
# The vss band under the CS row joins its source strips to the metal3 sheet
# that the bypass row's bottom plates form. The tap strip between the rows
# sits under the mid band.
proc draw_buses {sheet_left sheet_right left right} {
    global vss_bot vss_top tap_low mid_bot mid_top tap_mid tap_y cs_width tap_span
    set tap_span [list $left $right]
    bus $sheet_left $vss_bot $sheet_right $vss_top
    tap psubdiff psc -1.0 [expr {$cs_width + 1.0}] $tap_low
    rect via1 -0.8 [expr {$tap_low - 0.13}] [expr {$cs_width + 0.8}] [expr {$tap_low + 0.13}]
    rect metal2 $left $mid_bot $right $mid_top
    tap psubdiff psc $left $right $tap_y
    rect metal1 [expr {$left + 0.1}] [expr {$tap_mid - 0.2}] [expr {$right - 0.1}] [expr {$tap_y + 0.2}]
}

# Metal3 vss strip between the lower rf_in line and the replica line, tied
# by via2 to every source strip under it
proc draw_shield {spans} {
    global shield_y cs_strips
    foreach span $spans {
        lassign $span s1 s2
        set s1 [expr {max($s1, -0.5)}]
        rect metal3 $s1 [lindex $shield_y 0] $s2 [lindex $shield_y 1]
        foreach strip $cs_strips {
            lassign $strip xs net
            if {$net eq "vss" && $xs > $s1 + 0.3 && $xs < $s2 - 0.3} {
                rect via2 [expr {$xs - 0.14}] [expr {[lindex $shield_y 0] + 0.06}] \
                    [expr {$xs + 0.14}] [expr {[lindex $shield_y 1] - 0.06}]
            }
        }
    }
}

# Metal4 vss straps from the bypass row up to the tap strip between the
# rows, through a hole in the mid band, except where a strap would cross a
# replica group or miss the strip. Without them the strip reached vss only at
# the row ends.
proc draw_tap_straps {straps ybottom zones} {
    global tap_mid tap_span
    foreach strap $straps {
        lassign $strap s1 s2
        if {$s1 < [lindex $tap_span 0] + 0.5 || $s2 > [lindex $tap_span 1] - 0.5} {
            continue
        }
        if {[free_x [expr {($s1 + $s2) / 2.0}] [expr {($s2 - $s1) / 2.0}] $zones -1e9 1e9] != ($s1 + $s2) / 2.0} {
            continue
        }
        rect metal4 $s1 $ybottom $s2 [expr {$tap_mid + 0.35}]
        clear metal2 [expr {$s1 - 0.1}] [expr {$tap_mid - 0.55}] [expr {$s2 + 0.1}] [expr {$tap_mid + 0.55}]
        rect metal2 [expr {$s1 + 0.1}] [expr {$tap_mid - 0.3}] [expr {$s2 - 0.1}] [expr {$tap_mid + 0.3}]
        rect metal3 $s1 [expr {$tap_mid - 0.35}] $s2 [expr {$tap_mid + 0.35}]
        rect via1 [expr {$s1 + 0.2}] [expr {$tap_mid - 0.15}] [expr {$s2 - 0.2}] [expr {$tap_mid + 0.15}]
        rect via2 [expr {$s1 + 0.2}] [expr {$tap_mid - 0.2}] [expr {$s2 - 0.2}] [expr {$tap_mid + 0.2}]
        rect via3 [expr {$s1 + 0.1}] [expr {$tap_mid - 0.25}] [expr {$s2 - 0.1}] [expr {$tap_mid + 0.25}]
    }
}

# More vss straps for the tap strip, rising from the vss band wherever the
# straps from the bypass row leave more than spacing between them
proc draw_band_straps {left right straps zones spacing} {
    global vss_bot vss_top
    set xs [lsort -real [concat $left $right [lmap strap $straps {expr {[lindex $strap 0]}}]]]
    set added {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set count [expr {int(ceil(($b - $a) / $spacing)) - 1}]
        for {set i 1} {$i <= $count} {incr i} {
            set x [free_x [expr {$a + $i * ($b - $a) / ($count + 1)}] 1.0 $zones $a $b]
            set strap [list [expr {$x - 0.6}] [expr {$x + 0.6}]]
            lappend added $strap
            lappend zones [list [expr {$x - 0.6}] [expr {$x + 0.6}]]
            rect via3 [expr {$x - 0.5}] [expr {$vss_bot + 1.1}] [expr {$x + 0.5}] [expr {$vss_top - 0.1}]
        }
    }
    # They start 1.05 um into the band, 1.34 um clear of the bypass row's
    # capm2, as metal4 unrelated to a MIM must be.
    draw_tap_straps $added [expr {$vss_bot + 1.05}] {}
}

# Metal4 vss patch under the trunk over a replica group, tied to the shield
proc draw_patch {x1 x2} {
    global shield_y trunk_y
    rect metal4 $x1 [lindex $shield_y 0] $x2 [lindex $trunk_y 1]
    foreach x [list $x1 [expr {$x2 - 0.8}]] {
        rect via3 [expr {$x + 0.1}] [expr {[lindex $shield_y 0] + 0.04}] [expr {$x + 0.7}] [expr {[lindex $shield_y 1] - 0.04}]
    }
}

# -----------------------------------------------------------------------------
# Bypass row and the left-end cap
# -----------------------------------------------------------------------------
# Units of mim_unit from x_left on, each strapped up to the vcas line at its
# target x (a cascode bar), or at the nearest place on its capm2 plate that
# clears the zones given (the left-end cap and the replica groups). Returns
# the row's right end, the strap x of every unit and the x span of every vss
# strap.
proc draw_bypass_row {x_left w l strap_w zones targets} {
    global mim_top vss_bot vcas_y
    set pitch [mim_pitch $w]
    set x0 [on_grid [expr {$x_left + 3.73 + $w / 2.0}]]
    set y [expr {$mim_top - $l / 2.0}]
    set units [llength $targets]
    set straps {}
    set vss_straps {}
    for {set i 0} {$i < $units} {incr i} {
        lassign [mim_unit [expr {$x0 + $i * $pitch}] $y $w $l] xc ytop s1 s2
        set plate_l [expr {$xc - $w / 2.0 - 2.5 + $strap_w / 2.0}]
        set plate_r [expr {$xc + $w / 2.0 - $strap_w / 2.0}]
        set goal [expr {min(max([lindex $targets $i], $plate_l), $plate_r)}]
        set xc [free_x $goal [expr {$strap_w / 2.0 + 0.5}] $zones $plate_l $plate_r]
        rect metal4 [expr {$xc - $strap_w / 2.0}] [expr {$ytop - 1.0}] \
            [expr {$xc + $strap_w / 2.0}] [lindex $vcas_y 1]
        via3_field [expr {$xc - $strap_w / 2.0}] [lindex $vcas_y 0] \
            [expr {$xc + $strap_w / 2.0}] [lindex $vcas_y 1]
        lappend straps $xc
        lappend vss_straps [list $s1 $s2]
    }
    set x_right [bypass_right $x_left $units $w]
    rect metal3 $x_left [expr {$y - $l / 2.0 - 0.2}] $x_right $vss_bot
    draw_tap_straps $vss_straps [expr {$y + $l / 2.0}] $zones
    return [list $x_right $straps $vss_straps]
}

# Left end of a bypass row with one unit for each target, at the units' own
# pitch and centred on the targets, so that every strap can reach its target
proc bypass_left {targets w} {
    set units [llength $targets]
    set centre [expr {([lindex $targets 0] + [lindex $targets end]) / 2.0}]
    set x0 [expr {$centre + 0.73 - ($units - 1) * [mim_pitch $w] / 2.0}]
    return [expr {$x0 - 3.73 - $w / 2.0}]
}

proc bypass_right {x_left units w} {
    set x0 [on_grid [expr {$x_left + 3.73 + $w / 2.0}]]
    return [expr {$x0 + ($units - 1) * [mim_pitch $w] + $w / 2.0 + 2.0}]
}

# A single cap_mim_m3_1 (C1) at the left end of the core, mirrored
# so that its end contact lies on the left and its top plate can leave on
# the right. Its bottom plate meets the vss band. Returns the x beyond which
# unrelated metal3 may come, and the plate's right edge.
proc place_end_cap {side x} {
    global vss_top
    set y [expr {$vss_top + 0.15 + $side / 2.0}]
    place [device sky130_fd_pr__cap_mim_m3_1 w $side l $side] $x $y h
    set capm_right [expr {$x + $side / 2.0 + 0.73}]
    return [list [expr {$capm_right + 1.4}] [expr {$capm_right - 0.2}] $y]
}
