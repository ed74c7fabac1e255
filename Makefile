PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin

.PHONY: all venv gds rules test clean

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

test: venv
	$(BIN)/python -m pytest -q

clean:
	rm -rf build
