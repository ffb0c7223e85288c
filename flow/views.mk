# flow/views.mk -- the library views of every signed-off cell (included by the Makefile).
#   make views             regenerate every committed view: lib/<cell>/<cell>.cdl, lib/<cell>/<cell>.lef,
#                          lib/oxbow_sg13g2.lef, lib/oxbow_sg13g2_{tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_m40C}.lib,
#                          lib/oxbow_sg13g2.v
#   make cdl               lib/<cell>/<cell>.cdl only (flow/cdl_lib.tcl; also part of `make`)
#   make lib CELL=<cell>   characterise one cell again (tt, ss, ff) and rewrite the Liberty and Verilog views
#                          (the other cells' groups are kept from the committed Liberty files)
#   make bench-lib [CELL=<cell>]   time the characterisation of one cell's three corners (limit 600 s)
# Every cell gets CDL (the staff schematic's LVS netlist), LEF, Liberty and Verilog; the synchronisers (lab latency 2) as chains of flip-flops.
# Views are made from the cell's own sign-off build (build/<cell>/: .mag, R+C extracted netlist) and
# our own ngspice runs (build/libchar/<cell>/). LEF in Magic (flow/lef.tcl), Liberty by
# flow/lib_char.tcl + flow/lib_write.tcl, Verilog by flow/verilog_write.tcl.
VIEWS_CHAR ?= $(BUILD)/libchar
VIEWS_CORNERS  := tt ss ff
VIEWS_LIBS := $(LIB)/oxbow_sg13g2_tt_1p20V_25C.lib $(LIB)/oxbow_sg13g2_ss_1p08V_125C.lib $(LIB)/oxbow_sg13g2_ff_1p32V_m40C.lib
VIEWS_LIB_CELLS := $(shell tclsh flow/views_cells.tcl lib)
VIEWS_LEFS := $(foreach c,$(CELLS),$(LIB)/$(c)/$(c).lef)
VIEWS_V    := $(LIB)/oxbow_sg13g2.v
VIEWS_CDLS := $(foreach c,$(CELLS),$(LIB)/$(c)/$(c).cdl)
VIEWS_MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VIEWS_BENCH_CELL := $(or $(CELL),ox_dfftg_1)

.PHONY: views lib lib-write bench-lib lef cdl
views: $(VIEWS_CDLS) $(VIEWS_LEFS) $(LIB)/oxbow_sg13g2.lef $(VIEWS_LIBS) $(VIEWS_V)
cdl: $(VIEWS_CDLS)
# the CDL comes with every sign-off (make): it is the schematic's, no characterisation
all: $(VIEWS_CDLS)
lef: $(VIEWS_LEFS) $(LIB)/oxbow_sg13g2.lef

# the sign-off build of a cell must exist (a fresh clone has the committed report but no build/)
views_need_build = test -f $(BUILD)/$(1)/$(1).mag -a -f $(BUILD)/$(1)/$(1)_rc.spice || $(MAKE) --no-print-directory -B $(LIB)/$(1)/signoff.txt

define VIEWS_CELL_RULES
$(LIB)/$(1)/$(1).cdl: $(LIB)/$(1)/signoff.txt flow/cdl_lib.tcl
	@$(call views_need_build,$(1))
	@tclsh flow/cdl_lib.tcl $(BUILD)/$(1)/$(1).cdl $$@

$(LIB)/$(1)/$(1).lef: $(LIB)/$(1)/signoff.txt flow/lef.tcl
	@$(call views_need_build,$(1))
	@env OX_CELL=$(1) OX_DIR=$(BUILD)/$(1) OX_OUT=$$@ magic -dnull -noconsole -rcfile $(VIEWS_MAGICRC) flow/lef.tcl \
	   > $(BUILD)/$(1)/log_lef.txt 2>&1 || { grep -h '^ERROR' $(BUILD)/$(1)/log_lef.txt; exit 1; }
	@grep -h '^RESULT lef' $(BUILD)/$(1)/log_lef.txt

