# Build the co-simulated logic and the sampler's layout, run the tests and the sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Cores of each configuration when both run side by side
JOBS_TIADC ?= 7
JOBS_SAMPLER ?= 2

.PHONY: all python cosim model flow layout layout-plot symmetry test pytest signoff adc-tt adc-tolerance comparator-sweep crossings clean

all: python cosim model flow layout

# Pinned Python packages, installed once per tree
python: build/python.stamp

build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

cosim:
	$(MAKE) -C rtl

# The real-number model, in Verilator for the benches and in Icarus beside it
model:
	$(MAKE) -C model

# The logic through the kit's ORFS flow, and the co-simulation's delay tables from it
flow: python
	$(MAKE) -f flow/Makefile

# The sampler drawn from the kit's generators into build/layout/sampler.gds
layout: build/layout/sampler.gds

build/layout/sampler.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sampler.tcl \
		> magic.log 2>&1 < /dev/null || { cat magic.log; exit 1; }
	@test -f $@ || { cat build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }

# Extracted capacitance of both channels' skew-setting nets, from a copy with CLKS cut at its driver
symmetry: layout
	$(PYTHON) layout/symmetry.py

# Picture of the drawn sampler for the README, doc/sampler_layout.png (needs the klayout module)
layout-plot: layout
	$(PYTHON_EXE) layout/render.py

pytest: python model
	$(PYTHON) -m pytest -q tests

# Both configurations side by side, each to its own log; the verdict comes after both end
signoff: python cosim model flow layout
	@mkdir -p build
	@( $(SIGNOFF) run -j $(JOBS_SAMPLER) signoff/sampler.toml > build/signoff-sampler.log 2>&1; \
	   echo $$? > build/signoff-sampler.status ) & \
	( $(SIGNOFF) run -j $(JOBS_TIADC) signoff/tiadc.toml > build/signoff-tiadc.log 2>&1; \
	   echo $$? > build/signoff-tiadc.status ); \
	wait; \
	status=0; \
	for name in sampler tiadc; do \
	  echo "== $(SIGNOFF) run signoff/$$name.toml"; \
	  cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

test: pytest signoff

# The whole converter at typical, printing its figures
adc-tt: python cosim model layout
	$(SIGNOFF) sim signoff/tiadc.toml adc --corner tt

# The whole converter at tt at reltol=1e-4, against the CI run's 1e-3, for the model agreement record
adc-tolerance: python cosim model layout
	$(SIGNOFF) sim sweeps/tolerance.toml adc_tight --corner tt --out build/tolerance

# Each block's shortest benches at the crossings of sweeps/corners.toml, outside CI.
# The run folders and their tables (spec/table.md) go under build/crossings.
CROSSINGS = ss_high_cold,ff_low_hot,ff_high_cold,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot,tt_passives_wcs,tt_passives_bcs,ss_passives_bcs,ff_passives_wcs
CROSSING_ADC ?= ss_high_cold
JOBS_CROSSINGS ?= 8

crossings: python cosim model layout
	$(SIGNOFF) sim -j $(JOBS_CROSSINGS) sweeps/crossings.toml comparator skew startup stress --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks
	$(SIGNOFF) sim -j $(JOBS_CROSSINGS) sweeps/crossings.toml comparator_offset --corner $(CROSSINGS) --samples 6 --out build/crossings/offset
	$(SIGNOFF) sim -j $(JOBS_CROSSINGS) sweeps/crossings_sampler.toml sfdr --corner $(CROSSINGS) --out build/crossings/sfdr
	$(SIGNOFF) sim -j $(JOBS_CROSSINGS) sweeps/crossings.toml adc --corner $(CROSSING_ADC) --out build/crossings/adc
	@for run in blocks offset sfdr adc; do echo "== $$run"; cat build/crossings/$$run/spec/table.md; done

# Decision time against overdrive at slow_cold, recorded in doc/comparator_overdrive.csv
comparator-sweep: python
	$(PYTHON) -m benches.comparator_sweep

clean:
	rm -rf build
