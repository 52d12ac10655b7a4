# ---------------------------------------------------------------------------
# Makefile    netlists, benches and tests of biolux-column
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := pixel current_dac bias precharge level_shifter monitor_conveyor
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
EDGE     := current_dac bias precharge level_shifter monitor_conveyor
SUBCKTS  := $(EDGE:%=build/subckt/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS   := current_dac bias
LAYOUTS  := build/layout/pixel.gds build/layout/pixel_tile.gds $(BLOCKS:%=build/layout/%.gds)
PEX      := $(BLOCKS:%=build/pex/%.spice)
BLOCK_CONFIGS := $(BLOCKS:%=signoff/%.toml)
CONFIG   := signoff/column.toml
TILE     := signoff/pixel_tile.toml
CURVES   := curves/column_curves.toml
JOBS     ?= 3
SHELL    := /bin/bash

all: netlists logic

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------
# xschem can exit 1 without a netlist where HOME has no .xschem folder, and
# can exit 0 after a failed run or with a symbol it did not find, so the
# netlist itself is checked. The project's own symbols (dac_unit) lie in
# xschem/.

netlists: $(NETLISTS) $(SUBCKTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(abspath $(@D)) -N $*.spice $< >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; exit 1)
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; exit 1)
	@! grep 'IS MISSING' $@ || (echo "a symbol of $< was not found"; exit 1)

build/xschem/current_dac.spice build/xschem/bias.spice: xschem/dac_unit.sch xschem/dac_unit.sym

# The tile's bench reads the column edge as plain subcircuits, since the edge
# is its fixture and not a cell of the tile.

build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< >$@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends$$' $@ || (echo "no subcircuit $* in $@"; exit 1)

# ---------------------------------------------------------------------------
# Logic: the sequencer and its row decode for d_cosim
# ---------------------------------------------------------------------------

logic: build/logic/testmode.vvp

build/logic/testmode.vvp: benches/testmode_top.sv rtl/test_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Layout: the pixel, the 2 by 4 tile, the DAC and the bias from their Magic
# scripts
# ---------------------------------------------------------------------------
# Magic reads its commands from stdin once a script fails, so stdin is closed
# and the GDS itself is checked.

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; exit 1)
	@test -s $@ || (cat $(@D)/$*.log; echo "no $@"; exit 1)

build/layout/pixel_tile.gds: build/layout/pixel.gds
$(LAYOUTS): layout/pixel_tracks.tcl
$(BLOCKS:%=build/layout/%.gds): layout/edge_tracks.tcl layout/sink_array.tcl

# The drawn edge blocks are simulated from Magic's extraction with the equal
# parallel devices of each sink level merged (layout/merge_devices.tcl).

pex: $(PEX)

build/pex/%.spice: build/layout/%.gds signoff/%.toml layout/merge_devices.tcl
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* -D merged= >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; exit 1)
	@grep -q '^wrote build/extracted/$*.spice' $(@D)/$*.log || (cat $(@D)/$*.log; exit 1)
	tclsh layout/merge_devices.tcl build/extracted/$*.spice $@

# capm.10 (no MIM capacitor straddling n-well, diffusion, tap, poly, local
# interconnect or metal 1), which neither the kit's KLayout deck nor Magic
# checks. The DAC is drawn without a capacitor, which the check confirms.

CAPM := build/layout/pixel.gds build/layout/pixel_tile.gds build/layout/bias.gds \
        --no-mim build/layout/current_dac.gds

capm: layout
	tclsh layout/capm10.tcl $(CAPM)

pictures: layout
	tclsh layout/pictures.tcl

# ---------------------------------------------------------------------------
# Main job: the column at the typical corner
# ---------------------------------------------------------------------------

column: netlists layout pex
	signoff sim $(CONFIG) column --corner tt --samples 0

# ---------------------------------------------------------------------------
# Copier error against row-strobe edge time, outside CI
# ---------------------------------------------------------------------------
# Twenty-five copier runs (five edge times at five corners), JOBS at a time,
# written to doc/edges.md.

edges: netlists layout pex
	tclsh benches/edges.tcl $(JOBS)

# ---------------------------------------------------------------------------
# Isolated-well junctions, outside CI
# ---------------------------------------------------------------------------
# Copier, monitor, settling and start-up at the five corners, as signoff runs
# them and again with the leakage of the drawn p-well and deep n-well
# junctions on the kit's ngspice cards, three runs at a time.

wells: netlists layout pex
	tclsh wells/wells.tcl

# ---------------------------------------------------------------------------
# Datasheet curves, mismatch and noise, outside CI
# ---------------------------------------------------------------------------
# Each sweep leaves its runs under build/curves/NAME and a small table in
# build/curves/NAME.txt, from which `make plots` draws doc/images/. At most
# JOBS runs go side by side, one ngspice thread each.

