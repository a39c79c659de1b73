PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := csa elbias follower comparator comparator_logic resetdelay
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all netlist layout typical crossings leakage test signoff check clean matrix logic flow datasheet-plots drift $(CONFIGS:%=signoff-%)

all: netlist

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(dir $@) $<
	@test -s $@

# Each script draws one core from the kit's generators and writes its GDS
# here. A layout/CELL.fix.py next to it mends the GDS where Magic cannot,
# with the Python that has the klayout module. layout/draw.tcl holds the
# drawing helpers that the scripts source, and a script reads its devices'
# sizes from the cell's netlist.
.SECONDEXPANSION:
build/layout/%.gds: layout/%.tcl $$(wildcard layout/%.fix.py) $(wildcard layout/draw.tcl) build/netlist/%.spice
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@if [ -f layout/$*.fix.py ]; then $(KLAYOUT_PYTHON) layout/$*.fix.py $@; fi
	@test -s $@

# whole channel at the typical corner, every bench with its figures
TYPICAL := gain noise recovery loop startup power walk hits sweep
typical: netlist layout
	@for bench in $(TYPICAL); do signoff sim signoff/pixel.toml $$bench --corner tt || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; a failed run is logged and the sweep goes on
CROSSING_CORNERS := ss_high_cold ff_low_hot ff_wcs_cold ff_wcs_hot ss_bcs_cold ss_bcs_hot
CROSSING_BENCHES := csa_core comparator_core gain loop noise recovery startup power
crossings: netlist layout
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossing.out 2>&1 \
	  || echo "$$bench $$corner: signoff sim exited with an error"; grep -v '^Not a sign-off' build/crossing.out; \
	  done; done | tee build/crossings.log

# threshold against sensor leakage at both temperature ends, outside CI
leakage: netlist layout
	@mkdir -p build
	@for corner in tt_cold tt_hot; do \
	  signoff sim benches/crossings.toml leakage --corner $$corner > build/leakage.out 2>&1 \
	  || echo "leakage $$corner: signoff sim exited with an error"; grep -v '^Not a sign-off' build/leakage.out; \
	  grep '^leakage ' build/signoff/crossings.sim.leakage/spec/leakage/$$corner/run.log; done | tee build/leakage.log

# threshold at a fixed VTH from -20 to 70 C at tt, outside CI
drift: netlist layout
	@mkdir -p build
	signoff sim benches/crossings.toml drift --corner tt > build/drift.out 2>&1 || echo "drift: signoff sim exited with an error"
	@grep '^at \|^drift_e' build/signoff/crossings.sim.drift/spec/drift/tt/run.log | tee build/drift.log

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, side by side so that the drawn
# cores' runs overlap the channel's; each run's output is printed as one block
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
signoff: netlist layout
	@$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(CONFIGS:%=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

check: signoff test

clean:
	rm -rf build

# model figures of the 8x8 matrix at the typical corner, outside CI
MODEL_RUN := build/signoff/pixel.sim.model/spec/model/tt
matrix: netlist layout
	@mkdir -p build
	signoff sim signoff/pixel.toml model --corner tt > build/matrix.log
	$(PYTHON) -m model.matrix $(MODEL_RUN)/model_parameters.json --plots doc >> build/matrix.log
	@cat build/matrix.log

# configuration logic: testbench and reset test, then the routed block
logic:
	sh benches/logic.sh

flow:
	$(PYTHON) benches/flow.py

# the datasheet's waveform, trim and walk plots from one run at tt, outside CI
WAVES_RUN := build/signoff/crossings.sim.waves/spec/waves/tt
datasheet-plots: netlist layout
	signoff sim benches/crossings.toml waves --corner tt
	$(PYTHON) doc/plots.py $(WAVES_RUN) doc
