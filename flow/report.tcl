# ==============================================================================
# report.tcl          Slack, restart delay and power of the routed logic
# ==============================================================================
# Run by flow.py in openroad after the flow. FLOW_VARS is the run's vars.tcl
# from ORFS, FLOW_SDC the constraints and FLOW_FIGURES the file written here.

source $::env(FLOW_VARS)
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------
define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES)    { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES)    { read_liberty -corner fast $lib }
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $lib }

# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set sta_recovery_removal_checks_enabled 1

set figures [open $::env(FLOW_FIGURES) w]
puts $figures "time_unit_s [sta::unit_scale time]"
puts $figures "power_unit_w 1"

# ------------------------------------------------------------------------------
# Worst slack per corner
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
  puts $figures "slack $corner setup [worst_slack -max -corner $corner]"
  puts $figures "slack $corner hold [worst_slack -min -corner $corner]"
}

# Every endpoint must be timed, or a missing constraint would pass as slack.
# The flops' set pins and any constant output are driven by tie cells and
# carry no check.
proc tied_off { pin } {
  if { [sta::object_type $pin] == "Port" } {
    set net [get_nets -quiet [get_name $pin]]
  } else {
    set net [get_nets -quiet -of_objects $pin]
  }
  foreach driver [get_pins -quiet -of_objects $net -filter "direction==output"] {
    if { [string match TIE* [get_property [get_cells -of_objects $driver] ref_name]] } {
      return 1
    }
  }
  return 0
}

set unconstrained 0
foreach pin [concat [all_registers -data_pins] [all_outputs]] {
  if { [tied_off $pin] } { continue }
  foreach corner {slow fast} {
    foreach min_max {max min} {
      set paths [find_timing_paths -to $pin -path_delay $min_max -corner $corner]
      if { [llength $paths] == 0 } { incr unconstrained }
    }
  }
}
puts $figures "unconstrained_endpoints $unconstrained"

# ------------------------------------------------------------------------------
# Restart delay
# ------------------------------------------------------------------------------
# From the falling edge of ref_clk at its port to div_restart, late derate
# included: the arrival of the worst path less the edge time.
set restart_paths [find_timing_paths -fall_from [get_clocks ref_clk] \
                     -to [get_ports div_restart] -path_delay max -corner slow]
if { [llength $restart_paths] != 1 } {
  error "no single falling-edge path to div_restart"
}
set points  [get_property [lindex $restart_paths 0] points]
set arrival [get_property [lindex $points end] arrival]
set edge    [expr {[lindex [get_property [get_clocks ref_clk] period] 0] / 2.0}]
puts $figures "restart_delay slow [expr {$arrival - $edge}]"

# ------------------------------------------------------------------------------
# Power at the typical corner
# ------------------------------------------------------------------------------
# The decisions toggle with probability one half each cycle when locked, and
# the counter bits are taken as random. Reset and the register port are held.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*]}] \
  -activity 0.0
report_power -corner typical

# design_power gives internal, switching, leakage and total for the design,
# then for each group of cells.
set power [sta::design_power [sta::find_scene typical]]
set total [lindex $power 3]
set groups 0.0
foreach index {7 11 15 19 23} { set groups [expr {$groups + [lindex $power $index]}] }
if { abs($groups - $total) > 0.01 * $total } {
  error "power groups add up to $groups W, not the total $total W"
}
puts $figures "power typical $total"

close $figures
