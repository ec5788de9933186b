units internal
snap internal
drc off
load raiband_bias
box values 0 0 0 0

# geometry helpers, all in um
proc grid {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc on_grid {x} { return [expr {round($x * 200.0) / 200.0}] }

# centres are snapped first, so a pad keeps its exact size
proc pad {layer x y halfwidth halfheight} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

# metal pads first, then the cuts
proc stack {x y low high} {
    set metals {{} {m1 0.13 0.18} {m2 0.14 0.19} {m3 0.165 0.37} {m4 0.165 0.165}}
    set cuts {{} {via1 0.13} {via2 0.14} {via3 0.16}}
    for {set level $low} {$level <= $high} {incr level} {
        lassign [lindex $metals $level] layer halfwidth halfheight
        pad $layer $x $y $halfwidth $halfheight
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $cuts $level] type half
        pad $type $x $y $half $half
    }
}

proc place {instance cell x y} {
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $instance
}

set cells [dict create]
proc device {generator args} {
    global cells
    set key [list $generator {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$generator {*}$args]
    }
    return [dict get $cells $key]
}

# pins waiting for their channel: net x y
set pins {}
proc pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# transistor with gate exit on the west, drain at its first strip and source on the east
proc mos {name model w l nf cx cy drain gate source} {
    set cell [device $model w $w l $l nf $nf m 1 guard 0 topc 1 botc 1]
    place $name $cell $cx $cy

    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set gate_x [expr {$first - 0.9}]
    set source_x [expr {$last + 0.9}]
    if {[string match *pfet* $model]} {
        set gate_y [expr {$cy + $half + 0.32}]
    } else {
        set gate_y [expr {$cy + $half + 0.275}]
    }
    set drain_y [expr {$cy + $half - 0.18}]
    set source_y [expr {$cy - $half + 0.18}]

    # gate bar over the top poly contacts
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] \
        [expr {$last - $pitch / 2.0 + $pad_half}] [expr {$gate_y + 0.115}]
    stack $gate_x $gate_y 1 4
    pin $gate $gate_x $gate_y

    # the bottom contacts are joined too, as one of them alone is under the met1 area rule
    set bottom_y [expr {2 * $cy - $gate_y}]
    set bar_half [expr {max($pad_half, 0.3)}]
    rect m1 [expr {$first + $pitch / 2.0 - $bar_half}] [expr {$bottom_y - 0.115}] \
        [expr {$last - $pitch / 2.0 + $bar_half}] [expr {$bottom_y + 0.115}]

    # drains
    set last_drain $first
    for {set strip 0} {$strip <= $nf} {incr strip 2} {
        set x [expr {$first + $strip * $pitch}]
        stack $x $drain_y 1 2
        set last_drain $x
    }
    rect m2 [expr {$first - 0.14}] [expr {$drain_y - 0.19}] \
        [expr {$last_drain + 0.14}] [expr {$drain_y + 0.19}]
    stack $first $drain_y 2 4
    pin $drain $first $drain_y

    # sources
    if {$nf == 1} {
        stack $last $source_y 1 2
        rect m2 [expr {$last - 0.13}] [expr {$source_y - 0.19}] \
            [expr {$source_x + 0.14}] [expr {$source_y + 0.19}]
        stack $source_x $source_y 2 4
    } else {
        for {set strip 1} {$strip <= $nf} {incr strip 2} {
            stack [expr {$first + $strip * $pitch}] $source_y 1 3
        }
        rect m3 [expr {$first + $pitch - 0.165}] [expr {$source_y - 0.21}] \
            [expr {$source_x + 0.165}] [expr {$source_y + 0.21}]
        stack $source_x $source_y 3 4
    }
    pin $source $source_x $source_y
}

