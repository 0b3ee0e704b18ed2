# sta -exit flow/sta.tcl, with LIBERTY, NETLIST, SPEF, SDC and REPORT set
foreach name {LIBERTY NETLIST SPEF SDC REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is unset"
    exit 1
  }
}
foreach name {LIBERTY NETLIST SPEF SDC} {
  if {![file exists $::env($name)]} {
    puts stderr "sta.tcl: $::env($name) is missing"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cal_sar
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# derate again, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(REPORT) w]
puts $report "liberty [file tail $::env(LIBERTY)]"
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}
puts $report "cells [llength [get_cells *]]"
puts $report "area_um2 [format %.1f $area]"

# every register input must be timed but the synchronisers' first stages and
# the asynchronous set and reset, which only rst_n reaches
set untimed 0
foreach pin [all_registers -data_pins] {
  set name [get_full_name $pin]
  if {[regexp {^(detect_)?sync\[0\]} $name] || [regexp {/(RESET_B|SET_B)$} $name]} {
    continue
  }
  if {[llength [find_timing_paths -to $pin -path_delay min_max]] < 2} {
    puts stderr "untimed: $name"
    incr untimed
  }
}
puts $report "endpoints [llength [all_registers -data_pins]]"
puts $report "untimed $untimed"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
