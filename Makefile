# sylrx build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all setup netlist rtl benches blocks signoff test clean

all: netlist rtl benches

# NETLISTS
netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and parallel runs need the memory undo
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< > build/$*.xschem.log 2>&1
	@test -s $@ || { cat build/$*.xschem.log; echo "no netlist for $*"; exit 1; }
	@! grep -qiE '^\s*(error|warning: .*not found)' build/$*.xschem.log || { cat build/$*.xschem.log; exit 1; }

# RTL
rtl: build/trim_ctrl.vvp

build/trim_ctrl.vvp: rtl/trim_ctrl.sv | build
	iverilog -g2012 -Wall -s trim_ctrl -o $@ $<

# BENCH INPUTS
benches: build/receive_top.vvp build/receive_stimulus.inc

build/receive_top.vvp: benches/receive_top.sv rtl/trim_ctrl.sv | build
	iverilog -g2012 -Wall -s receive_top -o $@ $^

build/receive_stimulus.inc: python/sylrx/stimulus.py python/sylrx/measure.py | build
	PYTHONPATH=python $(PYTHON) -m sylrx.stimulus $@

# SET-UP, TESTS AND SIGN-OFF
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q

signoff: setup all
	signoff run signoff/sylrx.toml

# BLOCK BENCHES
BLOCK_BENCHES := dac_dc dac_ac la_stage la_chain cml_buf cml_cmos bias_op bias_startup
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

blocks: netlist
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner \
	    > build/blocks/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: failed"; \
	  head -n 1 build/blocks/$$bench.$$corner.log; \
	done; done

build:
	mkdir -p build

clean:
	rm -rf build
