export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The copy of the project that a planted fault is built in must run its own sources.
export PYTHONPATH := $(CURDIR)/src

VENV ?= .venv
PYTHON := $(VENV)/bin/python
BLOCK := miller_ota
# The built views of one record go under BUILD, so that other records can be drawn beside the block's.
BUILD ?= build
SOURCE_RECORD := design/$(BLOCK)/sizes.toml
RECORD := $(BUILD)/record/$(BLOCK).toml
GDS := $(BUILD)/gds/$(BLOCK).gds
SPEC := specs/$(BLOCK).toml

.PHONY: all venv record size schematic netlist gds built views examples tables table-point bench-tables bench-size prediction mismatch first-cut mc extracted layout-check rules antenna check drawn records load-area rejection case signoff test clean

all: signoff

# PYTHON ENVIRONMENT
# A missing environment is made on first use. A fault's copy of the project already has one,
# so nothing here depends on the time stamp of pyproject.toml.
venv:
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'

# RECORD
# Every view is built from the checked copy of the record, which the size faults patch.
$(RECORD): $(SOURCE_RECORD) src/suwen/record.py | $(PYTHON)
	$(PYTHON) -m suwen.record $(SOURCE_RECORD) $@
record: $(RECORD)

# SIZING
# The record and the report land in build, and make views commits them. The report quotes
# committed notes and the tables, so the sizing runs every time.
size: tables
	$(PYTHON) -m suwen.cli size $(SPEC)

# SCHEMATIC
$(BUILD)/design/$(BLOCK)/$(BLOCK).sch $(BUILD)/design/$(BLOCK)/$(BLOCK).sym &: $(RECORD) src/suwen/views/xschem.py
	$(PYTHON) -m suwen.views.xschem $(RECORD) $(BUILD)/design/$(BLOCK)
schematic: $(BUILD)/design/$(BLOCK)/$(BLOCK).sch

# NETLIST
$(BUILD)/xschem/$(BLOCK).spice: $(BUILD)/design/$(BLOCK)/$(BLOCK).sch $(BUILD)/design/$(BLOCK)/$(BLOCK).sym src/suwen/views/netlist.py
	$(PYTHON) -m suwen.views.netlist $(BUILD)/design/$(BLOCK) $@ --source design/$(BLOCK)/$(BLOCK).sch
netlist: $(BUILD)/xschem/$(BLOCK).spice

