source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib tank.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
namespace import ::raiband::measure::*

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set macro [file join $root spice raiband_vco.spice]
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set model_bench [file join $root build model raiband_vco_model_tb]
set stage [expr {[llength $argv] ? [lindex $argv 0] : "whole"}]
if {$stage ni {whole parameters}} {
    fail "the stage is whole or parameters, not '$stage'"
}

# the pushing deck's code, and its supplies at the ends and the middle of the range
set pushing_code 0
set supplies {1.62 1.80 1.98}

# block simulations, and the model's parameters from them
set tunes {}
for {set tenth 3} {$tenth <= 15} {incr tenth} {
    lappend tunes [expr {$tenth / 10.0}]
}
set drive [::raiband::blocks::drive_schedule {0.8 1.2} 0.1 $tunes $pushing_code]
set other_temp [expr {$temp > 30 ? $temp - 20 : $temp + 20}]
set ends [list [lindex $supplies 0] [lindex $supplies end]]
if {[catch {
    set found [::raiband::blocks::simulate_blocks $folder $header $netlist $vdd $drive $ends $other_temp]
    set parameters [dict merge \
        [::raiband::blocks::netlist_parameters [file join $root spice raiband_inductor.spice] $macro] \
        [::raiband::blocks::block_parameters $drive $found $vdd $temp $ends $other_temp]]
    dict set parameters bias_start_s [::raiband::blocks::bias_start $folder $header $netlist $vdd \
        [expr {[dict get $parameters series_ohm] / 2}]]
} message]} {
    fail $message
}
set parameter_file [file join $folder model.params]
::raiband::blocks::write_parameters $parameter_file $parameters \
    "block simulations at corner $env(SIGNOFF_CORNER) ($vdd V, $temp C)"
if {$stage eq "parameters"} {
    puts "parameters = [dict size $parameters]"
    exit 0
}

# transistors: every code at 0.9 V. A code change moves the bank's plates and VOFF, and the frequency
# settles within 1 MHz 40 ns later, so a code gets 45 ns, and the first one 150 ns from the operating point.
set schedule [list [list 0 0 0.9 150e-9]]
set time 170e-9
for {set code 1} {$code < 16} {incr code} {
    lappend schedule [list $time $code 0.9 45e-9]
    set time [expr {$time + 63e-9}]
}
if {[catch {::raiband::tank::sweep $folder codes $header $netlist $macro $vdd $schedule} table]} {
    fail $table
}

# transistors: the pushing deck's code at three supplies
if {[catch {::raiband::tank::supplies $folder supplies $header $netlist $macro $pushing_code 0.9 $supplies} pushed]} {
    fail $pushed
}

# calibration on the transistors' table, through the logic on the model's frequency generator
set table_file [file join $folder frequencies.txt]
set stream [open $table_file w]
puts $stream [join $table \n]
close $stream
if {[catch {exec $model_bench +mode=playback +table=$table_file +params=$parameter_file +seed=$seed} playback]} {
    fail "calibration playback failed: $playback"
}
if {![regexp -line {^code = (\d+)$} $playback -> picked]} {
    fail "calibration playback printed no code: $playback"
}

# transistors: the picked code at the window's ends, each from its own settling
if {[catch {::raiband::tank::sweep $folder ends $header $netlist $macro $vdd \
        [list [list 0 $picked 0.3 150e-9] [list 170e-9 $picked 1.5 80e-9]]} window]} {
    fail $window
}
lassign $window low high

# the model at this corner
if {[catch {exec $model_bench +mode=bench +params=$parameter_file +vdd=$vdd +temp=$temp \
        +pushing_code=$pushing_code +seed=$seed} output]} {
    fail "the model bench failed: $output"
}
set stream [open [file join $folder model_bench.log] w]
puts $stream $output
close $stream
if {[catch {
    set model_table [values $output model_code_mhz]
    set model_picked [lindex [values $output code] 0]
    set settle [lindex [values $output settle_us] 0]
    set model_low [lindex [values $output model_low_mhz] 0]
    set model_high [lindex [values $output model_high_mhz] 0]
    set model_supplies [values $output model_supply_mhz]
} message]} {
    fail "the model bench: $message"
}
if {[llength $model_table] != 16 || [llength $model_supplies] != [llength $supplies]} {
    fail "the model bench printed [llength $model_table] codes and [llength $model_supplies] supplies"
}

set error 0.0
for {set code 0} {$code < 16} {incr code} {
    set transistor [lindex $table $code]
    set model [lindex $model_table $code]
    set error [expr {max($error, abs($model - $transistor) / $transistor * 100)}]
    puts [format "code %2d: transistors %.2f MHz, model %.2f MHz" $code $transistor $model]
}
foreach supply $supplies transistor $pushed model $model_supplies {
    puts [format "supply %.2f V at code %d: transistors %.2f MHz, model %.2f MHz" $supply $pushing_code $transistor $model]
}
foreach line [split $output \n] {
    if {[regexp {^(amplitude_v|startup_ns|pn_1mhz_dbc) = } $line]} {
        puts "model_$line"
    }
}
puts "code = $picked"
puts "model_code = [expr {int($model_picked)}]"
puts "low_mhz = [format %.2f $low]"
puts "high_mhz = [format %.2f $high]"
puts "margin_mhz = [format %.2f [band_margin $low $high]]"
puts "model_margin_mhz = [format %.2f [band_margin $model_low $model_high]]"
puts "pushing_mhz_per_v = [format %.3f [worst_slope $supplies $pushed]]"
puts "model_pushing_mhz_per_v = [format %.3f [worst_slope $supplies $model_supplies]]"
puts "settle_us = [format %.4f $settle]"
puts "error_pct = [format %.3f $error]"
