# ------------------------------------------------------------------------------
# constraint.sdc   clocks, ports and derates of the band-select logic
# ------------------------------------------------------------------------------

# ---- Clocks ----
# div_clk comes first because the flow hands the first period it finds to synthesis.
create_clock -name div_clk -period 8.0    [get_ports div_clk]
create_clock -name clk_ref -period 19.231 [get_ports clk_ref]

# The two clocks have no phase relation. The window gate and the closed flag cross
# through 2-flop synchronisers and the count is read only after its flag has crossed,
# so no path between the groups is timed. The release of rst_n is therefore timed
# against clk_ref only, not into the div_clk registers.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- Ports ----
set control_inputs  [get_ports {rst_n en start target[*]}]
set control_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $control_inputs
set_load 0.010 $control_outputs

set_input_delay  -max 4.0 -clock clk_ref $control_inputs
set_input_delay  -min 0.5 -clock clk_ref $control_inputs
set_output_delay -max 4.0 -clock clk_ref $control_outputs
set_output_delay -min 0.0 -clock clk_ref $control_outputs

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
