namespace eval ::raiband::measure {
    namespace export run_log values worst_slope end_slope band_margin rise_time corrected_frequency \
        white_noise_dbc fm_noise_dbc power_sum_dbc step_slope search_ends least_margin
}

# the log of the deck run that a post script follows
proc ::raiband::measure::run_log {} {
    set stream [open [file join $::env(SIGNOFF_DIR) run.log]]
    set text [read $stream]
    close $stream
    return $text
}

# every number printed as "name = number" in a log, in order
proc ::raiband::measure::values {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*${name}\\s*=\\s*(\\S*)" $line -> word]} {
            continue
        }
        if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
            error "$name is not a number: '[string trim $line]'"
        }
        lappend found [expr {double($word)}]
    }
    if {![llength $found]} {
        error "no line '$name = number'"
    }
    return $found
}

proc ::raiband::measure::CheckPairs {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "needs two or more points with one value each, got [llength $xs] and [llength $ys]"
    }
    foreach x [lrange $xs 1 end] previous [lrange $xs 0 end-1] {
        if {$x <= $previous} {
            error "the supply points must rise: $previous then $x"
        }
    }
}

# largest absolute slope between neighbouring points
proc ::raiband::measure::worst_slope {volts freqs} {
    CheckPairs $volts $freqs
    set worst 0.0
    foreach v1 [lrange $volts 0 end-1] v2 [lrange $volts 1 end] f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] {
        set worst [expr {max($worst, abs(($f2 - $f1) / ($v2 - $v1)))}]
    }
    return $worst
}

proc ::raiband::measure::end_slope {volts freqs} {
    CheckPairs $volts $freqs
    return [expr {([lindex $freqs end] - [lindex $freqs 0]) / ([lindex $volts end] - [lindex $volts 0])}]
}

# how far the band lies inside the frequencies reached at the ends of the tuning window
proc ::raiband::measure::band_margin {lowest highest {band_low 2400.0} {band_high 2484.0}} {
    if {$lowest >= $highest} {
        error "the lowest frequency $lowest is not below the highest $highest: the tuning folds or its ends are swapped"
    }
    return [expr {min($band_low - $lowest, $highest - $band_high)}]
}

# time after start at which the envelope first reaches share of its final value,
# the final value being the mean of the last three windows
proc ::raiband::measure::rise_time {times peaks start {share 0.9}} {
    if {[llength $times] != [llength $peaks] || [llength $times] < 4} {
        error "needs four or more windows with one peak each"
    }
    set final [expr {([lindex $peaks end] + [lindex $peaks end-1] + [lindex $peaks end-2]) / 3.0}]
    if {$final <= 0} {
        error "the final envelope is $final: the tank never oscillated"
    }
    foreach time $times peak $peaks {
        if {$time >= $start && $peak >= $share * $final} {
            return [expr {$time - $start}]
        }
    }
    error "the envelope never reached [expr {$share * 100}]% of $final"
}

# the true frequency behind one read from a trapezoidal run at a fixed step, which reads
# atan(pi f h) / (pi h) for a true f
proc ::raiband::measure::corrected_frequency {measured step} {
    foreach {name value} [list measured $measured step $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, got '$value'"
        }
    }
    set pi 3.141592653589793
    if {$measured * $step >= 0.5} {
        error "a step of $step s cannot resolve $measured Hz"
    }
    return [expr {tan($pi * $measured * $step) / ($pi * $step)}]
}

proc ::raiband::measure::CheckPositive {pairs} {
    foreach {name value} $pairs {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, got '$value'"
        }
    }
}

# Leeson's estimate from the tank's input-referred white noise
#   noise_a2  current noise across the tank at the carrier, A^2/Hz
#   amplitude differential peak, V;  carrier Hz;  inductance differential, H;  offset Hz
proc ::raiband::measure::white_noise_dbc {noise_a2 amplitude carrier inductance offset} {
    CheckPositive [list noise_a2 $noise_a2 amplitude $amplitude carrier $carrier inductance $inductance offset $offset]
    set pi 3.141592653589793
    set capacitance [expr {1.0 / (pow(2 * $pi * $carrier, 2) * $inductance)}]
    return [expr {10 * log10($noise_a2 / pow(2 * $capacitance * 2 * $pi * $offset * $amplitude, 2))}]
}

