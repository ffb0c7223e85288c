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

.PHONY: char char-kit datasheet datasheet-src char-need meta
META_CORNERS ?= tt ss
META_J ?= 2
cell_q = $(shell tclsh flow/views_cells.tcl $(1) $(CELL))

# the extracted netlists (and layout) of one cell, made when missing
char-need:
	@test -n "$(CELL)" || { echo "ERROR: char: set CELL=<cell>"; exit 1; }
	@test -s $(BUILD)/$(CELL)/$(CELL)_rc.spice -a -s $(BUILD)/$(CELL)/$(CELL)_c.spice -a -s $(BUILD)/$(CELL)/$(CELL).gds \
	  || $(STEP) -steps {layout extract}

char: char-need
	@for ex in c rc; do \
	  $(CHAR_CELL) -latency $(call cell_q,latency) -netlist $(BUILD)/$(CELL)/$(CELL)_$$ex.spice -cell $(CELL) -out $(CHAR_DIR)/$(CELL)/$$ex || exit 1; \
	done
	@$(if $(call cell_q,probe),$(MAKE) -s char-stage1 CELL=$(CELL),true)

# a cell with a probe net (a synchroniser): the t_DQ sweep timing the first stage's output
char-stage1: char-need
	@set -o pipefail; for c in $(CHAR_CORNERS); do \
	  tclsh flow/char_sweep.tcl -netlist $(BUILD)/$(CELL)/$(CELL)_rc.spice -cell $(CELL) -corner $$c -j $(CHAR_J) \
	    -probe $(call cell_q,probe) -out $(CHAR_DIR)/$(CELL)/rc_stage1 | grep -E '^RESULT (clk_q|setup10|hold)_ps' || exit 1; \
	done

meta: char-need
	@tclsh flow/bench_meta.tcl -netlist $(BUILD)/$(CELL)/$(CELL)_rc.spice -cell $(CELL) -corners "$(META_CORNERS)" \
	   -j $(META_J) $(if $(call cell_q,probe),-probe $(call cell_q,probe)) -out $(CHAR_DIR)/$(CELL)/meta

char-kit:
	@for k in $(CHAR_KIT_CELLS); do \
	  $(CHAR_CELL) -netlist $(KIT_SPICE) -cell $$k -out $(CHAR_DIR)/$$k/kit || exit 1; \
	done

# results are made when missing (make char / char-kit always re-run them)
# (a cell with a probe net also needs make char-stage1, and make meta for its metastability rows;
#  the kit's dfrbp_1 is not run again where a committed figures.txt holds the same bench's figures)
datasheet-src: char-need
	@for ex in c rc; do test -s $(CHAR_DIR)/$(CELL)/$$ex/char_ss.txt || \
	  $(CHAR_CELL) -latency $(call cell_q,latency) -netlist $(BUILD)/$(CELL)/$(CELL)_$$ex.spice -cell $(CELL) -out $(CHAR_DIR)/$(CELL)/$$ex || exit 1; done
	@$(if $(call cell_q,probe),test -s $(CHAR_DIR)/$(CELL)/rc_stage1/sweep_ss.txt || $(MAKE) -s char-stage1 CELL=$(CELL),true)
	@test -s $(CHAR_DIR)/sg13g2_dfrbp_1/kit/char_ss.txt || grep -qs "kit's sg13g2_dfrbp_1 " $(LIB)/*/figures.txt || \
	  $(CHAR_CELL) -netlist $(KIT_SPICE) -cell sg13g2_dfrbp_1 -out $(CHAR_DIR)/sg13g2_dfrbp_1/kit
	@tclsh flow/datasheet.tcl src -cell $(CELL) -char $(CHAR_DIR) -build $(BUILD)/$(CELL) -out $(LIB)/$(CELL) \
	   -lab $(call labdir,$(CELL))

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
