# block/config.mk -- OpenROAD-flow-scripts config of the block (DESIGN_CONFIG), run by flow/block.mk
# with OX_ROOT (the repository), OX_SRC (the generated RTL/SDC folder) and OX_BUILD (the cells'
# build folder with build/<cell>/<cell>.gds) set on the command line.
export PLATFORM = ihp-sg13g2
include $(OX_SRC)/vars.mk
export DESIGN_NICKNAME = ox_block
export VERILOG_FILES = $(OX_SRC)/ox_block.v
export SDC_FILE      = $(OX_SRC)/ox_block.sdc

# our cells: LEF, GDS (built from the layouts by make), Liberty per corner
export ADDITIONAL_LEFS      = $(or $(OX_LEF),$(OX_ROOT)/lib/oxbow_sg13g2.lef)
export ADDITIONAL_GDS       = $(foreach c,$(OX_CELLS),$(OX_BUILD)/$(c)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(OX_ROOT)/lib/oxbow_sg13g2_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OX_ROOT)/lib/oxbow_sg13g2_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(OX_ROOT)/lib/oxbow_sg13g2_ff_1p32V_m40C.lib

export PLACE_DENSITY   = 0.50
export TNS_END_PERCENT = 100
# hold repair to 0.15 ns of slack, not 0: our flops' holds are large (ox_saff_1 ~0.1-0.2 ns,
# the skew-tolerant ones 0.3-0.4 ns), and with 0 margin the gate-level simulation (Verilog delays,
# no SPEF) saw ox_saff_1's hold violated where STA had 0.015 ns to spare
export HOLD_SLACK_MARGIN = 0.15

# metal density fill in the finish stage: OpenROAD's density_fill over the whole die
# (flow/orfs_fill_die.tcl; ORFS's own USE_FILL=1 step fills the core only) with block/fill.json:
# the platform's fill.json with Metal1-5 fill squares of 1 um at 0.45 um (kit rules MFil.a1/a2
# width 1..5 um, MFil.b/c space 0.42 um), TopMetal1-2 as the platform's
export USE_FILL = 0
export POST_DENSITY_FILL_TCL = $(OX_ROOT)/flow/orfs_fill_die.tcl
override export FILL_CONFIG = $(OX_ROOT)/block/fill.json

# detailed routing takes the access points global routing's pin_access stored in the database
# (-no_pin_access) instead of computing them again: ORFS's default arguments otherwise (end
# iteration 64, verbose 1, DRC report every 5 iterations). Measured on this block: the same
# violation sequence (118, 11, 4, 0) and 0 DRC, detailed routing 10 s instead of 203 s wall
# (pin access was 368 CPU s of it, our cells' access points checked a second time).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
