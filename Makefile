# dash-steer build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build netlists sim test pytest signoff crossings plots clean

build: build/front_end.spice build/cal_engine.spice build/front_end_cosim.vvp build/cal_engine_cosim.vvp \
	build/logic_cosim.vvp build/gds/unit_array.gds

# Unit array layout, which also rewrites layout/placement.csv with the drawn coordinates
build/gds/unit_array.gds: layout/unit_array.py layout/vssa_mesh.py layout/placement.py layout/array_netlist.py dash_steer/metal.py
	$(PYTHON) layout/unit_array.py

# Routed logic blocks
# The flow writes build/BLOCK.v together with build/BLOCK.spice.
FLOW_FILES := synth/flow.sh synth/flow/common.mk synth/flow/make_tracks.tcl synth/flow/fastroute.tcl \
	synth/gate_to_spice.py

build/front_end.spice: rtl/front_end.sv synth/flow/front_end/config.mk synth/flow/front_end/constraint.sdc $(FLOW_FILES)
	bash synth/flow.sh front_end

build/cal_engine.spice: rtl/cal_engine.sv synth/flow/cal_engine/config.mk synth/flow/cal_engine/constraint.sdc $(FLOW_FILES)
	bash synth/flow.sh cal_engine

# Routed logic on the kit's cell models, compiled for d_cosim
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

define cosim
	@for file in $(1) $(CELL_MODELS); do \
	  [[ -s $$file ]] || { echo "cosim: missing $$file" >&2; exit 1; }; \
	done
	iverilog -g2012 -o $@.new $(1) $(CELL_MODELS) > $(@:.vvp=.log) 2>&1 \
	  || { cat $(@:.vvp=.log) >&2; exit 1; }
	mv $@.new $@
endef

build/front_end_cosim.vvp: benches/front_end_cosim.sv build/front_end.spice $(CELL_MODELS)
	$(call cosim,benches/front_end_cosim.sv build/front_end.v)

build/cal_engine_cosim.vvp: benches/cal_engine_cosim.sv build/cal_engine.spice $(CELL_MODELS)
	$(call cosim,benches/cal_engine_cosim.sv build/cal_engine.v)

build/logic_cosim.vvp: benches/logic_cosim.sv build/front_end.spice build/cal_engine.spice $(CELL_MODELS)
	$(call cosim,benches/logic_cosim.sv build/front_end.v build/cal_engine.v)

# Regenerate the typed-out netlists and tables, then show any drift from git
netlists:
	$(PYTHON) layout/placement.py
	$(PYTHON) layout/unit_array.py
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
	  TIMEFORMAT="signoff run $$config took %R s of wall time and %U s of user and %S s of system time"; \
	  time $(SIGNOFF) run $$config || exit 1; \
	done

# Draw the datasheet curves last, from the run folders that signoff has just written
test: pytest signoff
	$(MAKE) --no-print-directory plots

# Shortest benches at the crossings of the ranges, outside CI
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_hot_low,ss_passives_bcs,ff_passives_wcs,ss_cold_high_vdda
CROSSING_JOBS ?= 2
PLOT_LABEL ?= signoff run of $(shell git rev-parse --short HEAD)

# Both runs go ahead when the first reports a row not met, and make fails at the end.
crossings: build
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim crossings/dash_steer.toml fullscale switching wakeup powerdown function \
	  --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings/shortest | tee build/crossings/shortest.log || status=1; \
	$(SIGNOFF) sim crossings/dash_steer.toml held_outputs \
	  --corner slow,ss_hot_low -j $(CROSSING_JOBS) --out build/crossings/held | tee build/crossings/held.log || status=1; \
	exit $$status

# Datasheet curves from the run folders of the last signoff run, into build/plots
plots:
	$(PYTHON) doc/plots.py build/signoff/dash_steer/spec --label "$(PLOT_LABEL)" --out build/plots

clean:
	rm -rf build spec
