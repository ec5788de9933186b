# one corner of the routed design, run by flow/run.tcl through sta with its output as the report

set results $env(RAIBAND_RESULTS)

read_liberty $env(RAIBAND_LIBERTY)
read_verilog $results/6_final.v
link_design raiband_cal

source flow/timer.tcl
read_sdc flow/raiband_cal.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# annotation and constraints
# drivers with nothing on their output (the tree's dummy loads, spare tie outputs) have no
# parasitics, and only the others count
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
puts $annotation
set unannotated 0
foreach line [split $annotation \n] {
    if {[regexp {^ (\S+)$} $line -> name]} {
        set net [get_nets -quiet -of_objects [get_pins $name]]
        if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
            incr unannotated
        }
    } elseif {[regexp {^Found (\d+) partially unannotated drivers} $line -> partial]} {
        incr unannotated $partial
    }
}
puts "unannotated nets = $unannotated"

# unclocked registers, unconstrained endpoints, loops and the like, one line each
with_output_to_variable issues {check_setup -verbose}
puts $issues
puts "constraint issues = [llength [lsearch -all -inline -not -exact [split $issues \n] {}]]"

# paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3

# count_clear through the counter's clear to code, which must stay timed
report_checks -path_delay min_max -from [get_cells count_clear*] -through [get_pins edge_count*/Q] \
  -to [get_clocks clk_ref] -digits 3

puts "worst setup slack = [format %.3f [worst_slack -max]]"
puts "worst hold slack = [format %.3f [worst_slack -min]]"
