source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]
set step 20e-12

# four runs: done high without and with the step, then done low without and with it
set names {quiet stepped before_first before_last after_first after_last vdd_before vdd_after
    vvar_before vvar_after voff_before voff_after tap_before tap_after m13_before m13_after}
foreach name $names {
    set found($name) [values $log $name]
    if {[llength $found($name)] != 4} {
        error "$name printed [llength $found($name)] times, not once for each of the four runs"
    }
}
if {$found(quiet) ne {1.0 1.0 0.0 0.0} || $found(stepped) ne {0.0 1.0 0.0 1.0}} {
    error "the runs are not done high and low, each without and with the step: $found(quiet) $found(stepped)"
}

# 200 cycles in each window, which must lie before the step, which starts at 150 ns, and from 100 ns
# after its end
foreach window {before after} {
    set found(freq_$window) {}
    foreach first $found(${window}_first) last $found(${window}_last) {
        lappend found(freq_$window) [corrected_frequency [expr {200 / ($last - $first)}] $step]
    }
}
foreach last $found(before_last) first $found(after_first) {
    if {$last >= 150e-9 || $first < 260e-9} {
        error "a window overlaps the step: before ends at $last s, after starts at $first s"
    }
}

# one run's quantity before and after, scaled, with the supply at the macro
proc run {index quantity scale} {
    global found
    return [list [expr {[lindex $found(${quantity}_before) $index] * $scale}] \
        [expr {[lindex $found(${quantity}_after) $index] * $scale}] \
        [lindex $found(vdd_before) $index] [lindex $found(vdd_after) $index]]
}

proc slope {quantity scale stepped reference} {
    return [step_slope [run $stepped $quantity $scale] [run $reference $quantity $scale]]
}

set fast [slope freq 1e-6 1 0]
set low [slope freq 1e-6 3 2]
puts [format "fast_signed_mhz_per_v = %.4g" $fast]
puts [format "fast_mhz_per_v = %.4g" [expr {abs($fast)}]]
puts [format "done_low_mhz_per_v = %.4g" $low]

# the paths the step moves, with done high and with done low
foreach {label stepped reference} {fast 1 0 done_low 3 2} {
    puts [format "${label}_vvar_mv_per_v = %.4g" [slope vvar 1e3 $stepped $reference]]
    puts [format "${label}_voff_mv_per_v = %.4g" [slope voff 1e3 $stepped $reference]]
    puts [format "${label}_tank_ua_per_v = %.4g" [slope tap -1e6 $stepped $reference]]
    puts [format "${label}_m13_ua_per_v = %.4g" [slope m13 1e6 $stepped $reference]]
}
