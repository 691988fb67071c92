current_design cal_fsm
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_transition 0.1000 [get_clocks {clk}]
set_clock_uncertainty 0.2000 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
