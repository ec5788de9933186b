source [file join [file dirname [info script]] lib tank.tcl]

proc fail {message} {
    puts stderr "tuning: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set sweep [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
if {$sweep ni {short full}} {
    fail "the sweep is short or full, not '$sweep'"
}

# codes 0, 8 and 15 across the window: in 0.1 V steps for the full sweep, and at 0.3 and 0.9 V and
# then in 0.1 V steps from 1.1 V in the short one, because the swing reaches inversion only at the
# top. VVAR's filter capacitor takes up the varactor gates' charge after a tuning step, so a step gets
# 50 ns. A jump of code and tuning together gets 150 ns, because the window's low end is nearly flat
# and a drift there reads as a fold.
set tunes {}
for {set tenth 3} {$tenth <= 15} {incr tenth} {
    if {$sweep eq "full" || $tenth == 3 || $tenth == 9 || $tenth >= 11} {
        lappend tunes [expr {$tenth / 10.0}]
    }
}
set schedule {}
set time 0.0
foreach code {0 8 15} {
    lappend schedule [list $time $code [lindex $tunes 0] 150e-9]
    set time [expr {$time + 168e-9}]
    foreach tune [lrange $tunes 1 end] {
        lappend schedule [list $time $code $tune 50e-9]
        set time [expr {$time + 68e-9}]
    }
}
if {[catch {::raiband::tank::sweep $env(SIGNOFF_DIR) sweep $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join [pwd] spice raiband_vco.spice] $env(SIGNOFF_VDD) $schedule} measured]} {
    fail $measured
}

# every rise between neighbouring points, the least of them judged
set index 0
set points [llength $tunes]
set rises {}
foreach code {0 8 15} {
    set curve [lrange $measured $index [expr {$index + $points - 1}]]
    foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] tune [lrange $tunes 0 end-1] {
        set rise [expr {$high - $low}]
        lappend rises $rise
        if {$rise <= 0} {
            puts "fold at code $code: [format %.2f $low] MHz at $tune V, [format %.2f $high] MHz at the next point"
        }
    }
    foreach tune $tunes freq $curve {
        puts [format "curve code %d tune %.1f V %.2f MHz" $code $tune $freq]
    }
    puts "window_low_code${code}_mhz = [format %.2f [lindex $curve 0]]"
    puts "window_high_code${code}_mhz = [format %.2f [lindex $curve end]]"
    incr index $points
}
puts "least_rise_mhz = [format %.2f [tcl::mathfunc::min {*}$rises]]"
