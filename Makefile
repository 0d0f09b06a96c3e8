# kuriv: `make` builds every view of the library under build/ and copies the committed ones out;
# `make test` runs the tests, rebuilds everything and runs signoff.
PYTHON ?= python3
VENV   ?= .venv
PY     := $(VENV)/bin/python
CELLS  := kuriv_pgn_1 kuriv_cla1_4
# ngspice reads the kit by this name; the machine's PDK variable names another kit
export PDK := ihp-sg13g2

.PHONY: all venv layout verilog views extract test pytest signoff study-creep clean
all: views

venv: $(VENV)/.ok
$(VENV)/.ok: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# Generator -> Magic Tcl -> GDS and LEF, under build/
layout: venv
	$(PY) -m kuriv layout $(CELLS)

verilog: venv
	$(PY) -m kuriv verilog $(CELLS)

# Committed views are copies of build/; nothing writes them in place, so signoff's rebuilt check
# compares a fresh build with what is committed.
views: layout verilog
	for c in $(CELLS); do \
	  cp build/tcl/$$c/$$c.tcl cells/$$c/$$c.tcl && \
	  cp build/lef/$$c.lef lef/$$c.lef && \
	  cp build/verilog/$$c.v verilog/$$c.v || exit 1; \
	done

extract: layout
	signoff extract signoff/kuriv.toml $(CELLS)

pytest: venv
	$(PY) -m pytest -q

signoff:
	signoff run signoff/kuriv.toml

# A rebuild of every view from source, the tests (which read the built GDS), then signoff on
# what was just built; signoff/pending is printed whatever the verdict.
test: layout verilog
	$(MAKE) --no-print-directory pytest
	@echo "--- signoff/pending"; cat signoff/pending
	$(MAKE) --no-print-directory signoff

# Study decks of benches/creep on the hand schematic (review of the plan, case 2)
study-creep:
	rm -rf build/creep && mkdir -p build/creep
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/creep/
	printf 'setcs sourcepath = ( $$sourcepath %s )\nset num_threads=1\n' "$(CURDIR)" >> build/creep/.spiceinit
	cd build/creep && for d in restoring_vm cla1_weak_high; do \
	  OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/benches/creep/$$d.sp > $$d.out 2>&1 || exit 1; \
	  grep -E '^[a-z0-9_]+ = ' $$d.out; done

clean:
	rm -rf build
