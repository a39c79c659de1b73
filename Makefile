PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

CELLS := csa elbias follower comparator resetdelay
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all netlist layout typical test signoff check clean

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
# with the Python that has the klayout module.
.SECONDEXPANSION:
build/layout/%.gds: layout/%.tcl $$(wildcard layout/%.fix.py)
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@if [ -f layout/$*.fix.py ]; then $(KLAYOUT_PYTHON) layout/$*.fix.py $@; fi
	@test -s $@

# whole channel at the typical corner, every bench with its figures
TYPICAL := gain noise recovery loop startup power walk hits sweep
typical: netlist
	@for bench in $(TYPICAL); do signoff sim signoff/pixel.toml $$bench --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlist layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; done

check: signoff test

clean:
	rm -rf build
