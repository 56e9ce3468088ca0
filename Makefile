# errand-bridge: build from source, then simulate.
#   make        netlists and logic from source, then the main bench at tt
#   make test   what CI runs: build, the measurement tests, signoff run (whole)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bias ccii_in bridge ccii_out itov comparator
NETLISTS := $(BLOCKS:%=build/%.spice)
CONFIG := signoff/rectifier.toml

.PHONY: all build netlists logic main test unit signoff
all: main

build: netlists logic

netlists: $(NETLISTS)

logic: build/trim_sar.vvp

# xschem runs one at a time (parallel starts can exit with no netlist).
.NOTPARALLEL:
build/%.spice: blocks/%.sch blocks/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/$*.xschem.log)"; rm -f $@; exit 1; }

# The trim search, compiled for d_cosim (Icarus).
build/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

main: build
	signoff sim $(CONFIG) main --corner tt

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: build
	signoff run $(CONFIG)

test: build unit
	@echo "== signoff/pending: rows and parts not met or not built yet"
	@cat signoff/pending
	signoff run $(CONFIG)
