# orrery-downmix build and test

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/sch/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the subckt line is checked
build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/sch -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
