#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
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

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the last number that a pattern catches in a text
proc last_number {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        fail "no $what"
    }
    return [lindex $matches end]
}

# one metric of the flow's JSON
proc metric {text name} {
    set values [regexp -all -inline "\"$name\": (-?\[0-9.eE+-\]+)" $text]
    if {[llength $values] != 2} {
        fail "no single $name in the flow's metrics"
    }
    return [lindex $values 1]
}

if {![file isfile mk/flow.mk]} {
    fail "run from the repository root"
}

set design build/flow/%s/sky130hd/raiband_cal/base
set results [format $design results]
set reports [format $design reports]
set logs [format $design logs]

# RTL to filled GDS, then timing at both corners
puts [run_tool "flow/run.tcl" tclsh flow/run.tcl]

# routing DRC, the router's report against the count in its log
set drc_report [read_text $reports/5_route_drc.rpt]
set route_log [read_text $logs/5_2_route.log]
set drc [regexp -all -line {^\s*violation type:} $drc_report]
set drc_logged [last_number $route_log {Number of violations = (\d+)\.} "violation count in the router's log"]
if {$drc != $drc_logged} {
    fail "the router's report holds $drc violations and its log says $drc_logged"
}

# antenna, from the check after detailed routing
set antenna [last_number $route_log {\[INFO ANT-0002\] Found (\d+) net violations\.} "antenna check in the route log"]

# slew, capacitance and fanout at the end of the flow
set finish [read_text $logs/6_report.json]
set electrical 0
foreach kind {max_slew max_cap max_fanout} {
    incr electrical [metric $finish finish__timing__drv__$kind]
}

# slack, the worse of setup and hold at each corner
foreach corner {slow fast} {
    set report [read_text build/flow/timing_$corner.rpt]
    set setup [last_number $report {^worst setup slack = (-?[0-9.]+)$} "setup slack at the $corner corner"]
    set hold [last_number $report {^worst hold slack = (-?[0-9.]+)$} "hold slack at the $corner corner"]
    set slack($corner) [expr {min($setup, $hold)}]
}

# size, as cells of the final netlist, which holds no taps or fillers
set cells [regexp -all -line {^\s*sky130_fd_sc_hd__\w+\s} [read_text $results/6_final.v]]
set core_area [metric $finish finish__design__core__area]

# gate-level reset test, once for each power-up value of the clock gate's latch
run_tool "make flow-gate" make -f mk/flow.mk flow-gate
set gate_unknown_outputs 0
foreach latch {0 1} {
    set output [run_tool "gate-level reset test" vvp -n build/flow/gate/raiband_cal_gate_tb.vvp +latch=$latch]
    set values [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
    if {[llength $values] != 2} {
        puts stderr $output
        fail "no single 'unknown_outputs = N' line from the gate-level reset test"
    }
    set unknown [lindex $values 1]
    if {$unknown > 0} {
        puts "miss gate-level reset test with the latch at $latch: $unknown unknown output bits"
    }
    incr gate_unknown_outputs $unknown
}

puts "routing $drc, antenna $antenna, electrical $electrical"
puts "violations = [expr {$drc + $antenna + $electrical}]"
puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
puts "gate_unknown_outputs = $gate_unknown_outputs"
puts "cells = $cells"
puts "core_area_um2 = $core_area"
