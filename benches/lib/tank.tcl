# transistor runs of raiband_vco for the model and tuning benches, each one ngspice session
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval ::raiband::tank {
    namespace export sweep supplies
    namespace import ::raiband::measure::corrected_frequency
    variable step 20e-12

    # the tank nodes, and every node that holds charge behind a capacitor or a weak bias
    variable held {
        xdut.tp xdut.tn vtune xdut.xvaractor.gp xdut.xvaractor.gn xdut.xdivider.gate_p xdut.xdivider.gate_n
        xdut.voff xdut.vvar xdut.xbank.sp0 xdut.xbank.sp1 xdut.xbank.sp2 xdut.xbank.sp3
        xdut.xbank.sn0 xdut.xbank.sn1 xdut.xbank.sn2 xdut.xbank.sn3
    }

    # the settling run from the kick, and the settling of a point that starts from its state at another
    # supply
    variable settling 80e-9
    variable settle 40e-9
}

# the macro with its drivers and loads, as the chain and pushing decks hold it
proc ::raiband::tank::Macro {} {
    set deck ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "xdrive$bit in$bit 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2\n"
    }
    append deck "xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2\n"
    append deck "xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco\n"
    append deck "clop lop 0 100f\nclon lon 0 100f\n"
    append deck "xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2\n"
    return $deck
}

# every held node's starting voltage as a parameter
proc ::raiband::tank::Held {} {
    variable held
    set index 0
    set starts {}
    set conditions {}
    foreach node $held {
        incr index
        lappend starts "start$index=0"
        lappend conditions "v($node)={start$index}"
    }
    return ".param [join $starts]\n.ic [join $conditions]\n"
}

# The settling run: the operating point, kept in the const plot as 'middle', then 80 ns from a 0.2 V
# differential kick, whose state is kept as 'settled'. The state is read where the differential
# inductor current peaks: the voltage across the tank is then its loss alone, so the operating point
# under .ic gives the winding that same current. The two halves' voltages are summed because the
# tail's ripple moves their currents apart.
proc ::raiband::tank::Settling {} {
    variable step
    variable held
    variable settling
    set count [llength $held]
    set deck "set num_threads=1\nsave [join $held] xdut.xinductor.np xdut.xinductor.nn\n"
    append deck "op\nlet values = vector($count)\n"
    set index 0
    foreach node $held {
        append deck "let values\[$index\] = v($node)\n"
        incr index
        append deck "let value = v($node)\nalterparam start$index = \$&value\n"
    }
    append deck "setplot const\nlet middle = op1.values\ndestroy all\n"
    append deck "alterparam start1 = 0.9\nalterparam start2 = 0.7\nreset\ntran $step $settling 0 $step\n"
    append deck "let winding = v(xdut.tp) - v(xdut.xinductor.np) + v(xdut.xinductor.nn) - v(xdut.tn)\n"
    append deck "meas tran snapshot when winding=0 fall=1 td=[expr {$settling - 4e-9}]\n"
    append deck "let values = vector($count)\n"
    set index 0
    foreach node $held {
        append deck "meas tran value find v($node) at=\$&snapshot\nlet values\[$index\] = value\n"
        incr index
    }
    append deck "setplot const\nlet settled = tran1.values\ndestroy all\n"
    return $deck
}

proc ::raiband::tank::Run {folder name deck count} {
    variable step
    set log [::raiband::ngspice::run_deck $folder $name $deck]
    set found [regexp -all -inline -line {^step_mhz = (\S+)$} $log]
    if {[llength $found] != 2 * $count} {
        error "$name measured [expr {[llength $found] / 2}] of $count steps"
    }
    set corrected {}
    foreach {-> freq} $found {
        if {![string is double -strict $freq] || [regexp -nocase {nan|inf} $freq] || $freq <= 0} {
            error "$name measured '$freq' MHz"
        }
        lappend corrected [expr {[corrected_frequency [expr {$freq * 1e6}] $step] / 1e6}]
    }
    return $corrected
}

