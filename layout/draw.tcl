# =============================================================================
# draw.tcl : drawing helpers shared by the sub-PA layout scripts
# =============================================================================

# A generated gate contact pad starts 0.16 um past the diffusion, and a
# single finger's contact strips sit 0.145 um beyond the gate edges.
set pad_gap     0.16

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}

# The generators draw wrongly under micron units and leave the window on the
# new cell, so each runs in internal units and the top cell is loaded again.
proc device {type args} {
    global devices top
    set key [list $type {*}$args]
    if {![dict exists $devices $key]} {
        units internal
        dict set devices $key [magic::gencell_makecell sky130::$type {*}$args]
        load $top
        units microns
    }
    return [dict get $devices $key]
}
set devices [dict create]

proc cell_width {cell {orient 0}} {
    place $cell 0 0 $orient
    lassign [box values] x1 y1 x2 y2
    delete
    return [expr {$x2 - $x1}]
}

proc place {cell x y {orient 0}} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell $orient child 0 0
}

proc finger_pitch {type w l} {
    set two   [device $type w $w l $l nf 2 guard 0]
    set three [device $type w $w l $l nf 3 guard 0]
    return [expr {[cell_width $three] - [cell_width $two]}]
}

# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------
# Each proc paints the cut layer over the rectangle given, and Magic writes
# the legal array of cuts that fits it.

# Metal1 up to metal3 through a metal2 pad
proc drop {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.06}] [expr {$x2 - 0.05}] [expr {$y2 - 0.06}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.06}] [expr {$x2 - 0.05}] [expr {$y2 - 0.06}]
}

# One via1 and one via2 stacked on a metal2 pad at (x, y), for a 0.3 um strap
proc drop_cut {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal2 and metal3 tied by one via2 field
proc bus {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Metal3 and metal4 tied by one via3 field
proc via3_field {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Metal4 and metal5 tied by one via4 field
proc via4_field {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Tap strip up to metal1: ptap (psubdiff psc) or ntap (nsubdiff nsc)
proc tap {diff contact x1 x2 yc} {
    rect $diff $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
}

# -----------------------------------------------------------------------------
# Stacked MIM unit
# -----------------------------------------------------------------------------
# A cap_mim_m3_1 of side w by l on the metal3 (vss) sheet, and over it a
# cap_mim_m3_2 0.4 um narrower whose bottom plate is the first one's top
# metal4. The second is mirrored so that its end contact lies on the left,
# and shifted so that its capm2 covers the first one's via3 contact and keeps
# 1.34 um from the first one's vss end strip. That strip is widened to carry
# a via4 up to the top plates. Offsets are from the generators' drawing:
# capm sits 0.73 um left of the cell centre, capm2 of the mirrored cell
# 1.345 um right of its own.
#
# Magic's extraction counts the metal4 over metal3 and metal5 over metal4
# inside each unit as wiring capacitance between the plates' nets, 1.67 pF
# for a unit of 23.8 by 421 um, although the kit's model already holds the
# plates' whole capacitance. The extracted bypass is about 4.6 % high.
proc mim_unit {x y w l} {
    set lower [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set upper [device sky130_fd_pr__cap_mim_m3_2 w [expr {$w - 0.4}] l $l]
    place $lower $x $y
    place $upper [expr {$x - 2.075}] $y h

    # The generator's end strip spans w/2 + 0.43 to w/2 + 0.87 and has its
    # own via3, so the added cuts start beyond it.
    set strip_left  [expr {$x + $w / 2.0 + 0.43}]
    set strip_right [expr {$x + $w / 2.0 + 2.0}]
    set half  [expr {$l / 2.0 + 0.14}]
    set plate [expr {$l / 2.0 - 0.08}]
    rect metal3 $strip_left [expr {$y - $half}] $strip_right [expr {$y + $half}]
    rect metal4 $strip_left [expr {$y - $half}] $strip_right [expr {$y + $half}]
    via3_field [expr {$x + $w / 2.0 + 1.0}] [expr {$y - $half}] $strip_right [expr {$y + $half}]
    via4_field [expr {$x + $w / 2.0 + 0.5}] [expr {$y - $plate}] $strip_right [expr {$y + $plate}]
    rect metal5 [expr {$x + $w / 2.0 - 1.5}] [expr {$y - $plate}] $strip_right [expr {$y + $plate}]

    # centre of the capm2 plate, its metal4 top edge, the vss strip
    return [list [expr {$x - 0.73}] [expr {$y + $l / 2.0 + 0.4}] $strip_left $strip_right]
}

# Pitch of the units in a row, set by metal5 spacing between one unit's vss
# bridge and the next one's end contact
proc mim_pitch {w} {
    return [expr {$w + 7.4}]
}
