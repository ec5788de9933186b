#!/usr/bin/env tclsh
# usage: tclsh layout/reduce.tcl EXTRACTED.spice REDUCED.spice ?LEAST_COUPLING?
#
# Fingers that share their nets, model, w and l become one instance with m, dummies with every
# terminal on one net go, and the unbranched chains of the filters' 0.35 um high-po segments
# become one resistor of their summed length. Couplings under LEAST_COUPLING farads go to ground
# at both ends, and capacitors between the same two nets become one. ngspice then evaluates a few
# dozen devices, not hundreds, and a sparse matrix.

namespace eval ::raiband::reduce {
    namespace export read_deck reduce_deck write_deck

    # only the filter resistors are drawn as chains; other resistors keep their segments
    variable chain_model sky130_fd_pr__res_high_po_0p35
    variable geometry {ad as pd ps}

    # couplings under this go to ground at both ends; zero keeps every coupling
    variable least_coupling 0
    variable ground VSS
}

# lines with their continuations joined, comments dropped
proc ::raiband::reduce::read_deck {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "continuation with no line before it: $line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# an instance as a dict: name, nets, model, params (lower-case keys)
proc ::raiband::reduce::parse_instance {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set model_at -1
    for {set index 1} {$index < [llength $tokens]} {incr index} {
        if {[string first = [lindex $tokens $index]] >= 0} break
        set model_at $index
    }
    if {$model_at < 2} { error "instance with no nets or model: $line" }
    set params [dict create]
    foreach token [lrange $tokens [expr {$model_at + 1}] end] {
        if {![regexp {^([^=]+)=(.+)$} $token -> key value]} { error "unparsed parameter '$token' in: $line" }
        dict set params [string tolower $key] $value
    }
    return [dict create name [lindex $tokens 0] nets [lrange $tokens 1 [expr {$model_at - 1}]] \
        model [lindex $tokens $model_at] params $params]
}

# the kit's netlists give a count twice, as m for ngspice and mult for the card's mismatch
proc ::raiband::reduce::multiplier {params} {
    foreach key {m mult} {
        if {[dict exists $params $key]} { return [number [dict get $params $key]] }
    }
    return 1.0
}

proc ::raiband::reduce::format_instance {instance} {
    set text "[dict get $instance name] [join [dict get $instance nets]] [dict get $instance model]"
    dict for {key value} [dict get $instance params] { append text " $key=$value" }
    return $text
}

# a number with an optional engineering suffix, in plain form
proc ::raiband::reduce::number {value} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$} $value -> mantissa prefix]} {
        error "not a number: $value"
    }
    set scale [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $prefix]]
    return [format %.6g [expr {$mantissa * $scale}]]
}

# drain and source in name order, with their junctions, so mirrored fingers compare equal
proc ::raiband::reduce::canonical {instance} {
    if {![string match *fet* [dict get $instance model]]} { return $instance }
    lassign [dict get $instance nets] drain gate source
    if {[string compare $drain $source] <= 0} { return $instance }
    dict set instance nets [lreplace [dict get $instance nets] 0 2 $source $gate $drain]
    set params [dict get $instance params]
    foreach {one other} {ad as pd ps nrd nrs} {
        set has_one [dict exists $params $one]
        set has_other [dict exists $params $other]
        set first [expr {$has_one ? [dict get $params $one] : ""}]
        set second [expr {$has_other ? [dict get $params $other] : ""}]
        dict unset params $one
        dict unset params $other
        if {$has_other} { dict set params $one $second }
        if {$has_one} { dict set params $other $first }
    }
    dict set instance params $params
    return $instance
}

