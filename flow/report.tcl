set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# DESIGN
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ROUTING
set drc 0
set drc_report [open $reports/5_route_drc.rpt r]
foreach line [split [read $drc_report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr drc
    }
}
close $drc_report

# The PDK's KLayout deck on the final GDS, one <item> for each marker
set klayout_report [open $reports/6_drc.lyrdb r]
set klayout_drc [regexp -all {<item>} [read $klayout_report]]
close $klayout_report

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] == "NULL"} {
        incr unrouted
    }
}

check_antennas -report_file $reports/final_antenna.rpt
set antenna [ant::antenna_violation_count]

# TIMING
foreach corner {slow fast} {
    set setup($corner) [worst_slack -corner $corner -max]
    set hold($corner) [worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        > $reports/final_timing_$corner.rpt
}

puts "drc_violations = $drc"
puts "klayout_drc_violations = $klayout_drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
foreach corner {slow fast} {
    puts [format "setup_%s_ns = %.3f" $corner $setup($corner)]
    puts [format "hold_%s_ns = %.3f" $corner $hold($corner)]
}
puts "violations = [expr {$drc + $klayout_drc + $antenna + $unrouted}]"
foreach corner {slow fast} {
    puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup($corner), $hold($corner))}]]
}
