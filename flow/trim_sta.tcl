set report $::env(TRIM_REPORT_DIR)
file mkdir $report

read_liberty $::env(TRIM_LIBERTY)
read_db $::env(TRIM_ODB)
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TRIM_RCX)
write_spef $report/hopvernier_trim.spef
read_spef $report/hopvernier_trim.spef

# CONSTRAINTS AS READ
write_sdc -no_timestamp $report/constraints.sdc
check_setup -verbose > $report/check_setup.rpt
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks > $report/clocking.rpt

# PATHS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $report/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $report/hold.rpt
report_clock_properties > $report/clocks.rpt

# PULSE WIDTH AND MINIMUM PERIOD
# The ring clocks are redefined with the corner's measured period and high
# time, which the generated counter clocks follow. The worst check of each
# kind goes to one report and every violator to another. The summary
# counts the violators, and the first report must name a checked pin, so
# an empty or unread report cannot pass.
foreach ring {fs ff} {
  lassign [dict get $::ring_waveform $::ring_corner $ring] period high
  create_clock -name $ring -period $period -waveform [list 0 $high] [get_ports $ring]
}
report_clock_properties > $report/pulse_clocks.rpt
report_check_types -min_pulse_width -min_period -verbose > $report/pulse_all.rpt
report_check_types -min_pulse_width -min_period -violators -no_line_splits > $report/pulse_violators.rpt

# SUMMARY
set setup_ends [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]
set hold_ends [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1]
set summary [open $report/summary.txt w]
puts $summary "setup_paths [llength $setup_ends]"
puts $summary "hold_paths [llength $hold_ends]"
puts $summary "setup_slack [sta::worst_slack -max]"
puts $summary "hold_slack [sta::worst_slack -min]"

set checked 0
set violations 0
foreach {file pattern counter} [list pulse_all.rpt {^Pin: } checked pulse_violators.rpt {\(VIOLATED\)} violations] {
  set channel [open $report/$file]
  foreach line [split [read $channel] "\n"] {
    if {[regexp $pattern $line]} {
      incr $counter
    }
  }
  close $channel
}
puts $summary "pulse_reported $checked"
puts $summary "pulse_violations $violations"
close $summary

# AREA
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells [dict create]
set cell_area [dict create]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set type [$master getType]
  dict incr cells $type
  dict incr cell_area $type [expr {[$master getWidth] * [$master getHeight]}]
}

set area [open $report/area.rpt w]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  set width [expr {double([$box dx]) / $micron}]
  set height [expr {double([$box dy]) / $micron}]
  puts $area [format "%-14s %8.3f x %8.3f um  %10.1f um2" $name $width $height [expr {$width * $height}]]
}
dict for {type count} $cells {
  puts $area [format "%-14s %6d cells  %10.1f um2" $type $count \
    [expr {double([dict get $cell_area $type]) / $micron / $micron}]]
}
close $area