# parallel fingers: same model, nets and every parameter but the junction geometry and m
proc ::raiband::reduce::merge_parallel {instances} {
    variable geometry
    set order {}
    set groups [dict create]
    foreach instance [lmap instance $instances { canonical $instance }] {
        set params [dict get $instance params]
        set shape $params
        foreach key [concat $geometry m mult] { dict unset shape $key }
        set key [list [dict get $instance model] [dict get $instance nets] [lsort -stride 2 $shape]]
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key $instance
    }

    set merged {}
    foreach key $order {
        set members [dict get $groups $key]
        set first [lindex $members 0]
        if {[llength $members] == 1} { lappend merged $first; continue }

        # junction geometry is averaged per finger, because m multiplies it again
        set total 0.0
        set sums [dict create]
        foreach member $members {
            set count [multiplier [dict get $member params]]
            set total [expr {$total + $count}]
            foreach name $geometry {
                if {[dict exists $member params $name]} {
                    if {![dict exists $sums $name]} { dict set sums $name 0.0 }
                    dict set sums $name [expr {[dict get $sums $name] + $count * [number [dict get $member params $name]]}]
                }
            }
        }
        set params [dict get $first params]
        foreach name {m mult} { dict unset params $name }
        dict for {name sum} $sums { dict set params $name [number [expr {$sum / $total}]] }
        dict set params m [number $total]
        if {[regexp {fet|cap_mim} [dict get $first model]]} {
            # the kit's cards scale their mismatch by mult, so the merged device keeps the spread of
            # its fingers; m alone would give it the spread of one finger
            dict set params mult [number $total]
        }
        dict set first params $params
        lappend merged $first
    }
    return $merged
}

# unbranched chains of the filter segments: each as its two end nodes, its segments, inner nodes
# and summed length
proc ::raiband::reduce::find_chains {instances ports} {
    variable chain_model
    set touches [dict create]
    set segments [dict create]
    set byname [dict create]
    foreach instance $instances {
        foreach net [dict get $instance nets] { dict incr touches $net }
        if {[dict get $instance model] ne $chain_model} continue
        dict set byname [dict get $instance name] $instance
        foreach net [lrange [dict get $instance nets] 0 1] { dict lappend segments $net [dict get $instance name] }
    }

    # a node can vanish only if two segments and nothing else touch it
    set inner [dict create]
    dict for {net names} $segments {
        if {[llength $names] == 2 && [dict get $touches $net] == 2 && $net ni $ports} { dict set inner $net 1 }
    }

    set chains {}
    set used [dict create]
    dict for {name instance} $byname {
        if {[dict exists $used $name]} continue
        lassign [dict get $instance nets] plus minus
        if {[dict exists $inner $plus] && [dict exists $inner $minus]} continue
        set head [expr {[dict exists $inner $plus] ? $minus : $plus}]
        set node [expr {$head eq $plus ? $minus : $plus}]
        set members [list $name]
        set nodes {}
        set width [width $instance]
        set length [number [dict get $instance params l]]
        dict set used $name 1
        while {[dict exists $inner $node]} {
            lappend nodes $node
            set next [lsearch -inline -not [dict get $segments $node] [lindex $members end]]
            set segment [dict get $byname $next]
            if {[width $segment] ne $width} { error "chain through $name changes width" }
            set length [expr {$length + [number [dict get $segment params l]]}]
            lappend members $next
            dict set used $next 1
            lassign [dict get $segment nets] plus minus
            set node [expr {$plus eq $node ? $minus : $plus}]
        }
        lappend chains [dict create ends [list $head $node] members $members inner $nodes length $length]
    }
    if {[dict size $used] != [dict size $byname]} { error "a loop of filter segments with no end" }
    return $chains
}

# the width where it is given; the model's name fixes it otherwise
proc ::raiband::reduce::width {instance} {
    if {[dict exists $instance params w]} { return [dict get $instance params w] }
    return ""
}

# a chain becomes one segment of the summed length
proc ::raiband::reduce::merge_chains {instances chains} {
    set drop [dict create]
    set joined [dict create]
    foreach chain $chains {
        set members [dict get $chain members]
        if {[llength $members] == 1} continue
        foreach name $members { dict set drop $name 1 }
        dict set joined [lindex $members 0] $chain
    }

    set result {}
    foreach instance $instances {
        set name [dict get $instance name]
        if {[dict exists $joined $name]} {
            set chain [dict get $joined $name]
            dict set instance nets [lreplace [dict get $instance nets] 0 1 {*}[dict get $chain ends]]
            dict set instance params l [number [dict get $chain length]]
            lappend result $instance
        } elseif {![dict exists $drop $name]} {
            lappend result $instance
        }
    }
    return $result
}

