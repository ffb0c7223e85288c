# flow/block_report.tcl -- facts of the OpenROAD block run (flow/block.mk).
# usage: tclsh flow/block_report.tcl -dir <WORK_HOME> [-out block/report.txt] [-route]
#   -route: the run stopped after detailed routing: facts of 5_route.odb, no timing or report file
# Reads the ORFS logs (route DRC count, time per stage) and runs flow/block_sta.tcl in OpenROAD on
# the final (or routed) database: cells per master, area, utilisation, WNS/TNS per corner.
# Prints RESULT lines (route_drc, cells_<master>, area, util, sta_<corner>, missing_flops); with -out
# writes the short committed report.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
proc fail {msg} { puts stderr "ERROR: block_report: $msg"; exit 1 }
array set opt {-out "" -route 0}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "-route"} { set opt(-route) 1 } else { set opt($k) [lindex $argv [incr i]] }
}
if {![info exists opt(-dir)]} { fail "missing -dir" }
set dir [file normalize $opt(-dir)]
set res $dir/results/ihp-sg13g2/ox_block/base
set logs $dir/logs/ihp-sg13g2/ox_block/base
proc slurp {f} { if {![file readable $f]} { fail "missing $f" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }

# route DRC: the detailed router's last count, and its report file
set rl [slurp $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} $rl]
if {![llength $counts]} { fail "no violation count in $logs/5_2_route.log" }
set drc [lindex $counts end]
set rpt $dir/reports/ihp-sg13g2/ox_block/base/5_route_drc.rpt
if {[file exists $rpt] && [file size $rpt] > 0 && $drc == 0} { fail "router says 0 violations but $rpt is not empty" }

