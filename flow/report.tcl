# flow/report.tcl -- write a cell's sign-off report from its build folder.
# Usage: tclsh flow/report.tcl <cell> <builddir> <report.txt>
# The report is written to a temporary file and renamed, so a failed run leaves no half report.
lassign $argv cell dir dest
proc need {f} { if {![file readable $f]} { puts stderr "ERROR: report: missing $f"; exit 1 }; return $f }
set fh [open [need $dir/results.txt]]; set lines [split [read $fh] \n]; close $fh
array set R {}; array set T {}; set rules {}
foreach l $lines {
    if {[regexp {^RESULT (\S+) (.*)$} $l -> k v]} { set R($k) $v }
    if {[regexp {^TIME (\S+) (\S+)$} $l -> k v]} { set T($k) $v }
    if {[regexp {^RULE (.*)$} $l -> r]} { lappend rules $r }
}
# width and height from the abutment box (FIXED_BBOX, internal units of 0.005 um)
set fh [open [need $dir/$cell.mag]]; set mag [read $fh]; close $fh
if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x1 y1 x2 y2]} {
    puts stderr "ERROR: report: $cell.mag has no FIXED_BBOX"; exit 1
}
set w [expr {($x2-$x1)*0.005}]; set h [expr {($y2-$y1)*0.005}]
set fh [open [need $dir/$cell.cdl]]; set cdl [read $fh]; close $fh
# transistors of the cell, through its subcircuit instances (a synchroniser's flops): per
# .subckt its own M cards and the subcircuits its X cards call (last token without "=")
array set SUB {}; set cur ""
foreach l [split $cdl \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { set SUB($cur) {0 0 {}}; continue }
    if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
    if {$cur eq ""} continue
    lassign $SUB($cur) n p calls
    if {[regexp {^M\S*\s.*sg13_lv_nmos} $l]} { incr n }
    if {[regexp {^M\S*\s.*sg13_lv_pmos} $l]} { incr p }
    if {[regexp -nocase {^X} $l]} { lappend calls [lindex [lsearch -all -inline -not [lrange $l 1 end] *=*] end] }
    set SUB($cur) [list $n $p $calls]
}
proc devices {c {depth 0}} {
    upvar #0 SUB SUB
    if {![info exists SUB($c)] || $depth > 20} { return {0 0} }
    lassign $SUB($c) n p calls
    foreach s $calls { lassign [devices $s [expr {$depth+1}]] sn sp; incr n $sn; incr p $sp }
    return [list $n $p]
}
lassign [devices $cell] nmos pmos
proc v {k} { upvar R R; expr {[info exists R($k)] ? $R($k) : "not run"} }
set o {}
lappend o "# Sign-off report: $cell (written by flow/report.tcl from build/$cell; do not edit)"
lappend o "# Verdicts from the kit's KLayout decks (sign-off) and Magic/netgen (inner loop)."
lappend o [format "%-28s %s" "DRC Magic (drc(full))" [v drc_magic]]
lappend o [format "%-28s %s" "DRC kit (run_drc.py)" [v drc_kit]]
foreach r $rules { lappend o [format "%-28s %s" "  rule" $r] }
lappend o [format "%-28s %s" "LVS kit (run_lvs.py)" [v lvs_kit]]
lappend o [format "%-28s %s" "LVS netgen" [v lvs_netgen]]
foreach k {function_c_tt function_c_ss function_rc_tt function_rc_ss} {
    lappend o [format "%-28s %s" "Function $k" [v $k]]
}
lappend o [format "%-28s %s" "Abutment row kit DRC" [v abut_drc]]
lappend o [format "%-28s %s" "Abutment row power nets" [v abut_nets]]
lappend o [format "%-28s %s" "Abutment row metal rails" [v abut_rails]]
lappend o [format "%-28s %.2f um (%d sites) x %.2f um" "Size" $w [expr {round($w/0.48)}] $h]
lappend o [format "%-28s %.3f um2" "Area" [expr {$w*$h}]]
lappend o [format "%-28s %d (%d nmos, %d pmos)" "Transistors" [expr {$nmos+$pmos}] $nmos $pmos]
lappend o "# Runtime of each step (s, wall, this machine)"
foreach k [lsort [array names T]] { lappend o [format "%-28s %s" "  $k" $T($k)] }
file mkdir [file dirname $dest]
set tmp $dest.tmp[pid]
set fh [open $tmp w]; puts $fh [join $o \n]; close $fh
file rename -force $tmp $dest
