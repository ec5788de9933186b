drc off
set out build/layout
file mkdir $out

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# x is given for the TN half and mirrored by the side, -1 for TP and 1 for TN
proc side_rect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc cut {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y orient} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc orient {side} {
    return [expr {$side < 0 ? "h" : "0"}]
}

# met4 across the gap between a unit's top plate and its bottom-plate strip
proc short_in_gap {side x y} {
    side_rect $side metal4 [expr {$x + 1.825}] [expr {$y - 2.555}] [expr {$x + 3.18}] [expr {$y + 2.555}]
}

# landing of a bit line on its rail or bar
proc land {x target rail} {
    rect metal4 [expr {min($x, $target) - 0.25}] [expr {$rail + 0.25}] [expr {max($x, $target) + 0.25}] [expr {$rail + 0.75}]
    cut via3 $target [expr {$rail + 0.5}] 0.32
    rect metal3 [expr {$target - 0.25}] [expr {$rail - 0.2}] [expr {$target + 0.25}] [expr {$rail + 0.75}]
    cut via2 $target $rail 0.28
}

proc riser {x y rail} {
    cut via2 $x $y 0.28
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $rail) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $rail) + 0.2}]
    cut via2 $x $rail 0.28
}

# five 4 um fingers, an odd count so that both sides get the same diffusion;
# even strips go to the TP side (bar above the centre), odd strips to the TN side
proc switch_unit {cell x y} {
    place $cell $x $y 0

    # gate loop inside the guard ring
    rect metal1 [expr {$x - 1.62}] [expr {$y + 2.16}] [expr {$x + 1.62}] [expr {$y + 2.39}]
    rect metal1 [expr {$x - 1.62}] [expr {$y - 2.39}] [expr {$x + 1.62}] [expr {$y - 2.16}]
    rect metal1 [expr {$x - 1.62}] [expr {$y - 2.39}] [expr {$x - 1.47}] [expr {$y + 2.39}]
    rect metal1 [expr {$x + 1.47}] [expr {$y - 2.39}] [expr {$x + 1.62}] [expr {$y + 2.39}]

    # source and drain bars
    foreach strip {0 1 2 3 4 5} {
        set strip_x [expr {$x - 1.2 + 0.48 * $strip}]
        set strip_y [expr {$strip % 2 ? $y - 1.0 : $y + 1.0}]
        rect metal1 [expr {$strip_x - 0.13}] [expr {$strip_y - 0.16}] [expr {$strip_x + 0.13}] [expr {$strip_y + 0.16}]
        cut via1 $strip_x $strip_y 0.26
    }
    rect metal2 [expr {$x - 1.36}] [expr {$y + 0.8}] [expr {$x + 0.88}] [expr {$y + 1.2}]
    rect metal2 [expr {$x - 0.88}] [expr {$y - 1.2}] [expr {$x + 1.36}] [expr {$y - 0.8}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# devices
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5.5 l 5.5]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 5]
set pulldown [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]
set pullup [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35]

load raiband_bank
box values 0 0 0 0

# unit array, columns counted from the axis and rows from the south
set column_x {5.285 12.885 20.485 28.085}
set row_y {0 6.5 13 19.5}
set dummy_x 36.685
set bottom_y -8.2
set top_y 27.7
set ring_bottom [expr {$bottom_y - 3.6}]
set north [expr {$top_y + 3.5}]

# the bit of every unit, as column, row and bit; tie is the spare slot, shorted to its own tank node
set units {
    {0 0 0} {0 1 1} {0 2 1} {0 3 tie}
    {1 0 2} {1 1 2} {1 2 2} {1 3 2}
    {2 0 3} {2 1 3} {2 2 3} {2 3 3}
    {3 0 3} {3 1 3} {3 2 3} {3 3 3}
}

# bit line in each column's gap between plate and strip, and the one down the axis
set gap_bit {1 2 3 3}
set axis_bit 0

foreach unit $units {
    lassign $unit column row bit
    set bit_at($column,$row) $bit
}

