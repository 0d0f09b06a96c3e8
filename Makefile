# kuriv: `make` builds every view of the library under build/ and copies the committed ones out;
# `make test` runs the tests, rebuilds everything and runs signoff.
PYTHON ?= python3
VENV   ?= .venv
PY     := $(VENV)/bin/python
CELLS  := kuriv_pgn_1 kuriv_cla1_4
export PDK := ihp-sg13g2     # ngspice reads the kit by this name; the machine's $$PDK is another kit

.PHONY: all venv layout verilog views extract test pytest signoff clean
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
	$(PY) -m pytest -q
	@echo "--- signoff/pending"; cat signoff/pending
	signoff run signoff/kuriv.toml

clean:
	rm -rf build
