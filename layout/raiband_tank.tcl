set name raiband_tank
cellname create $name
load $name

source [file join [file dirname [info script]] draw.tcl]

proc tap_ring {contact diffusion x1 y1 x2 y2} {
    tap_side $contact $diffusion $x1 $y1 $x2 $y1
    tap_side $contact $diffusion $x1 $y2 $x2 $y2
    tap_side $contact $diffusion $x1 $y1 $x1 $y2
    tap_side $contact $diffusion $x2 $y1 $x2 $y2
}

# devices
set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 18 guard 0]
set tail_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 34 guard 0 topc 0 botc 1]
set tail_down [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 34 guard 0 topc 1 botc 0]
set mim_size 6.9
set fixed [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_size l $mim_size]
load $name

# pair: two rows of 8 units of two fingers, A drains TP and B drains TN
set pitch 0.48
set pair_rows {{24.2 {A B B A A B B A}} {18.2 {B A A B B A A B}}}
set top_of_row 24.2
set bottom_of_row 18.2

# each channel between rows holds a TP gate bus above a TN gate bus
proc gate_buses {y_upper y_lower} {
    rect m2 -5.9 $y_upper 4.3 [expr {$y_upper + 0.4}]
    rect m2 -4.3 $y_lower 5.9 [expr {$y_lower + 0.4}]
}
gate_buses [expr {$top_of_row + 3.05}] [expr {$top_of_row + 2.45}]
gate_buses [expr {$top_of_row - 2.95}] [expr {$top_of_row - 3.55}]
gate_buses [expr {$bottom_of_row - 2.95}] [expr {$bottom_of_row - 3.55}]

proc gate_stub {x pad_y bus_low} {
    if {$bus_low > $pad_y} {
        rect m1 [expr {$x - 0.145}] $pad_y [expr {$x + 0.145}] [expr {$bus_low + 0.4}]
    } else {
        rect m1 [expr {$x - 0.145}] $bus_low [expr {$x + 0.145}] $pad_y
    }
    via via1 $x [expr {$bus_low + 0.2}] 0.26 0.26
}

set index 0
foreach row $pair_rows {
    lassign $row y units
    place $pair pair$index 0 $y
    incr index

    # drain and source straps over the fingers
    rect m2 -5.9 [expr {$y + 0.9}] 4.3 [expr {$y + 1.5}]
    rect m2 -4.3 [expr {$y - 1.5}] 5.9 [expr {$y - 0.9}]
    rect m2 -5.1 [expr {$y - 0.3}] 5.1 [expr {$y + 0.3}]
    foreach diffusion {0 1 3 5 7 9 11 13 15 17 18} {
        via via1 [expr {($diffusion - 9) * $pitch}] $y 0.26 0.4
    }

    set unit 1
    foreach side $units {
        set drain_x [expr {(2 * $unit - 9) * $pitch}]
        set top_x [expr {(2 * $unit - 9.5) * $pitch}]
        set bottom_x [expr {(2 * $unit - 8.5) * $pitch}]
        if {$side eq "A"} {
            via via1 $drain_x [expr {$y + 1.2}] 0.26 0.4
            set top_bus [expr {$y + 2.45}]
            set bottom_bus [expr {$y - 3.55}]
        } else {
            via via1 $drain_x [expr {$y - 1.2}] 0.26 0.4
            set top_bus [expr {$y + 3.05}]
            set bottom_bus [expr {$y - 2.95}]
        }
        gate_stub $top_x [expr {$y + 2.16}] $top_bus
        gate_stub $bottom_x [expr {$y - 2.16}] $bottom_bus
        incr unit
    }

    # dummy fingers at both ends, gate tied to the outer source
    rect m1 -4.435 [expr {$y - 2.2}] -3.725 [expr {$y - 1.9}]
    rect m1 3.725 [expr {$y + 1.9}] 4.435 [expr {$y + 2.2}]

    via via1 -4.95 $y 0.26 0.4
    via via1 4.95 $y 0.26 0.4
}

tap_ring psc psd -4.95 [expr {$bottom_of_row - 3.9}] 4.95 [expr {$top_of_row + 3.9}]

# TP gathers on the west column, TN on the east, both on m3
rect m3 -5.9 [expr {$bottom_of_row - 3.55}] -5.3 28.25
rect m3 5.3 [expr {$bottom_of_row - 3.55}] 5.9 28.25
foreach y [list [expr {$top_of_row + 3.25}] [expr {$top_of_row + 1.2}] [expr {$top_of_row - 2.75}] \
        [expr {$bottom_of_row + 1.2}] [expr {$bottom_of_row - 2.75}]] {
    via via2 -5.6 $y 0.28 0.28
}
foreach y [list [expr {$top_of_row + 2.65}] [expr {$top_of_row - 1.2}] [expr {$top_of_row - 3.35}] \
        [expr {$bottom_of_row - 1.2}] [expr {$bottom_of_row - 3.35}]] {
    via via2 5.6 $y 0.28 0.28
}

