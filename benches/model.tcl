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
if {$stage ni {whole parameters model}} {
    fail "the stage is whole, parameters or model, not '$stage'"
}

# the search's threshold and window, as raiband_cal sets them
proc rtl_parameter {path name} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp "parameter int $name = (\\d+)" $text -> value]} {
        fail "no parameter $name in $path"
    }
    return $value
}
set cal_rtl [file join $root rtl raiband_cal.sv]
set threshold [rtl_parameter $cal_rtl THRESHOLD]
set window_cycles [rtl_parameter $cal_rtl WINDOW_CYCLES]
set reference_mhz 32.0

# every code the search can end on, from a table at 0.9 V, with the trials read within one count
proc search {table label} {
    global threshold window_cycles reference_mhz
    if {[catch {search_ends $table $threshold $window_cycles $reference_mhz} result]} {
        fail "the search on the $label's table: $result"
    }
    foreach trial [dict get $result doubtful] {
        puts [format "%s: trial code %d reads %.2f counts, within one count of %d" $label {*}$trial $threshold]
    }
    return [dict get $result ends]
}

# band margin at each code that the search can end on, printed, and the worst of them
proc worst_margin {label ends lows highs} {
    set margins {}
    foreach code $ends {
        set low [lindex $lows $code]
        set high [lindex $highs $code]
        if {$low eq "" && $code > [lindex $ends 0] && $code < [lindex $ends end]} {
            puts [format "%s can end on code %d, between the end codes" $label $code]
            continue
        }
        if {[catch {band_margin $low $high} margin]} {
            fail "$label at code $code: $margin"
        }
        dict set margins $code $margin
        puts [format "%s can end on code %d: %.2f to %.2f MHz, margin %.2f MHz" $label $code $low $high $margin]
    }
    set worst [least_margin $margins]
    return [list $worst [lindex $lows $worst] [lindex $highs $worst] [dict get $margins $worst]]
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
    set model_picked [expr {int([lindex [values $output code] 0])}]
    set settle [lindex [values $output settle_us] 0]
    set model_lows [values $output model_low_mhz]
    set model_highs [values $output model_high_mhz]
    set model_supplies [values $output model_supply_mhz]
} message]} {
    fail "the model bench: $message"
}
foreach {name list count} [list codes $model_table 16 "low ends" $model_lows 16 "high ends" $model_highs 16 \
        supplies $model_supplies [llength $supplies]] {
    if {[llength $list] != $count} {
        fail "the model bench printed [llength $list] $name, not $count"
    }
}

# a tank that never starts leaves the search at the reset code after the activity timeout
if {[regexp {tank does not start} $output]} {
    set model_end_codes [list $model_picked]
} else {
    set model_end_codes [search $model_table model]
    if {$model_picked ni $model_end_codes} {
        fail "the model's calibration picked code $model_picked, which the search on its table cannot reach ($model_end_codes)"
    }
}
foreach line [split $output \n] {
    if {[regexp {^(amplitude_v|startup_ns|pn_1mhz_dbc) = } $line]} {
        puts "model_$line"
    }
}
set model_worst [worst_margin model $model_end_codes $model_lows $model_highs]
if {$stage eq "model"} {
    puts "model_code = $model_picked"
    puts "settle_us = [format %.4f $settle]"
    puts "model_margin_mhz = [format %.2f [lindex $model_worst 3]]"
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
set end_codes [search $table transistors]
if {$picked ni $end_codes} {
    fail "the playback picked code $picked, which the search on the same table cannot reach ($end_codes)"
}

# transistors: the window's ends at the lowest and the highest code the search can end on, each code in a
# run of its own from the operating point. A shared run would need 200 ns after a code change that raises
# the frequency, where the bank read 5.8 MHz low 45 ns after code 8 went to 7 at tt and 1.3 MHz low 105 ns
# after. The frequencies fall as the code rises, so the margin below the band rises with the code and the
# margin above it falls, and a code between two others never has the least margin.
set lows [lrepeat 16 {}]
set highs [lrepeat 16 {}]
set outer_codes [lsort -integer -unique [list [lindex $end_codes 0] [lindex $end_codes end]]]
foreach code $outer_codes {
    if {[catch {::raiband::tank::sweep $folder ends_$code $header $netlist $macro $vdd \
            [list [list 0 $code 0.3 150e-9] [list 170e-9 $code 1.5 80e-9]]} window_ends]} {
        fail $window_ends
    }
    lset lows $code [lindex $window_ends 0]
    lset highs $code [lindex $window_ends 1]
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
lassign [worst_margin transistors $end_codes $lows $highs] - low high margin
puts "code = $picked"
puts "model_code = $model_picked"
puts "low_mhz = [format %.2f $low]"
puts "high_mhz = [format %.2f $high]"
puts "margin_mhz = [format %.2f $margin]"
puts "model_margin_mhz = [format %.2f [lindex $model_worst 3]]"
puts "pushing_mhz_per_v = [format %.3f [worst_slope $supplies $pushed]]"
puts "model_pushing_mhz_per_v = [format %.3f [worst_slope $supplies $model_supplies]]"
puts "settle_us = [format %.4f $settle]"
puts "error_pct = [format %.3f $error]"
