package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]
namespace import ::raiband::measure::*

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-6 * max(1.0, abs($expected))}
}
customMatch near near

# the case of a second review: flat ends, a bump in the middle
test slope-curvature {the middle moves although the ends agree} -body {
    worst_slope {1.62 1.80 1.98} {2442.0 2444.5 2442.0}
} -match near -result [expr {2.5 / 0.18}]

test slope-end {the end-to-end slope of the same points is zero} -body {
    end_slope {1.62 1.80 1.98} {2442.0 2444.5 2442.0}
} -match near -result 0.0

test slope-first {the steeper step first} -body {
    worst_slope {1.0 1.1 1.2} {100.0 102.0 103.0}
} -match near -result 20.0

test slope-last {the steeper step last} -body {
    worst_slope {1.0 1.1 1.2} {100.0 101.0 103.0}
} -match near -result 20.0

test slope-sign {a falling frequency counts by its size} -body {
    worst_slope {1.0 1.1 1.2} {100.0 99.0 96.0}
} -match near -result 30.0

test slope-unequal-steps {neighbours at unequal spacing} -body {
    worst_slope {1.0 1.2 1.25} {100.0 102.0 102.4}
} -match near -result 10.0

test slope-short {one point has no slope} -body {
    worst_slope {1.8} {2442.0}
} -returnCodes error -match glob -result {needs two or more*}

test slope-lengths {a missing frequency} -body {
    worst_slope {1.62 1.8 1.98} {2442.0 2443.0}
} -returnCodes error -match glob -result {needs two or more*}

test slope-order {supply points out of order} -body {
    worst_slope {1.8 1.62} {2442.0 2443.0}
} -returnCodes error -match glob -result {the supply points must rise*}

test margin-low {the low end binds} -body {
    band_margin 2390.0 2500.0
} -match near -result 10.0

test margin-high {the high end binds} -body {
    band_margin 2380.0 2490.0
} -match near -result 6.0

test margin-miss {a band not covered is negative} -body {
    band_margin 2410.0 2520.0
} -match near -result -10.0

test margin-swapped {the ends swapped} -body {
    band_margin 2500.0 2390.0
} -returnCodes error -match glob -result {*folds or its ends are swapped}

# envelope 1 - exp(-t / 10 ns) from 100 ns, in 2 ns windows: 90% at 23.03 ns, first window past it at 24 ns
set times {}
set peaks {}
for {set step 0} {$step < 200} {incr step} {
    set time [expr {$step * 2.0}]
    lappend times $time
    lappend peaks [expr {$time < 100 ? 0.0 : 1.2 * (1 - exp(-($time - 100) / 10.0))}]
}

test rise-known {exponential envelope} -body {
    rise_time $times $peaks 100.0
} -match near -result 24.0

test rise-late-start {measured from another start} -body {
    rise_time $times $peaks 90.0
} -match near -result 34.0

test rise-dead {no oscillation} -body {
    rise_time {0 1 2 3 4} {0 0 0 0 0} 0.0
} -returnCodes error -match glob -result {*never oscillated}

test rise-short {too few windows} -body {
    rise_time {0 1} {0 1} 0.0
} -returnCodes error -match glob -result {needs four*}

# Leeson: L = (2 k T / P) (f0 / (2 Q df))^2 with P = A^2 / (2 R) and R = Q w L
set kt [expr {1.380649e-23 * 300.15}]
set resistance [expr {10 * 2 * 3.141592653589793 * 2.442e9 * 4e-9}]
set leeson [expr {10 * log10(2 * $kt / (0.8 ** 2 / (2 * $resistance)) * (2.442e9 / (2 * 10 * 1e6)) ** 2)}]

test white-leeson {a lossy tank and nothing else} -body {
    white_noise_dbc [expr {4 * $kt / $resistance}] 0.8 2.442e9 4e-9 1e6
} -match near -result $leeson

test white-amplitude {twice the amplitude is 6 dB better} -body {
    expr {[white_noise_dbc 1e-22 0.8 2.442e9 4e-9 1e6] - [white_noise_dbc 1e-22 1.6 2.442e9 4e-9 1e6]}
} -match near -result [expr {20 * log10(2)}]

test white-offset {twice the offset is 6 dB better} -body {
    expr {[white_noise_dbc 1e-22 0.8 2.442e9 4e-9 1e6] - [white_noise_dbc 1e-22 0.8 2.442e9 4e-9 2e6]}
} -match near -result [expr {20 * log10(2)}]

