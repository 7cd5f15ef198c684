# Calibration-engine constraints

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
# Each line drives one level shifter, trim switch or logic input and its wire, 25 fF in all.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# System inputs and the front end's ready
set inputs [get_ports {ready cal trim_sel[*] trim_wdata[*] trim_we}]
set_input_delay -max 4.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# Comparator decision
# It changes with no relation to clk and enters only its two-flop synchroniser, so
# it is not timed against clk. A bound on its delay keeps the synchroniser's input
# constrained, as a false path alone would leave it.
set_input_delay 0.0 -clock clk [get_ports cmp_out]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports cmp_out]
set_false_path -hold -from [get_ports cmp_out]

# Outputs
# The lines and the read port need only settle within the clock period. cal_busy
# feeds the front end, which allows it 4 ns after the clock edge.
set_output_delay -max 0.0 -clock clk [all_outputs]
set_output_delay -max [expr {$clk_period - 4.0}] -clock clk [get_ports cal_busy]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous clears
# pd and rst_n arrive with no clock and may stop it, so their release is bounded in
# time instead of checked against clk, as in the front end.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd rst_n}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {pd rst_n}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
