# acscl: `make` builds and checks every cell and writes the reports; `make test` runs the suite;
# `make unmet` lists the rows of brief.toml not yet built or met (from the last run's measurements).
PYTHON ?= python3
# Every external tool the library and its tests run (checked by `make tools`, listed in README.md).
TOOLS  := magic netgen ngspice klayout iverilog vvp openroad sta git
# str and bytes hashes fixed, so sets iterate the same way in every process and run.
export PYTHONHASHSEED := 0
VENV   := .venv
PY     := $(VENV)/bin/python
RUN    := PYTHONPATH=$(CURDIR) $(PY) -m acscl
CELL   ?=

.PHONY: tools unmet release block all test check netlist layout drc extract lvs sim list clean compare devices stscl-report mismatch size size-unit bench-size views kitxor
all: tools $(VENV)/.ok
	$(RUN) all

tools:
	@$(PYTHON) -c 'import sys; v = sys.version_info[:2]; sys.exit(0 if v == (3, 11) else "acscl: needs Python 3.11, $(PYTHON) is %d.%d" % v)'
	@missing=""; for t in $(TOOLS); do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	  test -z "$$missing" || { echo "acscl: not on PATH:$$missing"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "acscl: PDK_ROOT is not set (the folder holding sky130A)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "acscl: no sky130A under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@echo "acscl: Python 3.11, $(TOOLS) and sky130A found"

$(VENV)/.ok: requirements.txt
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

test: tools $(VENV)/.ok
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q tests

unmet: $(VENV)/.ok
	PYTHONPATH=$(CURDIR) $(PY) -m acscl.brief unmet

release: $(VENV)/.ok
	@test -n "$(VERSION)" || (echo "usage: make release VERSION=x.y.z"; exit 2)
	PYTHONPATH=$(CURDIR) $(PY) -m acscl.brief release $(VERSION)

check: $(VENV)/.ok
	@test -n "$(CELL)" || (echo "usage: make check CELL=<name>"; exit 2)
	$(RUN) check $(CELL)

netlist layout drc extract lvs sim: $(VENV)/.ok
	$(RUN) $@ $(CELL)

list: $(VENV)/.ok
	$(RUN) list

clean:
	rm -rf build

compare: $(VENV)/.ok
	$(RUN) compare

devices: $(VENV)/.ok
	$(RUN) devices

stscl-report: $(VENV)/.ok
	$(RUN) stscl-report

# STSCL cells under device mismatch (reports/stscl_mismatch.md); needs the cells built by `make`
mismatch: $(VENV)/.ok
	$(RUN) mismatch

block: $(VENV)/.ok
	$(RUN) block

size: $(VENV)/.ok
	@test -n "$(CELL)" || (echo "usage: make size CELL=<name>|all|stscl [SIZE_ARGS='--budget 16 --seed 1 --write']"; exit 2)
	$(RUN) size $(CELL) $(SIZE_ARGS)

# The STSCL unit (loads, tail, V_SW) for the whole library (reports/sizing/unit.md); --write keeps
# it only if every STSCL cell is clean with it and reports/stscl_mismatch meets the 3-sigma figure
size-unit: $(VENV)/.ok
	$(RUN) size-unit $(SIZE_ARGS)

bench-size: $(VENV)/.ok
	$(RUN) bench-size $(CELL) $(SIZE_ARGS)

views: $(VENV)/.ok
	$(RUN) views

.PHONY: liberty bench-char bench-flow
bench-flow: $(VENV)/.ok
	$(RUN) bench-flow

liberty: $(VENV)/.ok
	$(RUN) liberty

bench-char: $(VENV)/.ok
	$(RUN) bench-char

kitxor: $(VENV)/.ok
	$(RUN) kitxor
