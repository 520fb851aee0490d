# hachure-pipe build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test gain sine convert speed ron clean

RTL := rtl/pipe_align.sv rtl/gap_correct.sv rtl/gap_estimator.sv rtl/pipe_digital.sv

all: netlists rtl

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the markers are
# turned into a real .subckt for the benches
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x \
	    -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# the logic as d_cosim runs it inside the whole-converter benches
rtl: build/rtl/pipe_cosim.vvp

build/rtl/pipe_cosim.vvp: $(RTL) rtl/pipe_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s pipe_cosim -o $@ $^

test: all
	python3 -m pytest -q tests
	signoff run signoff/adc.toml

# whole-converter benches one at a time: make convert CORNER=slow_hot
CORNER ?= tt

gain: all
	signoff sim signoff/adc.toml gain --corner $(CORNER)

sine: all
	signoff sim signoff/adc.toml sine --corner tt

convert: all
	signoff sim signoff/adc.toml convert --corner $(CORNER)

# cost of a whole-converter clock cycle from ngspice's statistics
speed: all
	signoff sim benches/speed.toml speed --corner tt

# on-resistance of every switch at slow_cold, recorded in doc/switch_on_resistance.rst
ron: netlists
	ngspice -b benches/ron.sp

clean:
	rm -rf build