# an inner node's wiring capacitance goes to the chain's ends, half to each
proc ::raiband::reduce::fold_capacitors {capacitors chains} {
    set ends [dict create]
    foreach chain $chains {
        foreach node [dict get $chain inner] { dict set ends $node [dict get $chain ends] }
    }
    set folded {}
    foreach capacitor $capacitors {
        lassign $capacitor name plus minus value
        if {![dict exists $ends $plus] && ![dict exists $ends $minus]} { lappend folded $capacitor; continue }

        # each side spreads over its chain's two ends, or stays where it is
        set sides {}
        foreach node [list $plus $minus] {
            lappend sides [expr {[dict exists $ends $node] ? [dict get $ends $node] : [list $node $node]}]
        }
        set share [expr {[number $value] / 4.0}]
        set index 0
        foreach one [lindex $sides 0] {
            foreach other [lindex $sides 1] {
                incr index
                if {$one ne $other} { lappend folded [list $name.$index $one $other [format %.6g $share]] }
            }
        }
    }
    return $folded
}

# small couplings to ground at both ends, then one capacitor for each pair of nets
proc ::raiband::reduce::merge_capacitors {capacitors} {
    variable least_coupling
    variable ground
    set order {}
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor name plus minus value
        set farads [number $value]
        set pairs [list [lsort [list $plus $minus]]]
        if {$plus ne $ground && $minus ne $ground && $farads < $least_coupling} {
            set pairs [list [lsort [list $plus $ground]] [lsort [list $minus $ground]]]
        }
        foreach pair $pairs {
            if {![dict exists $sums $pair]} { lappend order $pair; dict set sums $pair 0.0 }
            dict set sums $pair [expr {[dict get $sums $pair] + $farads}]
        }
    }
    set merged {}
    set index 0
    foreach pair $order {
        lappend merged [list Cw[incr index] {*}$pair [format %.6g [dict get $sums $pair]]]
    }
    return $merged
}

# the deck as subcircuit header, instances and capacitors, in and out
proc ::raiband::reduce::reduce_deck {lines} {
    set header ""
    set instances {}
    set capacitors {}
    set others {}
    foreach line $lines {
        set kind [string tolower [string index $line 0]]
        if {[string match -nocase .subckt* $line]} {
            set header $line
        } elseif {[string match -nocase .ends* $line] || [string match -nocase .end $line]} {
            continue
        } elseif {$kind eq "x"} {
            # a dummy with every terminal on one net does nothing
            set instance [parse_instance $line]
            if {[llength [lsort -unique [dict get $instance nets]]] > 1} { lappend instances $instance }
        } elseif {$kind eq "c"} {
            set tokens [regexp -all -inline {\S+} $line]
            if {[llength $tokens] != 4} { error "unparsed capacitor: $line" }
            lappend capacitors $tokens
        } else {
            lappend others $line
        }
    }
    if {$header eq ""} { error "no .subckt line" }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]

    set chains [find_chains $instances $ports]
    set capacitors [merge_capacitors [fold_capacitors $capacitors $chains]]
    set instances [merge_parallel [merge_chains $instances $chains]]
    return [dict create header $header instances $instances capacitors $capacitors others $others]
}

proc ::raiband::reduce::write_deck {deck} {
    set text "* reduced from Magic's extraction by layout/reduce.tcl (generated, do not edit)\n"
    append text "[dict get $deck header]\n"
    foreach line [dict get $deck others] { append text "$line\n" }
    foreach instance [dict get $deck instances] { append text "[format_instance $instance]\n" }
    foreach capacitor [dict get $deck capacitors] { append text "[join $capacitor]\n" }
    append text ".ends\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh layout/reduce.tcl EXTRACTED.spice REDUCED.spice ?LEAST_COUPLING?"
        exit 2
    }
    lassign $argv source target least
    if {$least ne ""} { set ::raiband::reduce::least_coupling [::raiband::reduce::number $least] }
    set channel [open $source]
    set deck [::raiband::reduce::reduce_deck [::raiband::reduce::read_deck [read $channel]]]
    close $channel
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [::raiband::reduce::write_deck $deck]
    close $channel
}
