SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/bgr.toml
CONFIGS := signoff/bgr.toml signoff/bgr_core.toml signoff/bgr_ota.toml
LAYOUT_CELLS := bgr_core bgr_ota
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all units layout sim test cases lub plots crossings signoff npn-sweep trim-table dead-start mc-300 clean

all: units

# the committed netlist must equal what its generator types out now
units:
	mkdir -p build
	python3 spice/gen_units.py > build/bgr_units.spice
	cmp build/bgr_units.spice spice/bgr_units.spice
	python3 sim/gen_nodeset.py --check
	cmp build/nodeset/out/op_nodeset.inc benches/op_nodeset.inc
	cmp build/nodeset/out/op_nodeset_cells.inc benches/op_nodeset_cells.inc

# whole reference at typical: vref, supply current, start-up time, trimmed TC
sim: units layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 0 --at temp=27
	$(SIGNOFF) sim $(CONFIG) trim_tc --corner tt --samples 0 --at vdd=3.3

# drawn cells, from their Magic scripts
layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/extracted_own/bgr_core.spice

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< </dev/null

# The core's extraction as Magic writes it, with two changes that leave the circuit as drawn:
# selft=0 goes back on every npn13G2, since extraction keeps no instance parameters and the kit's
# self-heating default stops operating points on NaN; and the dummies, whose terminals share one
# net and carry no current, are left out, since a shorted npn13G2 alone stops the operating point
# (doc/notes/npn-transient.md). signoff's LVS drops the same dummies.
build/extracted_own/bgr_core.spice: build/layout/bgr_core.gds spice/bgr_core.spice spice/bgr_units.spice
	mkdir -p build/extracted_own
	grep -v '^extracted = ' signoff/bgr_core.toml >build/extracted_own/magic.toml
	$(SIGNOFF) extract build/extracted_own/magic.toml bgr_core
	awk '/^X/ { n = 0; delete seen; for (i = 2; i < NF; i++) if ($$i !~ /=/) { last = i } \
	  for (i = 2; i < last; i++) if (!($$i in seen)) { seen[$$i] = 1; n++ } if (n == 1) next } \
	  { print }' build/extracted/bgr_core.spice | sed -E 's/^(X[^ ]* .* npn13g2 .*)$$/\1 selft=0/I' >$@
	grep -qi 'npn13g2 .*selft=0' $@

test: units cases lub signoff

cases: model-test
	bash tests/run_cases.sh
	python3 tests/cases/ampfit_cases.py
	python3 tests/cases/model_cases.py
	bash tests/cases/lub_run.sh

# REAL-NUMBER MODEL
# The self-checking testbench under Icarus and Verilator, each built without a warning. The
# points testbench is built alongside so that it stays clean too. A model run on a missing or a
# garbled parameter file must stop with its message and a non-zero exit in both.
MODEL_TB := model/bgr_ref.sv tests/model/bgr_ref_tb.sv
MODEL_POINTS := model/bgr_ref.sv model/bgr_ref_points.sv
MODEL_PARAMS := tests/cases/bgr_ref_tt.params
MODEL_BAD_PARAMS := build/model/missing.params tests/cases/bgr_ref_garbled.params
MODEL_PASS := bgr_ref_tb: pass
ICARUS_DIR := build/model/icarus
VERILATOR_DIR := build/model/verilator

.PHONY: model-icarus model-verilator model-test

model-icarus:
	mkdir -p $(ICARUS_DIR)
	iverilog -g2012 -Wall -s bgr_ref_tb -o $(ICARUS_DIR)/bgr_ref_tb.vvp $(MODEL_TB) \
	  >$(ICARUS_DIR)/build.log 2>&1 && \
	  iverilog -g2012 -Wall -s bgr_ref_points -o $(ICARUS_DIR)/bgr_ref_points.vvp $(MODEL_POINTS) \
	  >>$(ICARUS_DIR)/build.log 2>&1; \
	  status=$$?; cat $(ICARUS_DIR)/build.log; test $$status -eq 0 && test ! -s $(ICARUS_DIR)/build.log
	vvp -n $(ICARUS_DIR)/bgr_ref_tb.vvp +params=$(MODEL_PARAMS) >$(ICARUS_DIR)/run.log 2>&1; \
	  status=$$?; cat $(ICARUS_DIR)/run.log; \
	  test $$status -eq 0 && test "$$(tail -n 1 $(ICARUS_DIR)/run.log)" = "$(MODEL_PASS)"