test white-missing {an empty amplitude} -body {
    white_noise_dbc 1e-22 {} 2.442e9 4e-9 1e6
} -returnCodes error -match glob -result {amplitude must be a positive number*}

test white-negative {a negative noise density} -body {
    white_noise_dbc -1e-22 0.8 2.442e9 4e-9 1e6
} -returnCodes error -match glob -result {noise_a2 must be*}

# 1 Hz^2/Hz of frequency noise at 1 MHz is 1 / 2e12
test fm-known {frequency noise at the offset} -body {
    fm_noise_dbc 1.0 1e6
} -match near -result [expr {10 * log10(1 / 2e12)}]

test fm-offset {ten times the offset is 20 dB better} -body {
    expr {[fm_noise_dbc 3.0 1e5] - [fm_noise_dbc 3.0 1e6]}
} -match near -result 20.0

test fm-zero {no frequency noise has no logarithm} -body {
    fm_noise_dbc 0.0 1e6
} -returnCodes error -match glob -result {frequency_noise must be a positive number*}

test sum-equal {two equal terms add 3 dB} -body {
    power_sum_dbc -120.0 -120.0
} -match near -result [expr {-120 + 10 * log10(2)}]

test sum-unequal {unequal terms in both orders} -body {
    list [power_sum_dbc -110.0 -120.0] [power_sum_dbc -120.0 -110.0]
} -match glob -result {-109.58* -109.58*}

test sum-empty {no terms} -body {
    power_sum_dbc
} -returnCodes error -match glob -result {needs one or more terms}

test sum-garbled {a term that is no number} -body {
    power_sum_dbc -110.0 nan?
} -returnCodes error -match glob -result {a term must be a number*}

# a 2.4 GHz tank read at a 20 ps step: 2371.3 MHz true reads atan(pi f h) / (pi h)
set true_hz 2.3713e9
set read_hz [expr {atan(3.141592653589793 * $true_hz * 20e-12) / (3.141592653589793 * 20e-12)}]

test step-known {the reading at 20 ps back to the true frequency} -body {
    corrected_frequency $read_hz 20e-12
} -match near -result $true_hz

test step-direction {the correction raises the frequency, by 0.8% at 20 ps} -body {
    expr {round(1000 * ([corrected_frequency 2.4e9 20e-12] / 2.4e9 - 1))}
} -result 8

test step-small {a finer step corrects less} -body {
    expr {[corrected_frequency 2.4e9 5e-12] < [corrected_frequency 2.4e9 20e-12]}
} -result 1

test step-coarse {a step too coarse for the frequency} -body {
    corrected_frequency 2.4e10 25e-12
} -returnCodes error -match glob -result {a step of * cannot resolve*}

test step-missing {no frequency} -body {
    corrected_frequency {} 20e-12
} -returnCodes error -match glob -result {measured must be a positive number*}

# a step of 50 mV that moves the frequency by -0.30 MHz while the run without it drifts by +0.10 MHz
test fast-known {the step's own change per volt} -body {
    step_slope {2500.00 2499.70 1.62 1.67} {2500.00 2500.10 1.62 1.62}
} -match near -result -8.0

test fast-downward {a step down reads the same slope with its sign} -body {
    step_slope {2500.00 2500.30 1.98 1.93} {2500.00 2499.90 1.98 1.98}
} -match near -result -8.0

test fast-drift-both {the reference's own supply drift is taken out too} -body {
    step_slope {10.0 11.0 1.80 1.90} {10.0 10.5 1.80 1.85}
} -match near -result 10.0

test fast-no-step {a supply that never stepped} -body {
    step_slope {10.0 11.0 1.80 1.8001} {10.0 10.5 1.80 1.80}
} -returnCodes error -match glob -result {the supply stepped by *}

test fast-short {a run with a value missing} -body {
    step_slope {10.0 11.0 1.80} {10.0 10.5 1.80 1.80}
} -returnCodes error -match glob -result {a run needs four values*}

test fast-garbled {a failed measure} -body {
    step_slope {10.0 failed 1.80 1.85} {10.0 10.5 1.80 1.80}
} -returnCodes error -result {not a number: 'failed'}

test values-read {numbers in order} -body {
    values "freq_mhz = 2400.5\nother = 3\n freq_mhz =  2401" freq_mhz
} -result {2400.5 2401.0}

test values-missing {no such line} -body {
    values "other = 3" freq_mhz
} -returnCodes error -result {no line 'freq_mhz = number'}

