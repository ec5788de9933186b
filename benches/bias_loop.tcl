#!/usr/bin/env tclsh
# the loop is cut at the gate of M2, the wide degenerated nfet, by moving that
# one gate from nmirror to nmirror_cut. a gate draws no dc current, so the
# operating point stays exact and the gain at dc, where a beta multiplier is
# in phase, carries no loading error. the only change is that the gate
# capacitance of M2 leaves nmirror, which shifts the phase return near 500 MHz,
# where the gain is some 30 dB below its dc value.

proc fail {message} {
    puts stderr "bias_loop: $message"
    exit 1
}

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set netlist_path $::env(SIGNOFF_NETLIST)
set header_path $::env(SIGNOFF_HEADER)
set work_dir $::env(SIGNOFF_DIR)
foreach path [list $netlist_path $header_path] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $work_dir

set handle [open $netlist_path r]
set lines [split [read $handle] "\n"]
close $handle

# cut copy of the netlist
set inside 0
set cut_count 0
set copy {}
foreach line $lines {
    if {[regexp -nocase {^\*\*\.subckt\s+raiband_bias\M} $line]} {
        set line [string range $line 2 end]
    }
    if {[regexp -nocase {^\.subckt\s+raiband_bias\M} $line]} {
        set inside 1
    }
    if {$inside && [regexp -nocase {^\*\*\.ends} $line]} {
        set line [string range $line 2 end]
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        lappend copy "lcut nmirror nmirror_cut 1e9"
        lappend copy "ccut nmirror_cut cut_source 1"
        lappend copy "vcut cut_source VSS dc 0 ac 1"
        set inside 0
    }
    if {$inside && [regexp -nocase {^xm2\s} $line]} {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 2]] ne "nmirror"} {
            fail "the gate of M2 is not on nmirror"
        }
        set fields [lreplace $fields 2 2 nmirror_cut]
        set line [join $fields " "]
        incr cut_count
    }
    lappend copy $line
}
if {$cut_count != 1} {
    fail "found $cut_count instances of M2 inside raiband_bias"
}
set cut_path [file join $work_dir raiband_bias_cut.spice]
set handle [open $cut_path w]
puts $handle [join $copy "\n"]
close $handle

# deck
set data_path [file join $work_dir bias_loop_gain.txt]
file delete -force $data_path
set deck_path [file join $work_dir bias_loop.sp]
set handle [open $deck_path w]
puts $handle "raiband_bias loop gain, cut at the gate of M2
.include $header_path
.include $cut_path

* stand-in for the tank and divider until raiband_tank and the divider exist
.subckt bias_load VDD VSS PBIAS NBIAS VOFF VVAR VBUF CT
xtail tail_drain PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=64
vtail tail_drain CT 0
xpair_p CT CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=16
xpair_n CT CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=16
xdivider NBIAS VDD VSS divider_tail m=50
xvar_p VVAR var_p VSS sky130_fd_pr__res_high_po W=1 L=14
xvar_n VVAR var_n VSS sky130_fd_pr__res_high_po W=1 L=14
xcvar_p var_p VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xcvar_n var_n VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xbuf_p VBUF buf_p VSS sky130_fd_pr__res_high_po W=1 L=28
xbuf_n VBUF buf_n VSS sky130_fd_pr__res_high_po W=1 L=28
xcbuf_p buf_p VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xcbuf_n buf_n VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xpull_on1 bank1 VSS VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_on2 bank2 VSS VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_off3 bank3 VDD VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_off4 bank4 VDD VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xcbank1 bank1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank2 bank2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank3 bank3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank4 bank4 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends

.subckt divider_tail gate VDD VSS
xtail drain gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xload VDD drain VSS sky130_fd_pr__res_high_po W=1 L=14
.ends

vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vdd 0 pbias nbias voff vvar vbuf ct raiband_bias
xload vdd 0 pbias nbias voff vvar vbuf ct bias_load

.control
set num_threads=1
op
let startup_v = v(xbias.startup)
let tail_ma = 1000 * i(v.xload.vtail)
echo \"operating point: startup_v = \$&startup_v tail_ma = \$&tail_ma\"
if startup_v > 0.2 | tail_ma < 0.1
  echo error: the operating point is not the wanted one
  quit 1
end
ac dec 20 1 10g
let loop_gain = v(xbias.nmirror) / v(xbias.nmirror_cut)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
wrdata $data_path loop_db loop_deg
quit 0
.endc

.end"
close $handle

# run
if {[catch {exec ngspice -b $deck_path 2>@1} output]} {
    puts $output
    fail "ngspice failed"
}
if {![file exists $data_path]} {
    puts $output
    fail "no loop gain data"
}

# margin at every frequency where the loop is back in phase
set handle [open $data_path r]
set rows {}
foreach row [split [read $handle] "\n"] {
    set fields [regexp -all -inline {\S+} $row]
    if {[llength $fields] >= 4 && [string is double -strict [lindex $fields 0]]} {
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]]
    }
}
close $handle
if {[llength $rows] < 10} {
    fail "too few loop gain points"
}

set first [lindex $rows 0]
if {abs([lindex $first 2]) > 1.0} {
    fail "loop gain at [lindex $first 0] Hz is not in phase"
}
set margin [expr {-[lindex $first 1]}]
set margin_hz [lindex $first 0]
set previous $first
foreach row [lrange $rows 1 end] {
    set turns_before [expr {[lindex $previous 2] / 360.0}]
    set turns_after [expr {[lindex $row 2] / 360.0}]
    set low [expr {min($turns_before, $turns_after)}]
    set high [expr {max($turns_before, $turns_after)}]
    for {set turn [expr {int(ceil($low))}]} {$turn <= floor($high)} {incr turn} {
        set weight [expr {($turn - $turns_before) / ($turns_after - $turns_before)}]
        set db [expr {[lindex $previous 1] + $weight * ([lindex $row 1] - [lindex $previous 1])}]
        if {-$db < $margin} {
            set margin [expr {-$db}]
            set margin_hz [lindex $row 0]
        }
    }
    set previous $row
}

puts [format "gain_margin_db = %.2f" $margin]
puts [format "margin_hz = %.4g" $margin_hz]
