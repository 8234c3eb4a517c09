ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
PYTHON ?= $(ROOT)/.venv/bin/python
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all grid ideal npn13g2 slope operating-point normal bias_half signal_half window

all: grid slope operating-point window

# MODEL AGAINST NGSPICE
# The ideal grid fails when a point away from the null is more than 0.5 dB from the model.
grid: ideal npn13g2

ideal npn13g2:
	cd $(ROOT) && $(PYTHON) studies/iip3/grid.py --out build/studies/iip3/$@ --device $@ --jobs $(JOBS) \
		--table doc/studies/iip3/grid-$@.md > /dev/null

slope:
	cd $(ROOT) && $(PYTHON) studies/iip3/grid.py --out build/studies/iip3/slope --slope --jobs $(JOBS) \
		--table doc/studies/iip3/slope.md

# OPERATING POINT
# The chosen loop and both versions of the fault translinear_half_area, at every corner and supply.
operating-point: normal bias_half signal_half

normal bias_half signal_half:
	cd $(ROOT) && $(PYTHON) studies/iip3/operating_point.py --out build/studies/iip3/operating-point --loop $@ \
		--jobs $(JOBS) --table doc/studies/iip3/operating-point-$@.md > /dev/null

# S11 WINDOW
# The RC model of the port, for the Rin window and the largest load on node A.
window:
	cd $(ROOT) && $(PYTHON) studies/iip3/window.py --table doc/studies/iip3/s11-window.md
