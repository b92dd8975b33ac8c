# ----------------------------------------------------------------------------
# core.tcl    drawn Temvor core cell from the kit's generators
# ----------------------------------------------------------------------------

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

# ============================================================================
# Finger row: core and replica inverters
# ============================================================================

namespace eval fingers {
    namespace path ::draw
    variable width        14.47
    variable height       13.96
    variable pmos_y       4.92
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
    namespace upvar fingers width width height height pmos_y pmos_y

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
    fingers::place fingers_nmos 0 0

    # levels (um) of the generated rows
    set rail         0.48
    set nmos_bottom  0.74
    set nmos_top     2.54
    set nmos_drain   2.36
    set nmos_pad     {2.70 2.93}
    set nmos_via     3.22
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
    set tracks [dict create tia_out 3.655 rin 4.055 in 4.455 ref 4.855]

    # supply rails
    draw::rect metal1 0 0 $width $rail
    draw::rect metal1 0 $top_rail $width $height

    # sources to the rails
    foreach j {4 6 8 10 12 14 16} {
        set x [fingers::column $j]
        draw::rect metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $nmos_bottom
        draw::rect metal1 [expr {$x - 0.115}] $pmos_top [expr {$x + 0.115}] $top_rail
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

# Units from the left: D A B B A B A A B D, with A the core's Rf and B the
# replica's. The two groups share their centroid and their spread about it,
# and B is A mirrored, so every wire below has its mirror image on the other
# Rf (m1 and r1, m2 and r2, in and rin, tia_out and ref).
proc draw_rf {} {
    set saved_units [lindex [units] 0]
    units microns
    passives_new_cell core_rf

    # generator geometry for l = 5.74, from the row's centre
    set pitch       1.89
    set head_half   0.655
    set head_inner  2.815
    set head_outer  4.92
    set ring_width  0.17
    set well_margin 0.18

    # resistor row with the kit's p-tap guard ring
    lassign [passives_place sky130_fd_pr__res_high_po_1p41 rf_array 0 0 \
        l 5.74 nx 10] x1 y1 x2 y2
    set xc     [expr {-$x1}]
    set yc     6.0
    set ring_x [expr {$xc - $well_margin}]
    set ring_y [expr {-$y1 - $well_margin}]
    set width  [expr {2.0 * $xc}]
    set bottom 0.0
    set top    [expr {$yc + 6.2}]
    move to 0um [passives_um [expr {$yc + $y1}]]um
    for {set i 0} {$i < 10} {incr i} {
        lappend ux [expr {$xc + ($i - 4.5) * $pitch}]
    }

    # guard ring strapped in metal1 on three sides, down to the vss pin
    set ring_in [expr {$ring_x - $ring_width}]
    foreach {x1 y1 x2 y2} [list \
        -$ring_x  -$ring_y  -$ring_in  $ring_y \
         $ring_in -$ring_y   $ring_x   $ring_y \
        -$ring_in -$ring_y   $ring_in  [expr {$ring_width - $ring_y}]] {
        passives_rect mcon [expr {$xc + $x1}] [expr {$yc + $y1}] \
            [expr {$xc + $x2}] [expr {$yc + $y2}]
        passives_rect metal1 [expr {$xc + $x1 - 0.06}] $bottom \
            [expr {$xc + $x2 + 0.06}] [expr {$yc + $y2 + 0.06}]
    }
    passives_rect via1 [expr {$xc - $ring_in}] [expr {$bottom + 0.09}] \
        [expr {$xc + $ring_in}] [expr {$bottom + 0.35}]
    dict set pins vss [list [passives_pin vss metal2 0 $bottom $width [expr {$bottom + 0.6}]]]

    # dummy heads to the ring
    foreach {side unit} {-1 0 1 9} {
        set edge [expr {$xc + $side * ($ring_x + 0.06)}]
        set head [expr {[lindex $ux $unit] - $side * 0.5}]
        foreach sign {-1 1} {
            passives_rect metal1 $edge [expr {$yc + $sign * $head_inner}] \
                $head [expr {$yc + $sign * $head_outer}]
        }
    }

    # adjacent series joins, head to head in metal1
    foreach {net first second} {r2 2 3  m2 6 7} {
        passives_rect metal1 [expr {[lindex $ux $first] + $head_half}] [expr {$yc - $head_outer}] \
            [expr {[lindex $ux $second] - $head_half}] [expr {$yc - $head_inner}]
        label $net c metal1
    }

    # metal2 tracks across the heads, vias on the named units only
    foreach {net offset units} {
        m1      -3.87 {1 4}
        r1      -3.87 {5 8}
        tia_out  3.00 {1 7}
        in       3.58 {4 6}
        rin      4.16 {3 5}
        ref      4.74 {2 8}
    } {
        set y [expr {$yc + $offset}]
        passives_rect metal2 [expr {[lindex $ux [lindex $units 0]] - 0.3}] [expr {$y - 0.16}] \
            [expr {[lindex $ux [lindex $units 1]] + 0.3}] [expr {$y + 0.16}]
        label $net c metal2
        foreach unit $units {
            passives_via1 [lindex $ux $unit] $y
        }
    }

    # pins straight above one head of each net
    foreach {net unit} {tia_out 1 in 4 rin 5 ref 8} {
        set x [lindex $ux $unit]
        passives_rect metal1 [expr {$x - 0.2}] [expr {$yc + $head_outer - 0.4}] [expr {$x + 0.2}] $top
        passives_via1 $x [expr {$top - 0.3}]
        dict set pins $net [list [passives_pin $net metal2 [expr {$x - 0.3}] \
            [expr {$top - 0.6}] [expr {$x + 0.3}] $top]]
    }

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# core_rin
# ============================================================================

# The sink sits under the MIM's lower left corner, drain towards rin. The
# top plate lands on metal3 left of the bottom plate, which must keep 1.2 um
# from it (capm.2b), so the MIM is pushed right by that much.
proc draw_replica_input {} {
    set saved_units [lindex [units] 0]
    units microns
    passives_new_cell core_rin

    # generator geometry, from each device's centre
    set plate_x     8.78
    set plate_y     8.05
    set top_left    8.385
    set capm_right  7.12
    set gate_top    2.005
    set diff_bottom 1.845
    set diff_top    2.155
    set sd_inner    2.03
    set sd_outer    2.26
    set ring_inner  2.63
    set ring_outer  2.8
    set ring_top    2.715

    # placement
    set cap_x   [expr {2.1 + $plate_x}]
    set cap_y   $plate_y
    set fet_x   3.5
    set fet_y   3.7
    set width   [expr {$cap_x + $plate_x}]
    set height  [expr {2.0 * $plate_y}]
    passives_place sky130_fd_pr__cap_mim_m3_1 rin_cap $cap_x $cap_y w 15.7 l 15.7
    passives_place sky130_fd_pr__nfet_01v8 rin_sink $fet_x $fet_y w 4 l 4 topc 0 botc 1

    # ring straps on the top and source sides
    set x [expr {$fet_x + $ring_inner}]
    passives_rect mcon $x [expr {$fet_y - $ring_top + 0.17}] \
        [expr {$fet_x + $ring_outer}] [expr {$fet_y + $ring_top}]
    passives_rect mcon [expr {$fet_x - $ring_inner}] [expr {$fet_y + $ring_top - 0.17}] \
        $x [expr {$fet_y + $ring_top}]
    passives_rect metal1 [expr {$x - 0.06}] [expr {$fet_y - $ring_top + 0.11}] \
        [expr {$fet_x + $ring_outer + 0.06}] [expr {$fet_y + $ring_top + 0.06}]
    passives_rect metal1 [expr {$fet_x - $ring_inner - 0.06}] [expr {$fet_y + $ring_top - 0.23}] \
        $x [expr {$fet_y + $ring_top + 0.06}]

    # source to the ring and the vss rail
    set rail_x [expr {$cap_x + $capm_right + 0.28}]
    passives_rect metal1 [expr {$fet_x + $sd_inner}] [expr {$fet_y - $diff_bottom}] \
        $x [expr {$fet_y + $diff_top}]
    foreach dy {-0.4 0 0.4} {
        passives_via1 [expr {$fet_x + 2.445}] [expr {$fet_y + $dy}]
    }
    passives_rect metal2 [expr {$fet_x + $sd_inner}] [expr {$fet_y - 0.6}] \
        $rail_x [expr {$fet_y + 0.6}]

    # bottom plate down to the rail
    for {set y 0.6} {$y < $height - 0.5} {set y [expr {$y + 1.0}]} {
        passives_rect via2 [expr {$rail_x + 0.2}] [expr {$y - 0.14}] \
            [expr {$rail_x + 0.48}] [expr {$y + 0.14}]
    }
    dict set pins vss [list [passives_pin vss metal2 $rail_x 0 $width $height]]

    # drain to the rin pin
    set x [expr {$fet_x - $sd_outer - 0.06}]
    passives_rect metal1 $x [expr {$fet_y - $diff_bottom}] \
        [expr {$x + 0.35}] [expr {$fet_y + $diff_top}]
    foreach dy {-0.4 0 0.4} {
        passives_via1 [expr {$x + 0.175}] [expr {$fet_y + $dy}]
    }
    passives_rect metal2 1.2 [expr {$fet_y - 0.6}] [expr {$x + 0.35}] [expr {$fet_y + 0.6}]
    dict set pins rin [list [passives_pin rin metal2 0 [expr {$fet_y - 0.6}] 1.2 [expr {$fet_y + 0.6}]]]

    # top plate down to the rin landing, clear of the bottom plate
    passives_rect metal3 0.15 [expr {$fet_y - 0.6}] 0.85 [expr {$fet_y + 0.6}]
    passives_rect via2 0.36 [expr {$fet_y - 0.44}] 0.64 [expr {$fet_y - 0.16}]
    passives_rect via3 0.34 [expr {$fet_y + 0.1}] 0.66 [expr {$fet_y + 0.42}]
    passives_rect metal4 0.15 [expr {$fet_y - 0.05}] \
        [expr {$cap_x - $top_left + 0.6}] [expr {$fet_y + 0.6}]

    # gate down to the nbias pin
    passives_rect metal1 [expr {$fet_x - 0.2}] 0.1 [expr {$fet_x + 0.2}] \
        [expr {$fet_y - $gate_top}]
    passives_via1 $fet_x 0.3
    dict set pins nbias [list [passives_pin nbias metal2 [expr {$fet_x - 0.3}] 0 \
        [expr {$fet_x + 0.3}] 0.6]]

    select clear
    units $saved_units
    return $pins
}

# ============================================================================
# Post-amplifier pair, loads and tail mirror
# ============================================================================

namespace eval pair {
    variable origin {13.1 28.4}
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
    set row  3.08
    set gate [expr {$row - 2.525}]
    set low  [expr {$gate - 0.155}]
    set high [expr {$gate + 0.115}]
    set cut  [expr {$gate - 0.02}]

    pair::place sky130_fd_pr__nfet_01v8_lvt pair_quad_top    0.0  $row  0 w 4.5 l 0.18 nf 16 guard 0
    pair::place sky130_fd_pr__nfet_01v8_lvt pair_quad_bottom 0.0 -$row  1 w 4.5 l 0.18 nf 16 guard 0
    foreach {name x side} {
        pair_quad_dummy_tl  -4.91   1
        pair_quad_dummy_tr   4.91   1
        pair_quad_dummy_bl  -4.91  -1
        pair_quad_dummy_br   4.91  -1
    } {
        pair::place sky130_fd_pr__nfet_01v8_lvt $name $x [expr {$side * $row}] [expr {$side < 0}] \
            w 4.5 l 0.18 nf 2 guard 0
    }

    # gate poly bars
    # At l = 0.18 the generator contacts each finger at one end only. The bars
    # join both ends of every finger in a quadrant to cut gate resistance.
    foreach side {1 -1} {
        set inner [expr {$side * $gate}]
        set outer [expr {$side * ($row + 2.525)}]
        foreach {x1 x2 y} [list -3.765 -0.15 $inner  0.075 3.69 $inner  -3.69 -0.075 $outer  0.15 3.765 $outer] {
            pair::rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        }
        pair::rect metal1 -3.265 [expr {$outer - 0.115}] -0.095 [expr {$outer + 0.115}]
        pair::rect metal1  0.575 [expr {$outer - 0.115}]  3.745 [expr {$outer + 0.115}]
    }

    # tia_out bars
    pair::rect metal1  -3.745   $low    -0.575   $high
    pair::rect metal1   0.095  -$high    3.265  -$low

    # ref bars, joined on metal1 through the gap
    pair::rect metal1  -3.745  -$high   -0.13   -$low
    pair::rect metal1  -0.36   -$high   -0.13    $high
    pair::rect metal1  -0.36    $low     3.265   $high

    # gate entries and crossover
    pair::rect metal2 -13.1     $low    -0.105   $high
    pair::rect metal2  -0.385  -$high   -0.105   $high
    pair::rect metal2  -0.385  -$high    2.9    -$low
    pair::rect metal2 -13.1    -$high   -0.9    -$low
    foreach x {-3.12 -2.16 -1.2} {
        pair::cut x $x  $cut
        pair::cut x $x -$cut
    }
    foreach x {0.72 1.68 2.64} {
        pair::cut x $x -$cut
    }

    # source and drain straps
    foreach side {1 -1} {
        pair::rect metal2 -12.3 [expr {$side * ($row - 2.05)}] 12.3 [expr {$side * ($row - 0.25)}]
        for {set k 0} {$k <= 16} {incr k} {
            set x [expr {($k - 8) * 0.48}]
            if {$k % 2 == 0} {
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
    foreach x {-4.91 4.91} {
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

# met1 to met2 at one point
proc top::via1 {x y} {
    draw::stack $x $y metal1 0.25 0.25 metal2 0.25 0.25 via1 0.13 0.13
}

proc top::place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell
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
set pair_pins   [draw_pair]

cellname create core
load core
units internal
snap internal

# placement
# The channel's tia_out and ref tracks sit at the heights of the pair's gate
# pins, so that both run straight into the pair.
set rin_x             2.0
set rin_y             0.0
set rf_x              1.6
set rf_y             17.0
set pair_x           24.0
set pair_y            4.74
set track(ref)       [expr {$pair_y + 27.865}]
set track(tia_out)   [expr {$pair_y + 28.935}]
set track(in)        [expr {$track(ref) - 1.2}]
set track(rin)       [expr {$track(in) - 1.2}]
set finger_x          0.6
set finger_y         [expr {$track(tia_out) + 1.0}]

top::place core_rin     $rin_x    $rin_y
top::place core_rf      $rf_x     $rf_y
top::place core_pair    $pair_x   $pair_y
top::place core_fingers $finger_x $finger_y

# ----------------------------------------------------------------------------
# channel between the finger row and the Rf array
# ----------------------------------------------------------------------------

foreach net {in rin tia_out ref} {
    set y $track($net)
    set ends {}
    lassign [top::pin $finger_pins $net $finger_x $finger_y] layer x1 y1 x2 y2
    set xf [expr {($x1 + $x2) / 2.0}]
    draw::rect metal2 $x1 $y $x2 $y2
    top::via2 $xf $y
    lappend ends $xf
    lassign [top::pin $rf_pins $net $rf_x $rf_y] layer x1 y1 x2 y2
    set xr [expr {($x1 + $x2) / 2.0}]
    draw::rect metal2 [expr {$xr - 0.13}] $y1 [expr {$xr + 0.13}] $y
    top::via2 $xr $y
    lappend ends $xr
    set ends_of($net) $ends
}

# tia_out and ref into the pair
# Both tracks start at the leftmost of their four ends, so the pair's two
# gates see the same length of metal3 even though ref's own ends lie further
# right.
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
top::terminal in metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]

# rin down the left edge into the replica's input cell
set y $track(rin)
set right [tcl::mathfunc::max {*}$ends_of(rin)]
draw::rect metal3 0.4 [expr {$y - 0.2}] [expr {$right + 0.25}] [expr {$y + 0.2}]
top::via2 0.65 $y
lassign [top::pin $rin_pins rin $rin_x $rin_y] layer x1 y1 x2 y2
set yr [expr {($y1 + $y2) / 2.0}]
draw::rect metal2 0.5 $yr 0.8 $y
draw::rect metal2 0.5 [expr {$yr - 0.25}] [expr {$x1 + 0.5}] [expr {$yr + 0.25}]

# ----------------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------------

# vss: every cell's ground onto the pair's left tap column
lassign [top::pin $pair_pins vss $pair_x $pair_y] layer px1 py1 px2 py2
set column [expr {$pair_x + 0.25}]
lassign [top::pin $rin_pins vss $rin_x $rin_y] layer x1 y1 x2 y2
set drop [expr {$pair_x - 0.45}]
draw::rect metal2 $x1 [expr {$py1 + 1.5}] $drop [expr {$py1 + 2.5}]
top::via1 $drop [expr {$py1 + 2.0}]
draw::rect metal1 $drop [expr {$py1 + 1.75}] $column [expr {$py1 + 2.25}]
lassign [top::pin $rf_pins vss $rf_x $rf_y] layer x1 y1 x2 y2
draw::rect metal2 $x2 $y1 $drop $y2
top::via1 $drop [expr {($y1 + $y2) / 2.0}]
draw::rect metal1 $drop [expr {($y1 + $y2) / 2.0 - 0.25}] $column [expr {($y1 + $y2) / 2.0 + 0.25}]
lassign [top::pin $finger_pins vss $finger_x $finger_y] layer x1 y1 x2 y2
draw::rect metal1 $x2 $y1 [expr {$column + 0.25}] $y2

# vdd: the finger row's rail up to the pair's
lassign [top::pin $pair_pins vdd $pair_x $pair_y] layer px1 py1 px2 py2
lassign [top::pin $finger_pins vdd $finger_x $finger_y] layer x1 y1 x2 y2
draw::rect metal1 [expr {$x2 - 1.0}] $y1 $x2 $py2
draw::rect metal1 [expr {$x2 - 1.0}] $py1 $px1 $py2

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

top::terminal vdd {*}[top::pin $pair_pins vdd $pair_x $pair_y]
top::terminal vss {*}[top::pin $pair_pins vss $pair_x $pair_y]
top::terminal pa_p {*}[top::pin $pair_pins pa_p $pair_x $pair_y]
top::terminal pa_n {*}[top::pin $pair_pins pa_n $pair_x $pair_y]
lassign [top::pin $pair_pins ib_tail $pair_x $pair_y] layer x1 y1 x2 y2
draw::rect metal2 $x1 0 $x2 $y2
top::terminal ib_tail metal2 $x1 0 $x2 0.5
lassign [top::pin $rin_pins nbias $rin_x $rin_y] layer x1 y1 x2 y2
top::terminal nbias metal2 $x1 $y1 $x2 $y2

gds write build/layout/core.gds
quit -noprompt

