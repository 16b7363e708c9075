# Routed timing and power at one Liberty corner

read_db $::env(KNIT_ODB)
foreach library $::env(KNIT_LIBS) {
  read_liberty $library
}
set ::clock_tree_built 1
source $::env(KNIT_SEQUENCER_SDC)
read_spef $::env(KNIT_SPEF)

# Refuse unclocked registers, unconstrained endpoints and loops
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  error "check_setup found problems in the constraints"
}

# Print the worst paths for the log
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Time from the CLK port to each macro-side output
# The access lines set the read and write times. SLEEP and WL_HOLD have two periods, so they are
# counted among the timed outputs but left out of the clock-to-output figures.
set macro_outputs [get_ports {ROW[*] RWL_EN WWL_EN PRE_N SAE WDATA[*] SLEEP WL_HOLD}]
set access_names {}
foreach port [get_ports {ROW[*] RWL_EN WWL_EN PRE_N SAE WDATA[*]}] {
  lappend access_names [get_full_name $port]
}
set clock_to_output 0.0
set clock_to_register 0.0
set timed_outputs 0
foreach path [find_timing_paths -to $macro_outputs -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  incr timed_outputs
  if {[lsearch -exact $access_names [get_full_name [get_property $path endpoint]]] < 0} {
    continue
  }
  set points [get_property $path points]
  set clock_to_output [expr {max($clock_to_output, [get_property [lindex $points end] arrival])}]
  set clock_to_register [expr {max($clock_to_register, [get_property [lindex $points 0] arrival])}]
}

# Separate the worst setup slack of every other endpoint from that of the macro-side outputs
set macro_names {}
foreach port $macro_outputs {
  lappend macro_names [get_full_name $port]
}
set other_slack 1e30
foreach path [find_timing_paths -path_delay max -group_path_count 10000 -endpoint_path_count 1] {
  set endpoint [get_property $path endpoint]
  if {[lsearch -exact $macro_names [get_full_name $endpoint]] < 0} {
    set other_slack [expr {min($other_slack, [get_property $path slack])}]
  }
}

# Total power at this corner, with every input toggling on a tenth of the periods
set_power_activity -input -activity 0.1
report_power
set power [sta::design_power [sta::cmd_scene]]

# Count the cells that the netlist holds, leaving out fillers
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]

# Write the figures
set figures [open $::env(KNIT_FIGURES) w]
puts $figures "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $figures "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $figures "other_setup_slack_ns = [format %.4f $other_slack]"
puts $figures "clock_to_output_ns = [format %.4f $clock_to_output]"
puts $figures "clock_to_register_ns = [format %.4f $clock_to_register]"
puts $figures "timed_outputs = $timed_outputs"
puts $figures "power_mw = [format %.5f [expr {[lindex $power 3] * 1e3}]]"
puts $figures "cells = $cells"
puts $figures "area_um2 = [format %.1f [expr {$area / $micron / $micron}]]"
puts $figures "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
close $figures
