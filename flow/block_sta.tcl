# flow/block_sta.tcl -- OpenROAD job: facts of a placed-and-routed block database.
# usage: openroad -no_init -exit flow/block_sta.tcl
#   env: OX_ODB (the .odb), OX_SDC, OX_SPEF (optional: parasitics of the final design),
#        OX_LIBS_tt, OX_LIBS_ss, OX_LIBS_ff (Liberty files of each corner, kit's and ours)
# Prints  CELL <master> <count>              instances per master (physical-only cells too)
#         AREA <std-cell um2> <core um2> <utilisation %>
#         STA <corner> <setup WNS> <setup TNS> <hold WNS> <hold TNS>   (ns; WNS = worst slack, capped at 0 like ORFS's)
#         SLACK <corner> <setup worst slack> <hold worst slack>
proc fail {msg} { puts "ERROR: block_sta: $msg"; exit 1 }
foreach v {OX_ODB OX_SDC OX_LIBS_tt OX_LIBS_ss OX_LIBS_ff} { if {![info exists ::env($v)]} { fail "$v not set" } }
read_db $::env(OX_ODB)
set block [[[ord::get_db] getChip] getBlock]
array set n {}
set area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set name [$m getName]
    if {![info exists n($name)]} { set n($name) 0 }
    incr n($name)
    if {![string match sg13g2_fill_* $name] && ![string match sg13g2_decap_* $name]} {
        set area [expr {$area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    }
}
foreach name [lsort [array names n]] { puts "CELL $name $n($name)" }
set core [$block getCoreArea]
set carea [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts [format "AREA %.1f %.1f %.1f" $area $carea [expr {100.0 * $area / $carea}]]

define_corners tt ss ff
foreach c {tt ss ff} { foreach f $::env(OX_LIBS_$c) { read_liberty -corner $c $f } }
read_sdc $::env(OX_SDC)
set_propagated_clock [all_clocks]
if {[info exists ::env(OX_SPEF)] && $::env(OX_SPEF) ne ""} { read_spef $::env(OX_SPEF) } else { estimate_parasitics -placement }
foreach c {tt ss ff} {
    set ws [sta::worst_slack -max -corner $c]
    set wh [sta::worst_slack -min -corner $c]
    set ts [sta::total_negative_slack -max -corner $c]
    set th [sta::total_negative_slack -min -corner $c]
    puts [format "STA %s %.4f %.4f %.4f %.4f" $c [expr {min(0.0,$ws)}] $ts [expr {min(0.0,$wh)}] $th]
    puts [format "SLACK %s %.4f %.4f" $c $ws $wh]
}
