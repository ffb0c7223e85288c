# flow/grade.mk -- the grader (flow/grade.tcl), included by the Makefile.
#   make grade LAB=<n> STUDENT=<dir> [CELL=<cell>] [OUT=<dir>]   writes <OUT>/grade.txt
#   make reference [LAB=<n>]      regenerate labs/<lab>/reference.txt and each reference's lib/<cell>/grade.txt
#                                 (also part of `make`)
#   make bench                    time grading the lab-1 reference end to end on 2 cores (< 90 s)
# Labs with a pass band (lab(band) in lab.tcl) have a committed reference.txt.
GRADE_LABDIRS := $(patsubst %/lab.tcl,%,$(shell grep -l '^set lab(band)' labs/*/lab.tcl 2>/dev/null))
GRADE_REFS    := $(addsuffix /reference.txt,$(GRADE_LABDIRS))
OUT ?=
STUDENT ?=

.PHONY: grade reference
# the staff cells each lab grades (lab(cells)): each gets its grade, lib/<cell>/grade.txt
grade_cells = $(shell sed -n 's/^set lab(cells) *{\(.*\)}.*/\1/p' $(1)/lab.tcl)
GRADE_LIBS := $(foreach d,$(GRADE_LABDIRS),$(foreach c,$(call grade_cells,$(d)),$(LIB)/$(c)/grade.txt))
all: $(GRADE_REFS) $(GRADE_LIBS)

# reference.txt and the lab's lib/<cell>/grade.txt come from one run (the references graded
# against the reference.txt they give), run again where the lab's grades are not in build/ (a
# fresh clone); a missing grade.txt alone is written from the last grades
define grade_ref_rule
$(1)/reference.txt: $(1)/lab.tcl $(wildcard $(1)/*.sch $(1)/*.tcl) $(wildcard flow/*.tcl) $(if $(wildcard $(BUILD)/grade/reference_$(notdir $(1))/*/grade.txt),,FORCE) | tools
	@echo "== reference figures and grades $(notdir $(1))"
	@tclsh flow/grade_ref.tcl -lab $(notdir $(1)) -out $$@ -lib $(LIB)
$(foreach c,$(call grade_cells,$(1)),$(LIB)/$(c)/grade.txt): | $(1)/reference.txt
	@tclsh flow/grade_ref.tcl -lab $(notdir $(1)) -out $(1)/reference.txt -grades $(BUILD)/grade/reference_$(notdir $(1)) -lib $(LIB)
endef
$(foreach d,$(GRADE_LABDIRS),$(eval $(call grade_ref_rule,$(d))))

grade: tools
	@if [ -z "$(LAB)" ] || [ -z "$(STUDENT)" ]; then \
	   echo "ERROR: grade: usage: make grade LAB=<n> STUDENT=<dir> [CELL=<cell>] [OUT=<dir>]" >&2; exit 2; fi
	@tclsh flow/grade.tcl -lab $(LAB) -student $(STUDENT) $(if $(CELL),-cell $(CELL)) $(if $(OUT),-out $(OUT)) -j 2

reference: tools
	@$(foreach d,$(if $(LAB),$(wildcard labs/$(LAB)_*),$(GRADE_LABDIRS)),tclsh flow/grade_ref.tcl -lab $(notdir $(d)) -out $(d)/reference.txt -lib $(LIB) &&) true

# double-colon: other job families may add their own benchmark recipes to `make bench`
bench:: tools
	@echo "== bench: grading the lab-1 reference ox_dfftg_1 end to end on 2 cores (target < 90 s)"
	@mkdir -p $(BUILD)/grade; t0=$$(date +%s.%N); taskset -c 0,1 tclsh flow/grade.tcl -lab 1 -student labs/1_dfftg -cell ox_dfftg_1 \
	   -out $(BUILD)/grade/bench -j 2 >$(BUILD)/grade-bench.log 2>&1 || { cat $(BUILD)/grade-bench.log; exit 1; }; \
	 t=$$(printf "%.1f" $$(echo "$$(date +%s.%N) - $$t0" | bc)); grep '^grade: ' $(BUILD)/grade-bench.log; grep '^SCORE' $(BUILD)/grade/bench/grade.txt; \
	 echo "bench grade lab-1 ox_dfftg_1: $$t s wall on cores 0,1 (target 90 s)"; \
	 awk -v t=$$t 'BEGIN { exit !(t < 90) }' || { echo "FAIL: over 90 s"; exit 1; }
