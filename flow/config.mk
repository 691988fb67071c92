# Calibration logic of the pair on sky130_fd_sc_hd; ORRERY_ROOT is set by flow/cal_fsm.tcl

export DESIGN_NAME = cal_iq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ORRERY_ROOT)/rtl/cal_fsm.sv $(ORRERY_ROOT)/rtl/cal_iq.sv
export SDC_FILE = $(ORRERY_ROOT)/flow/cal_iq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A sparse floorplan: at 30% and a density of 0.6 the router needed 106 s of stubborn-tile
# passes to clear six violations, against 48 s for the whole detailed route here.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.4
