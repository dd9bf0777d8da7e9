CELLS := pixel cds wta8 strongarm clip level bias drivers
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# xschem needs ~/.xschem, and runs started together need an in-memory undo
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is checked for.
.PHONY: layout
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/core.tcl \
	  </dev/null >build/layout/core.log 2>&1
	@test -s build/layout/core.gds || { tail -n 20 build/layout/core.log; exit 1; }

# CONTROLLER
# Icarus image that ngspice's d_cosim loads in the slice benches
RTL := rtl/spotloc_ctrl.sv benches/lib/spotloc_cosim.sv

.PHONY: rtl
rtl: build/rtl/spotloc_cosim.vvp

build/rtl/spotloc_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s spotloc_cosim -o $@ $(RTL)

# BENCHES
SPOT ?= 3.7
JOBS ?= $(shell nproc)
PYTHON ?= /usr/bin/python3

.PHONY: fix measures model_tests signoff crossings light noise plots test clean
fix: netlist rtl layout
	signoff sim signoff/spotloc.toml fix --corner tt --at spot=$(SPOT)

# the benches' own measures, on stand-in slices with known answers
measures: rtl
	$(PYTHON) tests/measures.py

# the model's parameter extraction on stand-in cells with known answers
model_tests:
	$(PYTHON) tests/model_params.py

signoff: netlist rtl layout
	@mkdir -p build
	signoff run -j $(JOBS) signoff/core.toml | tee build/signoff-core.log
	@tail -n 1 build/signoff-core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	signoff run -j $(JOBS) signoff/spotloc.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# CROSSINGS
# The corners where the specification's ranges cross, outside CI.
# doc/crossings.rst records what build/crossings/*.log held.
CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high

crossings: netlist rtl layout
	@mkdir -p build/crossings
	signoff sim -j $(JOBS) --out build/crossings/blocks crossings/crossings.toml \
	  decide fpn wake stab sleep clip level --corner $(CROSSINGS) --samples 5 | tee build/crossings/blocks.log
	signoff sim -j $(JOBS) --out build/crossings/fix crossings/crossings.toml \
	  fix --corner $(CROSSINGS) --at spot=7.3,7.8 --samples 0 | tee build/crossings/fix.log

# LIGHT SWEEP
# Outside CI. Both modes from 0.03 to 300 times the nominal light at four
# positions (n_C even and odd, delta 0 and 1) and the three corners, with the
# core extracted. doc/light.rst records build/light/table.rst.
LIGHTS := 0.03,0.1,0.3,1,3,10,30,100,300

light: netlist rtl layout
	@rm -rf build/light
	@mkdir -p build/light
	signoff sim -j $(JOBS) --out build/light/runs signoff/spotloc.toml fix --corner tt,ss_cold,ff_hot \
	  --samples 0 --at auto=0,1 --at gain=$(LIGHTS) --at spot=4.2,5.3,6.8,7.8 >build/light/fix.log 2>&1 || true
	$(PYTHON) doc/light_table.py >build/light/table.rst
	@cat build/light/table.rst

# NOISE AND PLOTS
# Outside CI. The noise estimate runs on the schematic core, whose devices keep
# their names. The plots read the last `make signoff` and `make noise`, and
# matplotlib comes into a virtual environment under build/.
noise: netlist
	signoff sim -j $(JOBS) --out build/noise noise/noise.toml noise --corner tt,ss_cold,ff_hot --schematic \
	  | tee build/noise.log

build/plotenv/bin/python:
	$(PYTHON) -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

plots: build/plotenv/bin/python layout
	build/plotenv/bin/python doc/plots.py
	klayout -zz -r layout/plot.py

test: measures model_tests signoff

clean:
	rm -rf build
