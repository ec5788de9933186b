FLOW_RESULTS := build/flow/results/sky130hd/raiband_cal/base
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: flow flow-gate

# the script starts from the RTL on every run
flow:
	tclsh flow/run.tcl

flow-gate: build/flow/gate/raiband_cal_gate_tb.vvp

# UNIT_DELAY gives every flop 0.1 ns from clock to output, so that no flop races the clock tree,
# whose buffers have no delay in the functional models
build/flow/gate/raiband_cal_gate_tb.vvp: $(FLOW_RESULTS)/6_final.v tb/raiband_cal_gate_tb.sv
	mkdir -p build/flow/gate
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -o $@ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $< tb/raiband_cal_gate_tb.sv
