# transistor runs of raiband_vco for the model and tuning benches, each one ngspice session
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval ::raiband::tank {
    namespace export sweep supplies
    namespace import ::raiband::measure::corrected_frequency
    variable step 20e-12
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
    append deck ".ic v(xdut.tp)=0.9 v(xdut.tn)=0.7\n"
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
        if {![string is double -strict $freq] || $freq <= 0} {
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
    append deck [Macro]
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

# the frequency at each supply, each from its own operating point, measured over 40 cycles from 100 ns
# as the pushing deck does
proc ::raiband::tank::supplies {folder name header netlist macro code tune supplies} {
    variable step
    set deck "* tank supplies: $name\n.include $header\n.include $netlist\n.include $macro\n.param rail=[lindex $supplies 0]\n"
    append deck "vsupply supply 0 {rail}\nrsupply supply vdd 0.5\nvtune tune 0 $tune\nrtune tune vtune 2k\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "vcode$bit in$bit 0 [expr {($code >> $bit) & 1 ? "{rail}" : 0}]\n"
    }
    append deck [Macro]
    append deck ".control\nset num_threads=1\nsave xdut.tp xdut.tn\n"
    foreach supply $supplies {
        append deck "alterparam rail=$supply\nreset\ntran $step 120n 0 $step\n"
        append deck "meas tran first when v(xdut.tp)=v(xdut.tn) rise=1 td=100n\n"
        append deck "meas tran last when v(xdut.tp)=v(xdut.tn) rise=41 td=100n\n"
        append deck "let freq = 40 / (last - first) / 1e6\necho step_mhz = \$&freq\n"
        append deck "destroy all\n"
    }
    append deck "rusage time\n.endc\n.end\n"
    return [Run $folder $name $deck [llength $supplies]]
}
