# tests/t_block.tcl -- the OpenROAD block (issue 9), sourced by tests/run.tcl.
# Runs OpenROAD-flow-scripts on the block (make block-route: synthesis to detailed routing,
# NUM_CORES=2, into build/test/block) and asserts what routing must give:
#   0 detailed-route DRC violations;
#   every flop of the library (every drawn cell of labs/*/ with Liberty) is in the routed database: a cell
#   whose Liberty or LEF is missing (flow/block_rtl.tcl leaves it out) fails this too.
# The full flow, kit DRC/LVS of the final GDS and the gate-level simulation are make block and
# make block-signoff (too slow for the suite).
lappend jl block_route [list make -s block-route BLOCK_DIR=$T/block BLOCK_CORES=2]

proc check_block {} {
    upvar #0 st st T T
    lassign $st(block_route) code out
    set r [dict create]
    foreach l [split $out \n] { if {[regexp {^RESULT (\S+) ?(.*)$} $l -> k v]} { dict set r $k $v } }
    check "block: ORFS runs to detailed routing (make block-route)" [expr {$code == 0}] [lindex [split [string trim $out] \n] end]
    check "block: 0 detailed-route DRC violations" [expr {[get $r route_drc] eq "0"}] [get $r route_drc]
    # the library's cells (every drawn cell of the labs with Liberty: flow/views_cells.tcl lib); cells
    # whose Liberty is pending (lab(views_pending), named in the label) are not library cells yet
    set pend [exec tclsh flow/views_cells.tcl pending]
    set labcells [exec tclsh flow/views_cells.tcl lib]
    set absent [lmap c [lsort $labcells] {expr {[dict exists $r cells_$c] && [dict get $r cells_$c] > 0 ? [continue] : $c}}]
    check "block: every library flop is in the routed design ([llength $labcells] cells[expr {[llength $pend] ? "; Liberty pending: $pend" : ""}])" [expr {$code == 0 && ![llength $absent]}] "absent: $absent"
}
lappend checkers check_block
