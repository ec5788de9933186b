source [file join [file dirname [info script]] datasheet.tcl]
source [file join $::datasheet::root benches lib measure.tcl]

namespace eval ::plots {
    variable plots {tuning pushing phase_noise calibration}
    variable colours {tt #000000 ss_cold #1f5fbf ss_hot #8c3fbf ff_cold #2a9d3a ff_hot #d62728}
    variable spare_colours {#e08a00 #5a5a5a #00a0a0 #a05a2c}
    # the benches run at a fixed 20 ps step
    variable step 20e-12
}

# readers

# supply and corrected frequency of a pushing deck's log, one pair for each supply point
proc ::plots::read_pushing {path} {
    variable step
    set text [::datasheet::read_text $path]
    if {[catch {
        set supplies [::raiband::measure::values $text supply_v]
        set readings [::raiband::measure::values $text freq_mhz]
    } message]} {
        error "$path: $message"
    }
    if {[llength $supplies] != [llength $readings] || [llength $supplies] < 2} {
        error "$path: [llength $supplies] supply points and [llength $readings] frequencies"
    }
    set points {}
    foreach supply $supplies reading $readings {
        if {[llength $points] && $supply <= [lindex $points end 0]} {
            error "$path: the supply points do not rise at $supply V"
        }
        lappend points [list $supply \
            [expr {[::raiband::measure::corrected_frequency [expr {$reading * 1e6}] $step] / 1e6}]]
    }
    return $points
}

# code -> list of {tune frequency}, at codes 0, 8 and 15
proc ::plots::read_tuning {path} {
    set curves {}
    foreach line [split [::datasheet::read_text $path] \n] {
        if {![regexp {^\s*curve\s} $line]} {
            continue
        }
        if {![regexp {^\s*curve code (\d+) tune (\S+) V (\S+) MHz\s*$} $line -> code tune frequency]
                || ![string is double -strict $tune] || ![string is double -strict $frequency]} {
            error "$path: cannot read '[string trim $line]'"
        }
        set code [scan $code %d]
        if {[dict exists $curves $code] && $tune <= [lindex [dict get $curves $code] end 0]} {
            error "$path: the tuning points of code $code do not rise at $tune V"
        }
        dict lappend curves $code [list $tune $frequency]
    }
    foreach code {0 8 15} {
        if {![dict exists $curves $code] || [llength [dict get $curves $code]] < 2} {
            error "$path: fewer than two lines 'curve code $code tune V V F MHz'"
        }
    }
    return $curves
}

proc ::plots::read_noise {path} {
    set values [::datasheet::named_values [::datasheet::read_text $path] $path]
    set names {pn_white_dbc pn_control_dbc pn_current_dbc pn_voff_dbc pn_1mhz_dbc}
    ::datasheet::require $values $names $path
    set terms {}
    foreach name $names {
        lappend terms [dict get $values $name]
    }
    return $terms
}

# list of {time_us code done}, one for each reference cycle
proc ::plots::read_trace {path} {
    set trace {}
    foreach line [split [::datasheet::read_text $path] \n] {
        if {![regexp {^\s*trace\s} $line]} {
            continue
        }
        if {![regexp {^\s*trace (\S+) (\d+) ([01])\s*$} $line -> time code done]
                || ![string is double -strict $time] || [scan $code %d] > 15} {
            error "$path: cannot read '[string trim $line]'"
        }
        if {[llength $trace] && $time <= [lindex $trace end 0]} {
            error "$path: the trace's time does not rise at $time us"
        }
        lappend trace [list $time [scan $code %d] $done]
    }
    if {[llength $trace] < 2} {
        error "$path: fewer than two lines 'trace T_US CODE DONE'"
    }
    return $trace
}

# PNG text chunks

proc ::plots::chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}

proc ::plots::add_text {path pairs} {
    set stream [open $path rb]
    set image [read $stream]
    close $stream
    if {[string range $image 1 3] ne "PNG" || [string range $image 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    set chunks ""
    foreach {keyword text} $pairs {
        append chunks [chunk tEXt [encoding convertto iso8859-1 "$keyword\0$text"]]
    }
    set stream [open $path wb]
    puts -nonewline $stream [string range $image 0 32]$chunks[string range $image 33 end]
    close $stream
}

proc ::plots::png_text {path keyword} {
    set stream [open $path rb]
    set image [read $stream]
    close $stream
    set offset 8
    while {$offset + 8 <= [string length $image]} {
        binary scan $image @${offset}Iua4 length type
        if {$type eq "tEXt"} {
            set data [encoding convertfrom iso8859-1 [string range $image [expr {$offset + 8}] \
                [expr {$offset + 7 + $length}]]]
            set split [string first \0 $data]
            if {[string range $data 0 [expr {$split - 1}]] eq $keyword} {
                return [string range $data [expr {$split + 1}] end]
            }
        }
        incr offset [expr {12 + $length}]
    }
    return ""
}

# gnuplot

proc ::plots::quote {text} {
    return '[string map {' ''} $text]'
}

proc ::plots::colour {corner} {
    variable colours
    variable spare_colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return [lindex $spare_colours [expr {[string length $corner] % [llength $spare_colours]}]]
}

proc ::plots::write_data {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join $row " "]
    }
    ::datasheet::write_text $path [join $lines \n]\n
}

