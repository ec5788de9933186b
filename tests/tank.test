package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib tank.tcl]

# decks are kept instead of simulated, and every point reads 2400 MHz before correction
proc ::raiband::ngspice::run_deck {folder name deck} {
    set ::deck $deck
    set count [regexp -all {print step_mhz} $deck]
    return [string repeat "step_mhz = 2.4e+03\n" $count]
}

proc supplies {supplies} {
    ::raiband::tank::supplies folder test header netlist macro 0 0.9 $supplies
}

test supplies-count {one frequency for every supply} -body {
    llength [supplies {1.62 1.80 1.98}]
} -result 3

test supplies-middle {the settling run is at the middle supply} -body {
    supplies {1.62 1.80 1.98}
    lindex [regexp -inline {\.param supply=\S+} $::deck] 0
} -result {.param supply=1.80}

test supplies-order {every supply in its turn, each from an operating point of its own} -body {
    supplies {1.62 1.80 1.98}
    regexp -all -inline {alterparam supply = \S+\nreset\nop} $::deck
} -result [list "alterparam supply = 1.62\nreset\nop" "alterparam supply = 1.80\nreset\nop" \
    "alterparam supply = 1.98\nreset\nop"]

test supplies-start {each start is the settled state moved by the operating point's change} -body {
    supplies {1.62 1.98}
    regexp -inline {let value = settled\[16\] \+ v\(xdut.xbank.sn3\) - middle\[16\]\nalterparam start17} $::deck
} -result "{let value = settled\[16\] + v(xdut.xbank.sn3) - middle\[16\]\nalterparam start17}"

test supplies-wait {the cycles are read 40 ns after the start} -body {
    supplies {1.62 1.98}
    lsort -unique [regexp -all -inline {td=[0-9.e-]+} [string range $::deck [string first "alterparam supply" $::deck] end]]
} -result {td=40e-9}

test supplies-correction {each frequency is corrected for the 20 ps step} -body {
    set measured [supplies {1.62 1.98}]
    expr {abs([lindex $measured 1] - tan(acos(-1) * 2.4e9 * 20e-12) / (acos(-1) * 20e-12) / 1e6) < 1e-6}
} -result 1

test supplies-missing {a supply that printed nothing fails the run} -body {
    proc ::raiband::ngspice::run_deck {folder name deck} {
        return "step_mhz = 2.4e+03\n"
    }
    supplies {1.62 1.98}
} -returnCodes error -match glob -result {*measured 1 of 2 steps}

test supplies-garbled {a frequency that is not a number fails the run} -body {
    proc ::raiband::ngspice::run_deck {folder name deck} {
        return "step_mhz = 2.4e+03\nstep_mhz = nan\n"
    }
    supplies {1.62 1.98}
} -returnCodes error -match glob -result {*measured 'nan' MHz}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
