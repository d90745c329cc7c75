# ----------------------------------------------------------------------------
# Makefile : build and test the Atvorn library
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
JOBS     ?= 4
export PDK_ROOT ?= /opt/pdk

.PHONY: library views test pytest signoff rings rings-abutment spacing \
        spacing-abutment row-height clean

# ---- Python environment ----
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# ---- every cell and view into build/ ----
library: $(VENV)/.installed
	$(PY) -m atvorn.cli build

# ---- refresh the committed views from build/ ----
views: library
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/cdl/atvorn.cdl cdl/
	cp build/doc/cells.md doc/

# ---- tests, sign-off, then own checks on signoff's abutment array ----
test: library
	@TIMEFORMAT='==== pytest: %0R s ===='; time $(PY) -m pytest -q -p no:cacheprovider tests
	@TIMEFORMAT='==== signoff: %0R s ===='; time signoff run signoff/atvorn.toml
	@TIMEFORMAT='==== own checks: %0R s ===='; time $(MAKE) --no-print-directory rings rings-abutment \
	    spacing spacing-abutment

# ---- own guard-ring check ----
rings: library
	$(PY) -m atvorn.checks.rings build/gds/*.gds

rings-abutment:
	$(PY) -m atvorn.checks.rings build/signoff/atvorn/abutment/placed.gds

# ---- own drain spacing check ----
# Signoff leaves Magic's netlists only after a run of its own, and the
# copies in which it plants faults hold none. Without them the cells are
# extracted here by signoff extract.
NETLISTS  := build/signoff/atvorn/netlists
EXTRACTED  = $(if $(wildcard $(NETLISTS)),$(NETLISTS),build/extracted)

spacing: library
	test -d $(NETLISTS) || signoff extract signoff/atvorn.toml \
	    --out build/spacing --to build/extracted
	$(PY) -m atvorn.checks.spacing --extracted $(EXTRACTED) build/gds/*.gds

spacing-abutment:
	$(PY) -m atvorn.checks.spacing --extracted $(NETLISTS) \
	    --library build/gds build/signoff/atvorn/abutment/placed.gds

# ---- track count and finger limits, rewrites doc/template.md ----
row-height: $(VENV)/.installed
	$(PY) -m atvorn.study.row_height --jobs $(JOBS)

pytest: $(VENV)/.installed
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/atvorn.toml

clean:
	rm -rf build
