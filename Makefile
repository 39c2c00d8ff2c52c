# driverows: `make` builds every cell (GDS + Magic views in build/, LEF in design/),
# `make test` runs the tests. Both create the pinned venv first.
#
# Safety: tracked files (design/*.lef, reports/, lib/) are only ever written by Python through
# driverows.files.write_atomic, never as a make target that .DELETE_ON_ERROR or an interrupt
# could delete; the LEF rule's target is a stamp under build/. One make at a time per checkout:
# the top-level make takes build/.lock (flock) and refuses a second one with exit 2.
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
NPROC   := $(shell nproc)
LIB     := DRVHV_SKY130A
CELL_DIR := design/$(LIB)
CELLS   ?= $(sort $(basename $(notdir $(wildcard $(CELL_DIR)/drvhv_*.py))))
SOURCES := $(wildcard driverows/*.py tech/*.yaml)
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VERSION ?=
export PYTHONPATH := $(CURDIR)

ifeq ($(DRIVEROWS_LOCKED),)
# ---- top level: hold build/.lock for the whole run, then run the real make under it --------
GOALS := $(or $(MAKECMDGOALS),all)
.PHONY: $(GOALS) _locked
$(GOALS): _locked ; @:
_locked:
	@mkdir -p build
	@flock -n -E 75 build/.lock env DRIVEROWS_LOCKED=1 $(MAKE) --no-print-directory $(MAKECMDGOALS); rc=$$?; \
	  if [ $$rc = 75 ]; then echo "error: another make is running in this checkout (build/.lock is held)" >&2; exit 2; fi; \
	  exit $$rc
else
# ---- under the lock ---------------------------------------------------------------------------
.PHONY: all venv gds lef mag test-layouts prims drc lvs margin xor lef-check function oxide mc library-page static views platform block block-flow liberty liberty-audit corners reltol char-bench peer-venv peer-bench compare test ci-times unmet release clean check-pdk check-tools FORCE
# .DELETE_ON_ERROR covers build/ only: every target below is under build/ (or .venv); tracked
# files are never make targets, and .PRECIOUS keeps them out of any deletion regardless.
.DELETE_ON_ERROR:
.PRECIOUS: $(CELL_DIR)/% lib/% reports/% tech/% platform/%
.SECONDEXPANSION:

all: gds lef mag test-layouts prims

$(VENV)/.stamp: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# every EDA tool the project calls, on PATH (exit 2 naming the missing ones)
check-tools:
	@$(PYTHON) -m driverows.tools

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (folder holding sky130A)" >&2; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || { echo "error: $(PDK_ROOT)/sky130A/libs.tech not found" >&2; exit 2; }

# the rule table checked once, before any generator reads it: a bad table is one error line
build/rules.ok: tech/rules.yaml driverows/rules.py | venv
	@$(PY) -m driverows.rules tech/rules.yaml >/dev/null
	@touch $@

# one entry per step and cell: generator -> GDS -> LEF (tracked: its rule's target is a stamp,
# the LEF is written atomically and only when its text changes) and GDS -> Magic view
build/gds/%.gds: $(CELL_DIR)/%.py $(SOURCES) build/rules.ok | venv
	$(PY) -m driverows.build --gds $*

# a missing LEF (deleted by hand) makes its stamp out of date
build/lef/%.stamp: build/gds/%.gds $$(if $$(wildcard $(CELL_DIR)/$$*.lef),,FORCE) | venv
	$(PY) -m driverows.build --lef $*
	@mkdir -p $(dir $@) && touch $@
FORCE:

gds: $(CELLS:%=build/gds/%.gds)
lef: $(CELLS:%=build/lef/%.stamp)

# Magic runs in a folder of its own (two makes, or -j, never share a script or a half-saved .mag);
# the view lands by rename
build/mag/%.mag: build/gds/%.gds | check-pdk
	@mkdir -p build/mag
	@d=$$(mktemp -d $(CURDIR)/build/mag/.$*.XXXXXX) && cd $$d \
	  && printf 'gds read %s\nload %s\nsave %s\nquit -noprompt\n' $(CURDIR)/$< $* $* > $*.tcl \
	  && echo "magic: $* -> $@" \
	  && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl </dev/null >$*.log 2>&1 \
	  && test -s $*.mag && mv -f $*.log $(CURDIR)/build/mag/$*.log && mv -f $*.mag $(CURDIR)/$@; \
	  rc=$$?; rm -rf $$d; [ $$rc = 0 ] || echo "error: magic failed on $< (exit $$rc)" >&2; exit $$rc

mag: $(CELLS:%=build/mag/%.mag)

# test layouts for the checks: each cell between taps, and the abutment array. build/test/.cells
# holds the CELLS they were built for and changes only when that list does (make CELLS=...)
build/test/.cells: FORCE
	@mkdir -p $(dir $@) && echo '$(CELLS)' | cmp -s - $@ || echo '$(CELLS)' > $@
build/test/.stamp: $(CELLS:%=$(CELL_DIR)/%.py) $(SOURCES) build/rules.ok build/test/.cells | venv
	$(PY) -m driverows.build --tests $(CELLS)
	@touch $@
test-layouts: build/test/.stamp

# FET primitive family (tech/primitives.yaml) and their test structures
build/prim/.stamp: tech/primitives.yaml $(SOURCES) build/rules.ok | venv
	$(PY) -m driverows.primitives
	@touch $@
prims: build/prim/.stamp

drc: test-layouts prims | check-pdk
	$(PY) -m checks.drc --report reports/drc.md

lvs: gds prims | check-pdk
	$(PY) -m checks.lvs --report reports/lvs.md

margin: test-layouts prims
	$(PY) -m checks.margin --report reports/margin.md

# XOR of diff/poly/met1 against every kit standard cell under $PDK_ROOT: no cell of ours is a copy
xor: gds | check-pdk
	$(PY) -m checks.xor_kit --report reports/xor_kit.md

# every LEF pin on a labelled layout shape of its net, SIZE = prBoundary
lef-check: gds
	$(PY) -m checks.lef_layout

# extracted (with caps) netlists in ngspice vs the Verilog model, every input combination
function: gds | check-pdk
	$(PY) -m checks.function --corners tt,ss

# ties (output level under load) and decaps (VPWR-VGND capacitance, leakage) at tt and ss
static: gds | check-pdk
	$(PY) -m checks.static --corners tt,ss

# gate-column cells: .sch/.sym from DEVICES, .v/.md/.yaml from CELL, layout and the Liberty files
GATE_CELLS = $(basename $(notdir $(shell grep -l '^DEVICES' $(CELL_DIR)/drvhv_*.py)))
# inverters and buffers (datasheets by hand): only their 3.3 V / 5 V section is written
CHAIN_CELLS = $(basename $(notdir $(shell grep -L '^DEVICES' $(shell grep -l 'inverter_chain_cell' $(CELL_DIR)/drvhv_*.py))))
views: | venv
	$(PY) -m driverows.views $(GATE_CELLS) $(CHAIN_CELLS)

# the drvhv OpenROAD platform's generated files (tech LEF, tracks, tap rule) from the rule table
platform: | venv
	$(PY) -m driverows.platform

# routed block on our platform: synthesis -> floorplan -> place -> CTS -> route -> GDS merge
# (OpenROAD-flow-scripts from $(FLOW_HOME), results in build/block/<design>), then its sign-off
# (three DRC decks, latch-up taps, LVS, margin, gate-level simulation, OpenSTA tt/ss with and
# without parasitics) -> reports/block.md (counter8) or reports/block_<design>.md.
# `make block DESIGN=gcd` runs block/gcd (ORFS's own gcd RTL); BLOCK= is the same
BLOCK      ?= $(or $(DESIGN),counter8)
BLOCK_WORK  = $(CURDIR)/build/block/$(BLOCK)
ORFS_ARGS   = DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk PLATFORM_DIR=$(CURDIR)/platform/drvhv \
              DRIVEROWS=$(CURDIR) WORK_HOME=$(BLOCK_WORK)
build/platform/drvhv_cells.lef: $(CELLS:%=build/lef/%.stamp)
	@mkdir -p $(dir $@)
	{ printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'; \
	  for f in $(CELLS:%=$(CELL_DIR)/%.lef); do sed -n '/^MACRO/,/^END drvhv/p' $$f; done; echo "END LIBRARY"; } > $@.tmp \
	  && mv -f $@.tmp $@
block-flow: gds build/platform/drvhv_cells.lef | check-pdk
	@test -n "$(FLOW_HOME)" || { echo "error: FLOW_HOME is not set (OpenROAD-flow-scripts flow/)" >&2; exit 2; }
	@test -f block/$(BLOCK)/config.mk || { echo "error: no block '$(BLOCK)' (block/$(BLOCK)/config.mk)" >&2; exit 2; }
	rm -rf $(BLOCK_WORK)
	$(MAKE) -C $(FLOW_HOME) $(ORFS_ARGS) > build/block_$(BLOCK).log 2>&1 || { tail -30 build/block_$(BLOCK).log; exit 1; }
block: block-flow
	$(PY) -m checks.block --design $(BLOCK)

# Liberty from our own ngspice runs (cached by content hash outside git; NO_RUN=1 redoes only
# the measurements, NO_SHA=1 forces the simulations)
CHAR_FLAGS := $(if $(NO_RUN),--no-run) $(if $(NO_SHA),--no-sha)
liberty: gds | check-pdk
	$(PY) -m driverows.characterise --corners tt_025C_3v30,ss_100C_3v30,tt_025C_3v30_lv1v80,ss_100C_3v30_lv1v80 $(CHAR_FLAGS)

# the independent Liberty audit (checks/libaudit: its own benches on the kit's models, tolerances
# in checks/libaudit/tolerances.yaml) of CI's three files -> their sections of reports/liberty_audit.md
# (`make corners` audits the other files); CI runs the same audit in the tests
AUDIT_LIBS = $(addprefix lib/drvhv__,$(addsuffix .lib,tt_025C_3v30 ss_100C_3v30 tt_025C_3v30_lv1v80))
AUDIT_MAKE_ONLY = $(filter-out $(AUDIT_LIBS),$(sort $(wildcard lib/drvhv__*.lib)))
liberty-audit: gds | check-pdk
	$(PY) -m checks.libaudit $(AUDIT_LIBS) --report reports/liberty_audit.md

# heavy corners, outside CI: ff 3.3 V and the three 5 V corners, Liberty and the extracted
# function check (cycle by cycle for the flop and latch)
corners: gds | check-pdk
	$(PY) -m driverows.characterise --corners ff_n40C_3v30,tt_025C_5v00,ss_100C_5v00,ff_n40C_5v00,ss_100C_3v30_lv1v62,ff_n40C_3v30_lv1v80,tt_025C_5v00_lv1v80,ss_100C_5v00_lv1v62,ff_n40C_5v00_lv1v80 $(CHAR_FLAGS)
	$(PY) -m checks.function --corners ff
	$(PY) -m checks.function --corners tt,ss,ff --vdd 5.0
	$(PY) -m checks.oxide --corners ff
	$(PY) -m checks.oxide --corners tt,ss,ff --vdd 5.0
	$(PY) -m checks.oxide --corners ss --lvpwr 1.62
	$(PY) -m checks.oxide --corners ss --vdd 5.0 --lvpwr 1.62
	$(PY) -m checks.hysteresis --corners ff_n40C_3v30,tt_025C_5v00,ss_100C_5v00,ff_n40C_5v00
	$(PY) -m checks.libcheck --corners ff_n40C_3v30,tt_025C_5v00,ss_100C_5v00,ff_n40C_5v00,ss_100C_3v30_lv1v62,ff_n40C_3v30_lv1v80,tt_025C_5v00_lv1v80,ss_100C_5v00_lv1v62,ff_n40C_5v00_lv1v80
	$(PY) -m checks.liberty_rules lib/drvhv__*.lib
	$(PY) -m checks.libaudit $(AUDIT_MAKE_ONLY) --report reports/liberty_audit.md

# Monte Carlo (process and mismatch, the kit's .lib mc) of every combinational logic cell at
# 3.3 and 5 V: MC_RUNS runs each, one ngspice process per cell and supply, seed in the deck
# (cached like characterisation) -> reports/mc.md and reports/mc/*.svg; fails when a figure's
# mean +- 3 sigma leaves its spec row
MC_RUNS ?= 30
mc: gds | check-pdk
	$(PY) -m checks.mc --runs $(MC_RUNS)

# docs/library.md: every cell on one page from lib/*.lib, the spec YAML and reports/mc.yaml
library-page: | venv
	$(PY) -m driverows.libpage

# the level shifters' oxide check alone (function check at tt and ss, VPWR 3.3 V, LVPWR 1.8 V;
# `make test` also checks their characterisation and writes reports/oxide.md)
oxide: gds | check-pdk
	$(PY) -m checks.oxide --corners tt,ss

reltol: gds | check-pdk
	$(PY) -m checks.reltol

char-bench: gds | check-pdk
	$(PY) bench/char_bench.py

# peer characteriser (CharLib, PyPI) in a venv of its own, side by side with ours on
# drvhv_inv_1 at tt_025C_3v30 -> reports/char_peer.md (about an hour on one core)
PEER_VENV := build/peer-venv
$(PEER_VENV)/.stamp: bench/peer-requirements.txt
	rm -rf $(PEER_VENV)
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install -q -r bench/peer-requirements.txt
	touch $@
peer-venv: $(PEER_VENV)/.stamp

peer-bench: gds peer-venv | check-pdk
	$(PY) bench/peer_char.py --peer-python $(PEER_VENV)/bin/python

# our tt Liberty next to the kit's sky130_fd_sc_hvl figures (tests/fixtures/hvl_figures.yaml)
# -> reports/kit_compare.md
compare: | venv
	$(PY) -m checks.kit_compare

# make stages -> build/stages.tsv; after pytest, whatever its result: the stage table (printed,
# not written: `make ci-times` keeps it), reports/unmet.md, and a check that the run changed no
# tracked file (tree-check); the exit code is pytest's, else the tree check's
test: | check-pdk check-tools
	@mkdir -p build && rm -f build/stages.tsv build/pytest-stages.tsv
	@scripts/tree-check save build/tree-before
	@scripts/stage venv $(MAKE) --no-print-directory venv
	@scripts/stage build $(MAKE) --no-print-directory -j$(NPROC) all
	@scripts/stage pytest $(PY) -m pytest -q tests; rc=$$?; \
	  scripts/stage-table; echo; cat reports/unmet.md; \
	  scripts/tree-check compare build/tree-before; tc=$$?; \
	  [ $$rc != 0 ] && exit $$rc; exit $$tc

# the last `make test`'s stage table into reports/ci-times.md (this machine's core-count section)
ci-times:
	@scripts/stage-table --write

# reports/unmet.md from reports/unmet.yaml
unmet: | venv
	@$(PY) -m driverows.unmet

# git tag VERSION; refused (exit 2, naming the rows) while reports/unmet.yaml lists a figure
release: | venv
	@$(PY) -m driverows.unmet --release "$(VERSION)"

# build/.lock stays: the make running this recipe holds it
clean:
	rm -rf build/* .pytest_cache

endif
