source [file join [file dirname [info script]] lib measure.tcl]
namespace import ::raiband::measure::*

set log [run_log]
set offset 1e6

foreach name {carrier_hz amplitude_v control_hz_per_v current_hz_per_a voff_hz_per_v \
        tank_noise_a2 control_noise_v2 current_noise_a2 voff_noise_v2 fm_noise_hz2} {
    set $name [lindex [values $log $name] end]
}

# each path on its own, then the white noise and the correlated sum of the paths
set white [white_noise_dbc $tank_noise_a2 $amplitude_v $carrier_hz 4.0e-9 $offset]
set control [fm_noise_dbc [expr {$control_hz_per_v ** 2 * $control_noise_v2}] $offset]
set current [fm_noise_dbc [expr {$current_hz_per_a ** 2 * $current_noise_a2}] $offset]
set voff [fm_noise_dbc [expr {$voff_hz_per_v ** 2 * $voff_noise_v2}] $offset]
set fm [fm_noise_dbc $fm_noise_hz2 $offset]

puts [format "control_mhz_per_v = %.4g" [expr {$control_hz_per_v / 1e6}]]
puts [format "current_mhz_per_ma = %.4g" [expr {$current_hz_per_a / 1e9}]]
puts [format "voff_mhz_per_v = %.4g" [expr {$voff_hz_per_v / 1e6}]]
puts [format "pn_white_dbc = %.4g" $white]
puts [format "pn_control_dbc = %.4g" $control]
puts [format "pn_current_dbc = %.4g" $current]
puts [format "pn_voff_dbc = %.4g" $voff]
puts [format "pn_fm_dbc = %.4g" $fm]
puts [format "pn_1mhz_dbc = %.4g" [power_sum_dbc $white $fm]]