# LAYOUT
# The kit's PCell library writes its preprocessed modules to the temporary folder and
# deletes them, so two KLayout runs at once need folders of their own.
$(GDS): $(RECORD) $(wildcard layout/*.py)
	mkdir -p $(BUILD)/gds
	rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -rd record=$(RECORD) -rd out=$@ -r layout/$(BLOCK).py; \
	  status=$$?; rm -rf $$scratch; exit $$status
gds: $(GDS)

built: schematic netlist gds

# COMMITTED VIEWS
# CI never runs this target, because sign-off compares the committed views with fresh builds.
# The sizing record is committed first, so that the other views are built from it.
views: size
	cp build/design/$(BLOCK)/sizes.toml design/$(BLOCK)/sizes.toml
	cp build/doc/$(BLOCK)/sizing.md doc/$(BLOCK)/sizing.md
	$(MAKE) built
	cp $(BUILD)/design/$(BLOCK)/$(BLOCK).sch $(BUILD)/design/$(BLOCK)/$(BLOCK).sym design/$(BLOCK)/
	cp $(BUILD)/xschem/$(BLOCK).spice design/$(BLOCK)/$(BLOCK).spice

# REFERENCE EXAMPLES
# The engine's square-law mode against the textbook examples, which a planted fault runs too.
examples: | $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_engine.py::test_two_stage_example \
	  tests/test_engine.py::test_folded_cascode_example

# DEVICE TABLES
# A table is rebuilt when the kit's model files, ngspice or the sweep deck change.
tables: | $(PYTHON)
	$(PYTHON) -m suwen.cli tables

# One table point against a direct operating point, which the PMOS source fault runs too.
table-point: | $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider \
	  'tests/test_tables_kit.py::test_point_against_operating_point'

# A benchmark, not a test: it writes doc/tables_bench.md.
bench-tables: | $(PYTHON)
	$(PYTHON) -m suwen.tables.bench

# A benchmark, not a test: it writes doc/miller_ota/sizing_bench.md.
bench-size: tables
	$(PYTHON) -m suwen.sizing.bench

# The sized circuits of the specifications against ngspice on their schematics, at tt and 27 degC.
prediction: tables
	$(PYTHON) -m suwen.studies.prediction

# The kit's mismatch card against a Monte Carlo of transistor pairs.
mismatch: | $(PYTHON)
	$(PYTHON) -m suwen.tables.mismatch --out doc/tables_mismatch.md

# STUDIES
first-cut: netlist
	$(PYTHON) -m suwen.studies.first_cut

# The offset with 500 samples at tt and 27 degC, and the low tails of cmrr_1k and psrr_1k at their least
# points. It runs on every core that the process may use, or on CORES of them (make mc CORES=3).
mc: built | $(PYTHON)
	$(PYTHON) -m suwen.studies.monte_carlo $(if $(CORES),-j $(CORES))

# CASES
# A specification of tests/cases/specs is sized into build/cases/NAME, drawn there and judged by sign-off
# against limits written from it, in a configuration named as the case (make case NAME=load_5pf).
CASE := build/cases/$(NAME)
CASE_SPEC := tests/cases/specs/$(NAME).toml
ifneq ($(filter case,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(CASE_SPEC)),)
$(error make case NAME=...: '$(CASE_SPEC)' is no specification in tests/cases/specs)
endif
endif

case: tables
	$(PYTHON) -m suwen.cli size $(CASE_SPEC) --record $(CASE)/sizes.toml --report $(CASE)/sizing.md
	$(PYTHON) -m suwen.cli limits $(CASE_SPEC) $(CASE)/miller_ota.limits.toml --record $(CASE)/sizes.toml
	$(MAKE) BUILD=$(CASE) SOURCE_RECORD=$(CASE)/sizes.toml built
	signoff run $(CASE)/$(NAME).toml -j $(or $(CORES),3) --out $(CASE)/signoff

# The engine's CMRR, PSRR and slew rate against the last sign-off run of the block, at every point.
rejection: tables
	$(PYTHON) -m suwen.studies.rejection --report $(BUILD)/signoff/$(BLOCK) --record $(SOURCE_RECORD) \
	  --spec $(SPEC) --out doc/$(BLOCK)/rejection.md

# The records under tests/cases/records, sized from two specifications or derived from the default.
records: tables
	$(PYTHON) -m suwen.studies.records

# The block sized and drawn for loads of 0.5 to 5 pF, written to build/load_area/table.md.
load-area: tables
	$(PYTHON) -m suwen.studies.load_area $(if $(CORES),-j $(CORES))

# OWN CHECKS
# Sign-off neither holds the matching of the layout nor runs LU.b, the wide-metal spacings or the antenna rules
# on their own, so these run on the block in make test. signoff extract takes seconds, so it runs every time.
extracted: gds netlist
	signoff extract signoff/$(BLOCK).toml $(BLOCK) -D build=$(BUILD) --to $(BUILD)/extracted --out $(BUILD)/signoff/extract

layout-check: extracted | $(PYTHON)
	$(PYTHON) -m suwen.checks.layout --gds $(GDS) --extracted $(BUILD)/extracted/$(BLOCK).spice

# Both measurements run, so that one failing does not hide the other's count.
rules: gds
	scratch=$$(mktemp -d) && export TMPDIR=$$scratch; \
	  klayout -zz -rd gds=$(GDS) -r rules/lu_b.py; lu_b=$$?; \
	  klayout -zz -rd gds=$(GDS) -r rules/wide_metal.py; wide=$$?; \
	  rm -rf $$scratch; test $$lu_b -eq 0 && test $$wide -eq 0

antenna: gds | $(PYTHON)
	$(PYTHON) -m suwen.checks.antenna --gds $(GDS) --run-dir $(BUILD)/antenna

check: layout-check rules antenna

# DRAWN RECORDS
# The default record and those in tests/cases/records, each built in build/drawn/NAME and judged by
# sign-off's DRC and LVS and the three checks above, on every core that the process may use or on CORES.
drawn: | $(PYTHON)
	$(PYTHON) -m suwen.checks.drawn $(if $(CORES),-j $(CORES))

# SIGN-OFF
# [[rebuilt]] holds the committed record and report equal to a fresh sizing, so sign-off sizes first.
signoff: built size
	signoff run signoff/$(BLOCK).toml

# TESTS
# The tests, the own checks and the drawn records run first and then plain make, so the one sign-off run
# of make test is the run that a new user gets from make, and a break in either command fails CI.
test: built tables
	$(PYTHON) -m pytest -q tests
	$(MAKE) check
	$(MAKE) drawn
	$(MAKE)

clean:
	rm -rf build
