# ------------------------------------------------------------------------------
# constraint.sdc: clocks and port budgets of the logic
# ------------------------------------------------------------------------------

current_design paprika_logic

# Clocks
create_clock -name cfg_clk  -period 8.0  [get_ports cfg_clk]
create_clock -name fb_count -period 16.0 [get_ports fb_count]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Only the registered Gray count (into gray_sync) and the divider reset (rstb
# into fb_reset_sync) cross between the clocks, each into a two-flop
# synchroniser, so the domains are timed apart. The Gray count moves one bit
# an edge, and no skew between its bits comes near the 16 ns period.
set_clock_groups -name domains -asynchronous -group cfg_clk -group fb_count

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Drivers and loads
set inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets. Once the tree is built, signoff's helper moves the reference
# from the clock port to the register nearest the mean clock arrival.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival cfg_clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asynchronous and only clears reset_sync, which releases the
# cfg_clk domain on its own edge. Its delay keeps the port constrained.
set_input_delay  {*}$outside 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
