# ----------------------------------------------------------------------------
# Makefile  build, wake-up run and tests of the modulator macro
# ----------------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic wakeup plots sndr model-plots model-table results test pytest signoff pending clean crossings crossings-blocks crossings-wakeup short-pd

all: wakeup

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk

logic: wake_seq

# wake-up at tt
wakeup: logic extracted
	$(SIGNOFF) sim signoff/ashdelta.toml wakeup --corner tt

# datasheet figure from the last wake-up run at tt
WAKEUP_TT := build/signoff/ashdelta.sim.wakeup/spec/wakeup/tt/wakeup.dat

plots:
	$(PYTHON) -m ashdelta.plots $(WAKEUP_TT) doc/wakeup_tt.png "tt, 3.3 V, 27 C (extracted int1, rest schematic)"

# model SNDR at tt, and the datasheet's SNDR and spectrum figures from the
# block parameters that the sndr bench of the last CI run saved
sndr: extracted
	$(SIGNOFF) sim signoff/ashdelta.toml sndr --corner tt

SNDR_TT := build/signoff/ashdelta/spec/sndr/tt/parameters.npz

model-plots:
	$(PYTHON) -m ashdelta.model_plots $(SNDR_TT) doc/sndr_level.png doc/spectrum.png "tt block parameters"

# datasheet and README tables from the same run
RUN ?= the last CI run
model-table:
	$(PYTHON) -m ashdelta.model_table $(dir $(SNDR_TT)).. doc/model_parameters.rst "$(RUN)"

results:
	$(PYTHON) -m ashdelta.results_table build/signoff/ashdelta/spec/values.csv doc/results.rst README.md "$(RUN)"

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run at once, each under its own time budget in minutes,
# and each log is printed whole when all have ended. The macro's three wakeup
# corners leave most cores free for the others.
BUDGET_ashdelta := 90
BUDGET_int1     := 30
BUDGET_DEFAULT  := 30
budget = $(or $(BUDGET_$(basename $(notdir $(1)))),$(BUDGET_DEFAULT))

signoff: logic extracted
	@mkdir -p build/logs
	@$(foreach config,$(CONFIGS),\
	    ( timeout $(call budget,$(config))m $(SIGNOFF) run $(config) > build/logs/$(notdir $(config)).log 2>&1; \
	      echo $$? > build/logs/$(notdir $(config)).status ) & ) wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config); \
	    echo "---- signoff run $$config ----"; cat build/logs/$$name.log; \
	    code=$$(cat build/logs/$$name.status); \
	    if [ "$$code" = 124 ]; then echo "$$config: stopped at its time budget"; fi; \
	    [ "$$code" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# crossings, outside CI
# ----------------------------------------------------------------------------
# One signoff run a bench and crossing, each in its own folder, so that a run
# that fails or is stopped leaves the others. The wake-up takes 35,500 to
# 39,800 accepted time points (18 to 22 minutes of CPU on a loaded machine) a
# crossing, and runs twice more at tt to compare 100 ohm and 1 kohm reference
# sources.
CROSSING_CONFIG  := crossings/ashdelta_crossings.toml
CROSSINGS        := slow_cold_3v6 slow_hot fast_hot_3v0 slow_bcs fast_wcs fs_cold_3v6 fast_cold_3v6
CROSSING_BENCHES := ota1 ota2 ota2_range startup cmfb1 cmfb2 settle lsup comparator powerdown clkgen vcm_buffer
BLOCK_RUNS       := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b)/$(c).log))
WAKEUP_RUNS      := $(foreach c,$(CROSSINGS),build/crossings/wakeup/$(c).log)
REFERENCE_RUNS   := build/crossings/wakeup/tt.log build/crossings/wakeup/tt_ref_1k.log
CROSSING_TABLE    = $(PYTHON) -m ashdelta.crossings build/crossings doc/crossings.rst "make $@"

crossings: $(BLOCK_RUNS) $(WAKEUP_RUNS) $(REFERENCE_RUNS)
	$(CROSSING_TABLE)

crossings-blocks: $(BLOCK_RUNS)
	$(CROSSING_TABLE)

crossings-wakeup: $(WAKEUP_RUNS) $(REFERENCE_RUNS)
	$(CROSSING_TABLE)

# A failed run still leaves its log, with the exit status on its last line.
.SECONDEXPANSION:
build/crossings/%.log: $(CROSSING_CONFIG) $(wildcard cells/*.spice) benches/$$(firstword $$(subst /, ,$$*)).spice | logic extracted
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	    --samples 0 --out build/crossings/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	@mv $@.part $@

# reference sources through 1 kohm, at tt
build/crossings/wakeup/tt_ref_1k.log: $(CROSSING_CONFIG) $(wildcard cells/*.spice) benches/wakeup.spice | logic extracted
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSING_CONFIG) wakeup --corner tt --at ref_resistance=1000 \
	    --samples 0 --out build/crossings/wakeup/tt_ref_1k > $@.part 2>&1; echo "exit status $$?" >> $@.part
	@mv $@.part $@

# ----------------------------------------------------------------------------
# short power-down, outside CI
# ----------------------------------------------------------------------------
# PD asserted for about 1 us during conversion at tt, about 21 minutes of CPU.
# The page is written from the log even when the run failed, and says so.
SHORT_PD_LOG := build/short_pd/tt.log

short-pd: logic extracted
	@mkdir -p $(dir $(SHORT_PD_LOG))
	$(SIGNOFF) sim $(CROSSING_CONFIG) short_pd --corner tt --samples 0 --out build/short_pd/tt \
	    > $(SHORT_PD_LOG) 2>&1; echo "exit status $$?" >> $(SHORT_PD_LOG)
	$(PYTHON) -m ashdelta.short_pd_doc $(SHORT_PD_LOG) doc/short_powerdown.rst "make short-pd"

clean:
	rm -rf build spec
