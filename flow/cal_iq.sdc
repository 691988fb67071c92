# Calibration logic of the pair at the 50 MHz calibration clock

current_design cal_iq

# the clock is the top bit of the input vector
create_clock -name clk -period 20.0 [get_ports {pins_in[16]}]
set_clock_transition 0.1 [get_clocks clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Every register works on the falling edge, so a port timed from the rising edge has half a
# period. DOUT settles about 1 ns after the rising edge, and 4 ns leaves room for its wire.
set_input_delay 4.0 -clock clk [all_inputs -no_clocks]
set_input_transition 0.1 [all_inputs -no_clocks]

# The trim code must reach the DAC's drivers early in the half cycle before each decision
set_output_delay 4.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
