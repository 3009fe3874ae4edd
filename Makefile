# gamma-tally: build and verify the library.
#   make        generate every cell, netlist its schematic, run DRC/LVS/XOR, then
#               write every view (LEF, Verilog, Liberty typ/slow, datasheets)
#   make test   run the test suite
# Both install .venv (`make venv`: the pins of requirements.txt; the one place that
# installs Python packages).
KIT := ihp-sg13g2
PDK ?= $(KIT)
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

# A wrong kit stops make before anything is built (gamma_tally.tech.kit_root says the same
# to Python). clean, refs and venv never read the kit and stay usable without one.
KIT_FREE_GOALS := clean refs venv
ifneq ($(filter-out $(KIT_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifneq ($(PDK),$(KIT))
    $(error PDK=$(PDK): gamma-tally draws for $(KIT) only; set PDK=$(KIT))
  endif
  ifeq ($(wildcard $(PDK_ROOT)/$(KIT)/.),)
    $(error kit $(KIT) not found: no folder $(abspath $(PDK_ROOT)/$(KIT)) (PDK_ROOT=$(PDK_ROOT)))
  endif
endif
# The system Python carries KLayout's klayout.db module; the kit's runners use $PYTHON_EXE.
PY ?= /usr/bin/python3
VENV := .venv
SHARED ?= ../shared

CELLS := $(patsubst cells/%/definition.json,%,$(wildcard cells/*/definition.json))
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# the assembler sizes its port vias with views/access.py
SOURCES := $(wildcard gamma_tally/*.py gamma_tally/cells/*.py) gamma_tally/views/access.py

# Independent targets (one cell each) run on every CPU this process may use (nproc counts
# its affinity), unless the command line gives -jN. Each cell check's kit DRC runs on one
# thread, so N cells at once keep to N CPUs.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif

.PHONY: all gds netlists check test venv refs clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# the checks first, then the views (each may use every CPU): not side by side
.NOTPARALLEL: all
all: check views

gds: $(GDS)
netlists: $(NETLISTS)

# a flop-template cell is drawn from its floorplan (and schematic) as well
build/gds/%.gds: cells/%/definition.json $$(wildcard cells/$$*/floorplan.txt cells/$$*/$$*.sch) $(SOURCES)
	$(PY) -m gamma_tally.build $* --out build/gds

build/netlist/%.spice: cells/$$*/$$*.sch gamma_tally/netlist.py
	$(PY) -m gamma_tally.netlist $< build/netlist

# One target per cell: its checks in its own run folder build/check/<cell>/ (emptied first),
# its rows in result.json there (a failing check is a result; a tool error leaves no file);
# then one step merges them into build/reports/verification.md and fails if any check did.
# A device-less cell is compared beside gt_ckbuf_4, so every cell's result depends on it too.
CHECK_RESULTS := $(CELLS:%=build/check/%/result.json)
CHECK_SOURCES := gamma_tally/check.py gamma_tally/runs.py $(wildcard gamma_tally/verify/*.py)
check: $(CHECK_RESULTS)
	$(PY) -m gamma_tally.check --merge $(CHECK_RESULTS) --report build/reports/verification.md
build/check/%/result.json: build/gds/%.gds build/netlist/%.spice build/gds/gt_ckbuf_4.gds \
  build/netlist/gt_ckbuf_4.spice $(CHECK_SOURCES)
	$(PY) -m gamma_tally.check --cell $* --run-dir build/check/$*

# --system-site-packages: the system Python's klayout.db (the image's KLayout) stays visible.
venv: $(VENV)/.requirements
$(VENV)/.requirements: requirements.txt
	$(PY) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	cp requirements.txt $@

# -rfEs lists every failure, error and skip; a skip must name an unmet row of targets.toml
# (tests/conftest.py).
# pytest's temporary folders live in this checkout's build/pytest (emptied by pytest at
# the start of each run), not in the machine-wide folder other runs prune.
test: venv $(GDS) $(NETLISTS)
	$(VENV)/bin/python -m pytest -q -rfEs --durations=15 --basetemp=$(CURDIR)/build/pytest tests

# The unmet list (targets.toml): the rows not met by what this checkout built and the last
# test session measured (build/reports/tests.json). CHECK_MARKS=1 (CI, after the full
# suite) also fails when a row's met/unmet mark disagrees with its check.
.PHONY: unmet release-check
unmet:
	$(PY) -m gamma_tally.verify.targets $(if $(CHECK_MARKS),--check-marks)
# No release tag while the list holds a row.
release-check:
	$(PY) -m gamma_tally.verify.targets --check-marks --release

# The reference documents, copied unchanged with their index (not committed: not our text).
refs:
	@test -f $(SHARED)/refs/INDEX.md || { echo "error: no $(SHARED)/refs/INDEX.md (set SHARED=<folder holding refs/>)" >&2; exit 1; }
	mkdir -p docs/refs
	install -m 644 $(SHARED)/refs/* docs/refs/

clean:
	rm -rf build

# Views (issue 3): LEF and Verilog are committed; CI regenerates and compares them
# (`make lef-check verilog-check`). funcheck compares each model with its extracted netlist.
.PHONY: lef lef-check verilog verilog-check funcheck
lef: $(GDS)
	$(PY) -m gamma_tally.views.lef --gds-dir build/gds
lef-check: $(GDS)
	$(PY) -m gamma_tally.views.lef --gds-dir build/gds --check
verilog:
	$(PY) -m gamma_tally.views.verilog
verilog-check:
	$(PY) -m gamma_tally.views.verilog --check
funcheck: $(GDS)
	$(PY) -m gamma_tally.views.funcheck --gds-dir build/gds $(CELLS)

# Characterization (issue 3 items 2-4, 8): extraction of every cell with a liberty section,
# one Liberty per corner in library/ (committed; `make test` regenerates and compares),
# the accuracy anchor on kit cells (docs/accuracy.md) and the benchmark. JOBS=N workers.
PEX := $(CELLS:%=build/pex/%_pex.spice)
CHAR_SOURCES := $(wildcard gamma_tally/views/characterize/*.py)
.PHONY: pex liberty anchor bench-char
pex: $(PEX)
build/pex/%_pex.spice: build/gds/%.gds gamma_tally/views/extract.py
	$(PY) -m gamma_tally.views.characterize.pex $* --out build/pex
liberty: $(PEX) $(CHAR_SOURCES)
	$(PY) -m gamma_tally.views.characterize --out library
anchor:
	CHAR_CACHE=build/anchor/cache $(PY) -m gamma_tally.views.characterize.anchor --out docs/accuracy.md
bench-char: $(PEX)
	$(PY) -m gamma_tally.views.characterize.bench
test: $(PEX)

# Datasheet (issue 3 item 7): cells/<cell>/<cell>_datasheet.md (committed, tables only;
# `make test` compares) and build/datasheets/<cell>.pdf/.png (one page, with pictures).
# The page needs matplotlib and cairosvg in .venv (requirements.txt).
.PHONY: datasheet datasheet-check
datasheet: venv $(GDS)
	$(VENV)/bin/python -m gamma_tally.views.datasheet --gds-dir build/gds
datasheet-check:
	$(PY) -m gamma_tally.views.datasheet --check

# xschem symbols (cells/<cell>/<cell>.sym, committed): one pin per schematic port.
.PHONY: symbols symbol-check
symbols:
	$(PY) -m gamma_tally.views.symbol
symbol-check:
	$(PY) -m gamma_tally.views.symbol --check

# Every view of every cell from one command (after the sign-off checks in `make`), one
# after the other: the datasheets read the Liberty that `liberty` writes.
.PHONY: views
.NOTPARALLEL: views
views: lef verilog symbols liberty datasheet

# Flow (issue 6 items 4-6): place and route with OpenROAD-flow-scripts ($FLOW_HOME, platform
# ihp-sg13g2), gamma-tally through ADDITIONAL_LEFS/LIBS/GDS (flow/common.mk). Everything goes to
# build/flow/. NUM_CORES per ORFS run (the machine is shared). `make column`: both pixel
# columns (kit, mixed) to the final GDS, one after the other, each signed off (OpenSTA on the
# routed SPEF, kit DRC, kit LVS deep: gamma_tally.signoff --skip-flow), then the side-by-side
# report. COLUMN_STOP=grt stops both at global route (no sign-off; the report shows grt).
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
NUM_CORES ?= 2
COLUMN_STOP ?= finish
COLUMN_RTL := flow/pixel_column/pixel_column.v
.PHONY: column column-kit column-mixed column-signoff column-signoff-kit column-signoff-mixed column-report \
  every-cell pin-access ripple
# one column at a time (each ORFS run takes NUM_CORES)
.NOTPARALLEL: column column-signoff
column: column-kit column-mixed
ifeq ($(COLUMN_STOP),finish)
	$(MAKE) column-signoff
endif
	$(MAKE) column-report
column-kit column-mixed: column-%: gds
	rm -rf build/flow/pixel_column/$*
	$(PY) -m gamma_tally.orfs pixel_column $* --rtl $(COLUMN_RTL) --top pixel_column --lib $* \
	  --stop $(COLUMN_STOP) --cores $(NUM_CORES)
# sign-off of a column already routed to the final GDS (both: column-signoff)
column-signoff: column-signoff-kit column-signoff-mixed
column-signoff-kit column-signoff-mixed: column-signoff-%: gds netlists
	$(PY) -m gamma_tally.signoff pixel_column --variant $* --skip-flow
column-report:
	$(PY) -m gamma_tally.flowreport pixel_column kit mixed --out build/flow/pixel_column_report.md \
	  --command "make column NUM_CORES=$(NUM_CORES) COLUMN_STOP=$(COLUMN_STOP)"
every-cell: gds netlists
	$(PY) -m gamma_tally.signoff every_cell --cores $(NUM_CORES)
pin-access:
	$(PY) -m gamma_tally.pinaccess --cores $(NUM_CORES)
ripple: gds
	rm -rf build/flow/ripple/mixed
	$(PY) -m gamma_tally.orfs ripple mixed --rtl flow/ripple/ripple.v --top ripple --lib mixed \
	  --cores $(NUM_CORES)
