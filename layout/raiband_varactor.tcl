set name raiband_varactor
cellname create $name
load $name

source [file join [file dirname [info script]] draw.tcl]

# devices
set varactor [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 38 guard 0]
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 36.6 l 36.6]
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 7.5]
load $name

set pitch 0.79
set upper 10.65
set lower 3.95
set resistor_y 8.5

# the east half is the mirror image of the west half
foreach {side sign} {P -1 N 1} {
    set centre [expr {21.0 * $sign}]

    # varactors: two rows of 36 fingers with a dummy at each end
    # gates are contacted at both ends to quarter the poly resistance in series with the tank
    # the bars stay on m1 alone, as an m2 strap along them added 12 fF from GP to VTUNE
    place $varactor var${side}0 $centre $upper
    place $varactor var${side}1 $centre $lower
    foreach y [list $upper $lower] {
        foreach direction {1 -1} {
            set near [expr {$y + 2.705 * $direction}]
            set far [expr {$y + 3.095 * $direction}]
            set contact [expr {$y + 2.9 * $direction}]
            rect m1 [expr {$centre - 14.055}] [expr {$y + 2.735 * $direction}] [expr {$centre + 14.055}] [expr {$y + 2.935 * $direction}]
            rect m1 [expr {$centre - 0.4}] $near [expr {$centre + 0.4}] $far
            rect m2 [expr {$centre - 0.4}] $near [expr {$centre + 0.4}] $far
            via via1 $centre $contact 0.26 0.26
            via via2 $centre $contact 0.28 0.28

            # dummy gates tied to the outer diffusion
            foreach end {-1 1} {
                set outer [expr {$centre + 15.125 * $end}]
                rect m1 $outer [expr {$y + 2.3 * $direction}] [expr {$centre + 14.385 * $end}] [expr {$y + 2.935 * $direction}]
                rect m1 $outer [expr {$y + 2.3 * $direction}] [expr {$centre + 14.105 * $end}] [expr {$y + 2.5 * $direction}]
            }
        }

        # source, drain and well straps over the fingers, out to the ring
        foreach offset {1.2 -1.2} {
            rect m2 [expr {$centre - 15.8}] [expr {$y + $offset - 0.6}] [expr {$centre + 15.8}] [expr {$y + $offset + 0.6}]
            for {set diffusion 0} {$diffusion <= 38} {incr diffusion} {
                via via1 [expr {$centre + ($diffusion - 19) * $pitch}] [expr {$y + $offset}] 0.26 1.0
            }
            via via1 [expr {$centre - 15.6}] [expr {$y + $offset}] 0.26 1.0
            via via1 [expr {$centre + 15.6}] [expr {$y + $offset}] 0.26 1.0
        }
    }

    # well ties around each row
    set left [expr {$centre - 15.6}]
    set right [expr {$centre + 15.6}]
    set bottom [expr {$lower - 3.35}]
    set middle [expr {$lower + 3.35}]
    set top [expr {$upper + 3.35}]
    foreach y [list $bottom $middle $top] {
        tap_side nsc nsd $left $y $right $y
    }
    tap_side nsc nsd $left $bottom $left $top
    tap_side nsc nsd $right $bottom $right $top
    rect nwell [expr {$centre - 16.0}] 0.2 [expr {$centre + 16.0}] 14.4

    # gate spine up the middle of the array to the top plate
    rect m3 [expr {$centre - 0.5}] [expr {$lower - 3.095}] [expr {$centre + 0.5}] 15.3
    via via3 $centre 14.9 0.32 0.6
    rect m4 [expr {$centre - 0.5}] 14.5 [expr {$centre + 0.5}] 17.2

    # coupling capacitor, bottom plate contact on the outer edge
    if {$sign < 0} {
        place $coupling c$side -21.73 35.0 h
    } else {
        place $coupling c$side 21.73 35.0
    }
    rect m4 [expr {40.1 * $sign}] 53.0 [expr {41.3 * $sign}] 55.9
    via via4 [expr {40.7 * $sign}] 55.0 1.18 1.18

    # gate bias resistor beside the axis, gate end up
    place $bias r$side [expr {1.8 * $sign}] $resistor_y
    set inner [expr {$centre - 13.85 * $sign}]
    rect m1 [expr {$inner - 0.205}] [expr {$upper + 2.705}] [expr {$inner + 0.205}] [expr {$upper + 3.095}]
    via via1 $inner [expr {$upper + 2.9}] 0.26 0.26
    rect m2 [expr {$inner + 0.205 * $sign}] [expr {$upper + 2.705}] [expr {1.3 * $sign}] [expr {$upper + 3.095}]
    via via1 [expr {1.8 * $sign}] [expr {$upper + 2.9}] 0.8 0.26
}

# the two halves share their well straps across the axis
foreach y [list $upper $lower] {
    foreach offset {1.2 -1.2} {
        rect m2 -5.2 [expr {$y + $offset - 0.6}] 5.2 [expr {$y + $offset + 0.6}]
    }
}

# VVAR joins the lower resistor ends on the axis
rect m1 -2.455 [expr {$resistor_y - 5.8}] 2.455 [expr {$resistor_y - 5.0}]
rect m1 -0.3 0 0.3 [expr {$resistor_y - 5.0}]

# substrate ties of the resistors, joined below the VVAR crossing
foreach sign {-1 1} {
    set x [expr {3.07 * $sign}]
    rect m1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] [expr {$resistor_y + 6.3}]
    box [expr {$x - 0.085}]um [expr {$resistor_y - 6.3}]um [expr {$x + 0.085}]um [expr {$resistor_y + 6.3}]um
    paint mcon
    via via1 $x 0.8 0.26 0.5
}
rect m2 -3.2 0.55 3.2 1.05

# ports, in the schematic's order
pin TP 1 m5 -41.5 53.9 -39.9 56.5
pin TN 2 m5 39.9 53.9 41.5 56.5
pin VTUNE 3 m2 -41.5 [expr {$lower - 1.8}] -36.8 [expr {$lower - 0.6}]
pin VVAR 4 m1 -0.3 0 0.3 0.4
pin VSS 5 m1 -3.185 0 -2.955 0.5

select top cell
file mkdir build/layout
gds write build/layout/$name.gds
quit -noprompt
