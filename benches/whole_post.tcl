source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# the tuning steps start at 3 us, so a later calibration leaves no margin to measure
set settle [lindex [values $log settle_us] 0]
if {$settle >= 3.0} {
    error "calibration settled at $settle us, after the tuning steps began"
}
puts "margin_mhz = [format %.4g [band_margin [lindex [values $log low_mhz] 0] [lindex [values $log high_mhz] 0]]]"
