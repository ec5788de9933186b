source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# the tuning steps start at 3 us, so a later calibration leaves no margin to measure
set settle [lindex [values $log settle_us] 0]
if {$settle >= 2.9} {
    error "calibration settled at $settle us, too close to the tuning steps at 3 us"
}

# the deck runs at a fixed 20 ps step
foreach name {before_mhz after_mhz low_mhz high_mhz} {
    set $name [expr {[corrected_frequency [expr {[lindex [values $log $name] 0] * 1e6}] 20e-12] / 1e6}]
}
set filter 0.0
foreach name {filter_vvar_mv filter_pbias_mv filter_m13_mv filter_voff_mv} {
    set filter [expr {max($filter, [lindex [values $log $name] 0])}]
}
puts [format "freq_before_mhz = %.2f" $before_mhz]
puts [format "freq_after_mhz = %.2f" $after_mhz]
puts [format "filter_step_mhz = %.3f" [expr {$after_mhz - $before_mhz}]]
puts [format "filter_mv = %.3f" $filter]
puts [format "margin_mhz = %.4g" [band_margin $low_mhz $high_mhz]]
