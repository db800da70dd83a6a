# PITAR build: netlists, logic lint, tests and sign-off
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: all netlists lint test pytest signoff lane model dcdl slicer channel plots clean

all: netlists lint

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

lint: $(RTL)
	@mkdir -p build/lint
	for top in $(basename $(notdir $(RTL))); do \
	  verilator --lint-only -Wall -Wno-DECLFILENAME --top-module $$top $(RTL); \
	done
	iverilog -g2012 -o build/lint/pitar.vvp $(RTL)

pytest: all
	python3 -m pytest -q tests tb

signoff: all
	signoff run signoff/pitar.toml

test: pytest signoff

# one bench at one corner while designing
lane model dcdl slicer: all
	signoff sim signoff/pitar.toml $@ --corner $(CORNER)

# the channel netlist and its plot are generated and committed
channel:
	python3 -m pitar.channel write channel/pkg20mm.spice

plots: channel
	python3 -m pitar.channel plot doc/img/channel_loss.png

clean:
	rm -rf build