# rows under the array
set pullup_y [expr {$ring_bottom - 2.2}]
set pulldown_y [expr {$pullup_y - 2.75}]
set drain_y [expr {$pullup_y - 1.49}]
set pull_vss_y [expr {$pulldown_y - 1.45}]
set code_y {}
foreach bit {0 1 2 3} {
    lappend code_y [expr {$pull_vss_y - 0.8 - 0.9 * $bit}]
}
set rail_y [dict create]
set y [expr {[lindex $code_y 3] - 1.1}]
foreach bit {1 2 3} {
    foreach side {-1 1} {
        dict set rail_y $side,$bit $y
        set y [expr {$y - 1.2}]
    }
}
set switch_y [expr {$y - 0.6}]
set south [expr {$switch_y - 3.8}]

# bit 0 has no rail. Its switch sits between its own pull cells right under the array, and its bars
# are the bit nodes, because every femtofarad on a one-unit node shows in its weight.
set bit0_y [expr {$drain_y - 1.0}]
foreach side {-1 1} {
    dict set rail_y $side,0 [expr {$bit0_y - $side * 1.0}]
}

# switch row under the rails, with the axis slot free
set switch_bits {3 3 3 3 2 2 1 {} 1 2 2 3 3 3 3}
set switch_pitch 3.54

foreach side {-1 1} {
    foreach bit {0 1 2 3} {
        set reach($side,$bit) {}
        set line_x($side,$bit) {}
    }
}
foreach bit {0 1 2 3} {
    set code_reach($bit) {}
}

# capacitor array, one half for each side
foreach side {-1 1} {
    foreach column {0 1 2 3} {
        foreach row {0 1 2 3} {
            place $mim [expr {$side * [lindex $column_x $column]}] [lindex $row_y $row] [orient $side]
        }
    }

    # The bottom plates form one sheet that reaches 1 um past the outer plates, so that the
    # units at the edge see the same fringe to their bottom plate as the inner ones.
    side_rect $side metal3 [expr {[lindex $column_x 0] - 4.48}] [expr {[lindex $row_y 0] - 3.75}] \
        [expr {[lindex $column_x 3] + 3.68}] [expr {[lindex $row_y 3] + 3.75}]

    # dummy ring on VSS, 1.34 um clear of the active plates (capm.11)
    foreach x [concat $column_x $dummy_x] {
        place $mim [expr {$side * $x}] $bottom_y [orient $side]
        place $mim [expr {$side * $x}] $top_y [orient $side]
        short_in_gap $side $x $top_y
    }
    foreach y $row_y {
        place $mim [expr {$side * $dummy_x}] $y [orient $side]
        short_in_gap $side $dummy_x $y
    }
    short_in_gap $side $dummy_x $bottom_y
    side_rect $side metal3 [expr {[lindex $column_x 0] - 3.68}] $ring_bottom [expr {$dummy_x + 3.68}] [expr {$bottom_y + 2.95}]
    side_rect $side metal3 [expr {[lindex $column_x 0] - 3.68}] [expr {$top_y - 2.95}] [expr {$dummy_x + 3.68}] [expr {$top_y + 2.95}]
    side_rect $side metal3 [expr {$dummy_x - 3.68}] $ring_bottom [expr {$dummy_x + 3.68}] [expr {$top_y + 2.95}]

    # bit lines pass the bottom dummies in their gaps, so those are shorted under the plate
    foreach x $column_x {
        side_rect $side metal4 [expr {$x - 1.6}] [expr {$bottom_y - 3.45}] [expr {$x - 0.4}] [expr {$bottom_y - 2.5}]
        side_rect $side via3 [expr {$x - 1.16}] [expr {$bottom_y - 3.39}] [expr {$x - 0.84}] [expr {$bottom_y - 3.07}]
    }

    # each top plate to its bit, by a strap to the unit below of the same bit or else onto the bit line
    foreach column {0 1 2 3} {
        set gap_top($column) {}
    }
    set axis_top {}
    foreach unit $units {
        lassign $unit column row bit
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        set below [expr {$row - 1}]
        if {$bit eq "tie"} {
            short_in_gap $side $x $y
        } elseif {[info exists bit_at($column,$below)] && $bit_at($column,$below) eq $bit} {
            side_rect $side metal4 [expr {$x - 1.03}] [expr {$y - 4.0}] [expr {$x - 0.43}] [expr {$y - 2.5}]
        } elseif {$bit eq [lindex $gap_bit $column]} {
            side_rect $side metal4 [expr {$x + 1.8}] [expr {$y - 2.555}] [expr {$x + 2.65}] [expr {$y - 1.555}]
            lappend gap_top($column) [expr {$y - 1.555}]
        } elseif {$column == 0 && $bit eq $axis_bit} {
            side_rect $side metal4 1.1 [expr {$y - 2.555}] 2.05 [expr {$y - 1.555}]
            lappend axis_top [expr {$y - 1.555}]
        } else {
            error "unit $column $row has no bit line for bit $bit"
        }
    }

    # bit lines
    foreach column {0 1 2 3} {
        if {$gap_top($column) eq {}} continue
        set bit [lindex $gap_bit $column]
        set x [expr {[lindex $column_x $column] + 2.5}]
        set rail [dict get $rail_y $side,$bit]
        side_rect $side metal4 [expr {$x - 0.15}] [expr {$rail + 0.25}] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$gap_top($column)]
        lappend line_x($side,$bit) [expr {$side * $x}]
    }
    if {$axis_top ne {}} {
        set rail [dict get $rail_y $side,$axis_bit]
        side_rect $side metal4 1.1 [expr {$rail + 0.25}] 1.4 [tcl::mathfunc::max {*}$axis_top]
        lappend line_x($side,$axis_bit) [expr {$side * 1.25}]
    }

    # tank node up to met5 through the tied slot
    set x [expr {[lindex $column_x 0] - 0.73}]
    set y [lindex $row_y 3]
    side_rect $side via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    side_rect $side metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] $north
}

