# hachure-pipe build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl synth test sine convert speed crossings ron clean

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

# logic size with the kit's standard cells, as the OpenROAD flow synthesises it
FLOW_HOME ?= /opt/orfs/flow
SYNTH_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
SYNTH_LIB := $(SYNTH_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SYNTH_DONT_USE := -dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2
SYNTH_MAX_FLOPS := 1500
SYNTH_MAX_CELLS := 15000

synth: build/synth/stat.txt
	@flops=$$(awk '$$NF ~ /^sg13g2_(s?df|dl[hl])/ {n += $$1} END {print n + 0}' $<); \
	cells=$$(awk '$$NF ~ /^sg13g2_/ {n += $$1} END {print n + 0}' $<); \
	echo "flops = $$flops"; echo "cells = $$cells"; \
	[ "$$cells" -gt 0 ] && [ "$$flops" -le $(SYNTH_MAX_FLOPS) ] && [ "$$cells" -le $(SYNTH_MAX_CELLS) ]

SYNTH_SCRIPT = read_liberty -lib $(SYNTH_LIB); read_slang -D SYNTHESIS --top pipe_digital $(RTL); \
    hierarchy -check -top pipe_digital; \
    synth -flatten -top pipe_digital -extra-map $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v; \
    opt -purge; techmap -map $(SYNTH_PLATFORM)/cells_latch.v; \
    dfflibmap -liberty $(SYNTH_LIB) $(SYNTH_DONT_USE); opt; setundef -zero; \
    abc -script $(FLOW_HOME)/scripts/abc_speed.script -liberty $(SYNTH_LIB) $(SYNTH_DONT_USE) \
        -constr build/synth/abc.constr -D 50000; \
    splitnets; opt_clean -purge; \
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
    check -assert -mapped; write_verilog -noattr build/synth/pipe_digital.v; \
    tee -q -o build/synth/stat.txt stat -liberty $(SYNTH_LIB)

build/synth/stat.txt: $(RTL)
	@mkdir -p build/synth
	printf 'set_driving_cell sg13g2_buf_4\nset_load 6.0\n' >build/synth/abc.constr
	yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'

test: all synth
	python3 -m pytest -q tests
	signoff run signoff/adc.toml

# whole-converter benches one at a time: make convert CORNER=slow_hot
CORNER ?= tt

sine: all
	signoff sim signoff/adc.toml sine --corner tt

convert: all
	signoff sim signoff/adc.toml convert --corner $(CORNER)

# cost of a whole-converter clock cycle from ngspice's statistics
speed: all
	signoff sim benches/speed.toml speed --corner tt

# block benches at the crossings of the supply, temperature and process
# ranges, outside CI; doc/crossings.rst records the figures
crossings: all
	signoff run benches/crossings.toml

# on-resistance of every switch at slow_cold, recorded in doc/switch_on_resistance.rst
ron: netlists
	ngspice -b benches/ron.sp

clean:
	rm -rf build
