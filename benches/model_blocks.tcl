# block simulations for the real-number model: the tank's blocks without the inductor, each block on its
# own pair of tank nodes driven in antiphase about the centre tap, so that the fundamental of each
# block's current gives its large-signal capacitance and loss per side
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval ::raiband::blocks {
    namespace export drive_schedule simulate_blocks block_parameters netlist_parameters write_parameters
    variable frequency 2.44e9
    variable step 20e-12
    variable periods 8
    variable instances {pair varactor bank divider}
}

# one row per point: vtune code amplitude settle. The first two rows, at the pushing code and 0.9 V,
# are simulated again at the other supplies and the other temperature, each from its own operating point.
proc ::raiband::blocks::drive_schedule {amplitudes small tunes pushing_code} {
    set rows {}
    set settle 40e-9
    foreach amplitude $amplitudes {
        lappend rows [list 0.9 $pushing_code $amplitude $settle]
        set settle 20e-9
    }
    lappend rows [list 0.9 $pushing_code $small 20e-9]
    set codes {0 1 2 4 8}
    foreach amplitude $amplitudes {
        set index 0
        set settle 60e-9
        foreach tune $tunes {
            lappend rows [list $tune [lindex $codes [expr {$index % [llength $codes]}]] $amplitude $settle]
            set settle 30e-9
            incr index
        }
    }
    return $rows
}

# a piecewise-linear source that steps between the schedule's points
proc ::raiband::blocks::Pwl {times values} {
    set text "0 [lindex $values 0]"
    foreach time [lrange $times 1 end] from [lrange $values 0 end-1] to [lrange $values 1 end] {
        append text " $time $from [expr {$time + 0.2e-9}] $to"
    }
    return $text
}

proc ::raiband::blocks::Deck {header netlist vdd schedule supplies other_temp} {
    variable frequency
    variable step
    variable periods
    variable instances

    set window [expr {$periods / $frequency}]
    set times {}
    set starts {}
    set time 0.0
    foreach row $schedule {
        lappend times $time
        # whole periods from zero, so every window starts at a zero crossing of the drive
        set start [expr {ceil(($time + [lindex $row 3]) * $frequency) / $frequency}]
        lappend starts $start
        set time [expr {$start + $window}]
    }
    set end $time
    set first_end [expr {[lindex $starts 1] + $window}]

    set deck "* model block simulations\n.include $header\n.include $netlist\n.param rail=$vdd\n"
    append deck "vsupply supply 0 {rail}\nrsupply supply vdd 0.5\n"
    append deck "vtune tune 0 pwl([Pwl $times [lmap row $schedule {lindex $row 0}]])\nrtune tune vtune 2k\n"
    append deck "vamplitude amplitude 0 pwl([Pwl $times [lmap row $schedule {lindex $row 2}]])\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set levels [lmap row $schedule {expr {([lindex $row 1] >> $bit) & 1 ? "{rail}" : 0}}]
        append deck "vcode$bit in$bit 0 pwl([Pwl $times $levels])\n"
        append deck "xdrive$bit in$bit 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2\n"
    }
    append deck "xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2\n"

    # the macro's blocks as raiband_vco joins them, each on tank nodes of its own
    append deck "xbias vdd 0 pbias nbias voff vvar vbuf m13_drain done raiband_bias\nvm13 ct m13_drain 0\n"
    append deck "xpair vdd 0 tp_pair tn_pair ct pbias raiband_tank\n"
    append deck "xvaractor tp_varactor tn_varactor vtune vvar 0 raiband_varactor\n"
    append deck "xbank tp_bank tn_bank code0 code1 code2 code3 voff vdd 0 raiband_bank\n"

    # the divider's load barely moves, so it is read at the first two points and then switched off, which
    # halves the run time
    set off [expr {$first_end + 1e-9}]
    append deck "vdivider supply_divider 0 pwl(0 {rail} $off {rail} [expr {$off + 1e-9}] 0)\n"
    append deck "rdivider supply_divider vdd_divider 0.5\n"
    append deck "xdivider vdd_divider 0 tp_divider tn_divider nbias vbuf lop lon fdiv raiband_divider\n"
    append deck "clop lop 0 100f\nclon lon 0 100f\n"
    append deck "xreceive fdiv 0 0 vdd_divider vdd_divider fdiv_logic sky130_fd_sc_hd__buf_2\n"

    # antiphase drive about the centre tap, which carries the tank current as the inductor does
    foreach instance $instances {
        append deck "bp_$instance sp_$instance ct v = v(amplitude) / 2 * sin(2 * pi * $frequency * time)\n"
        append deck "bn_$instance sn_$instance ct v = -v(amplitude) / 2 * sin(2 * pi * $frequency * time)\n"
        append deck "vp_$instance sp_$instance tp_$instance 0\nvn_$instance sn_$instance tn_$instance 0\n"
    }

    set saves {ct}
    foreach instance $instances {
        lappend saves vp_$instance#branch vn_$instance#branch
    }
    append deck ".control\nset num_threads=1\nsave [join $saves]\n"
    append deck "tran $step $end 0 $step\n"
    append deck [Measures $starts $window ""]

    # the first two points at the other supplies, then at the other temperature
    set index 0
    foreach supply $supplies {
        append deck "destroy all\nalterparam rail=$supply\nreset\ntran $step $first_end 0 $step\n"
        append deck [Measures [lrange $starts 0 1] $window supply${index}_]
        incr index
    }
    # reset restores the netlist's temperature, so the option comes after it
    append deck "destroy all\nalterparam rail=$vdd\nreset\noption temp=$other_temp\ntran $step $first_end 0 $step\n"
    append deck [Measures [lrange $starts 0 1] $window other_]
    append deck "rusage time\n.endc\n.end\n"
    return [list $deck [llength $starts]]
}

