#-------------------------------------------------------------------------------
# timing.tcl   routed timing of the logic at one corner
#-------------------------------------------------------------------------------
set corner $::env(FLOW_CORNER)
set folder $::env(FLOW_TIMING_DIR)

#---- design -------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ROUTED_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled      1

#---- routed parasitics --------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $folder/$corner.spef
read_spef  $folder/$corner.spef

#---- cells --------------------------------------------------------------------
# Fillers carry no logic and are left out of the count.
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set area  0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / ($micron * $micron)}]
}

#---- parasitics on every loaded net -------------------------------------------
# The tree's dummy loads drive no load, so they are listed but not counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach line [split $listing "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} continue
  if {[llength [get_pins -quiet -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]]} {
    incr unannotated
  }
}

#---- reports ------------------------------------------------------------------
set report [open $folder/$corner.rpt w]
puts $report "== summary"
puts $report "corner $corner"
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
puts $report "unannotated_nets $unannotated"
puts $report "== annotation"
puts $report $listing
puts $report "== limits"
close $report

sta::redirect_file_append_begin $folder/$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -sort_by_slack -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4
report_checks -path_delay min -sort_by_slack -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4
puts "== setup"
check_setup -verbose
puts "== end"
sta::redirect_file_end
