PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin

CELLS := $(shell $(PYTHON) -c "import sys; sys.path.insert(0, '.'); from nukta_pump.library import CELLS; print(' '.join(CELLS))" 2>/dev/null)

.PHONY: all venv gds rules test clean

all: venv gds

venv: $(BIN)/python

$(BIN)/python: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

gds: venv
	$(BIN)/python -m nukta_pump.build --out build

rules: gds
	@for cell in $(CELLS); do $(BIN)/python rules/guard_ring.py build/gds/$$cell.gds --allow-empty || exit 1; done

test: venv
	$(BIN)/python -m pytest -q

clean:
	rm -rf build