# fixed capacitors, mirrored so that each side sees one top and one bottom plate; the corner
# nearest the pair stays put whatever their size, so the wiring below them does not move
set mim_bottom 29.7
set mim_x [expr {1.93 + $mim_size / 2.0}]
set mim_y [expr {$mim_bottom + $mim_size / 2.0}]
place $fixed c1 -$mim_x $mim_y
place $fixed c2 $mim_x $mim_y h

# top plates down to the columns and up to the north edge
foreach {x sign} {-5.6 -1 5.6 1} {
    rect m4 [expr {$x - 0.3}] 27.75 [expr {$x + 0.3}] 30.0
    via via3 $x 28.0 0.32 0.32
    rect m4 [expr {7.0 * $sign - 0.7}] [expr {$mim_bottom + $mim_size - 0.5}] [expr {7.0 * $sign + 0.7}] 40.3
    via via4 [expr {7.0 * $sign}] 39.5 1.18 1.18
}

# bottom plates cross over through the pair's top gate buses
rect m3 -3.2 [expr {$top_of_row + 2.45}] -2.4 29.6
via via2 -2.8 [expr {$top_of_row + 2.65}] 0.28 0.28
rect m3 2.4 [expr {$top_of_row + 3.05}] 3.2 29.6
via via2 2.8 [expr {$top_of_row + 3.25}] 0.28 0.28

# tail: two rows of 32 fingers with a dummy at each end, gates meeting in the channel between
set tail_pitch 0.79
set upper 9.7
set lower 3.5
# one-sided gate contacts shift the generator's diffusion by 0.18 from its origin
place $tail_up tail0 0 [expr {$upper - 0.18}]
place $tail_down tail1 0 [expr {$lower + 0.18}]

rect m1 -12.475 6.205 12.475 6.995
foreach sign {-1 1} {
    rect m1 [expr {$sign * 13.545}] 6.765 [expr {$sign * 12.805}] 7.4
    rect m1 [expr {$sign * 13.545}] 7.2 [expr {$sign * 12.525}] 7.4
    rect m1 [expr {$sign * 13.545}] 5.8 [expr {$sign * 12.805}] 6.435
    rect m1 [expr {$sign * 13.545}] 5.8 [expr {$sign * 12.525}] 6.0
}

foreach y [list $upper $lower] {
    rect m2 -12.0 [expr {$y + 0.6}] 12.0 [expr {$y + 1.8}]
    rect m2 -14.25 [expr {$y - 1.8}] 14.25 [expr {$y - 0.6}]
    for {set diffusion 0} {$diffusion <= 34} {incr diffusion} {
        set x [expr {($diffusion - 17) * $tail_pitch}]
        if {$diffusion % 2 == 0 && $diffusion > 0 && $diffusion < 34} {
            via via1 $x [expr {$y + 1.2}] 0.26 1.0
        } else {
            via via1 $x [expr {$y - 1.2}] 0.26 1.0
        }
    }
    via via1 -14.0 [expr {$y - 1.2}] 0.26 1.0
    via via1 14.0 [expr {$y - 1.2}] 0.26 1.0
}
tap_ring nsc nsd -14.0 0.5 14.0 12.7
rect nwell -14.4 0.1 14.4 13.1

# VDD rail at the south edge, tied to both tail rows at the ends
rect m2 -14.25 0.0 -13.75 [expr {$upper - 0.6}]
rect m2 13.75 0.0 14.25 [expr {$upper - 0.6}]
via via1 -13.0 0.5 1.0 0.26
via via1 13.0 0.5 1.0 0.26

# centre tap from the tail up to m5 on the axis
rect m3 -0.4 [expr {$lower + 0.6}] 0.4 [expr {$upper + 1.8}]
via via2 0 [expr {$lower + 1.2}] 0.28 0.8
via via2 0 [expr {$upper + 1.2}] 0.28 0.8
rect m4 -0.8 [expr {$upper + 0.4}] 0.8 [expr {$upper + 2.0}]
via via3 0 [expr {$upper + 1.2}] 0.32 0.8
via via4 0 [expr {$upper + 1.2}] 1.18 1.18

# PBIAS leaves west on m3
via via1 -12.2 6.6 0.26 0.26
rect m2 -12.4 6.4 -12.0 6.8
via via2 -12.2 6.6 0.28 0.28
rect m3 -14.4 6.4 -11.9 6.8

# ports, in the schematic's order
pin VDD 1 m2 -14.25 0.0 14.25 0.8
pin VSS 2 m2 -14.4 [expr {$top_of_row - 0.3}] -5.1 [expr {$top_of_row + 0.3}]
pin TP 3 m5 -7.8 37.9 -6.2 40.5
pin TN 4 m5 6.2 37.9 7.8 40.5
pin CT 5 m5 -0.8 [expr {$upper + 0.4}] 0.8 40.5
pin PBIAS 6 m3 -14.4 6.4 -13.5 6.8

select top cell
file mkdir build/layout
gds write build/layout/$name.gds
quit -noprompt
