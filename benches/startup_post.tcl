source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# counted from the end of the supply ramp, with each window's end as its time
set peaks [values $log peak_v]
set windows [values $log window_ns]
set total [rise_time $windows $peaks 100.0]
set bias [rise_time $windows [values $log tail_ma] 100.0]
puts "final_v = [format %.4g [expr {[lindex $peaks end]}]]"
puts "t90_ns = [format %.4g $total]"
puts "bias_ns = [format %.4g $bias]"
puts "growth_ns = [format %.4g [expr {$total - $bias}]]"
