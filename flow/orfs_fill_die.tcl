# flow/orfs_fill_die.tcl -- OpenROAD-flow-scripts hook (POST_DENSITY_FILL_TCL, finish stage, with
# USE_FILL=0): OpenROAD's metal density fill (density_fill -rules $FILL_CONFIG) over the whole die.
# ORFS's own fill step (USE_FILL=1, scripts/density_fill.tcl) calls density_fill without -area,
# which fills the core area only; a block with a wide core margin (pins, power ring) then stays far
# below the kit's global density minimum. The routed design (5_route.odb) is loaded by ORFS; this
# writes 6_1_fill.odb in place of ORFS's plain copy.
if {$::env(USE_FILL)} {
    utl::error FLW 9001 "orfs_fill_die.tcl: set USE_FILL=0 (this hook does the fill, over the die)"
}
set die [[ord::get_db_block] getDieArea]
set area {}
foreach v [list [$die xMin] [$die yMin] [$die xMax] [$die yMax]] { lappend area [ord::dbu_to_microns $v] }
puts "orfs_fill_die: density_fill -rules $::env(FILL_CONFIG) -area {$area}"
density_fill -rules $::env(FILL_CONFIG) -area $area
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
