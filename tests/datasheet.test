package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots.tcl]

set root $::datasheet::root
set cases [file join $here cases datasheet]
set run [file join $cases run raiband]
set work [file join $root build tests datasheet]

# a copy of the hand-written run folders and a README with the markers, which a test may spoil
proc fresh {} {
    global cases work root
    file delete -force $work
    file mkdir $work
    file copy [file join $cases run] [file join $work run]
    file copy [file join $root README.md] [file join $work README.md]
    return [file join $work run raiband]
}

proc spoil {path from to} {
    set text [::datasheet::read_text $path]
    if {[string first $from $text] < 0} {
        error "$path has no '$from'"
    }
    ::datasheet::write_text $path [string map [list $from $to] $text]
}

proc generate {folder} {
    global root work
    exec tclsh [file join $root doc datasheet.tcl] -root $work $folder "test run" 2>@1
}

proc line {groups row corner} {
    foreach group $groups {
        foreach line $group {
            if {[dict get $line row] eq $row && [dict get $line corner] eq $corner} {
                return [lmap key {value margin_text status source} {
                    if {[dict exists $line $key]} {dict get $line $key} else {string cat -}
                }]
            }
        }
    }
    error "no line for $row at $corner"
}

set groups [::datasheet::performance $run]

# performance

test worst-value {the worst of three values at one corner} -body {
    line $groups divide_ratio tt
} -result {16.0011 +0.0989 met {extracted core, divider schematic}}

test worst-sample {the worst mismatch sample, named} -body {
    set line [lindex $groups 2 0]
    list [::datasheet::place $line] [dict get $line value]
} -result {{tt, sample 2 of 3} 3.085}

test missed {a value past its limit} -body {
    line $groups startup ss_cold
} -result {212 -12 missed {extracted core, divider schematic}}

test stretch {a stretch row past its limit} -body {
    line $groups phase_noise_stretch tt
} -result {-114.4 -0.6 {stretch missed} {extracted core, divider schematic}}

test both-limits {the nearer of two limits} -body {
    line $groups bias_startup tt
} -result {100 +5 met {extracted core, divider schematic}}

test pending {a row the run did not measure, in the pending list} -body {
    line $groups flow_slack_fast tt
} -result {- - pending {routed netlist}}

test not-measured {a row the run did not measure at one corner} -body {
    line $groups band_coverage ff_hot
} -result {- - missed {extracted core, divider schematic}}

test sources {the source of each kind of row} -body {
    lmap row {calibration_model model_coverage model_agreement calibration logic_bench flow_routing} {
        lindex [line $groups $row tt] 3
    }
} -result {model model {model against extracted core} {extracted core, divider schematic, RTL logic} RTL {routed netlist}}

test block-row {a drawn block's own row from its own folder} -body {
    line $groups pair_gm ss_cold
} -result {3.36387 +0.36387 met {extracted raiband_tank}}

test readme-row {the README's line of a row with corners not measured} -body {
    set block [::datasheet::readme_block $groups "test run"]
    lsearch -inline [split $block \n] {| startup *}
} -result {| startup | 212 ns | ss_cold (not measured at ss_hot, ff_cold, ff_hot) | at most 200 ns | -12 ns | extracted core, divider schematic |}

# model bench

set runs [::datasheet::model_runs $run]

test picked-codes {both picked codes and the codes the search can end on at ss_cold} -body {
    set model [dict get $runs ss_cold]
    lmap name {code model_code transistor_ends model_ends} {dict get $model $name}
} -result {5 5 {4 5 6} {4 5 6}}

test model-unmeasured {a corner where the model bench gave no value} -body {
    dict get $runs ff_hot
} -result {}

test frequency-error {the error before and after calibration at tt} -body {
    set text [::datasheet::frequency_error_rst $runs "test run"]
    set lines [split $text \n]
    set at [lsearch -exact $lines {   * - tt}]
    lrange $lines [expr {$at + 1}] [expr {$at + 4}]
} -result {{     - -8.68 MHz} {     - -36.25 MHz at code 9 (7, 8 or 9)} {     - -4.48 MHz} {     - -32.13 MHz at code 9 (7, 8 or 9)}}

test frequency-error-worse {at ss_cold the worse end code 4, not the playback's code 5} -body {
    set text [::datasheet::frequency_error_rst $runs "test run"]
    set lines [split $text \n]
    set at [lsearch -exact $lines {   * - ss_cold}]
    list [lindex $lines [expr {$at + 2}]] [lindex $lines [expr {$at + 4}]]
} -result {{     - +42.70 MHz at code 4 (4, 5 or 6)} {     - +46.12 MHz at code 4 (4, 5 or 6)}}