# capacitor array and the resistors under it, all reached from its north edge
proc capacitor {name w nx ny cx cy top_net bottom_net resistors} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $w nx $nx ny $ny]
    place $name $cell $cx $cy

    set pitch [expr {$w + 3.06}]
    set x0 [expr {$cx - ($nx - 1) * $pitch / 2.0}]
    if {$ny > 1} {
        set top_edge [expr {$cy + $ny * 13.3}]
        set strip_edge $top_edge
    } else {
        set top_edge [expr {$cy + $w / 2.0 - 0.195}]
        set strip_edge [expr {$cy + $w / 2.0 + 0.14}]
    }
    for {set column 0} {$column < $nx} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        pin $top_net [expr {$x - 0.73}] [expr {$top_edge - 0.2}]
        pin $bottom_net [expr {$x + $w / 2.0 + 0.67}] [expr {$strip_edge - 0.2}]
    }

    set exit_y [expr {$cy + $ny * 13.3 + 1.2}]
    foreach resistor $resistors {
        lassign $resistor rname model length segments offset first_net last_net
        set x [expr {$x0 + $offset}]
        set head [expr {$length / 2.0 + 1.0}]
        if {$segments == 1} {
            # one straight segment, its bottom end brought up beside it on met2
            place $rname [device $model l $length nx 1 m 1 guard 0] $x $cy
            stack $x [expr {$cy + $head}] 1 2
            stack $x [expr {$cy - $head}] 1 2
            rect m2 [expr {$x - 0.14}] [expr {$cy - $head - 0.19}] [expr {$x + 1.44}] [expr {$cy - $head + 0.19}]
            set ends [list $x [expr {$cy + $head}] [expr {$x + 1.3}] [expr {$cy - $head}]]
        } else {
            # chain with both ends at the top, so the segment count is even
            set rcell [device $model l $length nx $segments m 1 guard 0]
            place $rname $rcell [expr {$x + ($segments - 1) * 0.83 / 2.0}] $cy
            for {set k 0} {$k < $segments - 1} {incr k} {
                set y [expr {$k % 2 == 0 ? $cy - $head : $cy + $head}]
                rect m1 [expr {$x + $k * 0.83 - 0.125}] [expr {$y - 0.5}] \
                    [expr {$x + ($k + 1) * 0.83 + 0.125}] [expr {$y + 0.5}]
            }
            stack $x [expr {$cy + $head}] 1 2
            set last [expr {$x + ($segments - 1) * 0.83}]
            stack $last [expr {$cy + $head}] 1 2
            set ends [list $x [expr {$cy + $head}] $last [expr {$cy + $head}]]
        }
        foreach {end_x end_y} $ends net [list $first_net $last_net] {
            rect m2 [expr {$end_x - 0.14}] $end_y [expr {$end_x + 0.14}] $exit_y
            stack $end_x $exit_y 2 4
            pin $net $end_x $exit_y
        }
    }
}

set dummy_count 0
proc dummy {model w l rail} {
    global dummy_count
    incr dummy_count
    return [list mos MD$dummy_count $model $w $l 1 $rail $rail $rail]
}

proc half_heights {items} {
    set below 0
    set above 0
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                set half [expr {[lindex $item 3] / 2.0}]
                set below [expr {max($below, $half + 0.6)}]
                set above [expr {max($above, $half + 0.55)}]
            }
            cap {
                lassign $item - - w nx ny
                set half [expr {$ny > 1 ? $ny * 13.3 + 0.1 : $w / 2.0 + 0.2}]
                set below [expr {max($below, $half)}]
                set above [expr {max($above, $half + 1.8)}]
            }
        }
    }
    return [list $below $above]
}

