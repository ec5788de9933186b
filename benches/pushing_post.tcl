source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

set volts [values $log supply_v]
set freqs [values $log freq_mhz]
puts "end_to_end_mhz_per_v = [format %.4g [end_slope $volts $freqs]]"
puts "mhz_per_v = [format %.4g [worst_slope $volts $freqs]]"
