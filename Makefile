# Etavel: build, test and sign-off targets. `make check` is the test command that CI runs.
PYTHON ?= python3
CONFIG := signoff/etavel.toml

.PHONY: check test signoff pending gmid frame blocks layout plots clean crossed
DRAWN := etv_gate etv_cf etv_trim
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

check: test layout signoff pending

# the drawn core: build/gds/CELL.gds from layout/CELL.tcl (never committed)
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/core.tcl
	@mkdir -p build/gds
	CELL=$* $(MAGIC) layout/core.tcl </dev/null >build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@grep "^layout:" build/gds/$*.log && test -s $@

# the committed pictures: the drawn cells, doc/layout_CELL.png, rendered from the built GDS; the datasheet's curves
# and its table of characteristics (doc/curve_*.png, doc/datasheet_table.rst) from the last whole sign-off run
# (make signoff) and the routed logic's picture from the last flow run (make flow); needs matplotlib
plots: layout
	$${PYTHON_EXE:-python3} layout/plot.py $(DRAWN)
	$(PYTHON) tools/plots.py build/signoff/etavel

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
frame: layout
	signoff sim $(CONFIG) function --corner tt --out build/signoff/frame

# each block's own bench at typical
blocks: layout
	for b in blk_bias blk_rect blk_gate blk_ota blk_trim blk_buf blk_cmp; do \
	  signoff sim $(CONFIG) $$b --corner tt --out build/signoff/$$b || exit 1; done

clean:
	rm -rf build

# the crossed corners: a record run once outside CI and never by `make check` (benches/crossed.toml says why). Each
# block's shortest bench at each crossing of the specification's ranges, one run folder each under
# build/signoff/crossed/CORNER/BENCH, and the bias bench once more at 1.8 V and 27 C on the same process and passives
# (blk_bias_ref: the trim step's reference, since the code found there must hold). `make -j2 crossed` runs two at
# once. Each run's output and exit status go to build/signoff/crossed/CORNER/BENCH.log; the last line counts the
# runs, the rows missed and the runs that failed without a missed row, and any of either fails the target. A run
# is redone when a cell, a bench or a layout changes; after a change of benches/crossed.toml, remove
# build/signoff/crossed first.
CROSSED := benches/crossed.toml
CROSSED_CORNERS := ss_hot_lv ss_cold_hv ff_hot_lv ff_cold_hv ss_cold_plo ff_hot_phi sf_cold fs_cold sf_cold_lv \
	fs_cold_lv
CROSSED_BENCHES := blk_bias blk_bias_ref blk_rect blk_gate blk_ota blk_cf blk_trim blk_trimcap blk_buf blk_cmp \
	stability loops startup
CROSSED_LOGS := $(foreach c,$(CROSSED_CORNERS),$(CROSSED_BENCHES:%=build/signoff/crossed/$(c)/%.log))

crossed: $(CROSSED_LOGS)
	@grep -h -e '^row ' -e '^crossed-run ' $(CROSSED_LOGS) >build/signoff/crossed/summary.txt
	@grep -h '^row .*missed' build/signoff/crossed/summary.txt || true
	@runs=$(words $(CROSSED_LOGS)); missed=$$(grep -c '^row .*missed' build/signoff/crossed/summary.txt); \
	 failed=0; for f in $(CROSSED_LOGS); do \
	   if grep -q '^crossed-run .* exit [1-9]' $$f && ! grep -q '^row .*missed' $$f; then \
	     echo "failed: $$f"; failed=$$((failed + 1)); fi; done; \
	 echo "crossed: $$runs runs, $$missed rows missed, $$failed runs failed"; \
	 test $$missed -eq 0 -a $$failed -eq 0

build/signoff/crossed/%.log: $(wildcard cells/*.spice benches/*.sp benches/*_post.py) $(DRAWN:%=build/gds/%.gds)
	@mkdir -p $(@D)
	@bench=$(*F); at=; if [ $$bench = blk_bias_ref ]; then bench=blk_bias; at="--at vdd=1.8 --at temp=27"; fi; \
	 t0=$$(date +%s); \
	 signoff sim $(CROSSED) $$bench --corner $(*D) --samples 0 $$at --out build/signoff/crossed/$* >$@.part 2>&1; \
	 rc=$$?; echo "crossed-run $* exit $$rc, $$(( $$(date +%s) - t0 )) s" >>$@.part; mv $@.part $@; \
	 echo "crossed: $* exit $$rc"

# ---- the real-number model (model/etv_chan.sv) ---------------------------------------------------------------------
.PHONY: model-transfer model-check
# a record too long for CI: the model's transfer over 100 echo amplitudes from 40 to 400 mV at its tt figures (the
# model bench's, extracted core); prints the fitted gain, intercept and nonlinearity; about 4.5 CPU-minutes
model-transfer:
	$(PYTHON) -m etavel.rnm build/model_transfer

# the model bench at typical (parameters from block runs, model and transistors, row model_gain)
model-check: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model

# ---- the trim logic (rtl/etv_trim_ctrl.sv) ---------------------------------------------------------------------------
.PHONY: logic flow model-search
# the logic's self-checking bench around the channel model in Icarus: prints failures and reset_x (rows logic_bench,
# logic_reset)
logic:
	$(PYTHON) benches/logic.py

# the logic through the kit's stock OpenROAD flow on sky130hd, built in build/flow: prints the slack at the slow and
# fast corners and the routing violations (rows flow_*); about 4 CPU-minutes
flow:
	bash flow/flow.sh

# a record too long for CI: the logic and the channel model over 200 seeded offsets (2.0 mV at the output) and
# comparator offsets (1.8 mV); prints the share of searches within one code of the best and the residual's spread;
# about 4 CPU-minutes
model-search:
	$(PYTHON) benches/logic.py --search 200
