# Etavel: build, test and sign-off targets. `make check` is the test command that CI runs.
PYTHON ?= python3
CONFIG := signoff/etavel.toml

.PHONY: check test signoff pending gmid frame blocks layout plots clean
DRAWN := etv_gate etv_cf etv_trim
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

check: test layout signoff pending

# the drawn core: build/gds/CELL.gds from layout/CELL.tcl (never committed)
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/core.tcl
	@mkdir -p build/gds
	CELL=$* $(MAGIC) layout/core.tcl </dev/null >build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@grep "^layout:" build/gds/$*.log && test -s $@

# the committed pictures of the drawn cells, doc/layout_CELL.png, rendered from the built GDS
plots: layout
	$${PYTHON_EXE:-python3} layout/plot.py $(DRAWN)

# measurement code's known-answer tests
test:
	$(PYTHON) -m pytest -q tests

# the project's sign-off: each drawn block alone (kind analog: DRC, LVS, extraction, its row), then the channel's
# every row at every corner; each configuration's last line is its verdict
BLOCKS := $(DRAWN:%=signoff/%.toml)
signoff: layout
	status=0; for c in $(BLOCKS) $(CONFIG); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@cat signoff/pending

# gm/ID tables for sizing (generated into build/gmid, not committed)
gmid:
	$(PYTHON) tools/gmid.py build --corner tt --temp 27
	$(PYTHON) tools/gmid.py build --corner ss --temp -20
	$(PYTHON) tools/gmid.py build --corner ff --temp 85

# one normal frame of the whole channel at typical; prints the held output (vout_mv, and vout870_mv)
frame:
	signoff sim $(CONFIG) function --corner tt --out build/signoff/frame

# each block's own bench at typical
blocks:
	for b in blk_bias blk_rect blk_gate blk_ota blk_trim blk_buf blk_cmp; do \
	  signoff sim $(CONFIG) $$b --corner tt --out build/signoff/$$b || exit 1; done

clean:
	rm -rf build
