# Sign-off timing at one library corner

# Check the environment
foreach name {STA_CORNER STA_LIBS STA_ODB STA_SPEF STA_SDC STA_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

# Load the corner, the routed design and its parasitics
# Only this corner's libraries are read, so that clock latencies never mix slow and fast cells.
# The kit's libraries time some pins from output ports, which the platform silences too.
suppress_message STA 1212
foreach library $::env(STA_LIBS) {
  read_liberty $library
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Count registers left without a clock, which would pass untimed
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock [all_clocks]]]

# Count logic cells and their area, leaving out fill, decap and taps
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] != "CORE" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu) }]
}

# Write the report
set report $::env(STA_REPORT)
set channel [open $report w]
puts $channel "corner $::env(STA_CORNER)"
set names {}
foreach clock [all_clocks] {
  lappend names [get_full_name $clock]
}
puts $channel "clocks [lsort $names]"
puts $channel "registers $registers"
puts $channel "registers_clocked $clocked"
puts $channel "cells $cells"
puts $channel [format "cell_area_um2 %.3f" $area]
close $channel
sta::redirect_file_append_begin $report
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
puts "sta: $::env(STA_CORNER) written to $report"
