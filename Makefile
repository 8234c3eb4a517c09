VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NAMES := $(basename $(notdir $(CONFIGS)))
REPORTS := $(NAMES:%=build/signoff/%/report.json)

# Python caches are left out, since the tests write them after a build and would renew every run.
SOURCES := $(shell find pismo -name __pycache__ -prune -o -type f -print)
FLOORPLANS := $(wildcard blocks/*/floorplan.toml)
INPUTS := $(SOURCES) $(shell find cells benches blocks signoff tests/faults -name __pycache__ -prune -o -type f -print)

.PHONY: all build signoff test check rules wiring-agreement route-report routes pictures wiring pending characterise ci-forms clean

# A failed run leaves no report, so the next make runs it again.
.DELETE_ON_ERROR:

all: signoff

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --editable ".[test]"
	touch $(PYTHON)

build: build/built

build/built: $(PYTHON) $(SOURCES) $(FLOORPLANS)
	$(PYTHON) -m pismo build --out build
	touch $@

# SIGN-OFF
# Each configuration runs whole, once for each change of its inputs. OPEN exits 0, and its open rows are
# printed from signoff/pending.

signoff: $(REPORTS)
	@$(MAKE) --no-print-directory pending

build/signoff/%/report.json: signoff/%.toml build/built $(INPUTS)
	@echo "== signoff run $<"
	signoff run $<
	@test -f $@ || { echo "make: signoff run $< wrote no $@" >&2; exit 1; }

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

check: test rules signoff wiring-agreement route-report

# OWN LAYOUT MEASUREMENTS
# LU.b, wide-metal spacing and the guard rings on every built cell, beside the kit's deck.
rules: build/built
	$(PYTHON) -m pismo.rules build/gds/*.gds

# WIRING AGREEMENT
# Our sum of each netlist that the sign-off run has just extracted must equal that run's wiring figure.
wiring-agreement: build/signoff/primitives/report.json
	$(PYTHON) -m pismo.measure.wiring --against build/signoff/primitives

# ROUTE REPORT
# Each routed net of the test block, with the pair's coupling from the netlist that the sign-off run extracted.
route-report: build/signoff/primitives/report.json
	@mkdir -p build/route
	$(PYTHON) -m pismo.measure.routes build/floorplan/routed_pair_load.json \
		build/signoff/primitives/netlists/routed_pair_load.spice > build/route/routed_pair_load.md
	@cat build/route/routed_pair_load.md

routes: route-report
	cp build/route/routed_pair_load.md doc/routes/routed_pair_load.md

pictures: build/built
	$(PYTHON) -m pismo.picture --all build/gds doc/cells

# The netlists exist only after the sign-off run, so the shell expands their names, not make.
wiring: build/signoff/primitives/report.json
	$(PYTHON) -m pismo.measure.wiring build/signoff/primitives/netlists/*.spice > doc/cells/wiring.md.new
	mv doc/cells/wiring.md.new doc/cells/wiring.md

# CHARACTERISATION
# The micromixer's benches in their long form, outside CI. The run moves to build/characterise/, so
# that make never takes its report for the CI form's.
characterise: build/built
	@echo "== signoff run signoff/micromixer.toml -D form=long"
	signoff run signoff/micromixer.toml -D form=long
	rm -rf build/characterise/micromixer
	mkdir -p build/characterise
	mv build/signoff/micromixer build/characterise/micromixer

# Each figure of the CI form's last run beside the long form's.
ci-forms:
	python3 studies/ci-forms/compare.py build/signoff/micromixer/spec/values.csv \
		build/characterise/micromixer/spec/values.csv --short-name "the CI form's run in build/signoff" \
		--long-name "the long form's run in build/characterise" > doc/studies/ci-forms/figures.md.new
	mv doc/studies/ci-forms/figures.md.new doc/studies/ci-forms/figures.md

clean:
	rm -rf build