model-verilator:
	mkdir -p $(VERILATOR_DIR)
	verilator --binary --timing -Wall -j 1 --top-module bgr_ref_tb -Mdir $(VERILATOR_DIR) $(MODEL_TB) \
	  >$(VERILATOR_DIR)/build.log 2>&1 && \
	  verilator --lint-only --timing -Wall --top-module bgr_ref_points $(MODEL_POINTS) \
	  >>$(VERILATOR_DIR)/build.log 2>&1; \
	  status=$$?; if [ $$status -ne 0 ] || grep -q '%Warning' $(VERILATOR_DIR)/build.log; then \
	    cat $(VERILATOR_DIR)/build.log; exit 1; fi
	$(VERILATOR_DIR)/Vbgr_ref_tb +verilator+quiet +params=$(MODEL_PARAMS) >$(VERILATOR_DIR)/run.log 2>&1; \
	  status=$$?; cat $(VERILATOR_DIR)/run.log; \
	  test $$status -eq 0 && test "$$(tail -n 1 $(VERILATOR_DIR)/run.log)" = "$(MODEL_PASS)"

model-test: model-icarus model-verilator
	rm -f build/model/missing.params
	status=0; for params in $(MODEL_BAD_PARAMS); do \
	  for run in "vvp -n $(ICARUS_DIR)/bgr_ref_tb.vvp" "$(VERILATOR_DIR)/Vbgr_ref_tb +verilator+quiet"; do \
	    if $$run +params=$$params >build/model/refused.log 2>&1; then \
	      echo "$$run +params=$$params exited 0"; status=1; \
	    elif ! grep -m 1 'bgr_ref: ' build/model/refused.log; then \
	      echo "$$run +params=$$params stopped without its message"; status=1; fi; \
	  done; \
	done; exit $$status

# LU.b as the specification states it, on every drawn cell
lub: layout
	status=0; for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/check_lub.py build/layout/$$cell.gds || status=1; done; exit $$status

# pictures of the drawn cells, and the datasheet's plots from the last signoff run (generated,
# committed). sim/plots.py runs under python3, since PYTHON_EXE has klayout but no matplotlib.
plots: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/plot_cell.py $$cell || exit 1; done
	python3 sim/plots.py

# every configuration in signoff/; each must end SIGNOFF PASS or SIGNOFF OPEN
signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# DESIGN RUNS
# each block's shortest bench where the specification's ranges cross: slow and cold at high
# supply, fast and hot at low supply, passives against transistors, and the skewed MOS corners
# (schematic netlists; figures recorded in doc/notes/crossings.md)
CROSSINGS := ss/wcs:3.6:-40 ff/bcs:2.7:125 ss/bcs:2.7:-40 ff/wcs:3.6:125 \
	sf/typ:3.3:-40 sf/typ:3.3:125 fs/typ:3.3:-40 fs/typ:3.3:125
CROSSING_DECKS := core_block ota_block stb_buffer trim_steps startup
crossings: units
	mkdir -p build
	for point in $(CROSSINGS); do for deck in $(CROSSING_DECKS); do \
	  echo benches/$$deck.sp $$point | tr : ' '; done; done | \
	  xargs -P 8 -n 4 bash sim/run.sh >build/crossings.raw; status=$$?; \
	  sort build/crossings.raw >build/crossings.txt; cat build/crossings.txt; exit $$status

npn-sweep: units
	bash sim/run.sh sim/npn_sweep.sp

trim-table: units layout
	$(SIGNOFF) sim $(CONFIG) trim_steps --corner tt --samples 0
	grep -h '^code [0-9]* vref' build/signoff/bgr.sim.trim_steps/spec/trim_steps/*/run.log

dead-start: units layout
	$(SIGNOFF) sim $(CONFIG) startup_dead --corner tt --samples 0

mc-300: units layout
	$(SIGNOFF) sim $(CONFIG) trim_tc --corner tt --samples 300

clean:
	rm -rf build
