# flow/block.mk -- the OpenROAD block (block/), included by the Makefile.
#   make block            RTL from block/block.tcl + the library views (flow/block_rtl.tcl), our
#                         cells' GDS when missing, OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2) to
#                         the final GDS in build/block/, then the committed block/report.txt
#   make block-route      the same flow up to detailed routing only (what the test suite runs)
#   make block-signoff    kit KLayout DRC of the final GDS, kit LVS (--run_mode=deep), gate-level
#                         Icarus simulation of the routed netlist with its SDF (flow/block_sdf.tcl)
#                         back-annotated, the kit filler + density rules (flow/block_fill.tcl), all
#                         in flow/block_signoff.tcl; the kit DRC runner gets --mp=BLOCK_CORES
# BLOCK_CORES (default 2) goes to ORFS as NUM_CORES; BLOCK_DIR (default $(BUILD)/block) holds
# everything ORFS writes (WORK_HOME), under a short TMPDIR.
FLOW_HOME   ?= /opt/orfs/flow
BLOCK_CORES ?= 2
BLOCK_DIR   ?= $(BUILD)/block
BLOCK_ABS   := $(abspath $(BLOCK_DIR))
BLOCK_SRC    = $(BLOCK_ABS)/src
BLOCK_RES    = $(BLOCK_ABS)/results/ihp-sg13g2/ox_block/base
BLOCK_VIEWS := lib/oxbow_sg13g2_tt_1p20V_25C.lib lib/oxbow_sg13g2.lef
BLOCK_LIBS  := lib/oxbow_sg13g2_tt_1p20V_25C.lib lib/oxbow_sg13g2_ss_1p08V_125C.lib lib/oxbow_sg13g2_ff_1p32V_m40C.lib

.PHONY: block block-route block-signoff block-src block-gds
# the RTL, SDC and cell list
block-src:
	@tclsh flow/block_rtl.tcl -data block/block.tcl -lib lib/oxbow_sg13g2_tt_1p20V_25C.lib -lef lib/oxbow_sg13g2.lef -out $(BLOCK_SRC)

# every cell's GDS and CDL (the sign-off's own cdl and layout steps, subcells first) where
# build/<cell>/ has none or an older one than the cell's sources (routing needs none of them)
block-gds: block-src
	@for c in $$(awk '$$1=="gds"{print $$2}' $(BLOCK_SRC)/cells.txt); do \
	   sch=$$(ls labs/*/$$c.sch); lab=$$(dirname $$sch); g=$(BUILD)/$$c/$$c.gds; \
	   if [ ! -f $$g -o ! -f $(BUILD)/$$c/$$c.cdl ] || [ -n "$$(find $$lab/*.tcl $$sch flow/template.tcl flow/layout.tcl -newer $$g 2>/dev/null)" ]; then \
	     echo "== block: GDS of $$c (sign-off steps cdl layout)"; \
	     tclsh flow/signoff.tcl -cell $$c -sch $$sch -layout $$lab/$$c.tcl -out $(BUILD)/$$c -steps 'cdl layout' || exit 1; \
	   fi; done

# ORFS: $(1) = its target (finish | route)
define block_orfs
	@echo "== block: OpenROAD-flow-scripts $(1), NUM_CORES=$(BLOCK_CORES), in $(BLOCK_DIR)"
	@mkdir -p $(BLOCK_ABS) && t=$$(mktemp -d /tmp/oxb.XXXX) && t0=$$(date +%s) && l="$$(cut -d' ' -f1-3 /proc/loadavg)" && \
	 env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS TMPDIR=$$t PDK=ihp-sg13g2 \
	   $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	   WORK_HOME=$(BLOCK_ABS) NUM_CORES=$(BLOCK_CORES) FLOW_HOME=$(FLOW_HOME) \
	   OX_ROOT=$(CURDIR) OX_SRC=$(BLOCK_SRC) OX_BUILD=$(abspath $(BUILD)) $(if $(BLOCK_LEF),OX_LEF=$(abspath $(BLOCK_LEF))) $(1) > $(BLOCK_ABS)/orfs_$(1).log 2>&1; \
	 rc=$$?; rm -rf $$t; w=$$(( $$(date +%s) - t0 )); \
	 echo "wall $$w cores $(BLOCK_CORES) load $$l lef $(or $(BLOCK_LEF),lib/oxbow_sg13g2.lef)" > $(BLOCK_ABS)/orfs_$(1).time; \
	 echo "block: ORFS $(1) exit $$rc, $$w s wall (log $(BLOCK_DIR)/orfs_$(1).log)"; \
	 if [ $$rc -ne 0 ]; then tail -20 $(BLOCK_ABS)/orfs_$(1).log; exit 1; fi
endef

block: block-src block-gds
	$(call block_orfs,finish)
	@tclsh flow/block_report.tcl -dir $(BLOCK_ABS) -out block/report.txt && cat block/report.txt

block-route: block-src
	$(call block_orfs,route)
	@tclsh flow/block_report.tcl -dir $(BLOCK_ABS) -route

block-signoff:
	@test -f $(BLOCK_RES)/6_final.gds || { echo "ERROR: block-signoff: no final GDS: run make block first"; exit 1; }
	@OX_DRC_MP=$(BLOCK_CORES) tclsh flow/block_signoff.tcl -dir $(BLOCK_ABS) -build $(BUILD) -flow $(FLOW_HOME) -out block/signoff.txt && cat block/signoff.txt
