# Co-simulation library of the logic for ngspice's d_cosim, and RTL checks.
# Everything is written under build/ at the top of the tree.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL     := $(ROOT)/rtl
BUILD   := $(ROOT)/build/cosim
SOURCES := $(RTL)/sar_channel.sv $(RTL)/tiadc_logic.sv $(RTL)/tiadc_cosim.sv
LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# vlnggen names the library after the first source that ends in .v, so the
# wrapper goes in through a link of that name.
VERILATOR_ARGS := --no-timing -sv --top-module tiadc_cosim --build-jobs 0 \
	tiadc_cosim.v $(RTL)/sar_channel.sv $(RTL)/tiadc_logic.sv

.PHONY: all lint synth-check clean

all: $(BUILD)/tiadc_cosim.so

$(BUILD)/tiadc_cosim.so: $(SOURCES) $(RTL)/Makefile
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	ln -s $(RTL)/tiadc_cosim.sv $(BUILD)/tiadc_cosim.v
	cd $(BUILD) && ngspice vlnggen -- $(VERILATOR_ARGS) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@# d_cosim numbers the outputs in the order of this file
	@tr -d ' ' < $(BUILD)/tiadc_cosim_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ' \
		| grep -qx 'VL_DATA(,out_low,24,0) VL_DATA(,out_high,24,0) ' \
		|| { cat $(BUILD)/tiadc_cosim_obj_dir/outputs.h; echo "unexpected output order"; exit 1; }
	@tr -d ' ' < $(BUILD)/tiadc_cosim_obj_dir/inputs.h | grep VL_DATA | tr '\n' ' ' \
		| grep -qx 'VL_DATA(8,in,7,0) ' \
		|| { cat $(BUILD)/tiadc_cosim_obj_dir/inputs.h; echo "unexpected input order"; exit 1; }

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY --no-timing \
		--top-module tiadc_cosim $(SOURCES)

synth-check:
	yosys -q -p "read_liberty -lib $(LIBERTY); read_slang --top tiadc_logic $(SOURCES); \
		synth -top tiadc_logic; check -assert"

clean:
	rm -rf $(BUILD)