# time per stage: "Elapsed time: [h:]m:s ... CPU time: user U sys S" of each step's log
array set wall {}; array set cpu {}
set stages {1 synth 2 floorplan 3 place 4 cts 5 route 6 finish}
foreach f [lsort [glob -nocomplain $logs/*.log]] {
    set s [string index [file tail $f] 0]
    foreach {- t u y} [regexp -all -inline {Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)} [slurp $f]] {
        set sec 0.0
        foreach p [split $t :] { set sec [expr {$sec * 60 + [scan $p %f]}] }
        set wall($s) [expr {[info exists wall($s)] ? $wall($s) + $sec : $sec}]
        set cpu($s) [expr {[info exists cpu($s)] ? $cpu($s) + $u + $y : $u + $y}]
    }
}

# the database facts (OpenROAD)
set plat [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set envl [list OX_ODB [expr {$opt(-route) ? "$res/5_route.odb" : "$res/6_final.odb"}] \
             OX_SDC [expr {$opt(-route) ? "$res/5_route.sdc" : "$res/6_final.sdc"}] \
             OX_SPEF [expr {$opt(-route) ? "" : "$res/6_final.spef"}] \
             OX_LIBS_tt "$plat/sg13g2_stdcell_typ_1p20V_25C.lib $root/lib/oxbow_sg13g2_tt_1p20V_25C.lib" \
             OX_LIBS_ss "$plat/sg13g2_stdcell_slow_1p08V_125C.lib $root/lib/oxbow_sg13g2_ss_1p08V_125C.lib" \
             OX_LIBS_ff "$plat/sg13g2_stdcell_fast_1p32V_m40C.lib $root/lib/oxbow_sg13g2_ff_1p32V_m40C.lib"]
set e {}; foreach {k v} $envl { lappend e $k=$v }
if {[catch {exec env {*}$e openroad -no_init -exit $here/block_sta.tcl 2>@1} out]} { fail "OpenROAD: [lindex [split $out \n] end]" }
set cells {}; set sta {}; set slack {}
foreach l [split $out \n] {
    if {[regexp {^CELL (\S+) (\d+)$} $l -> m n]} { dict set cells $m $n }
    if {[regexp {^AREA (\S+) (\S+) (\S+)$} $l -> area carea util]} {}
    if {[regexp {^STA (\S+) (.*)$} $l -> c v]} { dict set sta $c $v }
    if {[regexp {^SLACK (\S+) (.*)$} $l -> c v]} { dict set slack $c $v }
    if {[regexp {^ERROR} $l]} { fail $l }
}
if {![info exists area] || [dict size $sta] != 3} { fail "OpenROAD gave no area or timing" }

# the flops the block was made of (flow/block_rtl.tcl's cell list): each must be in the database
set want {}; set left {}
foreach l [split [slurp $dir/src/cells.txt] \n] {
    if {[regexp {^(stage|sync|rsync) (\S+)} $l -> - c]} { lappend want $c }
    if {[regexp {^missing (.*)$} $l -> m]} { set left $m }
}
set absent [lmap c $want {expr {[dict exists $cells $c] ? [continue] : $c}}]

puts "RESULT route_drc $drc"
dict for {m n} $cells { puts "RESULT cells_$m $n" }
puts "RESULT area $area"
puts "RESULT util $util"
dict for {c v} $sta { puts "RESULT sta_$c $v" }
puts "RESULT missing_flops [join $absent { }]"
puts "RESULT flops_without_views [join $left { }]"
if {$opt(-out) eq ""} { exit 0 }

# the committed report
source [file join $root flow util.tcl]
set i [interp create]; $i eval [list source $root/block/block.tcl]; array set B [$i eval {array get block}]; interp delete $i
set o {}
lappend o "# block/report.txt -- the OpenROAD block (block/, flow/block.mk), written by make block; do not edit"
lappend o "design  $B(name), OpenROAD-flow-scripts on ihp-sg13g2, clk_a $B(clk_a) ns, clk_b $B(clk_b) ns (asynchronous groups)"
set st {}; set sy {}
foreach l [split [slurp $dir/src/cells.txt] \n] {
    if {[regexp {^stage (\S+) (\S+)} $l -> c ed]} { lappend st "$c ($ed)" }
    if {[regexp {^sync (\S+)} $l -> c]} { lappend sy $c }
}
lappend o "stages  [join $st {, }]; crossings through [join $sy {, }]"
if {[llength $left]} { lappend o "left out (no Liberty/LEF yet): [join $left {, }]" }
lappend o "route   detailed-route DRC violations: $drc"
set ours {}; set logic {}; set phys {}
dict for {m n} $cells {
    if {[string match ox_* $m]} { lappend ours "$m $n" } elseif {[regexp {^sg13g2_(fill|decap)_} $m]} { lappend phys "$m $n" } else { lappend logic "$m $n" }
}
lappend o "cells   ours: [join $ours {, }]"
lappend o "        kit:  [join $logic {, }]"
lappend o "        physical only: [join $phys {, }]"
lappend o [format "area    %.1f um2 of cells (no fill/decap) in a %.1f um2 core: utilisation %.1f %%" $area $carea $util]
lappend o "timing  (ns, final database with its SPEF; WNS/TNS 0 = met; worst slack in brackets)"
lappend o [format "        %-6s %10s %10s %10s %10s   %s" corner setupWNS setupTNS holdWNS holdTNS "(setup, hold worst slack)"]
foreach c {tt ss ff} {
    lassign [dict get $sta $c] a b d f
    lassign [dict get $slack $c] x y
    lappend o [format "        %-6s %10s %10s %10s %10s   (%s, %s)" $c $a $b $d $f $x $y]
}
set tf $dir/orfs_finish.time
set run [expr {[file readable $tf] ? [string trim [slurp $tf]] : ""}]
if {[regexp {lef (\S+)} $run -> lefused]} { lappend o "LEF     $lefused" }
lappend o "runtime (s per ORFS stage from its logs, wall / CPU; the whole run: $run)"
set tw 0; set tc 0
foreach {k name} $stages {
    if {![info exists wall($k)]} continue
    lappend o [format "        %-10s %7.1f / %7.1f" $name $wall($k) $cpu($k)]
    set tw [expr {$tw + $wall($k)}]; set tc [expr {$tc + $cpu($k)}]
}
lappend o [format "        %-10s %7.1f / %7.1f" total $tw $tc]
set fh [open $opt(-out) w]; puts $fh [join $o \n]; close $fh