proc ::plots::render {work name png label body} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }
    set script "set terminal pngcairo noenhanced size 640,400 font ',9'\nset output [quote $png.new]\n"
    append script "set label 100 [quote $label] at screen 0.99, screen 0.025 right font ',7' textcolor rgb '#555555'\n"
    append script "set bmargin 5\nset grid lc rgb '#dddddd'\n$body"
    set path [file join $work $name.gp]
    ::datasheet::write_text $path $script
    if {[catch {exec {*}$gnuplot $path 2>@1} message]} {
        file delete $png.new
        error "gnuplot on $name: $message"
    }
    add_text $png.new [list Comment "Generated by doc/plots.tcl (make plots) from the $label." Source $label]
    file rename -force $png.new $png
}

# plots

proc ::plots::tuning {run corners work png label} {
    set lines {}
    foreach corner $corners {
        set curves [read_tuning [file join $run spec tuning $corner command.log]]
        foreach code {0 8 15} dash {1 2 3} {
            set data [file join $work tuning_${corner}_$code.dat]
            write_data $data [dict get $curves $code]
            set title [expr {$code == 0 ? [quote $corner] : "''"}]
            lappend lines "[quote $data] using 1:2 with linespoints pt 7 ps 0.4 dt $dash\
                lc rgb [quote [colour $corner]] title $title"
        }
    }
    foreach code {0 8 15} dash {1 2 3} {
        lappend lines "keyentry with lines dt $dash lc rgb '#000000' title 'code $code'"
    }
    lappend lines "2400 with lines dt 4 lc rgb '#888888' title '2400 and 2484 MHz'" \
        "2484 with lines dt 4 lc rgb '#888888' notitle"
    render $work tuning $png $label "set xrange \[0.3:1.5\]\nset xlabel 'VTUNE (V)'\n\
        set ylabel 'Tank frequency (MHz)'\nset key outside right top\nplot [join $lines {, }]\n"
}

# frequency against supply, less its value at 1.8 V or the point nearest it
proc ::plots::relative {points} {
    set nearest [lindex $points 0]
    foreach point $points {
        if {abs([lindex $point 0] - 1.8) < abs([lindex $nearest 0] - 1.8)} {
            set nearest $point
        }
    }
    set rows {}
    foreach point $points {
        lappend rows [list [lindex $point 0] [format %.4f [expr {[lindex $point 1] - [lindex $nearest 1]}]]]
    }
    return $rows
}

proc ::plots::pushing {run corners compare work png label} {
    set cases [list with_m13 1 $run]
    if {$compare ne ""} {
        set corners {}
        foreach folder [lsort [glob -nocomplain -type d [file join $compare with_m13 spec pushing *]]] {
            if {![string match *_sample_* [file tail $folder]]} {
                lappend corners [file tail $folder]
            }
        }
        if {![llength $corners]} {
            error "$compare: no corner under with_m13/spec/pushing"
        }
        set cases [list with_m13 1 [file join $compare with_m13] without_m13 2 [file join $compare without_m13]]
    }
    set lines {}
    foreach corner $corners {
        foreach {name dash folder} $cases {
            set data [file join $work pushing_${name}_$corner.dat]
            write_data $data [relative [read_pushing [file join $folder spec pushing $corner run.log]]]
            set title [expr {$dash == 1 ? [quote $corner] : "''"}]
            lappend lines "[quote $data] using 1:2 with linespoints pt 7 ps 0.5 dt $dash\
                lc rgb [quote [colour $corner]] title $title"
        }
    }
    if {$compare ne ""} {
        lappend lines "keyentry with lines dt 1 lc rgb '#000000' title 'with M13'" \
            "keyentry with lines dt 2 lc rgb '#000000' title 'without M13'"
    }
    render $work pushing $png $label "set xlabel 'Supply (V)'\n\
        set ylabel 'Frequency change from 1.8 V (MHz)'\nset key outside right top\nplot [join $lines {, }]\n"
}

