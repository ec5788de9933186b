CAL_RTL := rtl/raiband_cal_clock_gate.sv rtl/raiband_cal.sv
CAL_TB_SOURCES := model/raiband_vco_model.sv tb/raiband_cal_tb.sv
CAL_VERILATOR_FLAGS := -Wall -Wno-ZERODLY --build-jobs 2

.PHONY: cal-tb cal-cosim

cal-tb: build/cal/raiband_cal_tb

build/cal/raiband_cal_tb: $(CAL_RTL) $(CAL_TB_SOURCES)
	mkdir -p build/cal
	verilator --binary --timing $(CAL_VERILATOR_FLAGS) --top-module raiband_cal_tb \
	  -Mdir build/cal -o raiband_cal_tb $(CAL_RTL) $(CAL_TB_SOURCES)

cal-cosim: build/cosim/raiband_cal.so

# vlnggen names the library after the first .v source, hence the rename
build/cosim/raiband_cal.so: $(CAL_RTL) rtl/raiband_cal_cosim.v
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module raiband_cal_cosim \
	  $(CAL_RTL:%=../../%) ../../rtl/raiband_cal_cosim.v
	mv build/cosim/raiband_cal_cosim.so build/cosim/raiband_cal.so
