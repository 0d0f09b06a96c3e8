# kuriv: `make` builds every view of the library under build/ and copies the committed ones out;
# `make test` runs the tests, rebuilds everything and runs signoff.
PYTHON ?= python3
VENV   ?= .venv
PY     := $(VENV)/bin/python
CELLS  := kuriv_pgn_1 kuriv_cla1_4 kuriv_cla2f_4 kuriv_maj3_1
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_xor2_1 sg13g2_a21oi_1 sg13g2_dfrbp_1
CORNERS := typ slow
LIB_typ  := kuriv_typ_1p20V_27C
LIB_slow := kuriv_slow_1p08V_27C
JOBS   ?= $(shell nproc)
# the cell that CI characterises again in full, to be held to its fragments
REPRO_CELL := kuriv_pgn_1
# ngspice reads the kit by this name; the machine's PDK variable names another kit
export PDK := ihp-sg13g2

.PHONY: all venv layout verilog compare benches views extract lib join lib-check lib-repro lib-release \
	block block-pins block-timing test pytest signoff study-creep study-restoring clean
all: views

venv: $(VENV)/.ok
$(VENV)/.ok: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -c constraints.txt -e '.[test]'
	touch $@

# Generator -> Magic Tcl -> GDS and LEF, under build/
layout: venv
	$(PY) -m kuriv layout $(CELLS)

verilog: venv join
	$(PY) -m kuriv verilog $(CELLS)

# The kit's 4-bit adder and majority as Yosys maps them onto sg13g2_stdcell (typical Liberty); Yosys does
# not expand $$PDK_ROOT inside a script, so the Liberty path comes in the environment
KIT_MAPPED := kit_adder4 kit_maj3
compare: venv
	mkdir -p build/compare
	for top in $(KIT_MAPPED); do \
	  LIBERTY=$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib TOP=$$top \
	    JSON=build/compare/$$top.json yosys -q -l build/compare/$$top.log -c compare/synth.tcl && \
	  $(PY) -m kuriv.kitnet build/compare/$$top.json build/compare/$$top.spice || exit 1; \
	done

# Bench decks of every CLA cell; delay_vectors carries the kit adder inline
benches: compare
	$(PY) -m kuriv.decks adder512 static --out build/benches
	$(PY) -m kuriv.delays deck --out build/benches
	$(PY) -m kuriv.cold deck --out build/benches
	$(PY) -m kuriv.voter deck --out build/benches

# Committed views are copies of build/; nothing writes them in place, so signoff's rebuilt check
# compares a fresh build with what is committed.
views: layout lib verilog compare benches
	for c in $(CELLS); do \
	  cp build/tcl/$$c/$$c.tcl cells/$$c/$$c.tcl && \
	  cp build/lef/$$c.lef lef/$$c.lef && \
	  cp build/verilog/$$c.v verilog/$$c.v || exit 1; \
	done
	mkdir -p lib && cp $(foreach c,$(CORNERS),build/lib/$(LIB_$(c)).lib) lib/
	cp $(foreach t,$(KIT_MAPPED),build/compare/$(t).spice) compare/
	cp build/benches/delay_vectors.sp build/benches/adder512.sp build/benches/static.sp \
	  build/benches/cold_margin.sp build/benches/voter.sp benches/

# the netlists that characterisation and signoff simulate, kit cells' too
extract: layout
	signoff extract signoff/kuriv.toml $(CELLS)
	signoff extract signoff/kitref.toml $(KIT_CELLS)

# Characterisation fragments (lib/char/CORNER/CELL.json, committed) are remade where their key differs
# from today's inputs, then joined into one library per corner under build/lib; lib-check fails on a
# stale fragment and characterises nothing; lib-release characterises every cell from nothing
lib: extract
	$(PY) -m kuriv.char update $(CELLS) --kit $(KIT_CELLS) -j $(JOBS)
	$(MAKE) --no-print-directory join

