MODEL_RTL := rtl/raiband_cal_clock_gate.sv rtl/raiband_cal.sv
MODEL_SOURCES := model/raiband_vco_model.sv tb/raiband_vco_model_tb.sv
MODEL_VERILATOR_FLAGS := -Wall -Wno-ZERODLY --build-jobs 2

MODEL_PARAMS ?= model/raiband_vco_tt.params
MODEL_TABLES := build/model/$(basename $(notdir $(MODEL_PARAMS)))
MODEL_PLUSARGS := +params=$(MODEL_PARAMS) $(if $(MODEL_VDD),+vdd=$(MODEL_VDD)) $(if $(MODEL_TEMP),+temp=$(MODEL_TEMP))

.PHONY: model-tb model-tables

model-tb: build/model/raiband_vco_model_tb

build/model/raiband_vco_model_tb: $(MODEL_RTL) $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing $(MODEL_VERILATOR_FLAGS) --top-module raiband_vco_model_tb \
	  -Mdir build/model/obj -o ../raiband_vco_model_tb $(MODEL_RTL) $(MODEL_SOURCES)

model-tables: $(MODEL_TABLES)/curve.txt $(MODEL_TABLES)/pushing.txt $(MODEL_TABLES)/temperature.txt

$(MODEL_TABLES)/%.txt: build/model/raiband_vco_model_tb $(MODEL_PARAMS)
	mkdir -p $(MODEL_TABLES)
	build/model/raiband_vco_model_tb $(MODEL_PLUSARGS) +mode=$* +table=$@.part > $(MODEL_TABLES)/$*.log
	mv $@.part $@
