# One corner's Liberty alone, because a session with several corners mixes their clock latencies.
read_liberty $::env(SAVREL_STA_LIB)
read_db $::env(SAVREL_STA_ODB)

set ::clock_tree_built 1
read_sdc $::env(SAVREL_SDC)
read_spef $::env(SAVREL_STA_SPEF)

# CONSTRAINTS AS APPLIED
write_sdc -no_timestamp $::env(SAVREL_STA_DIR)/applied.sdc
foreach clock [all_clocks] {
  puts "clock [get_name $clock] period [get_property $clock period]"
}

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 \
  > $::env(SAVREL_STA_DIR)/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 \
  > $::env(SAVREL_STA_DIR)/hold_paths.rpt

# CELLS
# Fill, decap and tap cells are left out of the count and the area.
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP}} continue
  if {[string match *__decap_* [$master getName]] || [string match *__fill_* [$master getName]]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells $cells"
puts [format "cell area %.1f" $area]
