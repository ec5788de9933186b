package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches cpu_table.tcl]
namespace import ::raiband::cpu::*

set spec /ci/build/signoff/raiband/spec
set records [list \
    "120.00 130.00 0 -b $spec/pushing/tt/run.sp" \
    "180.00 190.00 0 -b $spec/pushing/ss_cold_sample_3/run.sp" \
    "60.00 61.00 0 -b $spec/chain/tt/run.sp" \
    "300.00 320.00 0 -b /ci/build/signoff/raiband/faults/inductor_coupling_typo/spec/model/tt/blocks.sp"]

test record-known {a record's figures and its deck} -body {
    dict get [parse_record "12.50 14.00 0 -b /x/run.sp"] cpu
} -result 12.50

test record-garbled {a CPU time that is no number} -body {
    parse_record "fast 14.00 0 -b /x/run.sp"
} -returnCodes error -match glob -result {the cpu time of a CPU record is not a number*}

test record-no-deck {ngspice run on no deck} -body {
    parse_record "1.0 1.0 0 -v"
} -returnCodes error -match glob -result {a CPU record names no deck*}

test record-vlnggen {ngspice's vlnggen builds the d_cosim library from Verilog, with no deck} -body {
    classify [dict get [parse_record "18.29 18.74 0 vlnggen -- --top-module top ../../rtl/top.sv"] deck]
} -result {build {vlnggen, the logic's d_cosim library}}

test classify-bench {a spec run belongs to its bench} -body {
    classify $spec/pushing/ss_cold_sample_3/run.sp
} -result {raiband pushing}

test classify-fault {a fault's rerun belongs to its fault} -body {
    classify /ci/build/signoff/raiband/faults/inductor_coupling_typo/spec/model/tt/blocks.sp
} -result {raiband {fault inductor_coupling_typo}}

test sum-known {runs, CPU and the longest run of a bench} -body {
    dict get [summarize $records] {raiband pushing}
} -result {2 300.0 180.0}

test sum-order {the longest run whichever comes first} -body {
    dict get [summarize [lreverse $records]] {raiband pushing}
} -result {2 300.0 180.0}

test sum-failed {a run that failed is not a measurement} -body {
    summarize [list "1.0 1.0 1 -b $spec/chain/tt/run.sp"]
} -returnCodes error -match glob -result {a recorded ngspice run failed*}

test sum-empty {an empty record} -body {
    summarize {}
} -returnCodes error -result {the CPU record holds no run}

test table-total {the total in minutes} -body {
    regexp {\* - all\n     - \n     - 4\n     - 11.0\n     - 5.0} [table [summarize $records] "a test"]
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