# fundamental of each block's differential current, and the dc of the pair and the centre tap
proc ::raiband::blocks::Measures {starts window prefix} {
    variable frequency
    variable instances
    set text ""
    foreach instance $instances {
        append text "let id_$instance = (i(vp_$instance) - i(vn_$instance)) / 2\n"
        append text "let is_$instance = id_$instance * sin(2 * pi * $frequency * time)\n"
        append text "let ic_$instance = id_$instance * cos(2 * pi * $frequency * time)\n"
    }
    append text "let isum_pair = i(vp_pair) + i(vn_pair)\n"
    set point 0
    foreach start $starts {
        set stop [expr {$start + $window}]
        foreach instance $instances {
            append text "meas tran ${prefix}s_${instance}_$point integ is_$instance from=$start to=$stop\n"
            append text "meas tran ${prefix}c_${instance}_$point integ ic_$instance from=$start to=$stop\n"
        }
        append text "meas tran ${prefix}current_$point avg isum_pair from=$start to=$stop\n"
        append text "meas tran ${prefix}ct_$point avg v(ct) from=$start to=$stop\n"
        incr point
    }
    return $text
}

# run the deck and read every measure, as a dict keyed by name
proc ::raiband::blocks::simulate_blocks {folder header netlist vdd schedule supplies other_temp} {
    lassign [Deck $header $netlist $vdd $schedule $supplies $other_temp] deck points
    set log [::raiband::ngspice::run_deck $folder blocks $deck]
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s+from=} $log] {
        if {![string is double -strict $value]} {
            error "block measure $name is not a number: $value"
        }
        dict set found $name $value
    }
    set expected [expr {($points + 2 * [llength $supplies] + 2) * ([llength $::raiband::blocks::instances] * 2 + 2)}]
    if {[dict size $found] != $expected} {
        error "the block simulations gave [dict size $found] of $expected measures"
    }
    return $found
}

# capacitance and conductance per side of one block at one point. A trapezoidal step h reads a
# capacitor's current high by tan(w h / 2) / (w h / 2), which is taken out.
proc ::raiband::blocks::Admittance {found name point amplitude} {
    variable frequency
    variable step
    variable periods
    set omega [expr {2 * acos(-1) * $frequency}]
    set scale [expr {2 * $frequency / $periods / ($amplitude / 2)}]
    set half [expr {$omega * $step / 2}]
    set capacitance [expr {[dict get $found c_${name}_$point] * $scale / $omega * $half / tan($half)}]
    set conductance [expr {[dict get $found s_${name}_$point] * $scale}]
    return [list $capacitance $conductance]
}

