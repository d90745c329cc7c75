# ----------------------------------------------------------------------------
# Makefile : build and test the Atvorn library
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
JOBS     ?= 4
THREADS  ?= 4
SIGNOFF_JOBS ?= $(shell nproc)
CASES    := DFFR_X1 MUX2_X1 INV_X4 BUF_X2 AOI21_X1 TIEHI TIELO
export PDK_ROOT ?= /opt/pdk

KIT      := $(PDK_ROOT)/ihp-sg13g2
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYERMAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map
BLOCK    := build/block

.PHONY: library cells block views cases test pytest signoff rings rings-abutment \
        rings-block connectivity spacing spacing-abutment spacing-block row-height \
        supply study sizing sizing-check characterise liberty hand-comparison \
        index-report clean
.DELETE_ON_ERROR:

# ---- Python environment ----
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# ---- every cell and view into build/, then the block ----
CELL_SOURCES := pyproject.toml spec/template.toml signoff/atvorn.toml \
                $(wildcard atvorn/*.py atvorn/layout/*.py atvorn/views/*.py cells/*/*) \
                $(wildcard lib/*.lib)

library: cells block liberty

cells: build/.cells

build/.cells: $(VENV)/.installed $(CELL_SOURCES)
	$(PY) -m atvorn.cli build
	touch $@

# ---- block, from RTL to the routed GDS ----
# OpenROAD writes its whole log to flow.log and only the tail is shown when
# it fails, to keep the router's progress lines out of the CI output.
block: $(BLOCK)/atvorn_block.gds

$(BLOCK)/gates.v: block/atvorn_block.v block/cells_map.v block/synth.ys build/.cells \
                  $(wildcard verilog/*.v)
	mkdir -p $(BLOCK)
	TMPDIR=/tmp yosys -q -l $(BLOCK)/synth.log block/synth.ys

$(BLOCK)/atvorn_block.odb: $(BLOCK)/gates.v block/flow.tcl build/.cells \
                           $(wildcard build/lef/*.lef)
	$(PY) -m atvorn.cli template > $(BLOCK)/template.tcl
	THREADS=$(THREADS) openroad -no_init -exit -log $(BLOCK)/flow.log \
	    block/flow.tcl > /dev/null || { tail -n 20 $(BLOCK)/flow.log; exit 1; }
	grep -E "^placed|Number of violations|utilization" $(BLOCK)/flow.log
	$(PY) -m atvorn.checks.block --lef build/lef/*.lef --netlist $(BLOCK)/gates.v \
	    $(BLOCK)/atvorn_block.def

$(BLOCK)/atvorn_block.gds: $(BLOCK)/atvorn_block.odb block/merge_gds.py \
                           $(wildcard build/gds/*.gds)
	$(PY) block/merge_gds.py --def $(BLOCK)/atvorn_block.def \
	    --lef $(TECH_LEF) build/lef/*.lef --map $(LAYERMAP) \
	    --gds build/gds/*.gds --out $@

# ---- characterisation and Liberty ----
# The cells are extracted afresh by signoff extract, so that the runs see
# the very netlists that signoff's arcs check simulates. Liberty is written
# again from the stored results whenever only the writer changes.
CHAR      := build/char
CHAR_JOBS ?= $(shell nproc)
LIBS      := build/lib/atvorn_tt_3p30V_25C.lib build/lib/atvorn_ss_2p97V_125C.lib

characterise: $(CHAR)/.done

CHAR_SOURCES := $(addprefix atvorn/char/,characterise.py decks.py index.py data.py) \
                $(wildcard atvorn/spice/*.py) atvorn/logic.py

# The checksum file changes only when a cell's GDS does, so that new
# Verilog or LEF views alone do not start a characterisation.
build/gds.sha: build/.cells
	sha1sum build/gds/*.gds > $@.new
	cmp -s $@.new $@ && rm $@.new || mv $@.new $@

$(CHAR)/.done: build/gds.sha signoff/atvorn.limits.toml $(CHAR_SOURCES) \
               $(wildcard benches/*.sp)
	mkdir -p $(CHAR)
	rm -rf $(CHAR)/extracted
	signoff extract signoff/atvorn.toml --out $(CHAR)/signoff --to $(CHAR)/extracted \
	    > $(CHAR)/extract.txt 2>&1 || { cat $(CHAR)/extract.txt; exit 1; }
	$(PY) -m atvorn.char.characterise --jobs $(CHAR_JOBS) --netlists $(CHAR)/extracted
	touch $@

liberty: $(LIBS)

LIBERTY_SOURCES := $(addprefix atvorn/char/,liberty.py pick.py data.py) \
                   atvorn/spice/kit.py atvorn/logic.py

build/lib/atvorn_tt_3p30V_25C.lib: $(CHAR)/.done $(LIBERTY_SOURCES) build/.cells
	$(PY) -m atvorn.char.liberty --corner tt --store $(CHAR) --lef build/lef --out $@

build/lib/atvorn_ss_2p97V_125C.lib: $(CHAR)/.done $(LIBERTY_SOURCES) build/.cells
	$(PY) -m atvorn.char.liberty --corner ss --store $(CHAR) --lef build/lef --out $@

# Both comparisons run and print before either one fails the target.
hand-comparison: $(CHAR)/.done
	status=0; \
	$(PY) -m atvorn.char.hand --store $(CHAR) --netlists $(CHAR)/extracted \
	    --jobs $(CHAR_JOBS) || status=1; \
	$(PY) -m atvorn.study.reff_hand --store $(CHAR) --netlists $(CHAR)/extracted \
	    || status=1; \
	exit $$status

index-report: $(CHAR)/.done
	$(PY) -m atvorn.char.index --store $(CHAR) --out doc/index.md

# ---- refresh the committed views from build/ ----
# The Verilog models take their delays from the committed tt Liberty, so
# the cells are built again once the new Liberty files are in place.
views: library
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory cells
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
	@TIMEFORMAT='==== signoff: %0R s ===='; time signoff run -j $(SIGNOFF_JOBS) signoff/atvorn.toml
	@TIMEFORMAT='==== own checks: %0R s ===='; time $(MAKE) --no-print-directory rings rings-abutment \
	    rings-block spacing spacing-abutment spacing-block connectivity

# ---- own guard-ring check ----
rings: cells
	$(PY) -m atvorn.checks.rings build/gds/*.gds

rings-abutment:
	$(PY) -m atvorn.checks.rings build/signoff/atvorn/abutment/placed.gds

rings-block: block
	$(PY) -m atvorn.checks.rings $(BLOCK)/atvorn_block.gds

# ---- own drain spacing check ----
# Signoff leaves Magic's netlists only after a run of its own, and the
# copies in which it plants faults hold none. Without them the cells are
# extracted here by signoff extract.
NETLISTS  := build/signoff/atvorn/netlists
EXTRACTED  = $(if $(wildcard $(NETLISTS)),$(NETLISTS),build/extracted)

spacing: cells
	test -d $(NETLISTS) || signoff extract signoff/atvorn.toml \
	    --out build/spacing --to build/extracted
	$(PY) -m atvorn.checks.spacing --extracted $(EXTRACTED) build/gds/*.gds

spacing-abutment:
	$(PY) -m atvorn.checks.spacing --extracted $(NETLISTS) \
	    --library build/gds build/signoff/atvorn/abutment/placed.gds

spacing-block: block
	test -d $(NETLISTS) || signoff extract signoff/atvorn.toml \
	    --out build/spacing --to build/extracted
	$(PY) -m atvorn.checks.spacing --extracted $(EXTRACTED) --library build/gds \
	    --block $(BLOCK)/atvorn_block.def $(BLOCK)/atvorn_block.gds

# ---- router connectivity, which must agree with signoff's lvs ----
connectivity:
	$(PY) -m atvorn.checks.connectivity --routes build/route --lvs build/signoff/atvorn/report.json $$($(PY) -m atvorn.cli cells)
	signoff run -j $(SIGNOFF_JOBS) signoff/cases.toml --only lvs
	$(PY) -m atvorn.checks.connectivity --routes build/cases/route --cells-dir tests/cases/cells --lvs build/signoff/atvorn-cases/report.json $(CASES)

# ---- track count and finger limits, rewrites doc/template.md ----
row-height: $(VENV)/.installed
	$(PY) -m atvorn.study.row_height --jobs $(JOBS)

# ---- supply study ----
# The study needs Magic's netlists. Where no signoff run has left them,
# the cells are extracted into a folder of the study's own.
STUDY_NETLISTS := build/study/extracted

supply: cells
	@test -f $(NETLISTS)/INV_X1.spice || signoff extract signoff/atvorn.toml \
	    INV_X1 NAND2_X1 NOR2_X1 --out build/study/signoff --to $(STUDY_NETLISTS)
	@dir=$$(test -f $(NETLISTS)/INV_X1.spice && echo $(NETLISTS) || echo $(STUDY_NETLISTS)); \
	    TIMEFORMAT='==== supply study: %0R s ===='; \
	    time $(PY) -m atvorn.study.supply --ci --jobs $(JOBS) --netlists $$dir

study: cells
	@test -f $(NETLISTS)/INV_X1.spice || signoff extract signoff/atvorn.toml \
	    INV_X1 NAND2_X1 NOR2_X1 --out build/study/signoff --to $(STUDY_NETLISTS)
	@dir=$$(test -f $(NETLISTS)/INV_X1.spice && echo $(NETLISTS) || echo $(STUDY_NETLISTS)); \
	    $(PY) -m atvorn.study.supply --jobs $(JOBS) --netlists $$dir

# ---- sizing study ----
# The schematic netlists take their wiring from the extracted INV_X1, and
# the report sets the extracted X1 logic cells beside the prediction. The
# cells are extracted into the study's own folder whenever they change,
# so that no netlist of an earlier drawing sets the wiring. CI reruns only
# the chosen L step and its neighbours.
SIZING_JOBS     ?= $(shell nproc)
SIZING_NETLISTS := build/study/sizing/extracted

$(SIZING_NETLISTS)/.done: build/.cells
	rm -rf $(SIZING_NETLISTS)
	mkdir -p build/study/sizing
	signoff extract signoff/atvorn.toml INV_X1 NAND2_X1 NOR2_X1 \
	    --out build/study/sizing/signoff --to $(SIZING_NETLISTS) \
	    > build/study/sizing/extract.txt 2>&1 || { cat build/study/sizing/extract.txt; exit 1; }
	touch $@

sizing: $(SIZING_NETLISTS)/.done
	@TIMEFORMAT='==== sizing study: %0R s ===='; \
	    time $(PY) -m atvorn.study.sizing --jobs $(SIZING_JOBS) --netlists $(SIZING_NETLISTS)

sizing-check: $(SIZING_NETLISTS)/.done
	@TIMEFORMAT='==== sizing check: %0R s ===='; \
	    time $(PY) -m atvorn.study.sizing --ci --jobs $(SIZING_JOBS) --netlists $(SIZING_NETLISTS)

pytest: $(VENV)/.installed
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/atvorn.toml

clean:
	rm -rf build
