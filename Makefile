# hachure-pipe build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the markers are
# turned into a real .subckt for the benches
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x \
	    -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

clean:
	rm -rf build
