PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin

.PHONY: all venv gds rules time-mim test clean

all: venv
	$(BIN)/python -m nukta_pump.build --out build

venv: $(BIN)/python

$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# gds and rules take the python on PATH, so that signoff's fault copies can call them
gds:
	$(PYTHON) -m nukta_pump.build --out build

rules:
	@status=0; for gds in build/gds/*.gds; do \
	  echo "$$gds"; $(PYTHON) rules/guard_ring.py $$gds --allow-empty || status=1; \
	done; exit $$status

# extraction time of a 2 nF array, full via3 against a band of two rows, on two cores
time-mim:
	$(PYTHON) -m nukta_pump.build --out build mim_u100_r10_c10 mim_u100_r10_c10_band
	for cell in mim_u100_r10_c10 mim_u100_r10_c10_band; do \
	  /usr/bin/time -f "$$cell: %e s, %M kB" taskset -c 0,1 signoff extract signoff/timing/mim_extract.toml $$cell; \
	done

# three trials of the sizing study, no sizes written
.PHONY: study-ci
study-ci:
	$(PYTHON) -m nukta_pump.sizing.study --trials 3 --seed 1 --out build/sizing/ci

test: venv
	$(BIN)/python -m pytest -q

clean:
	rm -rf build
