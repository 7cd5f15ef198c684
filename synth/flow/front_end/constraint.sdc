# Front-end constraints

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
# Each line drives one driver input and about 80 um of wire, 25 fF in all.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Sample input and the calibration engine's busy flag
set_input_delay -max 4.0 -clock clk [get_ports {code[*] cal_busy}]
set_input_delay -min 0.0 -clock clk [get_ports {code[*] cal_busy}]

# Steering lines
# The lines must be settled within 3 ns of the clock edge at the pin to leave the
# output the rest of the sample period.
set_output_delay -max [expr {$clk_period - 3.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous clears
# pd and rst_n arrive with no clock and may stop it, so their release is bounded in
# time instead of checked against clk. The two-stage release chain absorbs a release
# that misses the recovery window.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd rst_n}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {pd rst_n}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
