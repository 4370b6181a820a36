# Routed kentri_logic at one Liberty corner, run by benches/flow.py

set corner $::env(KENTRI_CORNER)
set reports $::env(KENTRI_REPORTS)

read_db $::env(KENTRI_ODB)

# Layout figures
# They are the same at both corners, so the slow session gives them. The checks run before
# extraction, because check_drc reads extracted wires as thousands of shorts.
if {$corner eq "slow"} {
  set block [ord::get_db_block]
  set micron [$block getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
  set core [$block getCoreArea]
  set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
  puts "kentri_figure cells $cells"
  puts "kentri_figure area_um2 [format %.1f $area]"
  puts "kentri_figure core_area_um2 [format %.1f $core_area]"

  check_antennas -report_file $reports/antennas.rpt
  drt::check_drc -output_file $reports/drc.rpt
}

read_liberty $::env(KENTRI_LIBERTY)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KENTRI_RCX_RULES)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

read_sdc $::env(KENTRI_SDC)
set_propagated_clock [all_clocks]
write_sdc $reports/${corner}_constraints.sdc

# Reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_electrical.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt

# OpenSTA keeps times in seconds
puts "kentri_figure setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "kentri_figure hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