# Pull cells, an lvt pfet to VOFF over an nfet to VSS on each bit node. The risers of bits 1 to 3
# drop between the risers of the switch row, at the x given here; bit 0 drains onto its bars.
set pull_x {3.075 5.31 8.85 12.39}
foreach bit {0 1 2 3} {
    foreach side {-1 1} {
        set inward [expr {-$side}]
        set riser_x [expr {$side * [lindex $pull_x $bit]}]
        set x [expr {$riser_x - $inward * 0.425}]
        place $pullup $x $pullup_y [orient $side]
        place $pulldown $x $pulldown_y [orient $side]

        # gate
        rect metal1 [expr {$x - 0.155}] [expr {$pulldown_y + 0.37}] [expr {$x + 0.155}] [expr {$pullup_y - 0.415}]
        rect metal1 [expr {$x - 0.155}] [expr {$pullup_y + 0.415}] [expr {$x + 0.155}] [expr {$pullup_y + 0.75}]
        set code [lindex $code_y $bit]
        rect metal1 [expr {$x - 0.145}] [expr {$code - 0.23}] [expr {$x + 0.145}] [expr {$pulldown_y - 0.37}]
        cut via1 $x $code 0.26
        lappend code_reach($bit) $x

        # drains
        rect metal1 [expr {$x + $inward * 0.295}] [expr {$pulldown_y - 0.21}] [expr {$x + $inward * 0.435}] [expr {$pullup_y + 0.21}]
        rect metal1 [expr {$riser_x - 0.13}] [expr {$drain_y - 0.16}] [expr {$riser_x + 0.13}] [expr {$drain_y + 0.16}]
        cut via1 $riser_x $drain_y 0.26
        if {$bit == 0} {
            set bar [dict get $rail_y $side,0]
            rect metal2 [expr {$riser_x - 0.2}] [expr {min($drain_y, $bar) - 0.2}] [expr {$riser_x + 0.2}] [expr {$drain_y + 0.2}]
            rect metal2 $riser_x [expr {$bar - 0.2}] [expr {$side * 1.2}] [expr {$bar + 0.2}]
        } else {
            rect metal2 [expr {$riser_x - 0.2}] [expr {$drain_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$drain_y + 0.645}]
            riser $riser_x [expr {$drain_y + 0.46}] [dict get $rail_y $side,$bit]
            lappend reach($side,$bit) $riser_x
        }

        # pfet source to VOFF, its well ring to VDD
        rect metal1 [expr {$x - $inward * 0.525}] [expr {$pullup_y - 0.21}] [expr {$x - $inward * 0.205}] [expr {$pullup_y + 0.21}]
        cut via1 [expr {$x - $inward * 0.365}] $pullup_y 0.26
        rect mcon [expr {$x - $inward * 0.8}] [expr {$pullup_y + 0.955}] [expr {$x - $inward * 0.63}] [expr {$pullup_y + 1.125}]
        rect metal1 [expr {$x - $inward * 0.9}] [expr {$pullup_y + 0.88}] [expr {$x - $inward * 0.53}] [expr {$pullup_y + 1.2}]
        cut via1 [expr {$x - $inward * 0.715}] [expr {$pullup_y + 1.04}] 0.26

        # nfet source tied to its ring, the ring to VSS
        rect locali [expr {$x - $inward * 0.875}] [expr {$pulldown_y - 0.085}] [expr {$x - $inward * 0.135}] [expr {$pulldown_y + 0.085}]
        rect mcon [expr {$x - $inward * 0.6}] [expr {$pulldown_y - 1.08}] [expr {$x - $inward * 0.43}] [expr {$pulldown_y - 0.91}]
        rect metal1 [expr {$x - $inward * 0.69}] [expr {$pull_vss_y - 0.16}] [expr {$x - $inward * 0.34}] [expr {$pulldown_y - 0.85}]
        cut via1 [expr {$x - $inward * 0.515}] $pull_vss_y 0.26
    }
}
set pull_edge [expr {[lindex $pull_x 3] + 0.425}]
foreach side {-1 1} {
    side_rect $side nwell [expr {[lindex $pull_x 0] + 0.425 - 1.155}] [expr {$pullup_y - 1.305}] \
        [expr {$pull_edge + 1.155}] [expr {$pullup_y + 1.305}]
}

