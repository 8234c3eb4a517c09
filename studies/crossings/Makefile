ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
CONFIG := studies/crossings/micromixer.toml
BUILD := $(ROOT)/build/studies/crossings
INPUTS := $(ROOT)/$(CONFIG) $(ROOT)/signoff/micromixer.toml $(ROOT)/blocks/micromixer/micromixer.spice \
	$(wildcard $(ROOT)/benches/micromixer/*) $(wildcard $(ROOT)/pismo/measure/*.py)
CORNERS := $(shell sed -n 's/^name = "\(cross_[a-z0-9_]*\)"$$/\1/p' $(ROOT)/$(CONFIG))
# Longest first, since make starts the benches in this order.
BENCHES := wakeup startup twotone powerdown sparam

export OMP_NUM_THREADS := 1

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all $(BENCHES)

all: $(BENCHES)

$(foreach bench,$(BENCHES),$(eval $(bench): $(CORNERS:%=$(BUILD)/%.$(bench).txt)))

# ONE BENCH AT A TIME
# Each corner of a bench waits for the one before it, so that make -j3 runs three benches at once and
# never the same bench twice.
EARLIER := $(filter-out $(lastword $(CORNERS)),$(CORNERS))
LATER := $(filter-out $(firstword $(CORNERS)),$(CORNERS))
PAIRS := $(join $(LATER),$(addprefix :,$(EARLIER)))
$(foreach bench,$(BENCHES),$(foreach pair,$(PAIRS),\
	$(eval $(BUILD)/$(word 1,$(subst :, ,$(pair))).$(bench).txt: | $(BUILD)/$(word 2,$(subst :, ,$(pair))).$(bench).txt)))

# RUNS
# signoff sim exits 1 on a missed row as well as on a failed run. A missed row is a result of the
# study, so its output is kept, while a run that measured nothing leaves only the .new file.
$(BUILD)/%.txt: $(INPUTS) | $(BUILD)
	cd $(ROOT) && { signoff sim $(CONFIG) $(subst .,,$(suffix $*)) --corner $(basename $*) --schematic -D form=long \
		--samples 0 -j 1 --out $(BUILD)/$* > $@.new; status=$$?; } && \
	! grep -q ', not measured' $@.new && \
	{ test $$status -eq 0 || grep -q '^row [a-z0-9_]*, missed' $@.new; }
	mv $@.new $@
	cat $@

$(BUILD):
	mkdir -p $@
