# oxbow-flop-labs -- flip-flop layout labs on IHP SG13G2.
#   make            build and sign off every reference cell, write lib/<cell>/signoff.txt
#   make test       the test suite (ends with "N passed, N failed")
#   make signoff CELL=<cell> [LAYOUT=<script.tcl>]   one cell (build/<cell>/)
#   make drc|lvs|extract|function|abut CELL=<cell>   one sign-off step of one cell
# Every recipe uses the kit under $(PDK_ROOT) with PDK=ihp-sg13g2, whatever the login shell set.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash

# Cells are found from the labs' schematics: labs/<n>_<name>/<cell>.sch
SCHS  := $(wildcard labs/*/ox_*.sch)
CELLS := $(basename $(notdir $(SCHS)))
labdir = $(patsubst %/,%,$(dir $(filter %/$(1).sch,$(SCHS))))
BUILD ?= build
LIB   ?= lib
NPROC := $(shell nproc 2>/dev/null || echo 2)
LAYOUT ?=

.PHONY: all tools signoff test drc lvs extract function abut clean
all: tools $(foreach c,$(CELLS),$(LIB)/$(c)/signoff.txt)

tools:
	@tclsh flow/tools.tcl

# full sign-off of one cell into build/<cell>/, then its committed report; run again where the
# build is missing (a fresh clone has the reports, as new as their sources, but no build/)
.PHONY: FORCE
FORCE:
.SECONDEXPANSION:
$(LIB)/%/signoff.txt: labs/*/%.sch $(wildcard labs/*/*.tcl) $(wildcard flow/*.tcl) $$(if $$(wildcard $(BUILD)/$$*/$$*.gds),,FORCE) | tools
	@echo "== sign-off $*"
	@tclsh flow/signoff.tcl -cell $* -sch $(call labdir,$*)/$*.sch \
	   -layout $(or $(LAYOUT),$(call labdir,$*)/$*.tcl) -out $(BUILD)/$* \
	 && tclsh flow/report.tcl $* $(BUILD)/$* $@ && cat $@

signoff: $(LIB)/$(CELL)/signoff.txt

# single steps on an already built cell (layout step included where needed)
STEP = tclsh flow/signoff.tcl -cell $(CELL) -sch $(call labdir,$(CELL))/$(CELL).sch \
	 -layout $(or $(LAYOUT),$(call labdir,$(CELL))/$(CELL).tcl) -out $(BUILD)/$(CELL)
drc:      ; @$(STEP) -steps 'layout drc_kit' && cat $(BUILD)/$(CELL)/results.txt
lvs:      ; @$(STEP) -steps 'cdl layout lvs_kit extract lvs_netgen' && cat $(BUILD)/$(CELL)/results.txt
extract:  ; @$(STEP) -steps 'layout extract' && cat $(BUILD)/$(CELL)/results.txt
function: ; @$(STEP) -steps 'cdl layout extract function' && cat $(BUILD)/$(CELL)/results.txt
abut:     ; @$(STEP) -steps 'layout abut' && cat $(BUILD)/$(CELL)/results.txt

# The suite signs off every reference cell (in parallel) into build/test/, then checks
# verdicts, damaged copies and bad input.
test: tools
	@tclsh tests/run.tcl -j $(NPROC)

# cells built from other cells (synchronisers from flops) come after them
$(BUILD)/deps.mk: $(wildcard labs/*/lab.tcl) flow/deps.tcl
	@mkdir -p $(BUILD) && tclsh flow/deps.tcl $(LIB) > $@
-include $(BUILD)/deps.mk

# more targets from fragments (flow/*.mk), one per job family
-include $(wildcard flow/*.mk)

clean:
	rm -rf $(BUILD)
