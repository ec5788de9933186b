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

# M2's fingers are the devices with their gate on nmirror and their channel between core_b_bottom and
# degeneration, found by their nets because an extracted layout renumbers its devices. Only those
# gates move to nmirror_cut, which an inductor feeds from nmirror at DC and a capacitor from the test
# source above it, so the operating point stays exact.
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
    set fields [regexp -all -inline {\S+} $line]
    if {$inside && [regexp -nocase {^x} [lindex $fields 0]] && [llength $fields] >= 6
            && [string tolower [lindex $fields 2]] eq "nmirror"
            && [lsort [string tolower [list [lindex $fields 1] [lindex $fields 3]]]] eq {core_b_bottom degeneration}} {
        set line [join [lreplace $fields 2 2 nmirror_cut] " "]
        incr cut_count
    }
    lappend copy $line
}
if {$cut_count == 0} {
    fail "no device of raiband_bias has its gate on nmirror between core_b_bottom and degeneration"
}
set cut_path [file join $work_dir cells_cut.spice]
set handle [open $cut_path w]
puts $handle [join $copy "\n"]
close $handle

# the macro's own blocks load the bias, at the balanced operating point with done low
set data_path [file join $work_dir bias_loop_gain.txt]
file delete -force $data_path
set deck_path [file join $work_dir bias_loop.sp]
set handle [open $deck_path w]
puts $handle "raiband_bias loop gain, cut at the gate of M2, inside the macro
.include $header_path
.include $cut_path
.include [file join [pwd] spice raiband_vco.spice]

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco
clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let startup_v = v(xdut.xbias.startup)
let tail_ma = 1000 * i(v.xdut.xinductor.vtap)
echo \"operating point: startup_v = \$&startup_v tank_ma = \$&tail_ma\"
if startup_v > 0.2 | abs(tail_ma) < 0.1
  echo error: the operating point is not the wanted one
  quit 1
end
ac dec 20 1 10g
let loop_gain = v(xdut.xbias.nmirror) / v(xdut.xbias.nmirror_cut)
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
