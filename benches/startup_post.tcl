source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# counted from the end of the supply ramp, with each window's end as its time
set peaks [values $log peak_v]
puts "final_v = [format %.4g [expr {[lindex $peaks end]}]]"
puts "t90_ns = [format %.4g [rise_time [values $log window_ns] $peaks 100.0]]"
