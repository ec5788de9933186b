#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# run a tool, returning its output, and stop on a non-zero exit
proc run_tool {name args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} output options]} {
        puts stderr $output
        fail "$name failed ([dict get $options -errorcode])"
    }
    return $output
}

proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        puts stderr $output
        fail "no single '$name = N' line"
    }
    return [lindex $values 1]
}

if {![file isfile mk/cal.mk]} {
    fail "run from the repository root"
}
file mkdir build/cal

# the model at its tt parameters, from the model bench's block simulations
set params model/raiband_vco_tt.params
if {![file isfile $params]} {
    fail "no $params: make model-params writes it"
}

# verilator bench
set log [run_tool "make cal-tb" make -f mk/cal.mk cal-tb]
set channel [open build/cal/build.log w]
puts $channel $log
close $channel

set output [run_tool "verilator bench" build/cal/raiband_cal_tb +params=$params +cases=tests/cases/raiband_cal_cases.txt]
set cases [figure $output cases]
set failures [figure $output failures]
if {$cases == 0} {
    fail "the case table ran no cases"
}
foreach line [split $output \n] {
    if {[string match "miss *" $line]} {
        puts $line
    }
}

# icarus reset test
run_tool iverilog iverilog -g2012 -o build/cal/raiband_cal_reset_tb.vvp \
    rtl/raiband_cal_clock_gate.sv rtl/raiband_cal.sv tb/raiband_cal_reset_tb.sv
set output [run_tool vvp vvp -n build/cal/raiband_cal_reset_tb.vvp]
set unknown_outputs [figure $output unknown_outputs]

puts "cases = $cases"
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