# one row of devices on a shared centre line, with a tap strip below unless it holds capacitors only
set channels {}
proc row {kind bottom start items} {
    global pins channels
    set pins {}

    lassign [half_heights $items] below above
    set tap_y [expr {$bottom + 0.6}]
    set cy [expr {$bottom + 1.8 + $below}]
    set top [expr {$cy + $above}]

    # tall pfets need a second tap above them to stay within the latch-up distance
    set taps [list $tap_y]
    if {$kind eq "p" && $below > 7} {
        lappend taps [expr {$top + 0.4}]
        set top [expr {$top + 1.0}]
    }

    set x [expr {$start + 1.6}]
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item - name model w l nf drain gate source
                set span [expr {$nf * ($l + 0.29)}]
                set cx [expr {$x + 1.1 + $span / 2.0}]
                mos $name $model $w $l $nf $cx $cy $drain $gate $source
                set x [expr {$cx + $span / 2.0 + 1.4}]
            }
            cap {
                lassign $item - name w nx ny top_net bottom_net resistors
                set span [expr {$nx * ($w + 3.06) - 1.2}]
                set cx [expr {$x + 1.5 + $span / 2.0}]
                capacitor $name $w $nx $ny $cx $cy $top_net $bottom_net $resistors
                set x [expr {$cx + $span / 2.0 + 1.2}]
            }
        }
    }
    set right $x

    if {$kind ne "cap"} {
        if {$kind eq "p"} {
            rect nwell $start $bottom $right $top
            set diffusion nsd
            set contact nsc
            set rail VDD
        } else {
            set diffusion psd
            set contact psc
            set rail VSS
        }
        set west [expr {$start + 0.3}]
        set east [expr {$right - 0.3}]
        foreach y $taps {
            rect $diffusion $west [expr {$y - 0.25}] $east [expr {$y + 0.25}]
            rect li [expr {$west + 0.02}] [expr {$y - 0.085}] [expr {$east - 0.02}] [expr {$y + 0.085}]
            rect $contact [expr {$west + 0.1}] [expr {$y - 0.085}] [expr {$east - 0.1}] [expr {$y + 0.085}]
        }
        rect m1 [expr {$west + 0.14}] [expr {$tap_y - 0.145}] [expr {$east - 0.14}] [expr {$tap_y + 0.145}]
        rect mcon [expr {$west + 0.2}] [expr {$tap_y - 0.085}] [expr {$east - 0.2}] [expr {$tap_y + 0.085}]
        stack [expr {$start + 0.9}] $tap_y 1 4
        pin $rail [expr {$start + 0.9}] $tap_y
    }

    set nets {}
    foreach p $pins {
        if {[lsearch -exact $nets [lindex $p 0]] < 0} { lappend nets [lindex $p 0] }
    }

    # CT takes the lowest track with VSS above it, away from the M13 gate lines
    if {"CT" in $nets} {
        set nets [concat CT VSS [lsearch -all -inline -not -regexp $nets {^(CT|VSS)$}]]
    }
    set base [expr {$top + 1.0}]
    lappend channels [list $base $nets $pins]
    return [list [expr {$base + [llength $nets] * 0.8 + 0.6}] $right]
}

# nets reached from outside their own channel
proc trunk_nets {extra} {
    global channels
    set seen [dict create]
    foreach channel $channels {
        foreach net [lindex $channel 1] { dict incr seen $net }
    }
    foreach net $extra { dict incr seen $net 2 }
    set trunks {}
    dict for {net count} $seen {
        if {$count > 1} { lappend trunks $net }
    }
    return $trunks
}