test values-garbled {a failed measure} -body {
    values "freq_mhz = failed" freq_mhz
} -returnCodes error -match glob -result {freq_mhz is not a number*}

test values-nan {not a number} -body {
    values "freq_mhz = nan" freq_mhz
} -returnCodes error -match glob -result {freq_mhz is not a number*}

# a bank whose count falls by three a code from start at code 0, as tank frequencies in MHz
proc bank {start} {
    set frequencies {}
    for {set code 0} {$code < 16} {incr code} {
        lappend frequencies [expr {($start - 3.0 * $code) * 32.0}]
    }
    return $frequencies
}

test search-clear {no trial near 76: 74.5 at code 8 is cleared, then 4, 6 and 7 kept} -body {
    search_ends [bank 98.5] 76
} -result {ends 7 doubtful {}}

test search-kept-side {code 8 at 76.07 counts ends on 7 or 8} -body {
    set result [search_ends [bank 100.07] 76]
    list [dict get $result ends] [lmap trial [dict get $result doubtful] {format "%d %.2f" {*}$trial}]
} -result {{7 8} {{8 76.07}}}

test search-cleared-side {code 8 at 75.5 counts ends on 7 or 8} -body {
    dict get [search_ends [bank 99.5] 76] ends
} -result {7 8}

test search-outside {just over one count either side of 76 is certain} -body {
    list [dict get [search_ends [bank 101.1] 76] ends] [dict get [search_ends [bank 98.9] 76] ends]
} -result {8 7}

test search-count-scale {2434.27 MHz is 76.07 counts of a 16-cycle window at 32 MHz, over 16} -body {
    set frequencies [lreplace [bank 98.5] 8 8 2434.27]
    lmap trial [dict get [search_ends $frequencies 76] doubtful] {format "%d %.2f" {*}$trial}
} -result {{8 76.07}}

test search-window {half the frequencies in a window twice as long read the same counts} -body {
    dict get [search_ends [lmap frequency [bank 98.5] {expr {$frequency / 2}}] 76 32] ends
} -result 7

test search-nested {a doubtful trial on each branch gives three ends} -body {
    set frequencies [bank 100.07]
    lset frequencies 7 [expr {76.5 * 32}]
    lset frequencies 9 [expr {75.5 * 32}]
    dict get [search_ends $frequencies 76] ends
} -result {6 7 8 9}

test search-threshold {the threshold is a parameter: at 79, 80.5 counts at code 6 are kept and 77.5 at 7 not} -body {
    dict get [search_ends [bank 98.5] 79] ends
} -result 6

test search-short {fifteen frequencies} -body {
    search_ends [lrange [bank 98.5] 0 end-1] 76
} -returnCodes error -match glob -result {needs one frequency for each of the 16 codes, got 15}

test search-garbled {a frequency that is no number} -body {
    search_ends [lreplace [bank 98.5] 3 3 24l0.5] 76
} -returnCodes error -match glob -result {the frequency of code 3 must be a positive number*}

test search-nan {a failed measure read as nan} -body {
    search_ends [lreplace [bank 98.5] 15 15 NaN] 76
} -returnCodes error -match glob -result {the frequency of code 15 must be*}

test search-zero {a dead code} -body {
    search_ends [lreplace [bank 98.5] 0 0 0] 76
} -returnCodes error -match glob -result {the frequency of code 0 must be*}

test least-first {the smaller margin first} -body {
    least_margin {3 23.95 4 57.21}
} -result 3

test least-last {the smaller margin last} -body {
    least_margin {3 57.21 4 23.95}
} -result 4

test least-negative {a negative margin is the worst} -body {
    least_margin {6 12.0 7 -3.5 8 0.0}
} -result 7

test least-empty {no codes} -body {
    least_margin {}
} -returnCodes error -result {no margins to compare}

test least-garbled {a margin that is no number} -body {
    least_margin {3 23.95 4 failed}
} -returnCodes error -match glob -result {the margin of code 4 is not a number*}

set folder [makeDirectory run]
makeFile "freq_mhz = 2400.5" run.log $folder

test log-read {the run log of the folder in SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $folder
} -body {
    values [run_log] freq_mhz
} -result 2400.5

test log-missing {no run log} -setup {
    set env(SIGNOFF_DIR) [file join $folder absent]
} -body {
    run_log
} -returnCodes error -match glob -result {couldn't open*}

removeDirectory run

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