# one run through a schedule of (time code tune settle) rows, with a frequency measured over 32 cycles
# in each row once it has settled
proc ::raiband::tank::sweep {folder name header netlist macro vdd schedule} {
    variable step
    set previous_code [lindex $schedule 0 1]
    set previous_tune [lindex $schedule 0 2]
    set pwl(tune) "0 $previous_tune"
    for {set bit 0} {$bit < 4} {incr bit} {
        set pwl($bit) "0 [expr {($previous_code >> $bit) & 1 ? $vdd : 0}]"
    }
    foreach row [lrange $schedule 1 end] {
        lassign $row time code tune
        set later [expr {$time + 1e-10}]
        append pwl(tune) " $time $previous_tune $later $tune"
        for {set bit 0} {$bit < 4} {incr bit} {
            set from [expr {($previous_code >> $bit) & 1 ? $vdd : 0}]
            set to [expr {($code >> $bit) & 1 ? $vdd : 0}]
            append pwl($bit) " $time $from $later $to"
        }
        set previous_code $code
        set previous_tune $tune
    }
    set end [expr {[lindex $schedule end 0] + [lindex $schedule end 3] + 18e-9}]

    set deck "* tank sweep: $name\n.include $header\n.include $netlist\n.include $macro\n"
    append deck "vsupply supply 0 $vdd\nrsupply supply vdd 0.5\n"
    append deck "vtune tune 0 pwl($pwl(tune))\nrtune tune vtune 2k\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "vcode$bit in$bit 0 pwl($pwl($bit))\n"
    }
    append deck [Macro] ".ic v(xdut.tp)=0.9 v(xdut.tn)=0.7\n"
    append deck ".control\nset num_threads=1\nsave xdut.tp xdut.tn\ntran $step $end 0 $step\n"
    set point 0
    foreach row $schedule {
        set from [expr {[lindex $row 0] + [lindex $row 3]}]
        append deck "meas tran first$point when v(xdut.tp)=v(xdut.tn) rise=1 td=$from\n"
        append deck "meas tran last$point when v(xdut.tp)=v(xdut.tn) rise=33 td=$from\n"
        append deck "let freq = 32 / (last$point - first$point) / 1e6\necho step_mhz = \$&freq\n"
        incr point
    }
    append deck "rusage time\n.endc\n.end\n"
    return [Run $folder $name $deck [llength $schedule]]
}

# The frequency at each supply, over eight spans of 32 cycles averaged, every supply starting from the
# settled state at the middle one, moved by the change of the operating point.
proc ::raiband::tank::supplies {folder name header netlist macro code tune supplies} {
    variable step
    variable held
    variable settle
    set middle [lindex $supplies [expr {[llength $supplies] / 2}]]
    set deck "* tank supplies: $name\n.include $header\n.include $netlist\n.include $macro\n"
    append deck ".param supply=$middle\nvsupply supply 0 {supply}\nrsupply supply vdd 0.5\n"
    append deck "vtune tune 0 $tune\nrtune tune vtune 2k\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "vcode$bit in$bit 0 [expr {($code >> $bit) & 1 ? "{supply}" : 0}]\n"
    }
    append deck [Macro] [Held] ".control\n" [Settling]
    foreach supply $supplies {
        append deck "alterparam supply = $supply\nreset\nop\n"
        set index 0
        foreach node $held {
            append deck "let value = settled\[$index\] + v($node) - middle\[$index\]\n"
            incr index
            append deck "alterparam start$index = \$&value\n"
        }
        append deck "destroy all\nreset\ntran $step [expr {$settle + 22e-9}] 0 $step\nlet early = 0\nlet late = 0\n"
        for {set span 1} {$span <= 8} {incr span} {
            append deck "meas tran edge when v(xdut.tp)=v(xdut.tn) rise=$span td=$settle\nlet early = early + edge\n"
            append deck "meas tran edge when v(xdut.tp)=v(xdut.tn) rise=[expr {$span + 32}] td=$settle\n"
            append deck "let late = late + edge\n"
        }
        append deck "let step_mhz = 8 * 32 / (late - early) / 1e6\nprint step_mhz\ndestroy all\n"
    }
    append deck "rusage time\n.endc\n.end\n"
    return [Run $folder $name $deck [llength $supplies]]
}
