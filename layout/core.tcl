# ----------------------------------------------------------------------------
# core.tcl    drawn Temvor core cell from the kit's generators
# ----------------------------------------------------------------------------

# Supply widths are sized for the fast corner (ff, 1.98 V, 85 C) at two thirds
# of the kit's average-current limits at 90 C: metal1 and metal2 1.87 mA/um,
# metal3 and metal4 4.5 mA/um, mcon 0.24 mA, via1 0.19 mA, via2 and via3 0.32 mA.

# replica input MIM side in um, 0.5 pF
set mim_side 15.7

# ============================================================================
# Shared drawing
# ============================================================================

namespace eval draw {}

# One rectangle in microns, snapped to the 5 nm grid whatever units are set
proc draw::rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    set corners {}
    foreach value [list $left $bottom $right $top] {
        lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# Rectangles centred on one point, given as layer, half width, half height
proc draw::stack {x y args} {
    foreach {layer half_x half_y} $args {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# Cut area with the metals on either side. The metals run past the cut area
# along the axis given (x, y or xy) to cover the cuts' one-axis enclosures.
# Magic fills a large area with an array of cuts.
proc draw::via {cut x1 y1 x2 y2 {axis xy}} {
    set metals {
        mcon {metal1 0.06}
        via1 {metal1 0.03 metal2 0.03}
        via2 {metal2 0.05 metal3 0.05}
        via3 {metal3 0.05 metal4 0.05}
    }
    foreach {layer margin} [dict get $metals $cut] {
        set grow_x [expr {[string match *x* $axis] ? $margin : 0}]
        set grow_y [expr {[string match *y* $axis] ? $margin : 0}]
        rect $layer [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# The same cut area from metal1 up to metal3 or metal4
proc draw::tower {x1 y1 x2 y2 top {axis xy}} {
    foreach cut [lrange {via1 via2 via3} 0 [expr {$top eq "metal4" ? 2 : 1}]] {
        via $cut $x1 $y1 $x2 $y2 $axis
    }
}

# Kit transistor with the centre line of its ring's lower left corner at x y,
# in microns
proc draw::device {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1
    move to [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]
    select clear
}

# Rectangle labelled as a port, returned as a pin shape
proc draw::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    return [list $layer $x1 $y1 $x2 $y2]
}

# Fresh cell in memory, in microns, so that a stale .mag on disk is never read
proc draw::cell {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
    units microns
    box values 0 0 0 0
}

# ============================================================================
# Finger row: core and replica inverters
# ============================================================================

namespace eval fingers {
    namespace path ::draw
    variable width        14.47
    variable rail         0.80                              ;# 1.2 mA from the middle sources, 1.87 mA/um
    variable height       [expr {13.0 + 2.0 * $rail}]
    variable pmos_y       [expr {4.44 + $rail}]
    variable first        0.835
    variable pitch        0.64
    variable last_column  20
}

# ============================================================================
# helpers
# ============================================================================

proc fingers::um {value} {
    return [format %.3fum $value]
}

# x of diffusion column j, or of a gate at j + 0.5
proc fingers::column {j} {
    variable first
    variable pitch
    return [expr {$first + $pitch * $j}]
}

# column seen from the other end of the row
proc fingers::mirror {j flip} {
    variable last_column
    return [expr {$flip ? $last_column - $j : $j}]
}

# same enclosures as the kit's via1_draw
proc fingers::via1 {x y} {
    draw::stack $x $y via1 0.13 0.13 metal1 0.18 0.13 metal2 0.13 0.18
}

proc fingers::vertical {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# One column from the NMOS row to the PMOS row through its channel track,
# carried down to the cell's edge where it is the net's pin
proc fingers::riser {x low track high to_pin} {
    via1 $x $low
    via1 $x $track
    via1 $x $high
    vertical $x [expr {$to_pin ? 0 : $low}] $high
}

# Drain column, which carries its finger's 0.74 mA from the PMOS to the NMOS,
# with via1 all along both strips under one wide metal2 strap
proc fingers::drain {x nmos_bottom nmos_top pmos_bottom pmos_top} {
    foreach {y1 y2} [list $nmos_bottom $nmos_top $pmos_bottom $pmos_top] {
        draw::via via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}] y
    }
    rect metal2 [expr {$x - 0.21}] $nmos_bottom [expr {$x + 0.21}] $pmos_top   ;# 0.74 mA, 1.76 mA/um
}

proc fingers::horizontal {y x1 x2} {
    rect metal1 [expr {$x1 - 0.18}] [expr {$y - 0.07}] [expr {$x2 + 0.18}] [expr {$y + 0.07}]
}

# metal1 from a gate strap (gates at columns first to last) to its via on column j
# A tab beside the strap stops 0.02 um past column j to keep 0.14 um from
# the next finger's gate pad.
proc fingers::tab {j first last half y1 y2} {
    set x [column $j]
    if {$j < $first} {
        rect metal1 [expr {$x - 0.02}] $y1 [expr {[column $first] + $half}] $y2
    } elseif {$j > $last} {
        rect metal1 [expr {[column $last] - $half}] $y1 [expr {$x + 0.02}] $y2
    } else {
        rect metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    }
}

proc fingers::place {instance x y} {
    select cell $instance
    move to [um $x] [um $y]
    select clear
}

proc fingers::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    set rect [list [string map {metal met} $layer]]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rect [format %g $value]
    }
    return $rect
}

# ============================================================================
# finger row
# ============================================================================

proc draw_fingers {} {
    namespace upvar fingers width width height height pmos_y pmos_y rail rail

    set saved_units [lindex [units] 0]
    units microns
    load core_fingers
    box values 0 0 0 0

    # devices
    # Gates 0 to 19 form D C R R C R C C R D, two gates per finger around one
    # drain. min_effl stretches the NMOS pitch to the PMOS pitch (0.64 um) to
    # line up the columns. The ring sides facing the channel get no metal1,
    # which leaves room for the gate vias and the four tracks.
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt fingers_pmos \
        w 7.2 l 0.35 nf 20 guard 1 topc 0 botc 1 viagb 0 viagt 100
    fingers::place fingers_pmos 0 $pmos_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt fingers_nmos \
        w 1.8 l 0.15 nf 20 guard 1 topc 1 botc 0 viagb 100 viagt 0 \
        min_effl 0.35 min_allc 0
    set lift [expr {$rail - 0.48}]
    fingers::place fingers_nmos 0 $lift

    # levels (um) of the generated rows
    set nmos_bottom  [expr {$lift + 0.74}]
    set nmos_top     [expr {$lift + 2.54}]
    set nmos_drain   [expr {$lift + 2.36}]
    set nmos_pad     [list [expr {$lift + 2.70}] [expr {$lift + 2.93}]]
    set nmos_via     [expr {$lift + 3.22}]
    set nmos_half    0.145
    set pmos_via     [expr {$pmos_y + 0.375}]
    set pmos_pad     [list [expr {$pmos_y + 0.665}] [expr {$pmos_y + 0.895}]]
    set pmos_drain   [expr {$pmos_y + 1.28}]
    set pmos_bottom  [expr {$pmos_y + 1.10}]
    set pmos_top     [expr {$pmos_y + 8.30}]
    set pmos_half    0.155
    set top_rail     [expr {$height - $rail}]

    # channel tracks
    # The gate and drain tracks of one half are never adjacent, to avoid
    # Miller capacitance, and the order is the same read from either end.
    set tracks [dict create]
    foreach {net y} {tia_out 3.655 rin 4.055 in 4.455 ref 4.855} {
        dict set tracks $net [expr {$lift + $y}]
    }

    # supply rails
    # Each rail is fed at both ends through via1 and via2 arrays onto metal3,
    # clear of the pins that leave the middle of the row on metal2.
    foreach {y1 y2} [list 0 $rail $top_rail $height] {
        draw::rect metal1 0 $y1 $width $y2
        draw::rect metal3 0 $y1 $width $y2
        foreach {x1 x2} {0.30 5.50 9.00 14.17} {
            draw::via via1 $x1 [expr {$y1 + 0.10}] $x2 [expr {$y2 - 0.10}]   ;# 3.0 mA an end, 32 via1
            draw::via via2 $x1 [expr {$y1 + 0.12}] $x2 [expr {$y2 - 0.12}]   ;# 13 via2
        }
    }

    # sources to the rails
    foreach j {4 6 8 10 12 14 16} {
        set x [fingers::column $j]
        draw::rect metal1 [expr {$x - 0.22}] $nmos_bottom [expr {$x + 0.22}] [expr {$nmos_top - 0.2}]   ;# 0.74 mA, 1.68 mA/um
        draw::rect metal1 [expr {$x - 0.25}] $rail [expr {$x + 0.25}] $nmos_bottom                     ;# 1.48 mA/um
        draw::rect metal1 [expr {$x - 0.22}] [expr {$pmos_bottom + 0.2}] [expr {$x + 0.22}] $pmos_top
        draw::rect metal1 [expr {$x - 0.25}] $pmos_top [expr {$x + 0.25}] $top_rail
    }

    # end dummies, every terminal to its rail
    foreach j {0 18} {
        set x1 [fingers::column $j]
        set x2 [fingers::column [expr {$j + 2}]]
        draw::rect metal1 [expr {$x1 - 0.115}] $rail [expr {$x2 + 0.115}] $nmos_top
        draw::rect metal1 [expr {$x1 + 0.175}] $nmos_top [expr {$x2 - 0.175}] [lindex $nmos_pad 1]
        draw::rect metal1 [expr {$x1 - 0.115}] $pmos_bottom [expr {$x2 + 0.115}] $top_rail
        draw::rect metal1 [expr {$x1 + 0.165}] [lindex $pmos_pad 0] [expr {$x2 - 0.165}] $pmos_bottom
    }

    # core half
    # The replica half is drawn as the mirror image about column 10, so both
    # pairs of nets get the same wire lengths, layers and neighbours.
    set drains {3 9 13 15}
    set straps {{2.5 3.5 4} {8.5 9.5 8} {12.5 15.5 14}}
    set pins [dict create]

    foreach {gate_net drain_net flip} {in tia_out 0 rin ref 1} {
        set gate_track  [dict get $tracks $gate_net]
        set drain_track [dict get $tracks $drain_net]
        set gate_pin    [fingers::mirror 8 $flip]
        set drain_pin   [fingers::mirror 9 $flip]

        # drains
        set reach {}
        foreach j $drains {
            set j [fingers::mirror $j $flip]
            set x [fingers::column $j]
            fingers::riser $x $nmos_drain $drain_track $pmos_drain [expr {$j == $drain_pin}]
            fingers::drain $x $nmos_bottom $nmos_top $pmos_bottom $pmos_top
            lappend reach $x
        }
        fingers::horizontal $drain_track [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]

        # gates
        set reach {}
        foreach strap $straps {
            lassign $strap first last j
            set first [fingers::mirror $first $flip]
            set last  [fingers::mirror $last $flip]
            set j     [fingers::mirror $j $flip]
            if {$first > $last} {
                lassign [list $last $first] first last
            }
            set x  [fingers::column $j]
            set x1 [fingers::column $first]
            set x2 [fingers::column $last]

            draw::rect metal1 [expr {$x1 - $nmos_half}] [lindex $nmos_pad 0] \
                [expr {$x2 + $nmos_half}] [lindex $nmos_pad 1]
            draw::rect metal1 [expr {$x1 - $pmos_half}] [lindex $pmos_pad 0] \
                [expr {$x2 + $pmos_half}] [lindex $pmos_pad 1]
            fingers::tab $j $first $last $nmos_half [lindex $nmos_pad 0] [expr {$nmos_via + 0.13}]
            fingers::tab $j $first $last $pmos_half [expr {$pmos_via - 0.13}] [lindex $pmos_pad 1]

            fingers::riser $x $nmos_via $gate_track $pmos_via [expr {$j == $gate_pin}]
            lappend reach $x
        }
        fingers::horizontal $gate_track [tcl::mathfunc::min {*}$reach] [tcl::mathfunc::max {*}$reach]
    }

    # pins
    # The rails are labelled first because port make fails once a full-width
    # rail label covers the earlier stub labels.
    dict lappend pins vdd [fingers::pin vdd metal1 0 $top_rail $width $height]
    port use power
    dict lappend pins vss [fingers::pin vss metal1 0 0 $width $rail]
    port use ground
    foreach {net j} {in 8 tia_out 9 ref 11 rin 12} {
        set x [fingers::column $j]
        dict lappend pins $net [fingers::pin $net metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.36]
    }

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# Rf array and replica input
# ============================================================================

# ============================================================================
# Helpers
# ============================================================================

proc passives_um {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc passives_box {x1 y1 x2 y2} {
    box values [passives_um $x1] [passives_um $y1] [passives_um $x2] [passives_um $y2]
}

proc passives_rect {layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
}

proc passives_pin {net layer x1 y1 x2 y2} {
    passives_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    return [list $layer [passives_um $x1] [passives_um $y1] [passives_um $x2] [passives_um $y2]]
}

# Square via1 cut centred on x y
proc passives_via1 {x y} {
    passives_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Fresh cell in memory, so that a stale .mag on disk is never read
proc passives_new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Kit device centred on x y, returns its box. Every generator used here
# draws a box that is symmetric about the device's own origin.
proc passives_place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [passives_um [expr {$x - ($x2 - $x1) / 2.0}]]um \
        [passives_um [expr {$y - ($y2 - $y1) / 2.0}]]um
    select cell $name
    return [box values]
}

# ============================================================================
# core_rf
# ============================================================================

# Units from the left, with A and C the core's Rf and Rf_lo units and B and E
# the replica's:
#
#     D B A E C A B C D E A B E C B A D
#
# Each group has its centroid on the middle dummy, which the groups of three
# need, and the replica's units mirror the core's about it. So do the tracks,
# whose order across each row of heads is reversed as well, and every wire
# below has its image (in and rin, tia_out and ref, branch and
# replica_branch, m1 and r1, m2 and r2) except the two branch pins, which
# drop straight to their own transmission gates.
proc draw_rf {} {
    set saved_units [lindex [units] 0]
    units microns
    passives_new_cell core_rf

    # generator geometry for l = 5.74, from the row's centre
    set pitch       1.89
    set head_inner  2.815
    set head_outer  4.92
    set ring_width  0.17
    set well_margin 0.18

    # resistor row with the kit's p-tap guard ring
    lassign [passives_place sky130_fd_pr__res_high_po_1p41 rf_array 0 0 \
        l 5.74 nx 17] x1 y1 x2 y2
    set xc     [expr {-$x1}]
    set yc     6.2
    set ring_x [expr {$xc - $well_margin}]
    set ring_y [expr {-$y1 - $well_margin}]
    set width  [expr {2.0 * $xc}]
    set top    [expr {2.0 * $yc}]
    move to 0um [passives_um [expr {$yc + $y1}]]um
    for {set i 0} {$i < 17} {incr i} {
        lappend ux [expr {$xc + ($i - 8) * $pitch}]
    }

    # guard ring strapped in metal1 down both sides
    # The top and bottom sides stay local interconnect, which the pins cross.
    set ring_in [expr {$ring_x - $ring_width}]
    foreach side {-1 1} {
        set inner [expr {$xc + $side * $ring_in}]
        set outer [expr {$xc + $side * $ring_x}]
        passives_rect mcon $inner [expr {$yc - $ring_y}] $outer [expr {$yc + $ring_y}]
        passives_rect metal1 [expr {$inner - $side * 0.06}] [expr {$yc - $ring_y - 0.06}] \
            [expr {$outer + $side * 0.06}] [expr {$yc + $ring_y + 0.06}]
    }
    set x [expr {$xc + $ring_x - $ring_width / 2.0}]
    passives_rect via1 [expr {$x - 0.13}] [expr {$yc - 1.9}] [expr {$x + 0.13}] [expr {$yc + 1.9}]
    dict set pins vss [list [passives_pin vss metal2 [expr {$x - 0.16}] [expr {$yc - 2.0}] \
        $width [expr {$yc + 2.0}]]]

    # end dummies' heads to the ring sides
    foreach {side unit} {-1 0 1 16} {
        set edge [expr {$xc + $side * ($ring_x + 0.06)}]
        set head [expr {[lindex $ux $unit] - $side * 0.5}]
        foreach sign {-1 1} {
            passives_rect metal1 $edge [expr {$yc + $sign * $head_inner}] \
                $head [expr {$yc + $sign * $head_outer}]
        }
    }

    # middle dummy's heads to the ring's top and bottom
    set x [lindex $ux 8]
    foreach sign {-1 1} {
        passives_rect mcon [expr {$x - 0.085}] [expr {$yc + $sign * ($ring_y - $ring_width)}] \
            [expr {$x + 0.085}] [expr {$yc + $sign * $ring_y}]
        passives_rect metal1 [expr {$x - 0.2}] [expr {$yc + $sign * $head_inner}] \
            [expr {$x + 0.2}] [expr {$yc + $sign * ($ring_y + 0.06)}]
    }

    # metal2 tracks across the heads, vias on the named units only
    foreach {net offset units} {
        tia_out         3.00  {2 4 7 13 15}
        in              3.58  {5 10}
        rin             4.16  {6 11}
        ref             4.74  {1 3 9 12 14}
        branch         -3.00  {4 7 13}
        m1             -3.58  {2 5}
        m2             -3.58  {10 15}
        r2             -4.16  {1 6}
        r1             -4.16  {11 14}
        replica_branch -4.74  {3 9 12}
    } {
        set y [expr {$yc + $offset}]
        passives_rect metal2 [expr {[lindex $ux [lindex $units 0]] - 0.3}] [expr {$y - 0.16}] \
            [expr {[lindex $ux [lindex $units end]] + 0.3}] [expr {$y + 0.16}]
        label $net c metal2
        foreach unit $units {
            passives_via1 [lindex $ux $unit] $y
        }
    }

    # pins straight above or below one head of each net
    foreach {net unit side} {tia_out 2 1  in 5 1  rin 11 1  ref 14 1  branch 4 -1  replica_branch 3 -1} {
        set x    [lindex $ux $unit]
        set edge [expr {$side > 0 ? $top : 0.0}]
        passives_rect metal1 [expr {$x - 0.2}] [expr {$yc + $side * ($head_outer - 0.4)}] [expr {$x + 0.2}] $edge
        passives_via1 $x [expr {$edge - $side * 0.3}]
        set inner [expr {$edge - $side * 0.6}]
        dict set pins $net [list [passives_pin $net metal2 [expr {$x - 0.3}] [expr {min($edge, $inner)}] \
            [expr {$x + 0.3}] [expr {max($edge, $inner)}]]]
    }

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# core_rin
# ============================================================================

# The replica's input cell: the photodiode's MIM with the sinks, the range
# switch and the range inverter under it. The top plate lands on metal3 left
# of the bottom plate, which must keep 1.2 um from it (capm.2b), so the MIM is
# pushed right by that much. The range inverter shares the space under the
# MIM with the switch, because lo arrives there anyway.
proc draw_replica_input {} {
    global mim_side
    set saved_units [lindex [units] 0]
    draw::cell core_rin

    # generator geometry, from the MIM's centre
    set plate_x    [expr {($mim_side + 1.86) / 2.0}]
    set plate_y    [expr {($mim_side + 0.40) / 2.0}]
    set top_left   [expr {$plate_x - 0.395}]
    set capm_right [expr {$mim_side / 2.0 - 0.73}]

    # placement
    set cap_x     [expr {2.1 + $plate_x}]
    set cap_y     $plate_y
    set width     [expr {$cap_x + $plate_x}]
    set height    [expr {2.0 * $plate_y}]
    set rail_x    [expr {$cap_x + $capm_right + 0.28}]
    set landing_y 3.7
    passives_place sky130_fd_pr__cap_mim_m3_1 rin_cap $cap_x $cap_y w $mim_side l $mim_side

    # --------------------------------------------------------------------------
    # Sinks
    # --------------------------------------------------------------------------

    # One row of four 4/4 fingers, drains D S D S D: the fixed sink is the
    # first finger, on rin, and the switched sink the other three, so both
    # share one gate line and one ring.
    draw::device sky130_fd_pr__nfet_01v8 rin_sinks 0.4 0.5 \
        w 4 l 4 nf 4 topc 0 botc 1 viagt 100 viagr 100
    for {set k 0} {$k <= 4} {incr k} {
        lappend column [expr {0.97 + 4.29 * $k}]
    }

    # gate line down to the nbias pin
    draw::rect metal1 1.135 0.895 17.965 1.125
    draw::rect metal1 2.80 0.10 3.20 0.895
    draw::via via1 2.87 0.17 3.13 0.43
    dict set pins nbias [draw::pin nbias metal2 2.70 0 3.30 0.60]

    # sources and the ring's right side to the vss rail
    # The generator leaves a notch under 0.14 um where the ring's top and
    # right metal1 meet, which the corner patch fills.
    set ring_right 18.70
    foreach x [list [lindex $column 1] [lindex $column 3] $ring_right] {
        draw::via via1 [expr {$x - 0.13}] 4.00 [expr {$x + 0.13}] 4.60 y
    }
    draw::rect metal1 [expr {$ring_right - 0.115}] 5.645 [expr {$ring_right + 0.115}] 5.875
    draw::rect metal2 [expr {[lindex $column 1] - 0.16}] 3.97 $width 4.63
    for {set y 4.6} {$y < $height - 0.5} {set y [expr {$y + 1.0}]} {
        draw::rect via2 [expr {$rail_x + 0.2}] [expr {$y - 0.14}] [expr {$rail_x + 0.48}] [expr {$y + 0.14}]
    }
    dict set pins vss [draw::pin vss metal2 $rail_x 3.97 $width $height]

    # switched sink's drains to the switch
    foreach x [list [lindex $column 2] [lindex $column 4]] {
        draw::via via1 [expr {$x - 0.13}] 2.20 [expr {$x + 0.13}] 2.80 y
    }
    draw::rect metal2 4.08 2.17 [expr {[lindex $column 4] + 0.16}] 2.83

    # --------------------------------------------------------------------------
    # Range switch and inverter
    # --------------------------------------------------------------------------

    draw::device sky130_fd_pr__nfet_01v8 rin_switch 3.2 6.85 \
        w 2 l 0.15 topc 1 botc 0 viagb 100
    draw::device sky130_fd_pr__nfet_01v8 range_nmos 0.7 7.2 \
        w 1 l 0.15 topc 1 botc 0 viagb 100
    draw::device sky130_fd_pr__pfet_01v8 range_pmos 0.7 10.1 \
        w 3 l 0.15 topc 0 botc 1 viagt 100

    # switch between the sink_lo strap and rin
    draw::via via1 4.08 7.50 4.34 8.10 y
    draw::rect metal2 4.08 2.17 4.34 8.13
    draw::via via1 3.64 7.50 3.90 8.10 y
    draw::rect metal2 3.64 5.30 3.90 8.13

    # lo up the left edge to both gates
    draw::rect metal1 0.05 6.485 0.25 9.715
    draw::rect metal1 0.05 9.485 4.135 9.715
    draw::rect metal1 1.345 8.835 1.635 10.73
    dict set pins lo [draw::pin lo metal1 0 6.485 0.25 6.715]

    # inverter drains to lo_n
    draw::via via1 1.58 7.705 1.84 8.645 y
    draw::via via1 1.58 10.965 1.84 11.60 y
    draw::rect metal2 1.58 7.675 1.84 11.63
    dict set pins lo_n [draw::pin lo_n metal2 0 7.995 1.84 8.315]

    # inverter and switch bodies and sources
    draw::rect metal1 1.155 5.80 1.385 7.70
    draw::rect metal1 4.45 5.80 4.75 6.80
    draw::rect metal1 1.155 13.90 1.385 15.465
    dict set pins vdd [draw::pin vdd metal1 0 15.235 1.385 15.465]

    # transmission gates' NMOS rings, from the left edge onto the sinks' ring
    draw::via mcon 0.315 1.765 0.485 1.935 x
    draw::rect metal1 0 1.735 0.545 1.965

    # --------------------------------------------------------------------------
    # rin
    # --------------------------------------------------------------------------

    # fixed sink's drain, switch and top plate
    draw::via via1 0.84 2.80 1.10 3.40 y
    draw::rect metal2 0.84 2.77 1.10 5.60
    draw::rect metal2 0.84 5.30 3.90 5.60
    draw::rect metal2 0.31 [expr {$landing_y - 0.49}] 1.10 [expr {$landing_y - 0.11}]

    # top plate down to the landing, clear of the bottom plate
    draw::rect metal3 0.15 [expr {$landing_y - 0.6}] 0.85 [expr {$landing_y + 0.6}]
    draw::rect via2 0.36 [expr {$landing_y - 0.44}] 0.64 [expr {$landing_y - 0.16}]
    draw::rect via3 0.34 [expr {$landing_y + 0.1}] 0.66 [expr {$landing_y + 0.42}]
    draw::rect metal4 0.15 [expr {$landing_y - 0.05}] \
        [expr {$cap_x - $top_left + 0.6}] [expr {$landing_y + 0.6}]
    dict set pins rin [draw::pin rin metal4 3.0 [expr {$height - 1.0}] 4.0 $height]

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# core_switches: the two second-range transmission gates
# ============================================================================

# The replica's gate (left) and the core's (right) are the same drawing side
# by side, with their wells abutted into one. Each is a PMOS of 10 x 6.4 um
# over an NMOS of 8 x 4 um on the same 0.64 um column pitch. In is on the
# even columns and the branch on the odd ones, which keeps the branch side's
# junctions, the ones that load tia_out through the units, the smaller.
proc draw_switches {} {
    set saved_units [lindex [units] 0]
    draw::cell core_switches

    set pitch    8.07
    set nmos_y   1.85
    set pmos_y   [expr {$nmos_y + 5.79}]
    set width    [expr {2.0 * $pitch}]
    set bar_low  {1.20 1.60}
    set bar_high {15.15 15.55}
    set pins     [dict create]

    foreach {index in_net branch_net} {0 rin replica_branch 1 in branch} {
        set ox [expr {0.265 + $index * $pitch}]
        draw::device sky130_fd_pr__pfet_01v8_lvt switch_pmos_$index $ox $pmos_y \
            w 6.4 l 0.35 nf 10 topc 0 botc 1 viagt 100
        draw::device sky130_fd_pr__nfet_01v8_lvt switch_nmos_$index [expr {$ox + 0.64}] $nmos_y \
            w 4 l 0.15 nf 8 topc 1 botc 0 viagb 100 min_effl 0.35 min_allc 0

        # columns, in down to the low bar and the branch up to the high one
        for {set c 0} {$c <= 10} {incr c} {
            set x [expr {$ox + 0.57 + 0.64 * $c}]
            set on_nmos [expr {$c >= 1 && $c <= 9}]
            draw::via via1 [expr {$x - 0.13}] [expr {$pmos_y + 0.865}] [expr {$x + 0.13}] [expr {$pmos_y + 7.205}] y
            if {$on_nmos} {
                draw::via via1 [expr {$x - 0.13}] [expr {$nmos_y + 0.505}] [expr {$x + 0.13}] [expr {$nmos_y + 4.445}] y
            }
            if {$c % 2 == 0} {
                draw::rect metal2 [expr {$x - 0.13}] [lindex $bar_low 0] [expr {$x + 0.13}] [expr {$pmos_y + 7.235}]
            } else {
                set bottom [expr {$on_nmos ? $nmos_y + 0.475 : $pmos_y + 0.835}]
                draw::rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [lindex $bar_high 1]
            }
        }
        set left  [expr {$ox + 0.44}]
        set right [expr {$ox + 7.10}]
        dict set pins $in_net [draw::pin $in_net metal2 $left [lindex $bar_low 0] $right [lindex $bar_low 1]]
        dict set pins $branch_net [draw::pin $branch_net metal2 [expr {$left + 0.64}] \
            [lindex $bar_high 0] [expr {$right - 0.64}] [lindex $bar_high 1]]
    }

    # gates, lo on the NMOS pads and lo_n on the PMOS pads
    # lo_n leaves on metal2, so that lo can turn up beside the replica input
    # cell's inverter in metal1.
    set lo   [list [expr {$nmos_y + 4.635}] [expr {$nmos_y + 4.865}]]
    set lo_n [list [expr {$pmos_y + 0.40}] [expr {$pmos_y + 0.63}]]
    set exit [expr {$width - 0.255}]
    draw::rect metal1 1.0 [lindex $lo_n 0] [expr {$exit + 0.13}] [lindex $lo_n 1]
    draw::via via1 [expr {$exit - 0.13}] [expr {$pmos_y + 0.385}] [expr {$exit + 0.13}] [expr {$pmos_y + 0.645}] x
    dict set pins lo_n [draw::pin lo_n metal2 [expr {$exit - 0.16}] [expr {$pmos_y + 0.355}] \
        $width [expr {$pmos_y + 0.675}]]
    dict set pins lo [draw::pin lo metal1 0 [lindex $lo 0] $width [lindex $lo 1]]

    # well and substrate ties
    # The PMOS rings' tops join in metal1 and take vdd from above between the
    # high bars. The NMOS rings' bottoms join in metal1 and run on to the
    # replica input cell's ring.
    set ring_top [expr {$pmos_y + 7.71}]
    draw::rect metal1 7.70 [expr {$ring_top - 0.115}] $width [expr {$ring_top + 0.115}]
    draw::tower 7.60 [expr {$ring_top - 0.16}] 8.50 [expr {$ring_top + 0.16}] metal4   ;# wells and the range inverter, under 0.1 mA
    dict set pins vdd [draw::pin vdd metal4 7.55 [expr {$ring_top - 0.21}] 8.55 [expr {$ring_top + 0.21}]]
    dict set pins vss [draw::pin vss metal1 1.50 [expr {$nmos_y - 0.115}] $width [expr {$nmos_y + 0.115}]]

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# core_clamps
# ============================================================================

# The core's clamp (left, in to tia_out) and the replica's (right, rin to
# ref), each 4 x 4 um with its gate strap tied to its drains. Sources are on
# the even columns and reach the low bar, drains on the odd ones and reach the
# high bar. The rail at the bottom continues the finger row's vss rail.
proc draw_clamps {} {
    set saved_units [lindex [units] 0]
    draw::cell core_clamps

    set ring_y 1.4
    set finger 4.0
    set width  10.2
    set pins   [dict create]
    dict set pins vss [draw::pin vss metal1 0 0 $width 0.8]

    foreach {x0 gate_net source_net} {0.9 in tia_out 5.5 rin ref} {
        draw::device sky130_fd_pr__nfet_01v8_lvt clamp_$gate_net $x0 $ring_y \
            w $finger l 0.15 nf 4 topc 1 botc 0 viagb 100 min_effl 0.35 min_allc 0
        draw::rect metal1 [expr {$x0 + 0.1}] 0.8 [expr {$x0 + 3.6}] [expr {$ring_y - 0.1}]

        # columns
        for {set c 0} {$c <= 4} {incr c} {
            set x [expr {$x0 + 0.57 + 0.64 * $c}]
            draw::via via1 [expr {$x - 0.13}] [expr {$ring_y + 0.505}] [expr {$x + 0.13}] [expr {$ring_y + $finger + 0.445}] y
            if {$c % 2 == 0} {
                draw::rect metal2 [expr {$x - 0.13}] [expr {$ring_y - 0.45}] [expr {$x + 0.13}] [expr {$ring_y + $finger + 0.475}]
            } else {
                draw::rect metal1 [expr {$x - 0.13}] [expr {$ring_y + $finger + 0.4}] [expr {$x + 0.13}] [expr {$ring_y + $finger + 0.7}]
                draw::rect metal2 [expr {$x - 0.13}] [expr {$ring_y + 0.475}] [expr {$x + 0.13}] [expr {$ring_y + $finger + 1.7}]
            }
        }
        draw::rect metal1 [expr {$x0 + 0.745}] [expr {$ring_y + $finger + 0.635}] [expr {$x0 + 2.955}] [expr {$ring_y + $finger + 0.865}]
        draw::rect metal2 [expr {$x0 + 0.44}] [expr {$ring_y - 0.45}] [expr {$x0 + 3.26}] [expr {$ring_y - 0.05}]

        # drops to the bottom edge, each drain's beside its own clamp
        if {$gate_net eq "in"} {
            set drain_x [expr {$x0 - 0.55}]
            set source_x [expr {$x0 + 3.13}]
            draw::rect metal2 [expr {$drain_x - 0.13}] [expr {$ring_y + $finger + 1.3}] [expr {$x0 + 2.62}] [expr {$ring_y + $finger + 1.7}]
        } else {
            set drain_x [expr {$x0 + 4.25}]
            set source_x [expr {$x0 + 0.57}]
            draw::rect metal2 [expr {$x0 + 1.08}] [expr {$ring_y + $finger + 1.3}] [expr {$drain_x + 0.13}] [expr {$ring_y + $finger + 1.7}]
        }
        draw::rect metal2 [expr {$drain_x - 0.13}] 0 [expr {$drain_x + 0.13}] [expr {$ring_y + $finger + 1.7}]
        draw::rect metal2 [expr {$source_x - 0.13}] 0 [expr {$source_x + 0.13}] [expr {$ring_y - 0.05}]
        dict set pins $gate_net [draw::pin $gate_net metal2 [expr {$drain_x - 0.13}] 0 [expr {$drain_x + 0.13}] 0.36]
        dict set pins $source_net [draw::pin $source_net metal2 [expr {$source_x - 0.13}] 0 [expr {$source_x + 0.13}] 0.36]
    }

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# Post-amplifier pair, loads and tail mirror
# ============================================================================

# Quad rows of ten fingers at the generator's pitch for l = 0.18
namespace eval pair {
    variable origin  {13.1 28.4}
    variable pitch   0.48
    variable fingers 10
}

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc pair::rect {layer x1 y1 x2 y2 {grow_x 0} {grow_y 0}} {
    variable origin
    lassign $origin dx dy
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    draw::rect $layer [expr {$left - $grow_x + $dx}] [expr {$bottom - $grow_y + $dy}] \
        [expr {$right + $grow_x + $dx}] [expr {$top + $grow_y + $dy}]
}

# Both metals run 0.03 um past the cut area along the given axis, which
# covers the via1 end enclosure without widening narrow bars.
proc pair::via {axis x1 y1 x2 y2} {
    set grow_x [expr {$axis eq "x" ? 0.03 : 0}]
    set grow_y [expr {$axis eq "y" ? 0.03 : 0}]
    pair::rect metal1 $x1 $y1 $x2 $y2 $grow_x $grow_y
    pair::rect metal2 $x1 $y1 $x2 $y2 $grow_x $grow_y
    pair::rect via1   $x1 $y1 $x2 $y2
}

proc pair::cut {axis x y} {
    pair::via $axis [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pair::mcon {x1 y1 x2 y2} {
    pair::rect metal1 $x1 $y1 $x2 $y2 0.06 0.06
    pair::rect viali  $x1 $y1 $x2 $y2
}

proc pair::place {device name x y flip args} {
    variable origin
    lassign $origin dx dy
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round(($x + $dx) * 200) - ($x1 + $x2) / 2}]
    move n [expr {round(($y + $dy) * 200) - ($y1 + $y2) / 2}]
    if {$flip} {upsidedown}
    select clear
}

proc pair::pin {net layer x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    pair::rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    return [list $layer [format %.3f [expr {$x1 + $dx}]] [format %.3f [expr {$y1 + $dy}]] \
                        [format %.3f [expr {$x2 + $dx}]] [format %.3f [expr {$y2 + $dy}]]]
}

# ==============================================================================
# Quad row geometry
# ==============================================================================

# finger j and diffusion column k of a quad row, from the row centre
proc pair::finger {j} {
    variable pitch
    variable fingers
    return [expr {($j + 0.5 - $fingers / 2.0) * $pitch}]
}

proc pair::column {k} {
    variable pitch
    variable fingers
    return [expr {($k - $fingers / 2.0) * $pitch}]
}

# At l = 0.18 the generator puts the gate pad of even fingers at the row end
# facing the quad centre and that of odd fingers at the outer end.
proc pair::padded {j end} {
    return [expr {$j % 2 == ($end eq "centre" ? 0 : 1)}]
}

# poly bar over fingers first to last, out to a pad or to the finger edge
proc pair::poly_span {first last end} {
    set left  [expr {[finger $first] - ([padded $first $end] ? 0.165 : 0.09)}]
    set right [expr {[finger $last]  + ([padded $last $end]  ? 0.165 : 0.09)}]
    return [list $left $right]
}

# metal1 bar over the pads of fingers first to last
proc pair::pad_span {first last end} {
    set centres {}
    for {set j $first} {$j <= $last} {incr j} {
        if {[padded $j $end]} {
            lappend centres [finger $j]
        }
    }
    return [list [expr {[lindex $centres 0] - 0.145}] [expr {[lindex $centres end] + 0.145}]]
}

# via1 places between neighbouring centre pads of fingers first to last
proc pair::pad_gaps {first last} {
    set places {}
    for {set j $first} {$j < $last} {incr j} {
        if {[padded $j centre] && $j + 2 <= $last} {
            lappend places [finger [expr {$j + 1}]]
        }
    }
    return $places
}

# ==============================================================================
# Cell core_pair
# ==============================================================================

# Coordinates below are taken from the quad centre, which sits 13.1 um from
# the left edge and 28.4 um from the bottom edge of the cell.
proc draw_pair {} {
    # work in internal units
    set saved_units [lindex [units] 0]
    set saved_snap  [snap]
    units internal
    snap internal
    cellname create core_pair
    load core_pair

    # --------------------------------------------------------------------------
    # Input pair quad
    # --------------------------------------------------------------------------

    # The top row holds pa_p fingers left and pa_n fingers right, and the
    # flipped bottom row the reverse, so each half row is one quadrant.
    set fingers $pair::fingers
    set half    [expr {$fingers / 2}]
    set left    [list 0 [expr {$half - 1}]]
    set right   [list $half [expr {$fingers - 1}]]
    set row     3.08
    set gate    [expr {$row - 2.525}]
    set low     [expr {$gate - 0.155}]
    set high    [expr {$gate + 0.115}]
    set cut     [expr {$gate - 0.02}]
    set dummy   [expr {[pair::column $fingers] + 1.07}]

    # rows and end dummies

    pair::place sky130_fd_pr__nfet_01v8_lvt pair_quad_top    0.0  $row  0 w 4.5 l 0.18 nf $fingers guard 0
    pair::place sky130_fd_pr__nfet_01v8_lvt pair_quad_bottom 0.0 -$row  1 w 4.5 l 0.18 nf $fingers guard 0
    foreach {name sign side} {
        pair_quad_dummy_tl  -1   1
        pair_quad_dummy_tr   1   1
        pair_quad_dummy_bl  -1  -1
        pair_quad_dummy_br   1  -1
    } {
        pair::place sky130_fd_pr__nfet_01v8_lvt $name [expr {$sign * $dummy}] [expr {$side * $row}] [expr {$side < 0}] \
            w 4.5 l 0.18 nf 2 guard 0
    }

    # gate poly bars
    # At l = 0.18 the generator contacts each finger at one end only. The bars
    # join both ends of every finger in a quadrant to cut gate resistance.
    foreach side {1 -1} {
        set inner [expr {$side * $gate}]
        set outer [expr {$side * ($row + 2.525)}]
        foreach quadrant [list $left $right] {
            foreach {end y} [list centre $inner outer $outer] {
                lassign [pair::poly_span {*}$quadrant $end] x1 x2
                pair::rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
            }
            lassign [pair::pad_span {*}$quadrant outer] x1 x2
            pair::rect metal1 $x1 [expr {$outer - 0.115}] $x2 [expr {$outer + 0.115}]
        }
    }

    # The gates cross over at the quadrant edge finger that has no centre pad.
    # That is the last left finger for an even number of fingers per quadrant
    # and the first right finger for an odd one.
    set cross [pair::finger [expr {$half % 2 ? $half : $half - 1}]]
    lassign [pair::pad_span {*}$left  centre] left_x1  left_x2
    lassign [pair::pad_span {*}$right centre] right_x1 right_x2
    set left_cuts  [pair::pad_gaps {*}$left]
    set right_cuts [pair::pad_gaps {*}$right]

    # tia_out bars
    pair::rect metal1  $left_x1   $low     $left_x2   $high
    pair::rect metal1  $right_x1 -$high    $right_x2 -$low

    # ref bars, joined on metal1 through the gap
    pair::rect metal1  $left_x1                 -$high   [expr {$cross + 0.11}]  -$low
    pair::rect metal1  [expr {$cross - 0.12}]  -$high   [expr {$cross + 0.11}]   $high
    pair::rect metal1  [expr {$cross - 0.12}]   $low     $right_x2               $high

    # gate entries and crossover
    pair::rect metal2 -13.1                      $low    [expr {$cross + 0.135}]                  $high
    pair::rect metal2  [expr {$cross - 0.145}]  -$high   [expr {$cross + 0.135}]                  $high
    pair::rect metal2  [expr {$cross - 0.145}]  -$high   [expr {[lindex $right_cuts end] + 0.26}] -$low
    pair::rect metal2 -13.1                     -$high   [expr {[lindex $left_cuts end] + 0.3}]   -$low
    foreach x $left_cuts {
        pair::cut x $x  $cut
        pair::cut x $x -$cut
    }
    foreach x $right_cuts {
        pair::cut x $x -$cut
    }

    # source and drain straps
    # The centre column is a source shared by both quadrants of a row. With an
    # odd number of fingers per quadrant the even columns are drains, so the
    # row ends are drains next to the dummies.
    foreach side {1 -1} {
        pair::rect metal2 -12.3 [expr {$side * ($row - 2.05)}] 12.3 [expr {$side * ($row - 0.25)}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [pair::column $k]
            if {$k % 2 == $half % 2} {
                pair::via y [expr {$x - 0.13}] [expr {$side * ($row - 1.99)}] [expr {$x + 0.13}] [expr {$side * ($row - 0.31)}]
            } else {
                pair::via y [expr {$x - 0.13}] [expr {$side * ($row + 0.61)}] [expr {$x + 0.13}] [expr {$side * ($row + 1.29)}]
            }
        }
        foreach x {-12.0 12.0} {
            pair::via y [expr {$x - 0.27}] [expr {$side * ($row - 1.99)}] [expr {$x + 0.27}] [expr {$side * ($row - 0.31)}]
        }
    }
    set drain_low  [expr {$row + 0.55}]
    set drain_high [expr {$row + 1.35}]
    pair::rect metal2  -6.0    $drain_low   -0.35   $drain_high
    pair::rect metal2   0.35   $drain_low    6.0    $drain_high
    pair::rect metal2  -6.5   -$drain_high  -0.35  -$drain_low
    pair::rect metal2   0.35  -$drain_high   6.5   -$drain_low

    # drain risers
    pair::rect metal1  -6.0    $drain_low   -5.7     8.1
    pair::rect metal1   5.7    $drain_low    6.0     7.0
    pair::rect metal1  -6.5   -$drain_high  -6.2     7.0
    pair::rect metal1   6.2   -$drain_high   6.5     8.1
    set drain_cut [expr {$row + 0.95}]
    foreach {x y} [list -5.85 $drain_cut  5.85 $drain_cut  -6.35 -$drain_cut  6.35 -$drain_cut \
                        -5.85 7.9         5.85 6.8         -6.35 6.8          6.35 7.9] {
        pair::cut y $x $y
    }

    # dummy ties
    foreach x [list [expr {-$dummy}] $dummy] {
        foreach side {1 -1} {
            pair::rect metal1 [expr {$x - 0.595}] [expr {$side * ($row + 2.25)}] [expr {$x + 0.595}] [expr {$side * ($row + 3.125)}]
            pair::rect metal1 [expr {$x - 0.595}] [expr {$side * ($row - 2.64)}] [expr {$x + 0.595}] [expr {$side * ($row - 2.25)}]
        }
    }

    # --------------------------------------------------------------------------
    # Loads
    # --------------------------------------------------------------------------

    pair::place sky130_fd_pr__res_high_po_1p41 pair_loads 0.0 13.35 0 l 5.04 nx 6 guard 1

    # output tracks and load heads
    pair::rect metal2 -6.5   6.6  13.1  7.0
    pair::rect metal2 -6.0   7.7  13.1  8.1
    foreach {x track} {-2.835 7.9  -0.945 6.8  0.945 6.8  2.835 7.9} {
        pair::rect metal1 [expr {$x - 0.25}] [expr {$track - 0.2}] [expr {$x + 0.25}] 8.8
        pair::cut  y $x $track
        pair::rect metal1 [expr {$x - 0.4}] 17.9 [expr {$x + 0.4}] 19.0
    }

    # guard ring and dummy ties
    foreach side {-1 1} {
        pair::mcon [expr {$side * 5.91}] 8.58 [expr {$side * 6.08}] 18.12
        pair::rect metal1 [expr {$side * 5.3}]   8.78  [expr {$side * 5.9}]  10.885
        pair::rect metal1 [expr {$side * 5.3}]  15.815 [expr {$side * 5.9}]  17.92
        pair::rect metal1 [expr {$side * 6.14}] 12.85  [expr {$side * 12.6}] 13.85
    }

    # --------------------------------------------------------------------------
    # Tail mirror
    # --------------------------------------------------------------------------

    # Three rows of eleven drain columns. The middle column is the diode in
    # row 2 and a dummy pair of fingers in rows 1 and 3, so the diode sits at
    # the centroid of the sixty tail fingers.
    set rows {1 -9.96  2 -17.05  3 -24.14}
    foreach {index y} $rows {
        pair::place sky130_fd_pr__nfet_01v8 pair_mirror_$index          0.0  $y 0 w 6 l 0.5 nf 22 guard 0
        pair::place sky130_fd_pr__nfet_01v8 pair_mirror_dummy_${index}l -10.07 $y 0 w 6 l 0.5 nf 2 guard 0
        pair::place sky130_fd_pr__nfet_01v8 pair_mirror_dummy_${index}r  10.07 $y 0 w 6 l 0.5 nf 2 guard 0

        # row straps
        pair::rect metal2 -12.3 [expr {$y + 0.35}] 12.3 [expr {$y + 2.65}]
        pair::rect metal2 -13.1 [expr {$y - 2.65}] 13.1 [expr {$y - 0.35}]
        for {set k 0} {$k <= 22} {incr k} {
            set x [expr {($k - 11) * 0.79}]
            if {$k % 2 == 0 || ($k == 11 && $index != 2)} {
                pair::via y [expr {$x - 0.13}] [expr {$y - 2.55}] [expr {$x + 0.13}] [expr {$y - 0.45}]
            } elseif {$k != 11} {
                pair::via y [expr {$x - 0.13}] [expr {$y + 0.45}] [expr {$x + 0.13}] [expr {$y + 2.55}]
            }
        }
        foreach x {-10.86 -10.07 -9.28 9.28 10.07 10.86 -12.85 12.85} {
            pair::via y [expr {$x - 0.13}] [expr {$y - 2.55}] [expr {$x + 0.13}] [expr {$y - 0.45}]
        }
        foreach x {-12.0 12.0} {
            pair::via y [expr {$x - 0.27}] [expr {$y + 0.45}] [expr {$x + 0.27}] [expr {$y + 2.55}]
        }

        # dummy gates
        foreach x {-10.07 10.07} {
            pair::rect metal1 [expr {$x - 0.905}] [expr {$y + 3.0}]  [expr {$x + 0.905}] [expr {$y + 3.39}]
            pair::rect metal1 [expr {$x - 0.905}] [expr {$y - 3.39}] [expr {$x + 0.905}] [expr {$y - 3.0}]
        }
    }

    # gate bars between rows
    # The dummy fingers of rows 1 and 3 keep their own pads, tied to their
    # centre column, and the diode column joins both bars.
    lassign [dict values $rows] first second third
    foreach {upper lower dummy} [list $first $second upper  $second $third lower] {
        set top    [expr {$upper - 3.16}]
        set bottom [expr {$lower + 3.16}]
        pair::rect metal1 -8.525 $bottom -0.955 $top
        pair::rect metal1  0.955 $bottom  8.525 $top
        pair::rect metal1 -0.115 [expr {$top - 0.23}]    0.115 [expr {$top + 0.16}]
        pair::rect metal1 -0.115 [expr {$bottom - 0.16}] 0.115 [expr {$bottom + 0.23}]
        if {$dummy eq "upper"} {
            pair::rect metal1 -0.955 $bottom 0.955 [expr {$bottom + 0.23}]
            pair::rect metal1 -0.625 [expr {$top - 0.23}] 0.625 $top
        } else {
            pair::rect metal1 -0.955 [expr {$top - 0.23}] 0.955 $top
            pair::rect metal1 -0.625 $bottom 0.625 [expr {$bottom + 0.23}]
        }
        set middle [expr {($upper + $lower) / 2.0}]
        pair::rect metal2 -11.55 [expr {$middle - 0.13}] -8.16 [expr {$middle + 0.13}]
        pair::via x  -8.45 [expr {$middle - 0.13}]  -8.19 [expr {$middle + 0.13}]
        pair::via x -11.48 [expr {$middle - 0.13}] -11.22 [expr {$middle + 0.13}]
    }

    # tail and bias risers
    pair::rect metal1 -12.3 [expr {$third + 0.35}] -11.7 [expr {$row - 0.25}]
    pair::rect metal1  11.7 [expr {$third + 0.35}]  12.3 [expr {$row - 0.25}]
    pair::rect metal1 -11.5 -27.29 -11.2 -13.3
    pair::via y -11.48 -27.26 -11.22 -27.0

    # --------------------------------------------------------------------------
    # Substrate ties and rails
    # --------------------------------------------------------------------------

    set strip [expr {$row + 2.985}]
    set taps [list \
        -12.855   $strip                   12.855  [expr {$strip + 0.17}] \
        -12.855  [expr {-$strip - 0.17}]   12.855  -$strip \
        -12.855  -28.135                   12.855  -27.965 \
        -12.855  -28.135                  -12.685   13.6 \
         12.685  -28.135                   12.855   13.6]
    foreach {x1 y1 x2 y2} $taps {
        pair::rect psubdiff $x1 $y1 $x2 $y2 0.12 0.12
        pair::rect locali   $x1 $y1 $x2 $y2 0.08 0.08
    }
    foreach {x1 y1 x2 y2} $taps {
        pair::rect psubdiffcont $x1 $y1 $x2 $y2
    }

    # Risers cross the tap strips on metal1, so the strips carry metal only
    # between them and stay local interconnect elsewhere.
    foreach {x1 x2 y} [list -5.445 5.445 $strip  -12.54 -6.76 $strip  6.76 12.54 $strip \
                            -11.44 11.44 [expr {-$strip - 0.17}]] {
        pair::mcon $x1 $y $x2 [expr {$y + 0.17}]
    }
    pair::mcon -12.855 -28.135  12.855 -27.965
    pair::mcon -12.855 -27.9   -12.685  13.6
    pair::mcon  12.685 -27.9    12.855  13.6
    pair::rect metal1 -13.1 -28.4 -12.6 13.85
    pair::rect metal1  12.6 -28.4  13.1 13.85

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    set pins [dict create]
    dict set pins tia_out [pair::pin tia_out metal2 -13.1    $low   -12.6    $high]
    dict set pins ref     [pair::pin ref     metal2 -13.1   -$high  -12.6   -$low]
    dict set pins pa_p    [pair::pin pa_p    metal2  12.6    7.7     13.1    8.1]
    dict set pins pa_n    [pair::pin pa_n    metal2  12.6    6.6     13.1    7.0]
    dict set pins ib_tail [pair::pin ib_tail metal2 -11.5  -28.4    -11.2  -26.97]
    dict set pins vdd     [pair::pin vdd     metal1 -13.1   19.0     13.1   19.6]
    dict set pins vss     [pair::pin vss     metal1 -13.1  -28.4     13.1  -27.7]

    select clear
    units $saved_units
    snap  $saved_snap
    return $pins
}

# ============================================================================
# Core cell
# ============================================================================

namespace eval top {
    namespace path ::draw
}

proc top::i {value} {
    return [expr {int(round($value * 200.0))}]
}

# met2 to met3 at one point
proc top::via2 {x y} {
    draw::stack $x $y metal2 0.25 0.25 metal3 0.25 0.25 via2 0.14 0.14
}

# met3 to met4 at one point
proc top::via3 {x y} {
    draw::stack $x $y metal3 0.25 0.25 metal4 0.25 0.25 via3 0.16 0.16
}

# cell with its own origin at x y
proc top::place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}

# first pin shape of a net, moved to the cell's place: layer x1 y1 x2 y2
proc top::pin {pins net x y} {
    set shape [dict get $pins $net]
    if {[llength [lindex $shape 0]] > 1} {
        set shape [lindex $shape 0]
    }
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc top::terminal {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c $layer
    port make
}

# ============================================================================
# cells
# ============================================================================

set finger_pins [draw_fingers]
set rf_pins     [draw_rf]
set rin_pins    [draw_replica_input]
set switch_pins [draw_switches]
set clamp_pins  [draw_clamps]
set pair_pins   [draw_pair]

cellname create core
load core
units internal
snap internal

# placement
# The bottom row holds the two transmission gates and the replica's input
# cell, the Rf array sits above them, and the channel above the array carries
# in, rin, tia_out and ref at the heights of the pair's gate pins, so that
# tia_out and ref run straight into the pair. The clamps sit at the left end
# of the channel beside the in pin, and the finger row next to them.
set rin_width         [expr {$mim_side + 3.96}]
set rin_height        [expr {$mim_side + 0.40}]
set switch_x          1.0
set switch_y          0.0
set rin_x            [expr {$switch_x + 16.40}]
set rin_y             0.0
set rf_x              1.6
set rf_y             [expr {max($rin_height, 15.62) + 0.9}]
set track(rin)       [expr {$rf_y + 13.2}]
set track(in)        [expr {$track(rin) + 1.2}]
set track(ref)       [expr {$track(in) + 1.2}]
set track(tia_out)   [expr {$track(ref) + 1.07}]
set pair_x           [expr {$rin_x + max($rin_width, 19.0) + 0.94}]
set pair_y           [expr {$track(ref) - 27.865}]
set clamp_x           0.0
set finger_x         10.5
set finger_y         [expr {$track(tia_out) + 1.0}]
set width            [expr {$pair_x + 26.2}]
set height           [expr {$pair_y + 48.0}]

top::place core_switches $switch_x $switch_y
top::place core_rin      $rin_x    $rin_y
top::place core_rf       $rf_x     $rf_y
top::place core_pair     $pair_x   $pair_y
top::place core_clamps   $clamp_x  $finger_y
top::place core_fingers  $finger_x $finger_y

# ----------------------------------------------------------------------------
# channel between the finger row and the Rf array
# ----------------------------------------------------------------------------

# pins that come down to a track from above, and up to it from the array
foreach net {in rin tia_out ref} {
    set y $track($net)
    set ends_of($net) {}
    foreach {pins x0 y0} [list $finger_pins $finger_x $finger_y $clamp_pins $clamp_x $finger_y] {
        lassign [top::pin $pins $net $x0 $y0] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        draw::rect metal2 $x1 $y $x2 $y2
        top::via2 $x $y
        lappend ends_of($net) $x
    }
    lassign [top::pin $rf_pins $net $rf_x $rf_y] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    draw::rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y
    top::via2 $x $y
    lappend ends_of($net) $x
}

# in and rin down to the transmission gates and the replica's MIM on metal4
lassign [top::pin $switch_pins in $switch_x $switch_y] layer x1 y1 x2 y2
set x [expr {$x2 - 0.8}]
set y [expr {($y1 + $y2) / 2.0}]
draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
top::via3 $x $y
draw::rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track(in)
top::via3 $x $track(in)
lappend ends_of(in) $x
lassign [top::pin $rin_pins rin $rin_x $rin_y] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
draw::rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $track(rin)
top::via3 $x $track(rin)
lappend ends_of(rin) $x

# tia_out and ref into the pair
# Both tracks start at the leftmost of their ends, so the pair's two gates
# see the same length of metal3 even though ref's own ends lie further right.
set left [tcl::mathfunc::min {*}$ends_of(tia_out) {*}$ends_of(ref)]
foreach net {tia_out ref} {
    lassign [top::pin $pair_pins $net $pair_x $pair_y] layer x1 y1 x2 y2
    set y $track($net)
    set xv [expr {$pair_x - 0.35}]
    draw::rect metal2 $xv [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
    top::via2 $xv $y
    draw::rect metal3 [expr {$left - 0.25}] [expr {$y - 0.2}] [expr {$xv + 0.25}] [expr {$y + 0.2}]
}

# in to the cell's left edge
set y $track(in)
set right [tcl::mathfunc::max {*}$ends_of(in)]
draw::rect metal3 0 [expr {$y - 0.2}] [expr {$right + 0.25}] [expr {$y + 0.2}]

# rin down the left edge into the replica's transmission gate
set y $track(rin)
set right [tcl::mathfunc::max {*}$ends_of(rin)]
draw::rect metal3 0.4 [expr {$y - 0.2}] [expr {$right + 0.25}] [expr {$y + 0.2}]
top::via2 0.65 $y
lassign [top::pin $switch_pins rin $switch_x $switch_y] layer x1 y1 x2 y2
draw::rect metal2 0.5 $y1 0.8 $y
draw::rect metal2 0.5 $y1 [expr {$x1 + 0.3}] $y2

# ----------------------------------------------------------------------------
# bottom row
# ----------------------------------------------------------------------------

# branches up to the array, the replica's with a jog to its own gate
lassign [top::pin $rf_pins branch $rf_x $rf_y] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
lassign [top::pin $switch_pins branch $switch_x $switch_y] layer bx1 by1 bx2 by2
draw::rect metal2 [expr {$x - 0.13}] $by1 [expr {$x + 0.13}] $y2
lassign [top::pin $rf_pins replica_branch $rf_x $rf_y] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
lassign [top::pin $switch_pins replica_branch $switch_x $switch_y] layer bx1 by1 bx2 by2
set jog [expr {$by2 + 0.5}]
draw::rect metal2 [expr {$x - 0.13}] [expr {$jog - 0.15}] [expr {$x + 0.13}] $y2
draw::rect metal2 [expr {$bx2 - 0.26}] [expr {$jog - 0.15}] [expr {$x + 0.13}] [expr {$jog + 0.15}]
draw::rect metal2 [expr {$bx2 - 0.26}] $by1 $bx2 [expr {$jog + 0.15}]

# gates, ties and the joined wells between the switches and the input cell
foreach net {lo lo_n vdd} {
    lassign [top::pin $rin_pins $net $rin_x $rin_y] layer x1 y1 x2 y2
    draw::rect $layer [expr {$rin_x - 0.4}] $y1 $x2 $y2
}
lassign [top::pin $switch_pins vss $switch_x $switch_y] layer x1 y1 x2 y2
draw::rect metal1 [expr {$x2 - 0.1}] $y1 [expr {$rin_x + 0.3}] $y2
draw::rect nwell [expr {$rin_x - 0.4}] [expr {$rin_y + 9.835}] [expr {$rin_x + 0.6}] [expr {$rin_y + 14.675}]

# ----------------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------------

# Both stripes are the cell's supply pins. Each is sized for the whole cell's
# 6.6 mA at fast (the finger row's 5.9 mA and the post-amplifier's 0.6 mA)
# fed from either end.
set vss_low   $finger_y
set vss_high  [expr {$finger_y + 1.6}]                          ;# 6.6 mA, 4.5 mA/um
set vdd_low   [expr {$finger_y + $fingers::height - $fingers::rail}]
set vdd_high  $height                                           ;# 6.6 mA, 4.5 mA/um
draw::rect metal3 0 $vss_low $width $vss_high
draw::rect metal3 0 $vdd_low $width $vdd_high

# clamps' rail onto the finger row's
lassign [top::pin $clamp_pins vss $clamp_x $finger_y] layer x1 y1 x2 y2
draw::rect metal1 [expr {$x2 - 0.1}] $y1 [expr {$finger_x + 0.1}] $y2

# pair's vss from its two tap columns, which carry the tail's 0.6 mA
foreach column {0.25 25.95} {
    set x [expr {$pair_x + $column}]
    draw::via via1 [expr {$x - 0.13}] [expr {$vss_low + 0.15}] [expr {$x + 0.13}] [expr {$vss_high - 0.15}] y   ;# 0.6 mA, 4 via1
    draw::via via2 [expr {$x - 0.14}] [expr {$vss_low + 0.15}] [expr {$x + 0.14}] [expr {$vss_high - 0.15}]     ;# 3 via2
}

# pair's vdd rail over its loads
set y [expr {$pair_y + 47.7}]
draw::via via1 [expr {$pair_x + 9.9}] [expr {$y - 0.13}] [expr {$pair_x + 16.3}] [expr {$y + 0.13}] x       ;# 0.6 mA, 20 via1
draw::via via2 [expr {$pair_x + 9.9}] [expr {$y - 0.14}] [expr {$pair_x + 16.3}] [expr {$y + 0.14}]         ;# 16 via2

# vdd down to the bottom row's wells and range inverter
lassign [top::pin $switch_pins vdd $switch_x $switch_y] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
draw::rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$vdd_low + 0.6}]    ;# under 0.1 mA
draw::via via3 [expr {$x - 0.16}] [expr {$vdd_low + 0.14}] [expr {$x + 0.16}] [expr {$vdd_low + 0.46}]

# bottom row's and array's vss onto the pair's mirror source straps
lassign [top::pin $rin_pins vss $rin_x $rin_y] layer x1 y1 x2 y2
draw::rect metal2 [expr {$x2 - 0.1}] [expr {$pair_y + 8.9}] [expr {$pair_x + 0.6}] [expr {$pair_y + 10.8}]   ;# sinks' 40 uA
lassign [top::pin $rf_pins vss $rf_x $rf_y] layer x1 y1 x2 y2
draw::rect metal2 [expr {$x2 - 0.1}] [expr {$pair_y + 15.95}] [expr {$pair_x + 0.6}] [expr {$pair_y + 17.95}]

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

top::terminal vdd metal3 0 $vdd_low 1.0 $vdd_high
top::terminal vss metal3 0 $vss_low 1.0 $vss_high
top::terminal in metal3 0 [expr {$track(in) - 0.2}] 0.5 [expr {$track(in) + 0.2}]
top::terminal pa_p {*}[top::pin $pair_pins pa_p $pair_x $pair_y]
top::terminal pa_n {*}[top::pin $pair_pins pa_n $pair_x $pair_y]
lassign [top::pin $pair_pins ib_tail $pair_x $pair_y] layer x1 y1 x2 y2
draw::rect metal2 $x1 0 $x2 $y2
top::terminal ib_tail metal2 $x1 0 $x2 0.5
lassign [top::pin $rin_pins nbias $rin_x $rin_y] layer x1 y1 x2 y2
top::terminal nbias metal2 $x1 $y1 $x2 $y2
lassign [top::pin $switch_pins lo $switch_x $switch_y] layer x1 y1 x2 y2
top::terminal lo metal1 0 $y1 [expr {$x1 + 0.1}] $y2

gds write build/layout/core.gds
quit -noprompt
