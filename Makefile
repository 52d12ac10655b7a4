# ---------------------------------------------------------------------------
# Makefile    netlists, benches and tests of biolux-column
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := pixel current_dac bias precharge level_shifter monitor_conveyor
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/column.toml
SHELL    := /bin/bash

.PHONY: all netlists column edges test own-tests signoff pending clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------
# xschem can exit 1 without a netlist where HOME has no .xschem folder, and
# can exit 0 after a failed run, so the netlist itself is checked.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.spice $< >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; exit 1)
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; exit 1)

# ---------------------------------------------------------------------------
# Main job: the column at the typical corner
# ---------------------------------------------------------------------------

column: netlists
	signoff sim $(CONFIG) column --corner tt --samples 0

# ---------------------------------------------------------------------------
# Copier error against row-strobe edge time, outside CI
# ---------------------------------------------------------------------------
# Twenty copier runs (four edge times at five corners), three at a time,
# written to doc/edges.md.

edges: netlists
	tclsh benches/edges.tcl

# ---------------------------------------------------------------------------
# Tests: own tests, then the whole sign-off, then the open items
# ---------------------------------------------------------------------------

test: netlists
	tclsh tests/all.tcl
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

own-tests: netlists
	tclsh tests/all.tcl

clean:
	rm -rf build spec
