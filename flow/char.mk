# flow/char.mk -- characterisation, datasheets and the speed benchmark (included by the Makefile).
#   make char CELL=<cell>        t_DQ sweep, power, input load, patterns of the C and R+C extracted
#                                netlists at tt and ss -> build/char/<cell>/{c,rc}/char_<corner>.txt
#   make char-kit                the same bench on the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1
#                                (their libs.ref SPICE) -> build/char/<kit cell>/kit/
#   make datasheet-src CELL=<cell>   (char and the kit's dfrbp_1 where not yet run), then
#                                lib/<cell>/datasheet.txt and figures.txt
#                                (the committed source and figures table)
#   make datasheet CELL=<cell>   build/<cell>/datasheet.pdf from the committed lib/<cell>/datasheet.txt
#                                and a KLayout picture of build/<cell>/<cell>.gds
#   make meta CELL=<cell> [META_CORNERS="tt ss"] [META_J=2]   metastability bench (flow/bench_meta.tcl)
#                                on the R+C netlist, timing the lab's probe net (lab(probe): a
#                                synchroniser's first stage) or Q -> build/char/<cell>/meta/meta_<corner>.txt
#   make bench [CELL=<cell>]     wall time of the full datasheet characterisation of one cell (R+C
#                                netlist) at tt and ss on all cores; target under 120 s on 8 cores
# CHAR_CORNERS (default "tt ss"; ff works too), CHAR_J (processes, default: all cores).
CHAR_CORNERS ?= tt ss
CHAR_J ?= $(NPROC)
CHAR_DIR ?= $(BUILD)/char
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_LYP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
CHAR_KIT_CELLS ?= sg13g2_dfrbp_1 sg13g2_dfrbpq_1
BENCH_CELL = $(or $(CELL),ox_dfftg_1)
CHAR_CELL = tclsh flow/char_cell.tcl -corners "$(CHAR_CORNERS)" -j $(CHAR_J)
# our cells take their lab's stimulus tables (tests/cases/<lab>/); the kit's cells the default
CHAR_LAB = -lab $(notdir $(call labdir,$(1)))
# our other cells drawn beside this one in its datasheet (lab(peers) in its lab.tcl)
DS_PEERS = $(shell sed -n 's/^set lab(peers) *{\(.*\)}.*/\1/p' $(call labdir,$(CELL))/lab.tcl 2>/dev/null)

.PHONY: char char-kit datasheet datasheet-src char-need meta
META_CORNERS ?= tt ss
META_J ?= 2
cell_q = $(shell tclsh flow/views_cells.tcl $(1) $(CELL))

# the extracted netlists (and layout) of one cell, made when missing
char-need:
	@test -n "$(CELL)" || { echo "ERROR: char: set CELL=<cell>"; exit 1; }
	@test -s $(BUILD)/$(CELL)/$(CELL)_rc.spice -a -s $(BUILD)/$(CELL)/$(CELL)_c.spice -a -s $(BUILD)/$(CELL)/$(CELL).gds \
	  || $(STEP) -steps 'layout extract'

char: char-need
	@for ex in c rc; do \
	  $(CHAR_CELL) -latency $(call cell_q,latency) -netlist $(BUILD)/$(CELL)/$(CELL)_$$ex.spice -cell $(CELL) -out $(CHAR_DIR)/$(CELL)/$$ex $(call CHAR_LAB,$(CELL)) || exit 1; \
	done
	@$(if $(call cell_q,probe),$(MAKE) -s char-stage1 CELL=$(CELL),true)

# a cell with a probe net (a synchroniser): the t_DQ sweep timing the first stage's output
char-stage1: char-need
	@set -o pipefail; for c in $(CHAR_CORNERS); do \
	  tclsh flow/char_sweep.tcl -netlist $(BUILD)/$(CELL)/$(CELL)_rc.spice -cell $(CELL) -corner $$c -j $(CHAR_J) \
	    -probe $(call cell_q,probe) $(call CHAR_LAB,$(CELL)) -out $(CHAR_DIR)/$(CELL)/rc_stage1 | grep -E '^RESULT (clk_q|setup10|hold)_ps' || exit 1; \
	done

meta: char-need
	@tclsh flow/bench_meta.tcl -netlist $(BUILD)/$(CELL)/$(CELL)_rc.spice -cell $(CELL) -corners "$(META_CORNERS)" \
	   -j $(META_J) $(if $(call cell_q,probe),-probe $(call cell_q,probe)) -out $(CHAR_DIR)/$(CELL)/meta