# the joined files are made once a run, and again only when a fragment or the joining code is newer
LIB_FILES := $(foreach c,$(CORNERS),build/lib/$(LIB_$(c)).lib) build/lib/kitref_typ_1p20V_25C.lib
join: $(LIB_FILES)
$(LIB_FILES) &: $(wildcard lib/char/*/*.json) kuriv/char/join.py kuriv/liberty.py | venv
	for c in $(CORNERS); do $(PY) -m kuriv.char lib --corner $$c $(CELLS) || exit 1; done
	$(PY) -m kuriv.char kitlib $(KIT_CELLS)

lib-check: venv
	$(PY) -m kuriv.char check $(CELLS) --kit $(KIT_CELLS)

lib-repro: venv
	$(PY) -m kuriv.char repro $(REPRO_CELL) -j $(JOBS)

lib-release:
	rm -rf lib/char
	$(MAKE) --no-print-directory lib

# The first block: ORFS on the ihp-sg13g2 platform with kuriv's LEF, Liberty and GDS; signoff's routed
# check reads build/block/6_final.{odb,gds}
BLOCK_RESULTS := build/block/work/results/ihp-sg13g2/kuriv_block/base
block: layout
	mkdir -p build/block/work
	cd build/block/work && KURIV_ROOT=$(CURDIR) $(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(JOBS) > ../flow.log 2>&1 || \
	  { tail -40 ../flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.spef build/block/

# OpenROAD's access points per pin of each kuriv master and two kit cells, and the Metal1 of each Via1
# that the router dropped on a pin beyond the pin's LEF shapes
block-pins: block
	$(PY) -m kuriv.pinaccess --grt $(BLOCK_RESULTS)/5_1_grt.odb --def $(BLOCK_RESULTS)/6_final.def \
	  --lef $(foreach c,$(CELLS),lef/$(c).lef) --masters $(CELLS) sg13g2_xor2_1 sg13g2_dfrbpq_1 \
	  --out build/block/pin_access.txt

# Setup and hold of the routed block with kuriv's Liberty beside the kit's, at typ and slow (the kit's slow
# file is at 125 C, kuriv's at 27 C)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
block-timing: block
	ODB=build/block/6_final.odb SPEF=build/block/6_final.spef CORNER=typ \
	  KIT_LIB=$(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib KURIV_LIB=lib/$(LIB_typ).lib \
	  openroad -no_init -exit block/timing.tcl > build/block/timing_typ.rpt 2>&1
	ODB=build/block/6_final.odb SPEF=build/block/6_final.spef CORNER=slow \
	  KIT_LIB=$(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib KURIV_LIB=lib/$(LIB_slow).lib \
	  openroad -no_init -exit block/timing.tcl > build/block/timing_slow.rpt 2>&1
	grep -H "worst slack" build/block/timing_typ.rpt build/block/timing_slow.rpt

pytest: venv
	$(PY) -m pytest -q

signoff:
	signoff run signoff/kuriv.toml
	signoff run signoff/kitref.toml

# A rebuild of every view from source, the key check, one cell characterised again, the tests (which read
# the built GDS), then signoff on what was just built; signoff/pending is printed whatever the verdict.
# Characterisation is judged here, never repeated. Each part prints its seconds.
TIMED = t=$$(date +%s); $(MAKE) --no-print-directory $(2) && echo "test: $(1) took $$(( $$(date +%s) - t )) s"
test: venv
	@$(call TIMED,build,layout benches)
	@$(call TIMED,extraction,extract)
	@$(call TIMED,key check,lib-check)
	@$(call TIMED,reproduced cell,lib-repro)
	@$(call TIMED,join and verilog,join verilog)
	@$(call TIMED,block,block block-pins)
	@$(call TIMED,pytest,pytest)
	@echo "--- signoff/pending"; cat signoff/pending
	@$(call TIMED,signoff,signoff)

# Study decks of benches/creep on the hand schematic (review of the plan, case 2)
study-creep:
	rm -rf build/creep && mkdir -p build/creep
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/creep/
	printf 'setcs sourcepath = ( $$sourcepath %s )\nset num_threads=1\n' "$(CURDIR)" >> build/creep/.spiceinit
	cd build/creep && for d in restoring_vm cla1_weak_high; do \
	  OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/benches/creep/$$d.sp > $$d.out 2>&1 || exit 1; \
	  grep -E '^[a-z0-9_]+ = ' $$d.out; done

# Restoring-stage study of kuriv_cla1_4: every option drawn, extracted and simulated (about 20 minutes
# on 8 cores); figures in build/study/restoring/results.json
study-restoring: layout compare
	$(PY) -m kuriv.study -j 6

clean:
	rm -rf build
