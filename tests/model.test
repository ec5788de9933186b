package require tcltest
namespace import ::tcltest::*

if {![file isfile mk/model.mk]} {
    puts stderr "model.test: run from the repository root"
    exit 1
}
if {[catch {exec make -f mk/model.mk model-tb 2>@1} log]} {
    puts stderr $log
    puts stderr "model.test: the model bench did not build"
    exit 1
}
set bench build/model/raiband_vco_model_tb
set folder build/model/test
file mkdir $folder
set example tests/cases/raiband_vco_model_example.params
set pi 3.141592653589793

# a tank of one fixed capacitance and one fixed conductance, all else zero
set plain {
    vdd_ref_v 1.8  temp_ref_c 27  inductance_h 4.0e-9  series_ohm 0
    wire_f 2e-12  shunt_f 0  amplitude_lo_v 0.5  amplitude_hi_v 1.0
    pair_lo_f 0  pair_hi_f 0  pair_lo_s -3e-3  pair_hi_s -0.5e-3  pair_small_s -0.01
    pair_s_per_v 0  pair_s_per_k 0
    divider_lo_f 0  divider_hi_f 0  divider_lo_s 1e-3  divider_hi_s 1e-3
    bank_off_lo_f 0  bank_off_hi_f 0  bank_off_lo_s 0  bank_off_hi_s 0
    bit0_lo_f 0  bit0_hi_f 0  bit0_lo_s 0  bit0_hi_s 0
    bit1_lo_f 0  bit1_hi_f 0  bit1_lo_s 0  bit1_hi_s 0
    bit2_lo_f 0  bit2_hi_f 0  bit2_lo_s 0  bit2_hi_s 0
    bit3_lo_f 0  bit3_hi_f 0  bit3_lo_s 0  bit3_hi_s 0
    tune_count 2
    tune_v_0 0.3  varactor_lo_f_0 0  varactor_hi_f_0 0  varactor_lo_s_0 0  varactor_hi_s_0 0
    tune_v_1 1.5  varactor_lo_f_1 0  varactor_hi_f_1 0  varactor_lo_s_1 0  varactor_hi_s_1 0
    supply_f_per_v 0  temp_f_per_k 0
    common_mode_v 0.6  bias_start_s 0
}

proc write_params {name entries {extra ""}} {
    global folder
    set path [file join $folder $name.params]
    set stream [open $path w]
    puts $stream "# $name"
    foreach {key value} $entries {
        puts $stream "$key $value"
    }
    puts -nonewline $stream $extra
    close $stream
    return $path
}

proc example_entries {} {
    global example
    set stream [open $example]
    set entries {}
    foreach line [split [read $stream] \n] {
        if {[llength $line] == 2 && ![string match #* $line]} {
            lappend entries {*}$line
        }
    }
    close $stream
    return $entries
}

proc run {params args} {
    global bench
    return [exec $bench +params=$params {*}$args 2>@1]
}

proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $values] != 2} {
        error "no single '$name = number' line in:\n$output"
    }
    return [lindex $values 1]
}

# one row of a curve table, keyed by its first column
proc table_row {path key} {
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] == $key} {
            return [lrange $line 1 end]
        }
    }
    error "no row $key in $path"
}

proc resonance {inductance capacitance_side} {
    global pi
    return [expr {1.0 / (2.0 * $pi * sqrt($inductance * $capacitance_side / 2.0))}]
}

# relative, element by element for lists
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {!(abs($want - $got) <= 1e-6 * max(1.0, abs($want)))} {
            return 0
        }
    }
    return 1
}
customMatch near near
customMatch decibel {apply {{expected actual} {expr {abs($expected - $actual) <= 1e-3}}}}

proc falling {values} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next >= $previous} {
            return 0
        }
    }
    return 1
}

# frequency

test fixed-capacitance {one fixed capacitance per side, no loss: f = 1/(2 pi sqrt(L C/2))} -body {
    figure [run [write_params fixed $plain] +mode=point] frequency_mhz
} -match near -result [expr {[resonance 4.0e-9 2e-12] / 1e6}]

test series-loss {the series loss lowers f by sqrt(1 - R^2 C_d / L)} -body {
    set lossless [figure [run [write_params fixed $plain] +mode=point] frequency_mhz]
    set lossy [figure [run [write_params lossy [dict replace $plain series_ohm 6.14]] +mode=point] frequency_mhz]
    expr {$lossy / $lossless}
} -match near -result [expr {sqrt(1.0 - 6.14 * 6.14 * 1e-12 / 4.0e-9)}]

test supply-slope {supply_f_per_v adds capacitance above vdd_ref_v} -body {
    figure [run [write_params supply [dict replace $plain supply_f_per_v 50e-15]] +mode=point +vdd=2.0] frequency_mhz
} -match near -result [expr {[resonance 4.0e-9 2.01e-12] / 1e6}]

