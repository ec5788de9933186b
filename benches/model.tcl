source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set sweep [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
if {$sweep ni {short full}} {
    fail "the sweep is short or full, not '$sweep'"
}
set step 20e-12

# one ngspice run of a tank schedule: code and tuning steps as (time code tune settle) rows,
# with a frequency measured in each step once it has settled
proc simulate {name schedule} {
    global root folder vdd env step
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

    set deck "* model bench: $name\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck ".include $root/spice/raiband_vco.spice\n"
    append deck "vsupply supply 0 $vdd\nrsupply supply vdd 0.5\n"
    append deck "vtune tune 0 pwl($pwl(tune))\nrtune tune vtune 2k\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "vcode$bit in$bit 0 pwl($pwl($bit))\n"
        append deck "xdrive$bit in$bit 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2\n"
    }
    append deck "xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2\n"
    append deck "xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco\n"
    append deck "clop lop 0 100f\nclon lon 0 100f\n"
    append deck "xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2\n"
    append deck ".ic v(xdut.tp)=0.9 v(xdut.tn)=0.7\n"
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

    set path [file join $folder $name.sp]
    set stream [open $path w]
    puts $stream $deck
    close $stream
    if {[catch {exec ngspice -b $path >& [file join $folder $name.log]} message]} {
        fail "ngspice failed on $name: $message"
    }
    set stream [open [file join $folder $name.log]]
    set log [read $stream]
    close $stream
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small} $line]} {
            fail "ngspice on $name: [string trim $line]"
        }
    }
    set found [values $log step_mhz]
    if {[llength $found] != [llength $schedule]} {
        fail "$name measured [llength $found] of [llength $schedule] steps"
    }
    set corrected {}
    foreach freq $found {
        lappend corrected [expr {[corrected_frequency [expr {$freq * 1e6}] $step] / 1e6}]
    }
    return $corrected
}

# every code at 0.9 V, then the window at codes 0, 8 and 15: in 0.1 V steps for the full sweep, and at
# 0.3 and 0.9 V and then in 0.1 V steps from 1.1 V in the short one, because the swing reaches inversion
# only at the top. A code change moves the bank's plates and VOFF, and VVAR's filter capacitor takes up
# the varactor gates' charge after a tuning step, so a code gets 60 ns and a step 50 ns. A jump of code
# and tuning together gets 150 ns, because the window's low end is nearly flat and a drift there reads as
# a fold.
set schedule [list [list 0 0 0.9 150e-9]]
set time 170e-9
for {set code 1} {$code < 16} {incr code} {
    lappend schedule [list $time $code 0.9 60e-9]
    set time [expr {$time + 78e-9}]
}
set tunes {}
for {set tenth 3} {$tenth <= 15} {incr tenth} {
    if {$sweep eq "full" || $tenth == 3 || $tenth == 9 || $tenth >= 11} {
        lappend tunes [expr {$tenth / 10.0}]
    }
}
foreach code {0 8 15} {
    lappend schedule [list $time $code [lindex $tunes 0] 150e-9]
    set time [expr {$time + 168e-9}]
    foreach tune [lrange $tunes 1 end] {
        lappend schedule [list $time $code $tune 50e-9]
        set time [expr {$time + 68e-9}]
    }
}
set measured [simulate sweep $schedule]
set table [lrange $measured 0 15]

set index 16
set points [llength $tunes]
foreach code {0 8 15} {
    set curve [lrange $measured $index [expr {$index + $points - 1}]]
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] tune [lrange $tunes 0 end-1] {
        if {$high <= $low} {
            fail "the tuning folds at code $code: [format %.1f $low] MHz at $tune V, [format %.1f $high] MHz at the next point"
        }
    }
    puts "window_low_code${code}_mhz = [format %.2f [lindex $curve 0]]"
    puts "window_high_code${code}_mhz = [format %.2f [lindex $curve end]]"
    incr index $points
}
for {set code 0} {$code < 16} {incr code} {
    puts "code_mhz = [format %.2f [lindex $table $code]]"
}

# calibration on the measured table, through the stand-in's playback
set frequencies [file join $folder frequencies.txt]
set stream [open $frequencies w]
puts $stream [join $table \n]
close $stream
if {[catch {exec $root/build/cal/raiband_cal_tb +freqs=$frequencies +seed=$seed} playback]} {
    fail "calibration playback failed: $playback"
}
if {![regexp -line {^code = (\d+)$} $playback -> picked]} {
    fail "calibration playback printed no code: $playback"
}
puts "code = $picked"

# the picked code at the window's ends, each from its own settling
set ends [simulate ends [list [list 0 $picked 0.3 150e-9] [list 170e-9 $picked 1.5 80e-9]]]
lassign $ends low high
puts "low_mhz = [format %.2f $low]"
puts "high_mhz = [format %.2f $high]"
puts "margin_mhz = [format %.2f [band_margin $low $high]]"
