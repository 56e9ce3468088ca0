# errand-bridge: build from source, then simulate.
#   make        netlists, logic and the drawn core from source, then the main
#               bench at tt; ends 0 when all that it misses is on
#               signoff/pending (scripts/sim_verdict.py reads signoff's row
#               lines against that list); SIM_J=N: signoff sim -j N
#   make layout the drawn core (layout/core.tcl, Magic) into build/layout/
#   make layout-png  doc/layout_*.png from build/layout/ (KLayout's Python)
#   make test   what CI runs: build, the measurement tests, signoff run of
#               both configurations (the drawn core, then the rectifier)
#   make crossings  each block's shortest bench at the crossings of the
#               specification's ranges (outside CI; results in build/crossings/)
#   make halves the half-waves' apportioning record (outside CI; results in
#               build/halves/, summary.txt)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bias ccii_in bridge ccii_out itov comparator
NETLISTS := $(BLOCKS:%=build/%.spice)
CONFIG := signoff/rectifier.toml

.PHONY: all build netlists logic main test unit signoff crossings halves layout layout-png
all: main

build: netlists logic layout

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

# The main bench at tt, nominal and its 8 samples. signoff sim exits 1 on any
# missed row; scripts/sim_verdict.py passes its lines through and ends 0 only
# when every row it printed as missed is on signoff/pending, 1 on anything else
# (a crash, a failed run, no row line, a line it can't read, a miss not listed).
SIM_J ?=
main: build
	python3 scripts/sim_verdict.py --pending signoff/pending --name $(basename $(notdir $(CONFIG))) -- \
	  signoff sim $(CONFIG) main --corner tt $(if $(SIM_J),-j $(SIM_J))

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: build
	signoff run signoff/core.toml
	signoff run $(CONFIG)

test: build unit
	@echo "== signoff/pending: rows and parts not met or not built yet"
	@cat signoff/pending
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# The crossings (crossings/crossings.toml, outside signoff/ so that CI does not
# run it): every block bench at every crossing corner, one at a time. A failed
# run is recorded with its exit status and the target goes on; it fails at the
# end if any run failed. Each run's whole log is kept as build/crossings/B.C.log.
CROSS_BENCHES := blk_bias blk_ccii_in blk_core blk_foot blk_itov blk_comparator ncmp cmp
CROSS_CORNERS := fh_lowv ff_rchigh ss_rclow
crossings: build
	@mkdir -p build/crossings
	@fail=0; for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  out=build/crossings/$$b.$$c.txt; \
	  signoff sim crossings/crossings.toml $$b --corner $$c > $$out 2>&1; rc=$$?; \
	  echo "exit status $$rc" >> $$out; echo "$$b $$c: exit $$rc"; \
	  cp build/signoff/crossings.sim.$$b/spec/$$b/$$c/run.log build/crossings/$$b.$$c.log 2>/dev/null; \
	  [ $$rc -eq 0 ] || fail=1; \
	done; done; exit $$fail

# The half-waves' apportioning record (records/halves.toml, outside signoff/ so
# that CI does not run it): the halves bench on its three stretch rows, NCODE
# 32 and each draw's own DC null over 8 mismatch samples, NCODE 28 to 34 and
# the DC null nominal, at tt, ss_cold and ff_hot, HALVES_J runs at a time
# (75 runs, about 1 to 2 min each; 11.5 min with HALVES_J=8). Every run's folder is
# kept under build/halves/sim/spec/halves/; scripts/halves_summary.py writes
# build/halves/summary.txt. The target fails if signoff sim or a run failed.
HALVES_J ?= 3
halves: build
	@mkdir -p build/halves
	@signoff sim records/halves.toml halves -j $(HALVES_J) --out build/halves/sim > build/halves/sim.txt 2>&1; rc=$$?; \
	  cat build/halves/sim.txt; echo "signoff sim: exit status $$rc"; \
	  python3 scripts/halves_summary.py records/halves.toml build/halves/sim/spec/halves > build/halves/summary.txt; src=$$?; \
	  cat build/halves/summary.txt; [ $$rc -eq 0 ] && [ $$src -eq 0 ]

# The drawn core: layout/core.tcl draws bridge and ccii_out from the kit's
# device generators into build/layout/ (GDS, never committed).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/bridge.gds build/layout/ccii_out.gds
build/layout/bridge.gds build/layout/ccii_out.gds &: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@for c in bridge ccii_out; do [ -s build/layout/$$c.gds ] || { echo "magic wrote no build/layout/$$c.gds (build/layout/magic.log)"; exit 1; }; done

# The layout plots (committed; generated here from the built GDS).
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py bridge ccii_out

# --- logic: the trim search's self-checking bench (Icarus, around the model) ---
# Prints failures and reset_unknown; the whole log is build/logic/logic.log.
.PHONY: logic-bench
logic-bench:
	python3 scripts/logic_bench.py

# --- model: the real-number model (model part) ---------------------------------
#   make model-test     the model bench's measurement tests, and the model and its
#                       carrier bench compiled by Icarus
#   make model-records  long records on the model alone (scripts/model_records.py):
#                       both trim codes swept, linearity at 1 MHz, a 20 ms carrier
#                       with amplitude steps; results in build/model_records/
#                       (summary.txt), recorded by hand in doc/model.md
.PHONY: model-test model-records
model-test:
	@mkdir -p build
	iverilog -g2012 -Wall -o build/model_tb.vvp model/rectifier_model.sv model/tb_model.sv
	python3 -m unittest tests.test_model_bench -v

model-records: model-test
	@mkdir -p build/model_records
	python3 scripts/model_records.py build/model_records > build/model_records/summary.txt; rc=$$?; \
	  cat build/model_records/summary.txt; exit $$rc

# --- the trim logic's OpenROAD flow (flow/) ---------------------------------------
# make flow: rtl/trim_sar.sv through the stock flow ($FLOW_HOME) on
# sky130_fd_sc_hd into build/flow/ (emptied first; two cores, about 100 s), then
# its figures (violations, slack at the slow and fast corners). The sign-off
# bench `flow` makes its own run in its own folder.
.PHONY: flow
flow:
	bash flow/run.sh build/flow
	python3 scripts/flow_figures.py build/flow