proc ::raiband::blocks::Mean {values} {
    if {![llength $values]} {
        error "no points to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the measures of one rerun of the first two points, under their plain names
proc ::raiband::blocks::Rerun {found prefix} {
    set rerun [dict create]
    dict for {name value} $found {
        if {[string match ${prefix}* $name]} {
            dict set rerun [string range $name [string length $prefix] end] $value
        }
    }
    return $rerun
}

# slopes of the total capacitance and the pair's conductance between two runs of the first two points
proc ::raiband::blocks::Slopes {schedule from to span} {
    variable instances
    set slopes {}
    foreach point {0 1} {
        set amplitude [lindex $schedule $point 2]
        set capacitance {}
        foreach run [list $from $to] {
            set sum 0.0
            foreach name $instances {
                set sum [expr {$sum + [lindex [Admittance $run $name $point $amplitude] 0]}]
            }
            lappend capacitance $sum
        }
        dict lappend slopes f [expr {([lindex $capacitance 1] - [lindex $capacitance 0]) / $span}]
        dict lappend slopes s [expr {([lindex [Admittance $to pair $point $amplitude] 1] \
            - [lindex [Admittance $from pair $point $amplitude] 1]) / $span}]
    }
    return [dict map {unit values} $slopes {Mean $values}]
}

# the model's parameters from the block simulations
proc ::raiband::blocks::block_parameters {schedule found vdd temp supplies other_temp} {
    set amplitudes [lmap row [lrange $schedule 0 1] {lindex $row 2}]
    lassign $amplitudes low high
    if {$low >= $high} {
        error "the first two points must be the low and then the high amplitude"
    }
    set small [lindex $schedule 2 2]
    set parameters [dict create vdd_ref_v $vdd temp_ref_c $temp amplitude_lo_v $low amplitude_hi_v $high]

    foreach amplitude $amplitudes side {lo hi} {
        set pair_c {}
        set pair_g {}
        set bank_c [dict create]
        set bank_g [dict create]
        set varactor [dict create]
        set point 0
        foreach row $schedule {
            lassign $row tune code level
            if {$level == $amplitude} {
                lassign [Admittance $found pair $point $amplitude] c g
                lappend pair_c $c
                lappend pair_g $g
                lassign [Admittance $found bank $point $amplitude] c g
                dict lappend bank_c $code $c
                dict lappend bank_g $code $g
                if {$point > 2} {
                    dict lappend varactor [format %.2f $tune] [Admittance $found varactor $point $amplitude]
                }
            }
            incr point
        }
        dict set parameters pair_${side}_f [Mean $pair_c]
        dict set parameters pair_${side}_s [Mean $pair_g]
        lassign [Admittance $found divider [expr {$side eq "lo" ? 0 : 1}] $amplitude] c g
        dict set parameters divider_${side}_f $c
        dict set parameters divider_${side}_s $g

        set off_c [Mean [dict get $bank_c 0]]
        set off_g [Mean [dict get $bank_g 0]]
        dict set parameters bank_off_${side}_f $off_c
        dict set parameters bank_off_${side}_s $off_g
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set parameters bit${bit}_${side}_f [expr {[Mean [dict get $bank_c [expr {1 << $bit}]]] - $off_c}]
            dict set parameters bit${bit}_${side}_s [expr {[Mean [dict get $bank_g [expr {1 << $bit}]]] - $off_g}]
        }

        set index 0
        foreach tune [lsort -real [dict keys $varactor]] {
            set entries [dict get $varactor $tune]
            dict set parameters tune_v_$index $tune
            dict set parameters varactor_${side}_f_$index [Mean [lmap entry $entries {lindex $entry 0}]]
            dict set parameters varactor_${side}_s_$index [Mean [lmap entry $entries {lindex $entry 1}]]
            incr index
        }
        dict set parameters tune_count $index
    }
    dict set parameters pair_small_s [lindex [Admittance $found pair 2 $small] 1]

    # common mode at the corner's supply, between the two amplitudes
    dict set parameters common_mode_v [expr {([dict get $found ct_0] + [dict get $found ct_1]) / 2}]

    # supply and temperature terms at fixed amplitude
    set span [expr {[lindex $supplies end] - [lindex $supplies 0]}]
    set slopes [Slopes $schedule [Rerun $found supply0_] [Rerun $found supply[expr {[llength $supplies] - 1}]_] $span]
    dict set parameters supply_f_per_v [dict get $slopes f]
    dict set parameters pair_s_per_v [dict get $slopes s]
    if {[dict get $found other_current_0] == [dict get $found current_0]} {
        error "the run at $other_temp C repeats the corner's figures: its temperature did not take"
    }
    set slopes [Slopes $schedule $found [Rerun $found other_] [expr {double($other_temp - $temp)}]]
    dict set parameters temp_f_per_k [dict get $slopes f]
    dict set parameters pair_s_per_k [dict get $slopes s]
    return $parameters
}

# the inductor model's defaults and the tank bus wire of raiband_vco
proc ::raiband::blocks::netlist_parameters {inductor_path vco_path} {
    set stream [open $inductor_path]
    set text [read $stream]
    close $stream
    set values {}
    foreach name {half coupling loss shunt} {
        if {![regexp "\\m$name=(\\S+)" $text -> value]} {
            error "no default for $name in $inductor_path"
        }
        dict set values $name [Number $value]
    }
    set stream [open $vco_path]
    set text [read $stream]
    close $stream
    if {![regexp -line {^cwtp TP VSS (\S+)$} $text -> wire]} {
        error "no tank bus capacitance cwtp in $vco_path"
    }
    if {![regexp -line {^rbustp TP bus_tp (\S+)$} $text -> bus]} {
        error "no tank bus resistance rbustp in $vco_path"
    }
    dict with values {
        return [dict create inductance_h [expr {2 * $half * (1 + $coupling)}] \
            series_ohm [expr {2 * ($loss + [Number $bus])}] wire_f [Number $wire] shunt_f $shunt]
    }
}

# a SPICE number with its scale suffix
proc ::raiband::blocks::Number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}]
    }
    error "not a SPICE number: '$text'"
}

