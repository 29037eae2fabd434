# acscl: `make` builds and checks every cell and writes the reports; `make test` runs the suite;
# `make unmet` lists the rows of brief.toml not yet built or met (from the last run's measurements).
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
RUN    := PYTHONPATH=$(CURDIR) $(PY) -m acscl
CELL   ?=

.PHONY: unmet release block all test check netlist layout drc extract lvs sim list clean compare devices stscl-report size bench-size views kitxor
all: $(VENV)/.ok
	$(RUN) all

$(VENV)/.ok: requirements.txt
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/.ok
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

block: $(VENV)/.ok
	$(RUN) block

size: $(VENV)/.ok
	@test -n "$(CELL)" || (echo "usage: make size CELL=<name>|all [SIZE_ARGS='--budget 16 --seed 1 --write']"; exit 2)
	$(RUN) size $(CELL) $(SIZE_ARGS)

bench-size: $(VENV)/.ok
	$(RUN) bench-size $(CELL) $(SIZE_ARGS)

views: $(VENV)/.ok
	$(RUN) views

.PHONY: liberty bench-char
liberty: $(VENV)/.ok
	$(RUN) liberty

bench-char: $(VENV)/.ok
	$(RUN) bench-char

kitxor: $(VENV)/.ok
	$(RUN) kitxor
