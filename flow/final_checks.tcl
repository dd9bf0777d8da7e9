set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# The final SDC carries the derate, but it is set again so that the
# figures never depend on write_sdc keeping it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# PATHS
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -fields {slew cap input_pins fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -unconstrained -path_delay max -digits 3

# FIGURES
# With no constrained path the worst slack reads as infinite, which would pass.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
  if { abs($value) > 1e6 } {
    error "$name at the $::env(CORNER) corner is $value: no constrained path"
  }
  puts "figure $::env(CORNER) $name [format %.4f $value]"
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terms > 1 && [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
if { $unrouted == 0 && ![design_is_routed -verbose] } {
  error "design_is_routed finds an unrouted net that the net scan missed"
}
puts "figure $::env(CORNER) unrouted_nets $unrouted"

# DRC AND ANTENNAS
# Both are counted on the final database, after fill, with the detailed
# router's own checker, rather than read from the route step's report.
set prefix $::env(REPORTS)/final_$::env(CORNER)
set antennas [check_antennas -report_file ${prefix}_antennas.rpt]
if { ![string is integer -strict $antennas] } {
  error "check_antennas returned '$antennas', not a count"
}
puts "figure $::env(CORNER) antenna_nets $antennas"

drt::check_drc -output_file ${prefix}_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  error "the DRC check left no marker category"
}
set markers [$category getMarkerCount]

# Each marker is one entry in the report, and a report that disagrees
# means one of the two was not read as written.
set report [open ${prefix}_drc.rpt]
set entries [regexp -all -line {^violation type:} [read $report]]
close $report
if { $entries != $markers } {
  error "the DRC check gives $markers markers and ${prefix}_drc.rpt $entries entries"
}
puts "figure $::env(CORNER) drc_violations $markers"
