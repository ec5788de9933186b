source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# the deck runs at a fixed 20 ps step
set freqs {}
foreach freq [values $log freq_mhz] {
    lappend freqs [expr {[corrected_frequency [expr {$freq * 1e6}] 20e-12] / 1e6}]
}
set volts [values $log supply_v]
set m13 [values $log m13_ma]
puts "end_to_end_mhz_per_v = [format %.4g [end_slope $volts $freqs]]"
puts "mhz_per_v = [format %.4g [worst_slope $volts $freqs]]"
puts "m13_least_ma = [format %.4g [tcl::mathfunc::min {*}$m13]]"