# narrowband FM from the noise of the frequency itself, Hz^2/Hz at the offset
proc ::raiband::measure::fm_noise_dbc {frequency_noise offset} {
    CheckPositive [list frequency_noise $frequency_noise offset $offset]
    return [expr {10 * log10($frequency_noise / (2.0 * $offset * $offset))}]
}

# uncorrelated terms in dBc/Hz added as powers
proc ::raiband::measure::power_sum_dbc {args} {
    if {![llength $args]} {
        error "needs one or more terms"
    }
    set sum 0.0
    foreach term $args {
        if {![string is double -strict $term]} {
            error "a term must be a number, got '$term'"
        }
        set sum [expr {$sum + pow(10, $term / 10.0)}]
    }
    return [expr {10 * log10($sum)}]
}

# a quantity's change per volt of a supply step, less its change in the same run without the step.
# Each run is a list: the quantity before and after, the supply before and after.
proc ::raiband::measure::step_slope {stepped reference} {
    foreach run [list $stepped $reference] {
        if {[llength $run] != 4} {
            error "a run needs four values (before, after, supply before, supply after), got '$run'"
        }
        foreach value $run {
            if {![string is double -strict $value]} {
                error "not a number: '$value'"
            }
        }
    }
    lassign $stepped before after supply_before supply_after
    lassign $reference reference_before reference_after reference_supply_before reference_supply_after
    set volts [expr {($supply_after - $supply_before) - ($reference_supply_after - $reference_supply_before)}]
    if {abs($volts) < 1e-3} {
        error "the supply stepped by [format %.3g $volts] V against the run without the step"
    }
    return [expr {(($after - $before) - ($reference_after - $reference_before)) / $volts}]
}

# the codes that the bank search can end on, given the tank frequency in MHz of codes 0 to 15. Each
# trial sets the next bit down and keeps it at a count of threshold or more, the count being the tank
# frequency over ratio counted for window cycles of the reference. A trial within one count of the
# threshold is followed both ways, because the counter's phase, its synchronisers and the tank's settling
# can move the count by one. Returns the codes in order, and each such trial's code and count.
proc ::raiband::measure::search_ends {frequencies threshold {window 16} {reference_mhz 32.0} {ratio 16}} {
    if {[llength $frequencies] != 16} {
        error "needs one frequency for each of the 16 codes, got [llength $frequencies]"
    }
    set code 0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
            error "the frequency of code $code must be a positive number, got '$frequency'"
        }
        incr code
    }
    CheckPositive [list threshold $threshold window $window reference_mhz $reference_mhz ratio $ratio]
    set counts [lmap frequency $frequencies {expr {$frequency * $window / ($ratio * $reference_mhz)}}]

    set paths {0}
    set doubtful {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set next {}
        foreach code $paths {
            set trial [expr {$code | (1 << $bit)}]
            set count [lindex $counts $trial]
            set kept [expr {$count >= $threshold - 1}]
            set cleared [expr {$count <= $threshold + 1}]
            if {$kept} {
                lappend next $trial
            }
            if {$cleared} {
                lappend next $code
            }
            if {$kept && $cleared} {
                lappend doubtful [list $trial $count]
            }
        }
        set paths [lsort -integer -unique $next]
    }
    return [dict create ends $paths doubtful $doubtful]
}

# the code of the smallest margin in a dictionary of code and margin; the lower code on a tie
proc ::raiband::measure::least_margin {margins} {
    if {![dict size $margins]} {
        error "no margins to compare"
    }
    set worst ""
    foreach code [lsort -integer [dict keys $margins]] {
        set margin [dict get $margins $code]
        if {![string is double -strict $margin]} {
            error "the margin of code $code is not a number: '$margin'"
        }
        if {$worst eq "" || $margin < [dict get $margins $worst]} {
            set worst $code
        }
    }
    return $worst
}
