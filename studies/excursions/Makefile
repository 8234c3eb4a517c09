ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
PYTHON ?= $(ROOT)/.venv/bin/python
RUNS ?= $(ROOT)/build/signoff/micromixer/spec
FILES := $(wildcard $(RUNS)/wakeup*/*/wakeup.txt)

.PHONY: all

# NODES PAST THE RAILS
# The wake-up and abort runs of the last signoff run, worst over the runs.
all:
	@test -n "$(FILES)" || { echo "make: no wakeup.txt under $(RUNS)/wakeup*/" >&2; exit 1; }
	cd $(ROOT) && $(PYTHON) studies/excursions/nodes.py $(FILES) --table doc/studies/excursions/nodes.md