test temperature-slope {temp_f_per_k adds capacitance above temp_ref_c} -body {
    figure [run [write_params temperature [dict replace $plain temp_f_per_k 1e-15]] +mode=point +temp=-13] frequency_mhz
} -match near -result [expr {[resonance 4.0e-9 1.96e-12] / 1e6}]

test bit-weight {bit 2 adds its own capacitance at code 4 and none at code 3} -body {
    set params [write_params bits [dict replace $plain bit2_lo_f 200e-15 bit2_hi_f 200e-15]]
    list [figure [run $params +mode=point +code=4] frequency_mhz] [figure [run $params +mode=point +code=3] frequency_mhz]
} -match near -result [list [expr {[resonance 4.0e-9 2.2e-12] / 1e6}] [expr {[resonance 4.0e-9 2e-12] / 1e6}]]

test code-order {on the example, every higher code lowers f at every tuning voltage} -body {
    set table [file join $folder example_curve.txt]
    run $example +mode=curve +table=$table
    set rising {}
    foreach tune {0.30 0.60 0.90 1.20 1.50} {
        if {![falling [table_row $table $tune]]} {
            lappend rising $tune
        }
    }
    set rising
} -result {}

test tune-follows-table {f rises where the varactor table falls and falls where it rises} -body {
    set entries [dict replace $plain tune_count 3 \
        tune_v_1 0.9 varactor_lo_f_1 300e-15 varactor_hi_f_1 300e-15 varactor_lo_s_1 0 varactor_hi_s_1 0 \
        tune_v_2 1.5 varactor_lo_f_2 500e-15 varactor_hi_f_2 500e-15 varactor_lo_s_2 0 varactor_hi_s_2 0 \
        varactor_lo_f_0 600e-15 varactor_hi_f_0 600e-15]
    set table [file join $folder folded_curve.txt]
    run [write_params folded $entries] +mode=curve +table=$table
    set low [lindex [table_row $table 0.30] 0]
    set middle [lindex [table_row $table 0.90] 0]
    set high [lindex [table_row $table 1.50] 0]
    list [expr {$middle > $low}] [expr {$high < $middle}]
} -result {1 1}

test tune-interpolation {halfway between tune points, and held beyond the ends} -body {
    set entries [dict replace $plain tune_count 2 tune_v_0 0.3 tune_v_1 0.9 \
        varactor_lo_f_0 600e-15 varactor_hi_f_0 600e-15 varactor_lo_f_1 300e-15 varactor_hi_f_1 300e-15]
    set params [write_params interpolated $entries]
    list [figure [run $params +mode=point +vtune=0.6] frequency_mhz] \
        [figure [run $params +mode=point +vtune=0.1] frequency_mhz] \
        [figure [run $params +mode=point +vtune=1.5] frequency_mhz]
} -match near -result [list [expr {[resonance 4.0e-9 2.45e-12] / 1e6}] [expr {[resonance 4.0e-9 2.6e-12] / 1e6}] \
    [expr {[resonance 4.0e-9 2.3e-12] / 1e6}]]

# amplitude

# the pair gives 1.5 mS and 0.25 mS differentially at 0.5 and 1.0 V against the divider's 0.5 mS, so the
# conductances cancel at w = 0.8
test amplitude {A where -pair_s / 2 equals the tank's loss} -body {
    figure [run [write_params fixed $plain] +mode=point] amplitude_v
} -match near -result 0.9

test amplitude-clamp {the amplitude stops at 2 common_mode_v} -body {
    figure [run [write_params strong [dict replace $plain common_mode_v 0.4]] +mode=point] amplitude_v
} -match near -result 0.8

test amplitude-supply-slope {pair_s_per_v strengthens the pair above vdd_ref_v} -body {
    figure [run [write_params supply [dict replace $plain pair_s_per_v -1e-3]] +mode=point +vdd=2.0] amplitude_v
} -match near -result 0.94

test amplitude-loss {the inductor's series loss lowers the amplitude} -body {
    expr {[figure [run [write_params lossy [dict replace $plain series_ohm 2.0]] +mode=point] amplitude_v] < 0.9}
} -result 1

test amplitude-weight {a capacitance that grows with amplitude is taken at w = (A - lo) / (hi - lo)} -body {
    figure [run [write_params weighted [dict replace $plain pair_hi_f 200e-15]] +mode=point] frequency_mhz
} -match near -result [expr {[resonance 4.0e-9 [expr {2e-12 + 200e-15 * 0.8}]] / 1e6}]

# start-up and phase noise

test startup {delay = ln(0.9 A / SEED_V) / sigma, sigma = (-pair_small_s / 2 - 1 / R_d) / (2 C_d)} -body {
    figure [run [write_params fixed $plain] +mode=point] startup_ns
} -match near -result [expr {log(0.9 * 0.9 / 1e-3) / ((0.005 - 0.0005) / 2e-12) * 1e9}]

