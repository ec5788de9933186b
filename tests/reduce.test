package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout reduce.tcl]
namespace import ::raiband::reduce::*

proc reduced {text} {
    set deck [reduce_deck [read_deck $text]]
    return [lrange [split [string trim [write_deck $deck]] \n] 1 end]
}

proc instance_lines {text} {
    lsearch -all -inline -regexp [reduced $text] {^[XxCc]}
}

test parallel-fingers {four equal fingers, two mirrored, become one instance of m=4} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=4 l=0.15
X1 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=4 ps=3 w=4 l=0.15
X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=3 as=2 pd=5 ps=4 w=4 l=0.15
X3 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=2 as=3 pd=4 ps=5 w=4 l=0.15
.ends}
} -result {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=2 as=2 pd=4 ps=4 w=4 l=0.15 m=4 mult=4}}

test shorted-dummy {a dummy with every terminal on VSS goes} -body {
    instance_lines {.subckt cell A B VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends}
} -result {{X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15}}

test parallel-capacitors {equal MIM units in parallel keep their spread through mult} -body {
    instance_lines {.subckt cell A B VSS
X0 A B sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X1 A B sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
.ends}
} -result {{X0 A B sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5 m=2 mult=2}}

test parallel-resistors {resistors in parallel get m only, as their cards take no mult} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_1p41 l=10
X1 A B VSS sky130_fd_pr__res_high_po_1p41 l=10
.ends}
} -result {{X0 A B VSS sky130_fd_pr__res_high_po_1p41 l=10 m=2}}

test parallel-both-counts {a finger with m and mult of the same count counts once} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=3
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends}
} -result {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4}}

test parallel-sizes {fingers of another length stay apart} -body {
    llength [instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends}]
} -result 2

test parallel-weighted {a finger that already has m counts that many times} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 w=1 l=1 m=3
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=5 w=1 l=1
.ends}
} -result {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=2 w=1 l=1 m=4 mult=4}}

test chain-joined {three segments in series become one of the summed length} -body {
    instance_lines {.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X1 n2 n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X2 n2 B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
.ends}
} -result {{X0 A B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=250}}

test chain-capacitance {an inner node's capacitance goes half to each end} -body {
    instance_lines {.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X1 n1 B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
C0 n1 VSS 2f
C1 A VSS 1f
.ends}
} -result {{X0 A B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=200} {Cw1 A VSS 2e-15} {Cw2 B VSS 1e-15}}

test chain-coupling {a capacitance between two chains' inner nodes spreads over their ends} -body {
    instance_lines {.subckt cell A B D E VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X1 n1 B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X2 D n2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X3 n2 E VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
C0 n1 n2 4f
.ends}
} -result {{X0 A B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=200} {X2 D E VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=200} {Cw1 A D 1e-15} {Cw2 A E 1e-15} {Cw3 B D 1e-15} {Cw4 B E 1e-15}}

test small-coupling {with a least coupling of 1 fF, a smaller one goes to ground at both ends} -setup {
    set ::raiband::reduce::least_coupling 1e-15
} -body {
    instance_lines {.subckt cell A B VSS
C0 A B 0.5f
C1 B A 2f
.ends}
} -cleanup {
    set ::raiband::reduce::least_coupling 0
} -result {{Cw1 A VSS 5e-16} {Cw2 B VSS 5e-16} {Cw3 A B 2e-15}}

test every-coupling {by default every coupling stays} -body {
    instance_lines {.subckt cell A B VSS
C0 A B 0.5f
.ends}
} -result {{Cw1 A B 5e-16}}

test capacitor-sum {capacitors between the same nets, in either order, become one} -body {
    instance_lines {.subckt cell A B VSS
C0 A VSS 1f
C1 VSS A 2f
.ends}
} -result {{Cw1 A VSS 3e-15}}

test chain-port {a port between two segments stays} -body {
    llength [instance_lines {.subckt cell A B MID VSS
X0 A MID VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X1 MID B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
.ends}]
} -result 2

test chain-branch {a node that a third device touches stays} -body {
    llength [instance_lines {.subckt cell A B G VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X1 n1 B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
X2 n1 G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends}]
} -result 3

test chain-other-model {wider resistors keep their segments} -body {
    llength [instance_lines {.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=10
X1 n1 B VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=10
.ends}]
} -result 2

test suffix-values {engineering suffixes are read} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=2p w=1 l=1
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=4p w=1 l=1
.ends}
} -result {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=3e-12 w=1 l=1 m=2 mult=2}}

test continuation {a continued line is one instance} -body {
    instance_lines {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=1
.ends}
} -result {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1}}

test garbled-parameter {a parameter with no value fails} -body {
    reduced {.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l
.ends}
} -returnCodes error -match glob -result {unparsed parameter*}

test garbled-capacitor {a capacitor with a missing node fails} -body {
    reduced {.subckt cell A B VSS
C0 A 1f
.ends}
} -returnCodes error -match glob -result {unparsed capacitor*}

test no-subcircuit {a deck with no subcircuit fails} -body {
    reduced {X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1}
} -returnCodes error -result {no .subckt line}

test garbled-number {a length that is no number fails} -body {
    instance_lines {.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=ten
X1 n1 B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=100
.ends}
} -returnCodes error -result {not a number: ten}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]