$(VIEWS_CHAR)/$(1)/done: $(LIB)/$(1)/signoff.txt flow/lib_char.tcl flow/spice_prep.tcl
	@$(call views_need_build,$(1))
	@echo "== characterise $(1) ($(VIEWS_CORNERS)) on $(NPROC) ngspice processes"
	@tclsh flow/lib_char.tcl -cell $(1) -netlist $(BUILD)/$(1)/$(1)_rc.spice -lab $(call labdir,$(1))/lab.tcl -out $(VIEWS_CHAR)/$(1) -j $(NPROC) -corners "$(VIEWS_CORNERS)"
	@touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call VIEWS_CELL_RULES,$(c))))

$(LIB)/oxbow_sg13g2.lef: $(VIEWS_LEFS) flow/lef_merge.tcl
	@tclsh flow/lef_merge.tcl $@ $(VIEWS_LEFS)

$(LIB)/oxbow_sg13g2_%.lib: $(foreach c,$(VIEWS_LIB_CELLS),$(VIEWS_CHAR)/$(c)/done) $(VIEWS_LEFS) flow/lib_write.tcl flow/views_cells.tcl
	@tclsh flow/lib_write.tcl -corner $(firstword $(subst _, ,$*)) -cells "$(VIEWS_LIB_CELLS)" -char $(VIEWS_CHAR) -lef $(LIB) -out $@

$(VIEWS_V): $(VIEWS_LIBS) flow/verilog_write.tcl flow/liberty.tcl
	@tclsh flow/verilog_write.tcl -out $@ -ff $(word 3,$(VIEWS_LIBS)) -tt $(word 1,$(VIEWS_LIBS)) -ss $(word 2,$(VIEWS_LIBS))

# one cell again, then the library views: the other cells keep their committed cell groups
# (lib_write -keep) unless their own characterisation is in $(VIEWS_CHAR)
lib:
	@test -n "$(CELL)" || { echo "ERROR: make lib needs CELL=<cell>"; exit 1; }
	@rm -f $(VIEWS_CHAR)/$(CELL)/done
	@$(MAKE) --no-print-directory $(VIEWS_CHAR)/$(CELL)/done $(VIEWS_LEFS) $(LIB)/oxbow_sg13g2.lef
	@$(MAKE) --no-print-directory lib-write
# the Liberty files again from what is in $(VIEWS_CHAR), other cells kept; then the Verilog
lib-write:
	@for f in $(VIEWS_LIBS); do c=$$(basename $$f .lib); c=$${c#oxbow_sg13g2_}; \
	   tclsh flow/lib_write.tcl -corner $${c%%_*} -cells "$(VIEWS_LIB_CELLS)" -char $(VIEWS_CHAR) -lef $(LIB) -out $$f -keep $$f || exit 1; done
	@tclsh flow/verilog_write.tcl -out $(VIEWS_V) -ff $(word 3,$(VIEWS_LIBS)) -tt $(word 1,$(VIEWS_LIBS)) -ss $(word 2,$(VIEWS_LIBS))

# the speed requirement: one cell, three corners, NPROC ngspice processes, under 10 minutes
bench-lib:
	@$(call views_need_build,$(VIEWS_BENCH_CELL))
	@echo "== bench-lib: $(VIEWS_BENCH_CELL), corners $(VIEWS_CORNERS), $(NPROC) processes (load now: $$(cut -d' ' -f1-3 /proc/loadavg))"
	@t0=$$(date +%s); \
	 tclsh flow/lib_char.tcl -cell $(VIEWS_BENCH_CELL) -netlist $(BUILD)/$(VIEWS_BENCH_CELL)/$(VIEWS_BENCH_CELL)_rc.spice \
	   -lab $(call labdir,$(VIEWS_BENCH_CELL))/lab.tcl -out $(BUILD)/bench-lib -j $(NPROC) -corners "$(VIEWS_CORNERS)" || exit 1; \
	 dt=$$(( $$(date +%s) - t0 )); \
	 echo "bench-lib: $(VIEWS_BENCH_CELL) tt+ss+ff characterised in $$dt s wall on $(NPROC) cores (limit 600 s)"; \
	 test $$dt -lt 600
