# ----------------------------------------------------------------------------
# Makefile  build, wake-up run and tests of the modulator macro
# ----------------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic wakeup plots test pytest signoff pending clean

all: wakeup

include mk/logic.mk
include mk/layout.mk

logic: wake_seq

# wake-up at tt
wakeup: logic
	$(SIGNOFF) sim signoff/ashdelta.toml wakeup --corner tt

# datasheet figure from the last wake-up run at tt
WAKEUP_TT := build/signoff/ashdelta.sim.wakeup/spec/wakeup/tt/wakeup.dat

plots:
	$(PYTHON) -m ashdelta.plots $(WAKEUP_TT) doc/wakeup_tt.png "tt, 3.3 V, 27 C (schematic)"

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic extracted
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build spec
