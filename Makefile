VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build signoff test check rules wiring-agreement pictures wiring pending clean

all: signoff

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --editable ".[test]"
	touch $(PYTHON)

build: $(PYTHON)
	$(PYTHON) -m pismo build --out build

# SIGN-OFF
# Each configuration runs whole. OPEN exits 0, and its open rows are printed from signoff/pending.

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

check: test rules wiring-agreement

# OWN LAYOUT MEASUREMENTS
# LU.b, wide-metal spacing and the guard rings on every built cell, beside the kit's deck.
rules: build
	$(PYTHON) -m pismo.rules build/gds/*.gds

# WIRING AGREEMENT
# Our sum of each netlist that the sign-off run has just extracted must equal that run's wiring figure.
wiring-agreement: signoff
	$(PYTHON) -m pismo.measure.wiring --against build/signoff/primitives

pictures: build
	$(PYTHON) -m pismo.picture --all build/gds doc/cells

# The netlists exist only after the sign-off run, so the shell expands their names, not make.
wiring: signoff
	$(PYTHON) -m pismo.measure.wiring build/signoff/primitives/netlists/*.spice > doc/cells/wiring.md.new
	mv doc/cells/wiring.md.new doc/cells/wiring.md

clean:
	rm -rf build
