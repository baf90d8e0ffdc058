# ==============================================================================
# constraint.sdc      Timing constraints of rhoquad_ctrl
# ==============================================================================
# Times in ps and loads in fF, the units of the ASAP7 Liberty.

current_design rhoquad_ctrl

# ------------------------------------------------------------------------------
# Reference clock
# ------------------------------------------------------------------------------
set ref_period       4000
set clock_jitter     20

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_uncertainty $clock_jitter [get_clocks ref_clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set driver_cell      BUFx2_ASAP7_75t_L
set port_load        4

set data_inputs [delete_from_list [all_inputs] [get_ports ref_clk]]
set_driving_cell -lib_cell $driver_cell -pin Y $data_inputs
set_load $port_load [all_outputs]

# ------------------------------------------------------------------------------
# Falling-edge inputs
# ------------------------------------------------------------------------------
# pd_early and qec_out are decided after ref_clk rises and are valid 1 ns
# later. The logic samples them on the falling edge (pd_capture).
set decision_valid   1000
set decision_min     20

set decision_inputs [get_ports {pd_early qec_out}]
set_input_delay -max $decision_valid -clock ref_clk $decision_inputs
set_input_delay -min $decision_min   -clock ref_clk $decision_inputs

# The counter's bits change just after ref_clk rises and are sampled on every
# falling edge, but edge_count takes the sample only after count_enable has
# been low for four cycles. A four-cycle multicycle would be valid. The plain
# half-cycle budget of the decisions is kept because it is met and is tighter.
set count_bits [get_ports {count[*]}]
set_input_delay -max $decision_valid -clock ref_clk $count_bits
set_input_delay -min $decision_min   -clock ref_clk $count_bits

# ------------------------------------------------------------------------------
# Rising-edge inputs
# ------------------------------------------------------------------------------
# Reset and the register port come from registers of the PHY on ref_clk.
set bus_input_max    800
set bus_input_min    20

set bus_inputs [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -max $bus_input_max -clock ref_clk $bus_inputs
set_input_delay -min $bus_input_min -clock ref_clk $bus_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Codes to the analog blocks and status to the PHY are taken on the next rising
# edge, so each keeps a fifth of the period for its wire and the receiving
# register or latch.
set output_budget    800
set output_hold      0

set_output_delay -max $output_budget -clock ref_clk [all_outputs]
set_output_delay -min $output_hold   -clock ref_clk [all_outputs]
