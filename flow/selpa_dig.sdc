current_design selpa_dig

# CLOCK
# The logic takes both edges, so every register-to-register path has half a period.
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR INPUTS
# The comparators' SR latches change 1 to 2 ns after their strobe. Stages 1 and 3 and the
# flash strobe as clk falls, stages 2 and 4 as it rises.
set falling_strobe [get_ports {s1[*] s3[*] flash[*]}]
set rising_strobe [get_ports {s2[*] s4[*]}]
set_input_delay -clock clk -clock_fall -max 2.0 $falling_strobe
set_input_delay -clock clk -clock_fall -min 1.0 $falling_strobe
set_input_delay -clock clk -max 2.0 $rising_strobe
set_input_delay -clock clk -min 1.0 $rising_strobe
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {s1[*] s2[*] s3[*] s4[*] flash[*]}]

# POWER-DOWN
# pd is set and released while the clock is stopped. It is timed as if it came from a
# register on the rising edge outside the macro, which bounds its release in both directions.
set_input_delay -clock clk -max 5.0 [get_ports pd]
set_input_delay -clock clk -min 1.0 [get_ports pd]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports pd]

# OUTPUTS
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
