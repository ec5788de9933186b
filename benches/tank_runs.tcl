# The model bench's three transistor runs through the tank library beside this script: every code at
# 0.9 V, code 0 at three supplies, and code 8 at the ends of the tuning window in place of the picked
# code. `make settled-compare` runs it with this library and with the one before settled starts.
source [file join [file dirname [info script]] lib tank.tcl]

proc fail {message} {
    puts stderr "tank_runs: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set macro [file join [pwd] spice raiband_vco.spice]

set schedule [list [list 0 0 0.9 150e-9]]
set time 170e-9
for {set code 1} {$code < 16} {incr code} {
    lappend schedule [list $time $code 0.9 45e-9]
    set time [expr {$time + 63e-9}]
}
set supplies {1.62 1.80 1.98}
if {[catch {
    set codes [::raiband::tank::sweep $folder codes $header $netlist $macro $vdd $schedule]
    set pushed [::raiband::tank::supplies $folder supplies $header $netlist $macro 0 0.9 $supplies]
    set ends [::raiband::tank::sweep $folder ends $header $netlist $macro $vdd \
        [list [list 0 8 0.3 150e-9] [list 170e-9 8 1.5 80e-9]]]
} message]} {
    fail $message
}

for {set code 0} {$code < 16} {incr code} {
    puts [format "code%d_mhz = %.3f" $code [lindex $codes $code]]
}
foreach supply $supplies freq $pushed {
    puts [format "supply%s_mhz = %.3f" [string map {. _} $supply] $freq]
}
puts [format "low_mhz = %.3f" [lindex $ends 0]]
puts [format "high_mhz = %.3f" [lindex $ends 1]]