proc ::raiband::blocks::write_parameters {path parameters source} {
    set stream [open $path w]
    puts $stream "# generated by benches/model.tcl from $source"
    dict for {name value} $parameters {
        puts $stream "$name [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]"
    }
    close $stream
}

# the time from the end of a 100 ns supply ramp to 90% of the tank current, on the bias and the pair
# alone, with the tank nodes held at the centre tap through the inductor's series loss
proc ::raiband::blocks::bias_start {folder header netlist vdd loss} {
    set deck "* model bias start\n.include $header\n.include $netlist\n"
    append deck "vsupply supply 0 pwl(0 0 100n $vdd)\nrsupply supply vdd 0.5\n"
    append deck "xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2\n"
    append deck "xbias vdd 0 pbias nbias voff vvar vbuf m13_drain done raiband_bias\nvm13 ct m13_drain 0\n"
    append deck "xpair vdd 0 tp tn ct pbias raiband_tank\n"
    append deck "vp ct sp 0\nrp sp tp $loss\nvn ct sn 0\nrn sn tn $loss\n"
    append deck ".control\nset num_threads=1\nsave vp#branch vn#branch\ntran 0.1n 600n 0 1n\n"
    append deck "let tank = i(vp) + i(vn)\n"
    append deck "meas tran final avg tank from=550n to=600n\n"
    append deck "let share = 0.9 * final\n"
    append deck "meas tran reached when tank=\$&share rise=1\n"
    append deck "let after_ramp = reached - 100n\necho bias_start_s = \$&after_ramp\nrusage time\n.endc\n.end\n"
    set log [::raiband::ngspice::run_deck $folder bias_start $deck]
    if {![regexp -line {^bias_start_s = (\S+)$} $log -> seconds] || ![string is double -strict $seconds]} {
        error "the bias start run gave no time"
    }
    return $seconds
}
