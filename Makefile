PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

CELLS := csa elbias follower comparator comparator_logic resetdelay
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist typical test signoff check clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(dir $@) $<
	@test -s $@

# whole channel at the typical corner, every bench with its figures
TYPICAL := gain noise recovery loop startup power walk hits sweep
typical: netlist
	@for bench in $(TYPICAL); do signoff sim signoff/pixel.toml $$bench --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlist
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; done

check: signoff test

clean:
	rm -rf build
