# dash-steer build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build netlists sim test pytest signoff clean

build: build/front_end.spice

build/front_end.spice: rtl/front_end.sv synth/build_front_end.sh synth/gate_to_spice.py
	bash synth/build_front_end.sh

# Regenerate the typed-out netlists and tables, then show any drift from git
netlists:
	$(PYTHON) layout/placement.py
	$(PYTHON) layout/array_netlist.py
	$(PYTHON) analog/netlists.py
	$(PYTHON) benches/function_codes.py
	git diff --stat -- layout analog benches

sim: build
	$(SIGNOFF) sim signoff/dash_steer.toml function --corner typical

pytest: build
	$(PYTHON) -m pytest -p no:cacheprovider tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build spec
