SIGNOFF ?= signoff
CONFIG := signoff/bgr.toml

.PHONY: all units sim test cases tc-corners signoff npn-sweep trim-table dead-start mc-300 clean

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
sim: units
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 0 --at temp=27
	$(SIGNOFF) sim $(CONFIG) trim_tc --corner tt --samples 0 --at vdd=3.3

test: units cases signoff

cases:
	bash tests/run_cases.sh
	python3 tests/cases/ampfit_cases.py

# trim_tc at the ss and ff process corners with its trim at 27 C, as a design run
TC_CORNERS := ss/2.7 ss/3.3 ss/3.6 ff/2.7 ff/3.3 ff/3.6
tc-corners: units
	printf '%s\n' $(TC_CORNERS) | tr / ' ' | xargs -P 6 -n 2 bash sim/run.sh benches/trim_tc.sp

signoff:
	$(SIGNOFF) run $(CONFIG)

# DESIGN RUNS
npn-sweep: units
	bash sim/run.sh sim/npn_sweep.sp

trim-table: units
	$(SIGNOFF) sim $(CONFIG) trim_steps --corner tt --samples 0
	grep -h '^code [0-9]* vref' build/signoff/bgr.sim.trim_steps/spec/trim_steps/*/run.log

dead-start: units
	$(SIGNOFF) sim $(CONFIG) startup_dead --corner tt --samples 0

mc-300: units
	$(SIGNOFF) sim $(CONFIG) trim_tc --corner tt --samples 300

clean:
	rm -rf build