proc ::plots::phase_noise {run corners limits work png label} {
    set rows {}
    foreach corner $corners {
        lappend rows [concat $corner [read_noise [file join $run spec noise $corner post.log]]]
    }
    set data [file join $work phase_noise.dat]
    write_data $data $rows
    set lines {}
    foreach column {2 3 4 5 6} title {white control current VOFF total} point {5 7 9 11 13} \
            colour {#1f5fbf #2a9d3a #8c3fbf #e08a00 #000000} {
        set width [expr {$column == 6 ? 2 : 1}]
        lappend lines "[quote $data] using 0:$column:xtic(1) with linespoints pt $point lw $width\
            lc rgb '$colour' title '$title'"
    }
    set title limits
    foreach limit $limits {
        lappend lines "$limit with lines dt 4 lc rgb '#888888' title '$title'"
        set title ""
    }
    render $work phase_noise $png $label "set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]\n\
        set ylabel 'Phase noise at 1 MHz (dBc/Hz)'\nset key outside right top\nplot [join $lines {, }]\n"
}

proc ::plots::calibration {run corner work png label} {
    set data [file join $work calibration.dat]
    write_data $data [read_trace [file join $run spec whole $corner run.log]]
    render $work calibration $png $label "set xlabel 'Time from the start of the supply ramp (us)'\n\
        set ylabel 'Code'\nset yrange \[-0.5:15.5\]\nset ytics 0, 1, 15\nset y2range \[-0.2:4\]\n\
        set y2tics (0, 1)\nset y2label 'done'\nset key outside right top\nplot [quote $data] using 1:2\
        with steps lw 2 lc rgb '#1f5fbf' title 'code', [quote $data] using 1:3 axes x1y2 with steps\
        lw 2 lc rgb '#d62728' title 'done'\n"
}

# the caption substitutions, one for each plot, from the run named in its PNG
proc ::plots::captions {into} {
    variable plots
    set text ".. Generated by doc/plots.tcl (make plots) from the text chunks of the PNGs in doc/plots.\n\n"
    foreach name $plots {
        set png [file join $into doc plots $name.png]
        set label [expr {[file isfile $png] ? [png_text $png Source] : ""}]
        if {$label eq ""} {
            set label "no run yet"
        }
        append text ".. |[string map {_ " "} $name] run| replace:: $label\n"
    }
    ::datasheet::write_text [file join $into doc tables plot_runs.rst] $text
}

proc ::plots::main {arguments} {
    set into $::datasheet::root
    if {[lindex $arguments 0] eq "-root"} {
        set into [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2 || [llength $arguments] > 4} {
        puts stderr "usage: tclsh doc/plots.tcl ?-root DIR? RUNFOLDER LABEL ?PUSHINGFOLDER ?PUSHINGLABEL??"
        exit 2
    }
    lassign $arguments run label compare compare_label
    if {$compare_label eq ""} {
        set compare_label "make pushing-compare run in $compare"
    }
    set config [::datasheet::read_config \
        [file join $::datasheet::root signoff [file tail [file normalize $run]].toml]]
    set corners [dict get $config corners]
    set limits {}
    set whole_corner ""
    foreach spec [dict get $config specs] {
        switch [dict get $spec figure] {
            noise.pn_1mhz_dbc {
                if {[dict exists $spec max]} {
                    lappend limits [dict get $spec max]
                }
            }
            whole.settle_us {
                set whole_corner [lindex [::datasheet::field $spec corners] 0]
                if {$whole_corner eq ""} {
                    set whole_corner [lindex $corners 0]
                }
            }
        }
    }
    set work [file join $into build plots]
    file mkdir $work [file join $into doc plots]
    set png [file join $into doc plots]

    # each plot is made on its own, so one missing bench leaves the others
    set problems {}
    foreach {name script} {
        tuning {tuning $run $corners $work $png/tuning.png $label}
        pushing {pushing $run $corners $compare $work $png/pushing.png \
            [expr {$compare eq "" ? $label : $compare_label}]}
        phase_noise {phase_noise $run $corners $limits $work $png/phase_noise.png $label}
        calibration {
            if {$whole_corner eq ""} {
                error "no row of the configuration reads whole.settle_us"
            }
            calibration $run $whole_corner $work $png/calibration.png $label
        }
    } {
        if {[catch $script message]} {
            lappend problems "$name.png: $message"
        } else {
            puts "wrote doc/plots/$name.png"
        }
    }
    captions $into
    foreach problem $problems {
        puts stderr "plots: $problem"
    }
    exit [expr {[llength $problems] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::plots::main $argv
}
