# Real-number model of the converter, built under build/model at the top of the tree.
# Verilator's build runs the model for model/run.py, and Icarus's is kept beside it to
# compare the two.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   := $(ROOT)/build/model
SOURCES := $(ROOT)/rtl/sar_channel.sv $(ROOT)/rtl/tiadc_logic.sv \
	$(ROOT)/model/tiadc_model.sv $(ROOT)/model/tiadc_source.sv $(ROOT)/model/tiadc_run.sv
HEADERS := $(ROOT)/model/tiadc_harness.svh
JOBS    ?= 2

.PHONY: all clean

all: $(BUILD)/tiadc_run $(BUILD)/tiadc_run.vvp

$(BUILD)/tiadc_run: $(SOURCES) $(HEADERS) $(ROOT)/model/Makefile
	rm -rf $(BUILD)/verilator $@
	mkdir -p $(BUILD)/verilator
	verilator --binary --timing -O3 -j $(JOBS) -Wno-ZERODLY -I$(ROOT)/model --top-module tiadc_run \
		--Mdir $(BUILD)/verilator -o tiadc_run $(SOURCES) > $(BUILD)/verilator.log 2>&1 \
		|| { cat $(BUILD)/verilator.log; exit 1; }
	cp $(BUILD)/verilator/tiadc_run $@

$(BUILD)/tiadc_run.vvp: $(SOURCES) $(HEADERS) $(ROOT)/model/Makefile
	@mkdir -p $(BUILD)
	rm -f $@
	iverilog -g2012 -Wall -Wno-timescale -I $(ROOT)/model -s tiadc_run -o $@ $(SOURCES) > $(BUILD)/iverilog.log 2>&1 \
		|| { cat $(BUILD)/iverilog.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/iverilog.log; echo "iverilog built no model"; exit 1; }

clean:
	rm -rf $(BUILD)
