namespace eval ::raiband::ngspice {
    namespace export run_deck
}

# write a deck into a run folder, run it in batch mode and return its log; an ngspice error stops the bench
proc ::raiband::ngspice::run_deck {folder name deck} {
    set path [file join $folder $name.sp]
    set stream [open $path w]
    puts $stream $deck
    close $stream
    set log_path [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log_path 2> [file join $folder $name.err]} message]} {
        error "ngspice failed on $name: $message"
    }
    set stream [open $log_path]
    set log [read $stream]
    close $stream
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice on $name: [string trim $line]"
        }
    }
    return $log
}
