#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![file isfile flow/config.mk]} {
    fail "run from the repository root"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

set root [pwd]
set work $root/build/flow
set results $work/results/sky130hd/raiband_cal/base
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
set env(TMPDIR) /tmp

# every run starts from the RTL
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file delete {*}[glob -nocomplain $work/timing_*.rpt]
file mkdir $work

# RTL to routed and filled GDS
puts "flow: running the stock flow, log in build/flow/flow.log"
if {[catch {exec {*}$make finish >& $work/flow.log}]} {
    fail "the stock flow failed, see build/flow/flow.log"
}
foreach file {6_final.gds 6_final.v 6_final.spef} {
    if {![file isfile $results/$file] || [file size $results/$file] == 0} {
        fail "the flow wrote no $file"
    }
}

# timing, one corner at a time
set env(RAIBAND_RESULTS) $results
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$variable 2>@1} output]} {
        fail "cannot read $variable from the flow configuration"
    }
    if {![regexp -line "^$variable: (\\S+)\\s*\$" $output -> liberty] || ![file isfile $liberty]} {
        fail "no single Liberty file in $variable"
    }
    set env(RAIBAND_LIBERTY) $liberty
    set report $work/timing_$corner.rpt
    if {[catch {exec sta -no_init -no_splash -exit flow/sta.tcl > $report 2>@1}]} {
        fail "sta failed at the $corner corner, see build/flow/timing_$corner.rpt"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    foreach {name pattern} {
        unannotated {^unannotated nets = (\d+)$}
        issues {^constraint issues = (\d+)$}
        setup {^worst setup slack = (-?[0-9.]+)$}
        hold {^worst hold slack = (-?[0-9.]+)$}
    } {
        if {![regexp -line $pattern $text -> value($name)]} {
            fail "no $name figure in build/flow/timing_$corner.rpt"
        }
    }
    if {$value(unannotated) > 0} {
        fail "$value(unannotated) nets have no parasitics at the $corner corner"
    }
    if {$value(issues) > 0} {
        fail "check_setup found $value(issues) issues at the $corner corner"
    }
    puts "flow: $corner corner ([file tail $liberty]): setup slack $value(setup) ns, hold slack $value(hold) ns"
}
