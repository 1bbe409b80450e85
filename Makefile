# ====================================================================
# Makefile
# Build, test and sign-off entry points
# ====================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM = xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
XSCHEM_BENCH = xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 0'
TVC_BENCHES  = $(patsubst %,build/tvc/bench/%.spice,transfer offset cycle supply fft noise noise_tran noise_rc)
CONFIGS = signoff/prims.toml signoff/tvc.toml signoff/cp.toml

.PHONY: cells tvc test unit signoff sweep twins thesis pending clean

# --- Cells ----------------------------------------------------------
cells:
	$(MAGIC) scripts/cells.tcl

# The converter: its layout, assembled from primitives that the script
# builds beside it in build/tvc/layout, with build/tvc/tvc.gds, and its
# schematic's subcircuit and benches netlisted into build/tvc.
tvc: layout build/tvc/tvc.spice $(TVC_BENCHES)

.PHONY: layout
layout:
	$(MAGIC) blocks/tvc/layout.tcl

# xschem can exit 1 without a netlist where HOME has no .xschem folder.
# The subcircuit line is checked, so that a missing netlist or a changed
# pin order stops the build even when xschem exits 0.
build/tvc/tvc.spice: blocks/tvc/tvc.sch blocks/tvc/tvc.sym blocks/tvc/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	$(XSCHEM) --rcfile blocks/tvc/xschemrc -o $(@D) $<
	grep -q '^\.subckt tvc VDD VSS PHI1 PHI2 RST VC2A VC2B$$' $@
	! grep -E '^X[^ ]+ sky130_fd_pr__' $@

# Each bench is netlisted as a plain deck. xschem can exit 0 when it cannot
# find a symbol, so the deck is checked for its converter instance and
# control block, and a deck that fails is removed so that the next make
# does not take it as built.
build/tvc/bench/%.spice: blocks/tvc/bench/%.sch blocks/tvc/tvc.sch blocks/tvc/tvc.sym blocks/tvc/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	$(XSCHEM_BENCH) --rcfile blocks/tvc/xschemrc -o $(@D) $< \
	    && test -s $@ \
	    && grep -q '^\.control$$' $@ \
	    && grep -q '^xdut vdd 0 phi1 phi2 rst vc2a vc2b tvc$$' $@ \
	    && ! grep -q 'IS MISSING' $@ \
	    || { rm -f $@; exit 1; }

# The calibration deck holds a lone switch and no converter.
build/tvc/bench/noise_rc.spice: blocks/tvc/bench/noise_rc.sch blocks/tvc/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	$(XSCHEM_BENCH) --rcfile blocks/tvc/xschemrc -o $(@D) $< \
	    && test -s $@ \
	    && grep -q '^\.control$$' $@ \
	    && grep -q '^XMN in gate top 0 sky130_fd_pr__nfet_01v8 ' $@ \
	    && ! grep -q 'IS MISSING' $@ \
	    || { rm -f $@; exit 1; }

sweep:
	SWEEP=build/sweep/list.tcl CELLS=build/sweep/cells tclsh scripts/cross.tcl
	SWEEP=build/sweep/list.tcl CELLS=build/sweep/cells $(MAGIC) scripts/cells.tcl
	signoff run build/sweep/prims.toml --only drc,lvs,pex

# Every swept pair, quad and switch against the same devices drawn by the
# kit's own generator, whose drawings are measured in a scratch folder and
# deleted.
.PHONY: yardstick
yardstick:
	$(MAGIC) scripts/kit.tcl

# Total extracted capacitance of each node of the converter's quad and
# capacitor array against its twin, and of the whole converter, whose RC
# extraction names a net's pieces NET__*
twins: cells tvc
	signoff extract signoff/prims.toml quad_tvc caparr_tvc
	python3 scripts/twins.py build/extracted/quad_tvc.spice
	python3 scripts/twins.py --pairs C1A:C1B,C2A:C2B build/extracted/caparr_tvc.spice
	signoff extract signoff/tvc.toml tvc
	python3 scripts/twins.py --pieces --pairs VC1A:VC1B,NA:NB,VC2A:VC2B build/extracted/tvc.spice

# The thesis's C1 = C2 sweep from full transfer runs at tt, and its plots
# under doc/img, with the fft bench for comparison. THESIS_FLAGS passes
# options such as --noise-uv.
thesis: build/tvc/tvc.spice $(TVC_BENCHES)
	python3 blocks/tvc/sizing/thesis.py --premise $(THESIS_FLAGS)
	python3 blocks/tvc/sizing/plots.py

# --- Tests and sign-off ---------------------------------------------
test: unit cells tvc checks twins signoff pending

unit:
	tclsh tests/all.tcl
	python3 tests/run_python.py

# The ring, centroid and stress checks read build/cells and the
# converter's cells in build/tvc/layout as they stand, so that a fault
# planted in a built cell is not rebuilt away.
.PHONY: checks
checks:
	$(MAGIC) scripts/checks.tcl

# Every configuration is run even when one fails, and make fails after.
signoff: cells tvc
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "--- signoff/pending ---"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(empty)"

clean:
	rm -rf build