# bit 0 switch, its guard ring joined to the rings of its pull-downs
switch_unit $switch 0 $bit0_y
rect metal1 -0.15 [expr {[lindex $code_y 0] - 0.23}] 0.15 [expr {$bit0_y - 2.16}]
cut via1 0 [lindex $code_y 0] 0.26
lappend code_reach(0) 0
foreach side {-1 1} {
    side_rect $side locali 1.8 [expr {$pulldown_y - 0.15}] [expr {[lindex $pull_x 0] - 0.375}] [expr {$pulldown_y + 0.15}]
}

# switch row
set index 0
foreach bit $switch_bits {
    set x [expr {($index - 7) * $switch_pitch}]
    incr index
    if {$bit eq {}} continue
    switch_unit $switch $x $switch_y
    set code [lindex $code_y $bit]
    rect metal1 [expr {$x - 0.15}] [expr {$switch_y + 2.16}] [expr {$x + 0.15}] [expr {$code + 0.23}]
    cut via1 $x $code 0.26
    lappend code_reach($bit) $x

    # risers 2 um apart, so that the two sides of a switch couple little
    foreach side {-1 1} {
        set riser_x [expr {$x + $side * 1.0}]
        riser $riser_x [expr {$switch_y - $side * 1.0}] [dict get $rail_y $side,$bit]
        lappend reach($side,$bit) $riser_x
    }
}

# bit lines land on a riser or bar of their own net where one is within 1 um, to keep met3 spacing
foreach side {-1 1} {
    foreach bit {0 1 2 3} {
        foreach x $line_x($side,$bit) {
            set target $x
            foreach candidate [concat $reach($side,$bit) [expr {$side * 1.0}]] {
                if {abs($candidate - $x) < 1.0} {
                    set target $candidate
                }
            }
            land $x $target [dict get $rail_y $side,$bit]
            lappend reach($side,$bit) $x
        }
    }
}