# met3 tracks in each channel, met4 stubs from the pins, met2 trunks between the two stacks
set reach [dict create]
proc channels_draw {trunk_x} {
    global channels reach tracks
    foreach channel $channels {
        lassign $channel base nets channel_pins
        set index 0
        foreach net $nets {
            set y [expr {$base + $index * 0.8}]
            set xs {}
            foreach p $channel_pins {
                lassign $p pin_net x pin_y
                if {$pin_net ne $net} continue
                lappend xs $x
                rect m4 [expr {$x - 0.2}] [expr {min($pin_y - 0.165, $y - 0.2)}] \
                    [expr {$x + 0.2}] [expr {max($pin_y + 0.165, $y + 0.2)}]
                pad via3 $x $y 0.16 0.16
            }
            set west [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set east [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                set west [expr {min($west, $tx - 0.3)}]
                set east [expr {max($east, $tx + 0.3)}]
                pad via2 $tx $y 0.14 0.14
                if {[dict exists $reach $net]} {
                    lassign [dict get $reach $net] low high
                    dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
                } else {
                    dict set reach $net [list $y $y]
                }
            }
            rect m3 $west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
            box values [grid $west] [grid [expr {$y - 0.2}]] [grid [expr {$west + 0.4}]] [grid [expr {$y + 0.2}]]
            label $net c m3
            dict set tracks $net [list $west $east $y]
            incr index
        }
    }
}

set n sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set r141 sky130_fd_pr__res_high_po_1p41
set r035 sky130_fd_pr__res_high_po_0p35

# west stack, from south to north
# finger widths follow the row height, and every total is within 0.1% of the schematic's
set rows {}

# filter capacitors C8 and C3, R11 underneath, and C9 from M13's gate to VDD
lappend rows cap [list \
    [list cap C8 25 2 2 m13_quiet VSS {}] \
    [list cap C3 25 2 2 VOFF VSS [list [list R11 $r035 25 40 -10 VOFF voff_source]]] \
    [list cap C9 22.21 1 1 m13_quiet VDD {}] \
]

# vvar cascodes, the switches that bypass the filters, and the vvar_raw capacitor
lappend rows p [list \
    [list mos M42 $p 25 0.5 28 vvar_raw vvar_casg vvar_cas] \
    [list mos M48 $p 25 0.5 28 vvar_raw vvar_casg vvar_cas] \
    [list mos M43 $p 25 0.5 4 vvar_casg vvar_casg cas_top] \
    [list mos M52 $plvt 20 0.35 2 VVAR DONE vvar_raw] \
    [list mos M72 $plvt 20 0.35 1 VVAR done_n VVAR] \
    [list mos M55 $plvt 20 0.35 2 VOFF DONE voff_source] \
    [list mos M57a $p 20 0.15 1 PBIAS DONE pbias_source] \
    [list mos M57b $p 20 0.15 1 PBIAS DONE pbias_source] \
    [list cap C1 25 2 1 vvar_raw VSS {}] \
]

# vvar source with M41 between its two copies, and the vbuf capacitor
lappend rows p [list \
    [list mos M39 $p 25 1 28 vvar_cas vvar_mirror VDD] \
    [list mos M41 $p 24.29 1 7 vvar_mirror vvar_mirror VDD] \
    [list mos M47 $p 25 1 28 vvar_cas vvar_mirror VDD] \
    [list cap C2 25 1 1 VBUF VSS {}] \
]

# pmos cascodes, M7 and M8 interdigitated between dummies
lappend rows p [list \
    [dummy $p 10 0.5 VDD] \
    [list mos M7a $p 10 0.5 1 ncascode pcascode core_a_top] \
    [list mos M8a $p 10 0.5 1 pmirror pcascode core_b_top] \
    [list mos M8b $p 10 0.5 1 pmirror pcascode core_b_top] \
    [list mos M7b $p 10 0.5 1 ncascode pcascode core_a_top] \
    [dummy $p 10 0.5 VDD] \
    [list mos M25 $p 9.83 0.5 6 NBIAS pcascode nbias_top] \
    [list mos M28 $p 10 0.5 16 VBUF pcascode_string string_top] \
    [list mos M31 $p 10 0.5 32 voff_source pcascode_string voff_top] \
    [list mos M17 $p 5 0.5 1 pcascode_string pcascode_string VDD] \
]

# pmos mirrors with M5 and M6 interdigitated between dummies, the tail replica and start-up
set mirrors [list \
    [dummy $p 10 0.5 VDD] \
    [list mos M5a $p 10 0.5 1 core_a_top pmirror VDD] \
    [list mos M6a $p 10 0.5 1 core_b_top pmirror VDD] \
    [list mos M6b $p 10 0.5 1 core_b_top pmirror VDD] \
    [list mos M5b $p 10 0.5 1 core_a_top pmirror VDD] \
    [dummy $p 10 0.5 VDD] \
    [list mos M24 $p 9.83 0.5 6 nbias_top pmirror VDD] \
    [list mos M27 $p 10 0.5 4 string_top pmirror VDD] \
    [list mos M30 $p 10 0.5 8 voff_top pmirror VDD] \
]

# the eight tail diodes alternate with the eight fingers of M12
lappend mirrors [dummy $p 5 0.5 VDD]
set diodes {M9 M10 M66 M67 M68 M69 M70 M71}
foreach k {0 1 2 3 4 5 6 7} {
    set diode [list mos [lindex $diodes $k] $p 5 0.5 1 pbias_source pbias_source VDD]
    set copy [list mos M12_$k $p 5 0.5 1 m13_gate pbias_source VDD]
    if {$k < 4} { lappend mirrors $diode $copy } else { lappend mirrors $copy $diode }
}
lappend mirrors [dummy $p 5 0.5 VDD]
lappend mirrors [list mos M20 $p 0.42 10 1 startup VSS VDD]
lappend mirrors [list mos M50 $p 1 0.15 1 done_n DONE VDD]
lappend mirrors [list cap C4 6 1 1 VDD startup {}]
lappend rows p $mirrors

# nmos cascodes, the vvar shunt and the nmos mirrors from nmirror
lappend rows n [list \
    [list mos M18 $n 10 1 1 pcascode ncascode pcascode_bottom] \
    [list mos M16 $n 9 1 16 m13_gate ncascode copy_bottom] \
    [list mos M45 $n 10 1 2 vvar_mirror ncascode vvar_mirror_bottom] \
    [list mos M36 $n 9 1 4 vvar_gate ncascode vref_bottom] \
    [list mos M40 $nlvt 10 1 16 vvar_raw vvar_gate VSS] \
    [list mos M19 $n 10 0.5 1 pcascode_bottom nmirror VSS] \
    [list mos M11 $n 10.5 0.5 16 pbias_source nmirror VSS] \
    [list mos M15 $n 9 0.5 16 copy_bottom nmirror VSS] \
    [list mos M46 $n 10 0.5 2 vvar_mirror_bottom nmirror VSS] \
    [list mos M44 $n 7.5 0.5 2 vvar_casg nmirror VSS] \
    [list mos M38 $n 9 0.5 4 vref_bottom nmirror VSS] \
    [list mos M29 $n 10 0.5 2 string_diode string_diode VSS] \
    [list mos M32 $n 10 0.5 4 voff_diode voff_diode VSS] \
]

# beta multiplier nmos with M1 inside M2 and M3 inside M4, start-up, and the single-finger switches
set core [list \
    [dummy $n 10 0.5 VSS] \
    [list mos M2a $n 10 0.5 4 core_b_bottom nmirror degeneration] \
    [list mos M1 $n 10 0.5 1 core_a_bottom nmirror VSS] \
    [list mos M2b $n 10 0.5 4 core_b_bottom nmirror degeneration] \
    [dummy $n 10 0.5 VSS] \
    [dummy $n 10 1 VSS] \
    [list mos M4a $n 10 1 2 pmirror ncascode core_b_bottom] \
    [list mos M3 $n 10 0.5 1 nmirror ncascode core_a_bottom] \
    [list mos M4b $n 10 1 2 pmirror ncascode core_b_bottom] \
    [dummy $n 10 1 VSS] \
    [list mos M21 $n 10 0.5 1 startup nmirror VSS] \
    [list mos M22 $n 1 0.5 1 pmirror startup VSS] \
    [list mos M23 $n 1 0.5 1 pcascode startup VSS] \
    [list mos M26 $n 2 0.5 1 NBIAS NBIAS VSS] \
]
foreach k {a b c d} {
    lappend core [list mos M56$k $n 10 0.15 1 VVAR done_n vvar_raw]
    lappend core [list mos M53$k $n 10 0.15 1 PBIAS done_n pbias_source]
    lappend core [list mos M54$k $nlvt 10 0.15 1 m13_quiet done_n m13_gate]
}
lappend core [list mos M58 $n 10 0.15 1 VOFF done_n voff_source]
lappend core [list mos M51 $n 0.42 0.15 1 done_n DONE VSS]
lappend rows n $core

# M13 in eight parts of eight fingers, the eight diode units between them
set compensation [list [dummy $n 1 1 VSS]]
set units {M14 M59 M60 M61 M62 M63 M64 M65}
foreach k {0 1 2 3 4 5 6 7} {
    set part [list mos M13_$k $n 1 1 8 CT m13_quiet VSS]
    set unit [list mos [lindex $units $k] $n 1 1 1 m13_gate m13_gate VSS]
    if {$k < 4} { lappend compensation $part $unit } else { lappend compensation $unit $part }
}
lappend compensation [dummy $n 1 1 VSS]
lappend rows n $compensation

set y 0
set west_right 0
set free {}
foreach {kind items} $rows {
    lassign [row $kind $y 0 $items] top right
    set base [lindex $channels end 0]
    lappend free [list $y [expr {$base - 0.8}]]
    set west_right [expr {max($west_right, $right)}]
    set y $top
}
set west_top $y

# C6 also covers the bias resistors, each one straight segment so its head resistance is the schematic's
set caps {}
lappend caps [list [list cap C6 25 4 4 VVAR VSS [list \
    [list R8 $r035 100 20 2 VVAR vvar_raw] \
    [list R1 $r141 20.19 1 56.62 VSS degeneration] \
    [list R2 $r141 56.85 1 59.82 nmirror ncascode] \
    [list R3 $r141 56.85 1 63.02 pcascode pcascode_string] \
    [list R4 $r141 43.5 1 66.22 vvar_gate vvar_raw] \
    [list R5 $r141 55.54 1 70.62 string_diode VBUF] \
    [list R7 $r141 18.78 1 73.82 voff_diode voff_source] \
    [list R12 $r141 20.5 1 77.02 cas_top VDD] \
]]]
# C7 covers R9 and R10, the two filters whose time constants must match
lappend caps [list [list cap C7 25 2 4 VDD PBIAS [list \
    [list R9 $r035 100 20 -11 PBIAS pbias_source] \
    [list R10 $r035 100 40 6.5 m13_quiet m13_gate] \
]]]

proc item_nets {items} {
    set nets {}
    foreach item $items {
        lassign $item - - - - - top_net bottom_net resistors
        lappend nets $top_net $bottom_net
        foreach resistor $resistors { lappend nets {*}[lrange $resistor 5 6] }
    }
    return [lsort -unique $nets]
}
set east_nets {}
foreach items $caps { lappend east_nets {*}[item_nets $items] }

# trunks between the stacks
set ports {VDD VSS PBIAS NBIAS VOFF VVAR VBUF CT DONE}
set trunk_x [dict create]
set trunk_width [dict create]
set x [expr {$west_right + 1.0}]
foreach net [trunk_nets [concat [lsearch -all -inline -not $ports CT] $east_nets]] {
    if {$net eq "CT"} continue
    set width [expr {$net in {VDD VSS} ? 1.6 : 0.4}]
    dict set trunk_x $net [expr {$x + $width / 2.0}]
    dict set trunk_width $net $width
    set x [expr {$x + $width + 0.4}]
}
set east_start [expr {$x + 0.5}]

# east stack, each channel level with a west row where the trunks carry no tracks
proc fits {low high} {
    global free
    foreach band $free {
        lassign $band bottom top
        if {$low >= $bottom && $high <= $top} { return 1 }
    }
    return 0
}

lappend free [list $west_top 1e9]
set y 0
set east_right $east_start
foreach items $caps {
    lassign [half_heights $items] below above
    set count [llength [item_nets $items]]
    while {1} {
        set base [expr {$y + 1.8 + $below + $above + 1.0}]
        if {[fits [expr {$base - 0.8}] [expr {$base + $count * 0.8}]]} break
        set y [expr {$y + 0.5}]
    }
    lassign [row cap $y $east_start $items] top right
    set east_right [expr {max($east_right, $right)}]
    set y $top
}

set tracks [dict create]
channels_draw $trunk_x

set block_top [expr {max($west_top, $y)}]
set block_right [expr {$east_right - 1.2}]
dict for {net tx} $trunk_x {
    lassign [dict get $reach $net] low high
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    if {$net in $ports} { set low 0.3 }
    rect m2 [expr {$tx - $half}] [expr {$low - 0.3}] [expr {$tx + $half}] [expr {$high + 0.3}]
}

# CT leaves on met5 at the north edge, on the block's axis
lassign [dict get $tracks CT] west east ct_y
set axis [expr {round($block_right / 2.0 * 200.0) / 200.0}]
rect m3 [expr {min($west, $axis - 0.8)}] [expr {$ct_y - 0.2}] [expr {max($east, $axis + 0.8)}] [expr {$ct_y + 0.2}]
pad m3 $axis $ct_y 0.8 0.2
pad m4 $axis $ct_y 0.8 0.8
pad via3 $axis $ct_y 0.16 0.16
pad m5 $axis $ct_y 0.8 0.8
pad via4 $axis $ct_y 0.59 0.59
rect m5 [expr {$axis - 0.8}] $ct_y [expr {$axis + 0.8}] $block_top

# ports in the schematic's order, on the trunks' south ends
set index 1
foreach net $ports {
    if {$net eq "CT"} {
        box values [grid [expr {$axis - 0.8}]] [grid [expr {$block_top - 1.6}]] \
            [grid [expr {$axis + 0.8}]] [grid $block_top]
        label CT c m5
    } else {
        set tx [dict get $trunk_x $net]
        box values [grid [expr {$tx - 0.2}]] 0 [grid [expr {$tx + 0.2}]] [grid 0.6]
        label $net c m2
    }
    port make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/raiband_bias.gds
quit -noprompt
