source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set stream [open [file join $env(SIGNOFF_DIR) run.log]]
set log [read $stream]
close $stream

set volts [values $log supply_v]
set freqs [values $log freq_mhz]
puts "end_to_end_mhz_per_v = [format %.4g [end_slope $volts $freqs]]"
puts "mhz_per_v = [format %.4g [worst_slope $volts $freqs]]"