test startup-bias {the bias's own start adds to the growth} -body {
    set plain_start [figure [run [write_params fixed $plain] +mode=point] startup_ns]
    set biased [figure [run [write_params biased [dict replace $plain bias_start_s 50e-9]] +mode=point] startup_ns]
    expr {$biased - $plain_start}
} -match near -result 50.0

test phase-noise {Leeson at 1 MHz with P = A^2 / (2 R_d) and Q = R_d sqrt(C_d / L)} -body {
    figure [run [write_params fixed $plain] +mode=point] pn_1mhz_dbc
} -match decibel -result [expr {
    10.0 * log10(2.0 * 2.0 * 1.380649e-23 * 300.15 / (pow(0.9, 2) / 4000.0)
                 * pow([resonance 4.0e-9 2e-12] / (2.0 * 2000.0 * sqrt(1e-12 / 4.0e-9) * 1e6), 2))}]

test fdiv {fdiv runs at f / 16, its first edge within one period after the start-up delay} -body {
    set output [run [write_params fixed $plain] +mode=point +seed=7]
    set startup [figure $output startup_ns]
    set first [figure $output first_edge_ns]
    set period [expr {16e3 / [figure $output frequency_mhz]}]
    list [expr {[figure $output fdiv_mhz] * 16.0}] [expr {$first >= $startup && $first <= $startup + $period}]
} -match near -result [list [expr {[resonance 4.0e-9 2e-12] / 1e6}] 1]

test dead-tank {a pair weaker than the tank loss never starts and fdiv stays low} -body {
    set output [run [write_params weak [dict replace $plain pair_small_s -0.0005]] +mode=point]
    list [expr {[figure $output startup_ns] < 0}] [figure $output fdiv_edges] \
        [regexp {the tank does not start} $output]
} -result {1 0 1}

test dead-tank-bench {a tank that never starts ends calibration on the reset code after the timeout} -body {
    set output [run [write_params weak_bench [dict replace $plain pair_small_s -0.0005]] +mode=bench]
    list [figure $output code] [expr {[figure $output settle_us] > 4.0}] [regexp -line {^amplitude_v = } $output] \
        [regexp {tank does not start at code 8} $output]
} -result {8 1 0 1}

test example-bench {the example calibrates inside 3 us and prints every figure} -body {
    set output [run $example +mode=bench]
    set figures {}
    foreach name {code settle_us amplitude_v startup_ns pn_1mhz_dbc} {
        lappend figures [string is double -strict [figure $output $name]]
    }
    set counts {}
    foreach name {model_code_mhz model_low_mhz model_high_mhz model_supply_mhz} {
        lappend counts [regexp -all -line "^$name = \\S+\$" $output]
    }
    list {*}$counts [expr {[figure $output settle_us] < 3.0}] {*}$figures
} -result {16 16 16 3 1 1 1 1 1 1}

test example-ends {the bench's window ends at every code are the curve's 0.3 and 1.5 V rows} -body {
    set output [run $example +mode=bench]
    set table [file join $folder example_ends.txt]
    run $example +mode=curve +table=$table
    set low [lmap {- value} [regexp -all -inline -line {^model_low_mhz = (\S+)$} $output] {set value}]
    set high [lmap {- value} [regexp -all -inline -line {^model_high_mhz = (\S+)$} $output] {set value}]
    list [near [table_row $table 0.30] $low] [near [table_row $table 1.50] $high]
} -result {1 1}

# parameter files that must fail

proc fails {path} {
    global bench
    if {![catch {exec $bench +params=$path +mode=point 2>@1} output]} {
        return "ran: $output"
    }
    return [expr {[regexp {raiband_vco_model: (.*)} $output -> message] ? $message : $output}]
}

test missing-name {a missing name fails} -body {
    fails [write_params missing [dict remove [example_entries] bias_start_s]]
} -match glob -result {*has no bias_start_s*}

test missing-tune-point {a tune point short of tune_count fails} -body {
    fails [write_params short_table [dict replace [example_entries] tune_count 8]]
} -match glob -result {*has no tune_v_7*}

test unknown-name {an unknown name fails} -body {
    fails [write_params unknown [example_entries] "bias_start 1e-6\n"]
} -match glob -result {*unknown name bias_start*}

test garbled-value {a value that is no number fails} -body {
    fails [write_params garbled [dict replace [example_entries] series_ohm 6.1.4]]
} -match glob -result {*line * is not 'name value'*}

test trailing-word {a unit after the value fails} -body {
    fails [write_params unit [dict replace [example_entries] series_ohm "6.14 ohm"]]
} -match glob -result {*line * is not 'name value'*}

test duplicate-name {a name given twice fails} -body {
    fails [write_params twice [example_entries] "series_ohm 6.14\n"]
} -match glob -result {*gives series_ohm twice*}

test tune-order {tune points out of order fail} -body {
    fails [write_params unordered [dict replace [example_entries] tune_v_2 0.4]]
} -match glob -result {*tune_v_2 * does not rise*}

test missing-file {a parameter file that is not there fails} -body {
    fails [file join $folder absent.params]
} -match glob -result {*cannot open*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
