# Place and route of the SAR logic through the kit's stock ORFS flow, and the
# co-simulation's delay tables from the routed result

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)
BUILD := $(ROOT)/build/flow
WORK := $(BUILD)/work
RESULTS := $(WORK)/results/ihp-sg13g2/tiadc_logic/base
PYTHON ?= python3

# ORFS's own rules are not safe under a parallel make, so it runs with one job whatever the caller's -j
ORFS = $(MAKE) -j 1 --no-print-directory -C $(WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(FLOW_DIR)/config.mk WORK_HOME=$(WORK)

SOURCES := $(ROOT)/rtl/sar_channel.sv $(ROOT)/rtl/tiadc_logic.sv \
	$(addprefix $(FLOW_DIR)/,config.mk constraint.sdc analog_ports.sdc reading_edge.tcl io.tcl \
	make_tracks.tcl fastroute.tcl preserve.tcl post_cts.tcl)
TABLES := $(BUILD)/logic_delays_slow.spice $(BUILD)/logic_delays_fast.spice
LOADS := $(BUILD)/logic_loads.spice
PORTS := $(BUILD)/analog_ports.sdc

.PHONY: all route tables loads ports clean

all: route tables loads ports

route: $(RESULTS)/6_final.odb

tables: $(TABLES)

ports: $(PORTS)

loads: $(LOADS)

# Every run starts from an empty work folder, so that a rebuild gives the same layout
$(RESULTS)/6_final.odb: $(SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(WORK)
	mkdir -p $(WORK)
	$(ORFS) finish > $(BUILD)/orfs.log 2>&1 || { tail -40 $(BUILD)/orfs.log; echo "the ORFS flow failed, see $(BUILD)/orfs.log"; exit 1; }
	@test -f $@ || { echo "the ORFS flow wrote no $@"; exit 1; }

$(TABLES) &: $(RESULTS)/6_final.odb $(FLOW_DIR)/load.tcl $(FLOW_DIR)/sta.tcl $(FLOW_DIR)/timing.py $(FLOW_DIR)/delay_tables.py
	cd $(ROOT) && $(PYTHON) -m flow.delay_tables --out $(BUILD)

$(LOADS): $(RESULTS)/6_final.odb $(FLOW_DIR)/load.tcl $(FLOW_DIR)/loads.tcl $(FLOW_DIR)/timing.py $(FLOW_DIR)/logic_loads.py
	cd $(ROOT) && $(PYTHON) -m flow.logic_loads --out $(BUILD)

# The flow reads the committed flow/analog_ports.sdc, never this one, so that a rebuild
# of the ports does not reroute the logic
$(PORTS): $(FLOW_DIR)/analog_ports.py $(FLOW_DIR)/analog_ports.sp $(FLOW_DIR)/timing.py $(ROOT)/model/parameters.py \
	$(addprefix $(ROOT)/cells/,cdac.spice comparator.spice logic_loads.spice)
	cd $(ROOT) && $(PYTHON) -m flow.analog_ports --out $(BUILD)

clean:
	rm -rf $(BUILD)