test worst-error-order {the farther frequency from 2442 MHz, first or last, above or below} -body {
    list [::datasheet::worst_error {3 2490.0 4 2400.0} {3 4}] [::datasheet::worst_error {3 2480.0 4 2400.0} {3 4}] \
        [::datasheet::worst_error {3 2480.0 4 2400.0 5 2300.0} {3 4}]
} -result {3 4 4}

test worst-error-single {one code} -body {
    ::datasheet::worst_error {7 2464.0} 7
} -result 7

test model-table {the model against the transistors at tt} -body {
    set lines [split [::datasheet::model_rst $runs "test run"] \n]
    set at [lsearch -exact $lines {   * - tt}]
    lmap cell [lrange $lines [expr {$at + 1}] [expr {$at + 7}]] {string range $cell 7 end}
} -result {{0.42 %} {7, 8 or 9} {7, 8 or 9} {104.79 MHz} {101.3 MHz} {2.29 MHz/V} {1.58 MHz/V}}

# the whole generator

test generate {tables and README from the run, named in their first lines} -setup {
    set folder [fresh]
} -body {
    set listing [generate $folder]
    set first [lindex [split [::datasheet::read_text [file join $work doc tables performance.rst]] \n] 0]
    set readme [::datasheet::read_text [file join $work README.md]]
    list [string match "*not measured: flow_slack_fast at tt (pending)*" $listing] $first \
        [regexp -line {^\| pushing_mismatch \| 3.085 MHz/V \| tt, sample 2 of 3 } $readme]
} -result {1 {.. Generated by doc/datasheet.tcl (make datasheet) from the test run.} 1}

test missing-log {a model bench log missing where the row was measured} -setup {
    set folder [fresh]
    file delete [file join $folder spec model tt command.log]
} -body {
    generate $folder
} -returnCodes error -match glob -result {*missing file *model/tt/command.log*}

test missing-block {a drawn block's run folder missing} -setup {
    set folder [fresh]
    file delete -force [file join $work run raiband_bank]
} -body {
    generate $folder
} -returnCodes error -match glob -result {*missing file *raiband_bank/spec/values.csv*}

test garbled-value {a value that is no number} -setup {
    set folder [fresh]
    spoil [file join $folder spec values.csv] 104.79 104.7x
} -body {
    generate $folder
} -returnCodes error -match glob -result {*band_coverage at tt is not a number: '104.7x'*}

