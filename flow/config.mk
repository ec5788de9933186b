RAIBAND_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = raiband_cal
export DESIGN_NICKNAME = raiband_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAIBAND_ROOT)/flow/raiband_cal_clock_gate.v $(RAIBAND_ROOT)/rtl/raiband_cal.sv
export SDC_FILE = $(RAIBAND_ROOT)/flow/raiband_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's half adders chain the edge counter's carry, which misses 4.5 ns at the slow corner
export ADDER_MAP_FILE :=

# the clear of the edge counter is timed through to code, which needs OpenSTA's clear arcs
export PLATFORM_TCL = $(RAIBAND_ROOT)/flow/timer.tcl

# repair at both corners that the bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export USE_FILL = 1
