ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
PYTHON ?= python3
JOBS ?= $(shell nproc)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all

# VLO AGAINST THE QUAD
# Q1's base swept with VLO at its running level and 0.45 V under it, at every corner.
all:
	cd $(ROOT) && $(PYTHON) studies/wake-level/wake_level.py --jobs $(JOBS) --table doc/studies/wake-level/quad-vce.md