test garbled-code {a frequency that is no number in the model's table} -setup {
    set folder [fresh]
    spoil [file join $folder spec model ss_cold command.log] "code 03: transistors 2518.19" "code 03: transistors 25l8.19"
} -body {
    generate $folder
} -returnCodes error -match glob -result {*cannot read 'code 03: transistors 25l8.19 MHz*}

test missing-code {a code missing from the model's table} -setup {
    set folder [fresh]
    spoil [file join $folder spec model tt command.log] "code 15:" "code 14:"
} -body {
    generate $folder
} -returnCodes error -match glob -result {*code 14 is printed twice*}

test missing-line {a figure missing from the model bench} -setup {
    set folder [fresh]
    spoil [file join $folder spec model tt command.log] "model_code = 9" ""
} -body {
    generate $folder
} -returnCodes error -match glob -result {*no line 'model_code = number'*}

test garbled-end {a line of the codes the search can end on that cannot be read} -setup {
    set folder [fresh]
    spoil [file join $folder spec model ss_cold command.log] "transistors can end on code 4: 2342.79" \
        "transistors can end on code 4: 2342,79"
} -body {
    generate $folder
} -returnCodes error -match glob -result {*cannot read 'transistors can end on code 4: 2342,79*}

test garbled-between {a middle code's line that cannot be read} -setup {
    set folder [fresh]
    spoil [file join $folder spec model ss_cold command.log] "code 5, between the end codes" \
        "code 5, between the ends"
} -body {
    generate $folder
} -returnCodes error -match glob -result {*cannot read 'transistors can end on code 5, between the ends*}

test missing-ends {a model bench log without the model's end codes} -setup {
    set folder [fresh]
    set path [file join $folder spec model tt command.log]
    ::datasheet::write_text $path [regsub -all -line {^model can end on .*$} [::datasheet::read_text $path] ""]
} -body {
    generate $folder
} -returnCodes error -match glob -result {*no line 'model can end on code N:*}

test repeated-end {an end code printed twice} -setup {
    set folder [fresh]
    spoil [file join $folder spec model tt command.log] "transistors can end on code 8:" "transistors can end on code 7:"
} -body {
    generate $folder
} -returnCodes error -match glob -result {*transistors end code 7 is printed twice*}

test no-markers {a README without the markers} -setup {
    set folder [fresh]
    spoil [file join $work README.md] $::datasheet::end_marker ""
} -body {
    generate $folder
} -returnCodes error -match glob -result {*needs exactly one line*}

test nothing-written {a failed run leaves the tables as they were} -setup {
    set folder [fresh]
    spoil [file join $folder spec values.csv] 104.79 104.7x
} -body {
    catch {generate $folder}
    file exists [file join $work doc tables performance.rst]
} -result 0

test unparsed-config {a configuration line that cannot be read} -setup {
    fresh
    ::datasheet::write_text [file join $work bad.toml] "\[\[spec\]\]\nname = \"row\"\nfigure = bench.value\n"
} -body {
    ::datasheet::read_config [file join $work bad.toml]
} -returnCodes error -match glob -result {*cannot read the value 'bench.value'}

# plot inputs

test pushing-corrected {frequencies corrected for the 20 ps step} -body {
    set points [::plots::read_pushing [file join $run spec pushing tt run.log]]
    list [llength $points] [lindex $points 0 0] [format %.2f [lindex $points 0 1]]
} -result [list 7 1.62 [format %.2f [expr {tan(acos(-1) * 2672.53e6 * 20e-12) / (acos(-1) * 20e-12) / 1e6}]]]

test pushing-short {a pushing log with a frequency missing} -setup {
    set folder [fresh]
    spoil [file join $folder spec pushing tt run.log] "freq_mhz = 2671.73" ""
} -body {
    ::plots::read_pushing [file join $folder spec pushing tt run.log]
} -returnCodes error -match glob -result {*7 supply points and 6 frequencies}

test tuning-curves {three curves of thirteen points} -body {
    set curves [::plots::read_tuning [file join $run spec tuning tt command.log]]
    list [dict keys $curves] [llength [dict get $curves 8]] [lindex [dict get $curves 15] 0]
} -result {{0 8 15} 13 {0.3 2076.63}}

test tuning-garbled {a curve line that cannot be read} -setup {
    set folder [fresh]
    spoil [file join $folder spec tuning tt command.log] "curve code 8 tune 0.5 V" "curve code 8 tune 0.5V"
} -body {
    ::plots::read_tuning [file join $folder spec tuning tt command.log]
} -returnCodes error -match glob -result {*cannot read 'curve code 8 tune 0.5V*}

test trace-read {code and done on every reference cycle} -body {
    set trace [::plots::read_trace [file join $run spec whole tt run.log]]
    list [llength $trace] [lindex $trace 0] [lindex $trace end]
} -result {96 {0.03125 8 0} {3.00000 9 1}}

test trace-order {a trace whose time goes back} -setup {
    set folder [fresh]
    spoil [file join $folder spec whole tt run.log] "trace 0.06250 8 0" "trace 0.01250 8 0"
} -body {
    ::plots::read_trace [file join $folder spec whole tt run.log]
} -returnCodes error -match glob -result {*does not rise at 0.01250 us}

test noise-terms {the four terms and the total} -body {
    ::plots::read_noise [file join $run spec noise tt post.log]
} -result {-118.6 -116.6 -131.7 -144 -114.4}

test noise-missing {a term missing} -setup {
    set folder [fresh]
    spoil [file join $folder spec noise tt post.log] "pn_voff_dbc = -144" ""
} -body {
    ::plots::read_noise [file join $folder spec noise tt post.log]
} -returnCodes error -match glob -result {*no line 'pn_voff_dbc = number'}

test png-text {a text chunk written and read back} -setup {
    fresh
    set png [file join $work blank.png]
    set stream [open $png wb]
    puts -nonewline $stream "\x89PNG\r\n\x1a\n[::plots::chunk IHDR [binary format IIccccc 1 1 8 0 0 0 0]][::plots::chunk IEND {}]"
    close $stream
} -body {
    ::plots::add_text $png {Source "test run"}
    ::plots::png_text $png Source
} -result {test run}

file delete -force $work
foreach folder [list [file dirname $work] [file join $root build]] {
    catch {file delete $folder}
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