CODES       := 2,4,8,12,16,24,32,40,48,56,63
NOISE_CODES := 8,16,32,48,63
COMMA       := ,
CORNERS     := tt,ss,ff,sf,fs
SAMPLES     := 30
OPTIONS     := --samples 0 -j $(JOBS)
CURVE_PARTS := copier vf held monitor linearity

.PHONY: all netlists logic layout pex capm pictures column edges wells curves $(CURVE_PARTS:%=curves-%) mismatch noise plots window test own-tests crossings clean

curves: $(CURVE_PARTS:%=curves-%)

curves-copier: netlists layout pex
	rm -rf build/curves/copier
	signoff sim $(CURVES) copier_code --corner $(CORNERS) --at code=$(CODES) $(OPTIONS) --out build/curves/copier
	tclsh benches/curves.tcl copier build/curves/copier/spec/copier_code build/curves/copier.txt

curves-vf: netlists layout pex
	rm -rf build/curves/vf
	signoff sim $(CURVES) vf_sweep --corner $(CORNERS) $(OPTIONS) --out build/curves/vf
	tclsh benches/curves.tcl vf build/curves/vf/spec/vf_sweep build/curves/vf.txt

curves-held: netlists layout pex
	rm -rf build/curves/droop
	signoff sim $(CONFIG) droop --corner $(CORNERS) $(OPTIONS) --out build/curves/droop
	tclsh benches/curves.tcl held build/curves/droop/spec/droop build/curves/held.txt

curves-monitor: netlists layout pex
	rm -rf build/curves/monitor
	signoff sim $(CONFIG) monitor --corner $(CORNERS) $(OPTIONS) --out build/curves/monitor
	tclsh benches/curves.tcl monitor build/curves/monitor/spec/monitor build/curves/monitor.txt

curves-linearity: netlists layout pex
	rm -rf build/curves/model build/curves/linearity_*.txt
	signoff sim $(CONFIG) model --corner $(CORNERS) $(OPTIONS) --out build/curves/model
	for corner in $(subst $(COMMA), ,$(CORNERS)); do \
	    tclsh model/run_linearity.tcl build/curves/model/spec/model/$$corner/parameters.txt \
	        build/curves/linearity_$$corner.txt || exit 1; \
	done

# The spread at code 32 over 30 fixed-seed samples at tt (seeds 1 to 30).

mismatch: netlists layout pex
	rm -rf build/curves/mismatch
	signoff sim $(CONFIG) column --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/curves/mismatch
	tclsh benches/curves.tcl mismatch build/curves/mismatch/spec/column build/curves/mismatch.txt $(SAMPLES)

# Noise below one frame (60 Hz) is left out of the sampled error.

noise: netlists layout pex
	rm -rf build/curves/noise
	signoff sim $(CURVES) noise --corner $(CORNERS) --at code=$(NOISE_CODES) $(OPTIONS) --out build/curves/noise
	tclsh benches/curves.tcl noise build/curves/noise/spec/noise build/curves/noise.txt 60 10e9

plots:
	tclsh doc/plots.tcl

# ---------------------------------------------------------------------------
# Write window of a row slot, outside CI
# ---------------------------------------------------------------------------
# Another row's latch written at points across the slot, at codes 1 and 8
# and every corner, JOBS runs at a time, written to doc/write_window.md.

window: netlists layout pex
	rm -rf build/window/spec build/window/errors.txt build/window/sweep.txt
	tclsh benches/window.tcl $(JOBS)

# ---------------------------------------------------------------------------
# Tests: own tests, capm.10, every sign-off whole, then the open items
# ---------------------------------------------------------------------------
# A failure is held until the end, so that every sign-off log is complete.

test: netlists logic layout pex
	tclsh tests/all.tcl
	tclsh layout/capm10.tcl $(CAPM) | tee build/capm10.log; \
	status=$${PIPESTATUS[0]}; \
	for config in $(CONFIG) $(TILE) $(BLOCK_CONFIGS); do \
	    signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	    result=$${PIPESTATUS[0]}; \
	    if [ $$result -ne 0 ] && [ $$status -eq 0 ]; then status=$$result; fi; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

own-tests: netlists
	tclsh tests/all.tcl

# ---------------------------------------------------------------------------
# Crossed corners, outside CI
# ---------------------------------------------------------------------------
# The benches at the crossings of process, supply, temperature and
# passives, one bench at a time with its six crossings side by side. The
# table lands in doc/.

CROSSED := copier settling droop vf precharge_loop conveyor_loop startup column monitor

crossings: netlists layout pex
	$(MAKE) -j1 $(CROSSED:%=crossed-%)
	tclsh crossings/crossings.tcl table doc/crossings.md $(CROSSED)

crossed-%:
	tclsh crossings/crossings.tcl run $*

clean:
	rm -rf build spec
