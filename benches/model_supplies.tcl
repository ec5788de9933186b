# The model bench's supply points on transistors, code 0 at 0.9 V and 1.62, 1.80 and 1.98 V, through
# the tank library beside this script. `make settled-compare` runs it with this library and with the
# one that started every supply from the kick.
source [file join [file dirname [info script]] lib tank.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "model_supplies: $name is not set"
        exit 1
    }
}
set supplies {1.62 1.80 1.98}
if {[catch {::raiband::tank::supplies $env(SIGNOFF_DIR) supplies $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join [pwd] spice raiband_vco.spice] 0 0.9 $supplies} pushed]} {
    puts stderr "model_supplies: $pushed"
    exit 1
}
foreach supply $supplies freq $pushed {
    puts [format "supply%s_mhz = %.3f" [string map {. _} $supply] $freq]
}
