# ====================================================================
# Makefile
# Build, test and sign-off entry points
# ====================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS = signoff/prims.toml signoff/tvc.toml signoff/cp.toml

.PHONY: cells tvc test unit signoff sweep twins pending clean

# --- Cells ----------------------------------------------------------
cells:
	$(MAGIC) scripts/cells.tcl

# The converter's schematic and layout do not exist yet, so its main
# job builds the primitives it will be assembled from.
tvc: cells
	@echo "tvc: the converter's schematic and layout are not built yet; the swept cells are in build/cells"

sweep:
	SWEEP=build/sweep/list.tcl CELLS=build/sweep/cells tclsh scripts/cross.tcl
	SWEEP=build/sweep/list.tcl CELLS=build/sweep/cells $(MAGIC) scripts/cells.tcl
	signoff run build/sweep/prims.toml --only drc,lvs,pex

# Total extracted capacitance of each quad node against its twin
twins:
	signoff extract signoff/prims.toml quad_bench
	python3 scripts/twins.py build/extracted/quad_bench.spice

# --- Tests and sign-off ---------------------------------------------
test: unit cells checks signoff pending

unit:
	tclsh tests/all.tcl
	python3 tests/run_python.py

# The ring and centroid checks read build/cells as it stands, so that a
# fault planted in a built cell is not rebuilt away.
.PHONY: checks
checks:
	$(MAGIC) scripts/checks.tcl

# Every configuration is run even when one fails, and make fails after.
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "--- signoff/pending ---"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(empty)"

clean:
	rm -rf build