char-kit:
	@for k in $(CHAR_KIT_CELLS); do \
	  $(CHAR_CELL) -netlist $(KIT_SPICE) -cell $$k -out $(CHAR_DIR)/$$k/kit || exit 1; \
	done

# results are made when missing (make char / char-kit always re-run them).  The kit's dfrbp_1 is
# set beside a cell on the cell's own bench: a lab with its own stimulus tables (other than lab 1's)
# gets its own copy of the kit's results, in <CHAR_DIR>/sg13g2_dfrbp_1/kit_<lab>.
# (a cell with a probe net also needs make char-stage1, and make meta for its metastability rows;
#  the kit's dfrbp_1 is not run again where a committed figures.txt holds the same bench's figures:
#  a cell of the same stimulus tables, see flow/datasheet.tcl)
cell_lab = $(notdir $(call labdir,$(1)))
KIT_LAB = $(if $(filter-out 1_dfftg,$(call cell_lab,$(CELL))),$(if $(wildcard tests/cases/$(call cell_lab,$(CELL))/char_sweep.txt),$(call cell_lab,$(CELL))))
KIT_DIR = $(CHAR_DIR)/sg13g2_dfrbp_1/kit$(if $(KIT_LAB),_$(KIT_LAB))
# committed figures of the kit on the same bench: a lab-1-tables cell (no own tables) finds lab 1's
KIT_FIGS = $(if $(KIT_LAB),,$(LIB)/*/figures.txt)
datasheet-src: char-need
	@for ex in c rc; do test -s $(CHAR_DIR)/$(CELL)/$$ex/char_ss.txt || \
	  $(CHAR_CELL) -latency $(call cell_q,latency) -netlist $(BUILD)/$(CELL)/$(CELL)_$$ex.spice -cell $(CELL) -out $(CHAR_DIR)/$(CELL)/$$ex $(call CHAR_LAB,$(CELL)) || exit 1; done
	@$(if $(call cell_q,probe),test -s $(CHAR_DIR)/$(CELL)/rc_stage1/sweep_ss.txt || $(MAKE) -s char-stage1 CELL=$(CELL),true)
	@$(foreach p,$(DS_PEERS),$(MAKE) -s char-need CELL=$(p) && { test -s $(CHAR_DIR)/$(p)/rc/char_ss.txt || \
	  $(CHAR_CELL) -netlist $(BUILD)/$(p)/$(p)_rc.spice -cell $(p) -out $(CHAR_DIR)/$(p)/rc $(call CHAR_LAB,$(p)); } || exit 1;) true
	@test -s $(KIT_DIR)/char_ss.txt || $(if $(KIT_FIGS),grep -qs "kit's sg13g2_dfrbp_1 " $(KIT_FIGS) ||) \
	  $(CHAR_CELL) -netlist $(KIT_SPICE) -cell sg13g2_dfrbp_1 $(if $(KIT_LAB),-lab $(KIT_LAB)) -out $(KIT_DIR)
	@tclsh flow/datasheet.tcl src -cell $(CELL) -char $(CHAR_DIR) -build $(BUILD)/$(CELL) -out $(LIB)/$(CELL) \
	   -lab $(call labdir,$(CELL)) -kitdir $(KIT_DIR)

datasheet: char-need
	@klayout -zz -r flow/layout_picture.py -rd gds=$(BUILD)/$(CELL)/$(CELL).gds -rd lyp=$(KIT_LYP) \
	   -rd w=900 -rd h=340 -rd out=$(BUILD)/$(CELL)/layout.ppm >/dev/null
	@tclsh flow/datasheet.tcl pdf -src $(LIB)/$(CELL)/datasheet.txt -picture $(BUILD)/$(CELL)/layout.ppm \
	   -out $(BUILD)/$(CELL)/datasheet.pdf

bench:: tools
	@$(MAKE) -s char-need CELL=$(BENCH_CELL)
	@echo "== bench: full datasheet characterisation of $(BENCH_CELL) (R+C) at tt and ss, $(CHAR_J) processes"
	@mkdir -p $(CHAR_DIR); l0=$$(cut -d' ' -f1 /proc/loadavg); s=$$(date +%s.%N); \
	 tclsh flow/char_cell.tcl -corners "tt ss" -j $(CHAR_J) \
	   -netlist $(BUILD)/$(BENCH_CELL)/$(BENCH_CELL)_rc.spice -cell $(BENCH_CELL) -out $(CHAR_DIR)/bench/$(BENCH_CELL) \
	   > $(CHAR_DIR)/bench.log 2>&1 || { cat $(CHAR_DIR)/bench.log; exit 1; }; \
	 e=$$(date +%s.%N); l1=$$(cut -d' ' -f1 /proc/loadavg); times > $(CHAR_DIR)/bench-times.txt; cpu=$$(tail -1 $(CHAR_DIR)/bench-times.txt); \
	 grep -A20 '^== ' $(CHAR_DIR)/bench.log | grep -E '^(==|figure|clk_q_ps|dq_min_ps|setup_ps|hold_ps|points)'; \
	 echo "$$cpu" | awk -v s=$$s -v e=$$e -v l0=$$l0 -v l1=$$l1 -v j=$(CHAR_J) -v n=$(NPROC) '{ \
	   split($$1, u, /[ms]/); split($$2, y, /[ms]/); c = u[1]*60 + u[2] + y[1]*60 + y[2]; \
	   printf "BENCH char $(BENCH_CELL) tt+ss: %.1f s wall, %.0f CPU s, %d processes (%d cores, load average %s -> %s); target < 120 s on 8 quiet cores\n", e-s, c, j, n, l0, l1 }'

# Skew-absorption comparison (flow/skew_fig.tcl; the paper's Figs. 19.5.4-19.5.6 for our cells):
#   make skew    t_DQ sweeps at SKEW_CORNERS of SKEW_CELLS (R+C extracted; kit cells from the kit's
#                SPICE), all on lab SKEW_LAB's stimulus tables, where not yet run (SKEW_DIR), then
#                $(SKEW_OUT) (committed source: table and plot data) and build/skew.pdf
# SKEW_QUICK=1 uses the -quick sweep (4 ps steps).
SKEW_LAB ?= 4_stffse
SKEW_CELLS ?= ox_stffse_1 ox_stffse_2 ox_stffd_1 ox_dfftg_1 ox_sdff_1 sg13g2_dfrbp_1
SKEW_CORNERS ?= tt ss
SKEW_QUICK ?= 0
SKEW_DIR ?= $(BUILD)/char_skew
SKEW_OUT ?= $(LIB)/skew_stffse.txt
SKEW_NOTE ?= Sensitivity: on the C-only extraction (no wire resistance) ox_stffse_1 absorbs 8.25 ps at tt and 12.5 ps at ss, ox_stffse_2 7.0 and 14.5 ps (lib/ox_stffse_*/figures.txt): there D falling fails first (about -292 ps at tt, S_b already discharging), cutting the flat D-rising curve off; on R+C the CKD window closes later than that. With the delay inverters at L 0.40 um (R+C, tt, quick) the absorbed skew is 0: the sizing sits near a narrow optimum.
.PHONY: skew
skew:
	@set -e; subs=""; for c in $(SKEW_CELLS); do \
	  case $$c in sg13g2_*) net=$(KIT_SPICE); sub=kit;; \
	    *) net=$(BUILD)/$$c/$${c}_rc.spice; sub=rc; test -s $$net || $(MAKE) -s char-need CELL=$$c;; esac; \
	  for k in $(SKEW_CORNERS); do test -s $(SKEW_DIR)/$$c/$$sub/tdq_$$k.txt || \
	    tclsh flow/char_sweep.tcl -netlist $$net -cell $$c -corner $$k -out $(SKEW_DIR)/$$c/$$sub -lab $(SKEW_LAB) \
	      -quick $(SKEW_QUICK) -j $(CHAR_J) | grep -E '^RESULT (clk_q|dq_min|absorbed)'; done; \
	  subs="$$subs $$c/$$sub"; done; \
	 tclsh flow/skew_fig.tcl -char $(SKEW_DIR) -cells "$$subs" -corners "$(SKEW_CORNERS)" -out $(SKEW_OUT) \
	   -title "Skew absorption: lab $(SKEW_LAB) and the other flops" \
	   -note "$(SKEW_NOTE)" -bench "Every cell on the same bench: METHOD.md fixture, t_DQ sweep window of tests/cases/$(SKEW_LAB)/char_sweep.txt$(if $(filter 1,$(SKEW_QUICK)), (quick steps: 4 ps)), R+C extracted netlists (kit cell: its SPICE), clock edge of each cell's lab." && \
	 tclsh flow/datasheet.tcl fig -src $(SKEW_OUT) -out $(BUILD)/skew.pdf