# ports at the south edge, codes on the west and supplies on the east
set port_x {CODE0 -32.0 CODE1 -32.8 CODE2 -33.6 CODE3 -34.4 VOFF 32.0 VDD 32.8}
foreach bit {0 1 2 3} {
    set x [dict get $port_x CODE$bit]
    set code [lindex $code_y $bit]
    cut via2 $x $code 0.28
    rect metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$code + 0.2}]
    lappend code_reach($bit) $x
}
set x [dict get $port_x VOFF]
rect metal2 [expr {-$pull_edge - 0.8}] [expr {$pullup_y - 0.2}] [expr {$x + 0.3}] [expr {$pullup_y + 0.2}]
cut via2 $x $pullup_y 0.28
rect metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$pullup_y + 0.2}]
set x [dict get $port_x VDD]
set vdd_y [expr {$pullup_y + 1.04}]
rect metal2 [expr {-$pull_edge - 1.0}] [expr {$vdd_y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_y + 0.2}]
rect metal2 [expr {$x - 0.2}] [expr {$pullup_y - 1.2}] [expr {$x + 0.2}] [expr {$vdd_y + 0.2}]
cut via2 $x [expr {$pullup_y - 1.0}] 0.28
rect metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$pullup_y - 0.8}]

# rails and code lines
foreach side {-1 1} {
    foreach bit {1 2 3} {
        set y [dict get $rail_y $side,$bit]
        set xs $reach($side,$bit)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }
}
foreach bit {0 1 2 3} {
    set y [lindex $code_y $bit]
    rect metal2 [expr {[tcl::mathfunc::min {*}$code_reach($bit)] - 0.3}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$code_reach($bit)] + 0.3}] [expr {$y + 0.2}]
}

# VSS bus with the switch row's ring, the pull-downs and the dummy ring
set ring_x [expr {$dummy_x + 3.68}]
set tie_x [expr {7 * $switch_pitch + 2.2}]
rect metal1 [expr {-$ring_x}] $south $ring_x [expr {$south + 0.7}]
rect metal2 [expr {-$tie_x - 0.2}] [expr {$pull_vss_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$pull_vss_y + 0.2}]
foreach side {-1 1} {
    side_rect $side locali [expr {$tie_x - 0.55}] [expr {$switch_y - 0.3}] [expr {$tie_x + 0.3}] [expr {$switch_y + 0.3}]
    side_rect $side mcon [expr {$tie_x - 0.085}] [expr {$switch_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$switch_y + 0.085}]
    side_rect $side metal1 [expr {$tie_x - 0.2}] $south [expr {$tie_x + 0.2}] [expr {$pull_vss_y + 0.2}]
    side_rect $side via1 [expr {$tie_x - 0.13}] [expr {$pull_vss_y - 0.13}] [expr {$tie_x + 0.13}] [expr {$pull_vss_y + 0.13}]

    side_rect $side metal3 [expr {$dummy_x - 0.5}] [expr {$south + 1.6}] [expr {$dummy_x + 0.5}] $ring_bottom
    side_rect $side via2 [expr {$dummy_x - 0.14}] [expr {$south + 1.74}] [expr {$dummy_x + 0.14}] [expr {$south + 2.02}]
    side_rect $side metal2 [expr {$dummy_x - 0.3}] [expr {$south + 0.2}] [expr {$dummy_x + 0.3}] [expr {$south + 2.1}]
    side_rect $side via1 [expr {$dummy_x - 0.13}] [expr {$south + 0.22}] [expr {$dummy_x + 0.13}] [expr {$south + 0.48}]
}

# ports in the schematic's order
set tank_x [expr {[lindex $column_x 0] - 0.73}]
pin TP 1 metal5 [expr {-$tank_x - 1.0}] [expr {$north - 1.0}] [expr {-$tank_x + 1.0}] $north
pin TN 2 metal5 [expr {$tank_x - 1.0}] [expr {$north - 1.0}] [expr {$tank_x + 1.0}] $north
set index 3
foreach name {CODE0 CODE1 CODE2 CODE3 VOFF VDD} {
    set x [dict get $port_x $name]
    pin $name $index metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.5}]
    incr index
}
pin VSS 9 metal1 -0.5 $south 0.5 [expr {$south + 0.7}]

gds write $out/raiband_bank.gds
quit -noprompt
