# Build the co-simulated logic, run the tests and the sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cosim test pytest signoff adc-tt comparator-sweep clean

all: cosim

cosim:
	$(MAKE) -C rtl

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

test: pytest signoff

# The whole converter at typical, printing its figures
adc-tt: cosim
	$(SIGNOFF) sim signoff/tiadc.toml adc --corner tt

# Decision time against overdrive at slow_cold, recorded in doc/comparator_overdrive.csv
comparator-sweep:
	$(PYTHON) -m benches.comparator_sweep

clean:
	rm -rf build
