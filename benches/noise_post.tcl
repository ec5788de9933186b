source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]

# three transients at 0.85, 0.95 and 0.9 V: the first two give the gain, the last the carrier
lassign [values $log tune_v] below above
lassign [values $log carrier_hz] low high carrier
set gain [expr {($high - $low) / ($above - $below)}]
set amplitude [lindex [values $log amplitude_v] end]
set result [phase_noise [values $log tank_noise_a2] $amplitude $carrier 4.0e-9 \
    [values $log control_noise_v2] $gain 1e6]
puts "gain_mhz_per_v = [format %.4g [expr {$gain / 1e6}]]"
puts "pn_1mhz_dbc = [format %.4g $result]"
