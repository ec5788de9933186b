package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib tank.tcl]

# decks are kept instead of simulated, and every point reads 2400 MHz before correction
proc ::raiband::ngspice::run_deck {folder name deck} {
    lappend ::decks $deck
    set count [regexp -all {print step_mhz} $deck]
    return [string repeat "step_mhz = 2.4e+03\n" $count]
}

proc sweep_decks {schedule} {
    set ::decks {}
    set measured [::raiband::tank::sweep folder test header netlist macro 1.8 $schedule]
    return [list [llength $measured] [llength $::decks]]
}

# the tuning bench's pattern: each code from 0.3 V, then 0.9 V
set tuning {{0 0 0.3 150e-9} {168e-9 0 0.9 50e-9} {236e-9 8 0.3 150e-9} {404e-9 8 0.9 50e-9}}

test parts-jump {a jump of code and tuning together starts a new part} -body {
    llength [::raiband::tank::Parts $tuning]
} -result 2

test parts-code {code steps alone stay in one part} -body {
    llength [::raiband::tank::Parts {{0 0 0.9 150e-9} {170e-9 1 0.9 45e-9} {233e-9 2 0.9 45e-9}}]
} -result 1

test parts-tune {a tuning step alone stays in one part} -body {
    llength [::raiband::tank::Parts {{0 8 0.3 150e-9} {170e-9 8 1.5 80e-9}}]
} -result 1

test sweep-count {one frequency for every row and one deck for every part} -body {
    sweep_decks $tuning
} -result {4 2}

test sweep-first {the first row is read after the settling run, the second row keeps its own settle} -body {
    sweep_decks $tuning
    regexp -all -inline {td=[0-9.e-]+} [lindex $::decks 0]
} -result {td=8e-8 td=8e-8 td=1.48e-7 td=1.48e-7}

test sweep-shift {the later rows move up by the first row's saving} -body {
    sweep_decks $tuning
    regexp {vtune tune 0 pwl\(([^)]*)\)} [lindex $::decks 0] -> points
    set points
} -result {0 0.3 9.8e-8 0.3 9.81e-8 0.9}

test sweep-correction {each frequency is corrected for the 20 ps step} -body {
    set ::decks {}
    set measured [::raiband::tank::sweep folder test header netlist macro 1.8 {{0 0 0.9 150e-9}}]
    expr {abs([lindex $measured 0] - tan(acos(-1) * 2.4e9 * 20e-12) / (acos(-1) * 20e-12) / 1e6) < 1e-6}
} -result 1

test sweep-missing {a point that printed nothing fails the run} -body {
    proc ::raiband::ngspice::run_deck {folder name deck} {
        return "step_mhz = 2.4e+03\n"
    }
    ::raiband::tank::sweep folder test header netlist macro 1.8 $tuning
} -returnCodes error -match glob -result {*measured 1 of 2 steps}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
