# ----------------------------------------------------------------------------
# Makefile : build and test the Atvorn library
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
JOBS     ?= 4
CASES    := DFFR_X1 MUX2_X1 INV_X4 BUF_X2 AOI21_X1 TIEHI TIELO
export PDK_ROOT ?= /opt/pdk

.PHONY: library views cases test pytest signoff rings rings-abutment connectivity \
        spacing spacing-abutment spacing-block row-height clean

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

# ---- routing cases, layout and route record only ----
cases: $(VENV)/.installed
	$(PY) -m atvorn.cli build --layout-only --source tests/cases/cells --out build/cases $(CASES)

# ---- tests, sign-off, then own checks on what signoff leaves ----
test: library cases
	@TIMEFORMAT='==== pytest: %0R s ===='; time $(PY) -m pytest -q -p no:cacheprovider tests
	@TIMEFORMAT='==== signoff: %0R s ===='; time signoff run signoff/atvorn.toml
	@TIMEFORMAT='==== own checks: %0R s ===='; time $(MAKE) --no-print-directory rings rings-abutment \
	    spacing spacing-abutment connectivity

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

# The routed block's GDS and DEF are left in build/block by its flow.
BLOCK := build/block/block

spacing-block: library
	test -d $(NETLISTS) || signoff extract signoff/atvorn.toml \
	    --out build/spacing --to build/extracted
	$(PY) -m atvorn.checks.spacing --extracted $(EXTRACTED) \
	    --library build/gds --block $(BLOCK).def $(BLOCK).gds

# ---- router connectivity, which must agree with signoff's lvs ----
connectivity:
	$(PY) -m atvorn.checks.connectivity --routes build/route --lvs build/signoff/atvorn/report.json $$($(PY) -m atvorn.cli cells)
	signoff run signoff/cases.toml --only lvs
	$(PY) -m atvorn.checks.connectivity --routes build/cases/route --cells-dir tests/cases/cells --lvs build/signoff/atvorn-cases/report.json $(CASES)

# ---- track count and finger limits, rewrites doc/template.md ----
row-height: $(VENV)/.installed
	$(PY) -m atvorn.study.row_height --jobs $(JOBS)

pytest: $(VENV)/.installed
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/atvorn.toml

clean:
	rm -rf build
