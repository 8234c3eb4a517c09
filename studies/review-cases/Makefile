HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILD := $(abspath $(HERE)../../build/studies/review-cases)
NGSPICE ?= ngspice

export PDK := ihp-sg13g2

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all case2 case3 case4

all: case2 case3 case4

case2: DECK = case2_headroom.cir
case3: DECK = case3_wakeup_vce.cir
case4: DECK = case4_powerdown_veb.cir

# A failed measure prints its name with no value, so an empty value stops the run.
case2 case3 case4: | $(BUILD)
	cd $(HERE) && $(NGSPICE) -b $(DECK) > $(BUILD)/$@.log 2> $(BUILD)/$@.err
	grep -E '^[a-z0-9_]+ = ' $(BUILD)/$@.log > $(BUILD)/$@.txt
	! grep -E ' = *$$' $(BUILD)/$@.txt
	cat $(BUILD)/$@.txt

$(BUILD):
	mkdir -p $@
