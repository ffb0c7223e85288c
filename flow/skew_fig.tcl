# flow/skew_fig.tcl -- skew-absorption comparison of several cells: one table and the paper's two
# plots (Nedovic et al., ISSCC 2002 19.5: Fig. 19.5.4 t_DQ against t_D,clk, Fig. 19.5.5 t_DQ against
# clock skew, Fig. 19.5.6 the table), as a source in the datasheet format (flow/datasheet.tcl fig
# renders it to a PDF).
#
# usage: tclsh flow/skew_fig.tcl -char <dir> -cells {<cell>/<sub> ...} -out <file.txt>
#                                [-corners {tt ss}] [-plot tt] [-title <text>] [-bench <text>] [-note <text>]
#   <dir>/<cell>/<sub>/sweep_<corner>.txt and tdq_<corner>.txt: t_DQ sweeps (flow/char_sweep.tcl or
#   flow/char_cell.tcl) of each cell, all on the same bench (same stimulus tables: -lab).
# Figures by METHOD.md (flow/char_derive.tcl): the curve is the worse of D rising and D falling
# (derive::envelope); absorbed skew W = the largest window with Delta(W) <= 0.2 W; equivalent
# delay = t_DQ,min + Delta(W) - W; the window's place on the t_D,clk axis (derive::place); hold
# and minimum padding (hold - min t_CQ) from the sweep.  Fig. 19.5.5: the worst t_DQ when the
# clock edge may fall anywhere in a window of width W placed where it hurts least,
# t_DQ,min + Delta(W), against W.
set here [file dirname [file normalize [info script]]]
source [file join $here util.tcl]
source [file join $here char_derive.tcl]
proc fail {msg} { puts stderr "ERROR: skew_fig: $msg"; exit 1 }

set opt [dict create -corners {tt ss} -plot tt -title "Skew absorption" -bench "" -note ""]
if {[llength $argv] % 2} { fail "options come in pairs" }
foreach {k v} $argv {
    if {$k ni {-char -cells -out -corners -plot -title -bench -note}} { fail "unknown option $k" }
    dict set opt $k $v
}
foreach k {-char -cells -out} { if {![dict exists $opt $k]} { fail "missing $k" } }

proc readres {file} {
    if {[catch {ox_results $file} d]} { fail "sweep result missing: $file" }
    return $d
}
proc readcurves {file} {
    if {![file isfile $file]} { fail "t_DQ curve missing: $file" }
    set c [dict create r {} f {}]
    set f [open $file]
    foreach l [split [read $f] \n] {
        if {[regexp {^([rf]) (\S+) (\S+) (\S+)} $l -> dir x d q]} { dict lappend c $dir [list $x $d $q] }
    }
    close $f
    return $c
}
proc f1 {x} { expr {[string is double -strict $x] ? [format %.1f $x] : "-"} }

set colours {0,0.25,0.75 0.85,0.45,0 0.8,0.1,0.1 0.1,0.55,0.1 0.45,0.1,0.6 0.3,0.3,0.3}
set dashes {0,0 4,2 0,0 0,0 2,2 6,2}
set char [dict get $opt -char]
set rows {}; set c4 {}; set c5 {}
set i 0
foreach cs [dict get $opt -cells] {
    lassign [split $cs /] cell sub
    set col [lindex $colours [expr {$i % [llength $colours]}]]; set dash [lindex $dashes [expr {$i % [llength $dashes]}]]
    incr i
    foreach c [dict get $opt -corners] {
        set R [readres [file join $char $cell $sub sweep_$c.txt]]
        set C [readcurves [file join $char $cell $sub tdq_$c.txt]]
        set envl [derive::envelope [dict get $C r] [dict get $C f]]
        set mn [derive::dq_min $envl]
        lassign [derive::absorbed $envl 0.2 0.25] W D
        set place [expr {$W > 0 ? [derive::place $envl $W] : [list [lindex $mn 0] [lindex $mn 0]]}]
        set eq [derive::eq_delay [lindex $mn 1] $D $W]
        # the same figures as the sweep's own (one derivation); a mismatch means mixed files
        foreach {k v} [list absorbed_skew_ps $W dq_min_ps [lindex $mn 1]] {
            if {[dict exists $R $k] && abs([dict get $R $k] - $v) > 0.05} { fail "$cell $c: $k [dict get $R $k] in sweep_$c.txt, $v from tdq_$c.txt" }
        }
        set edge [expr {[dict exists $R clock_edge] ? [dict get $R clock_edge] : "rise"}]
        lappend rows [list $cell $c $edge [dict get $R clk_q_ps] [lindex $mn 1] [lindex $mn 0] [dict get $R hold_ps] \
                          [dict get $R tcq_min_ps] [dict get $R min_padding_ps] $W $D $eq $place]
        if {$c eq [dict get $opt -plot]} {
            set pts {}
            foreach p $envl { lappend pts [format %.2f [lindex $p 0]] [format %.2f [lindex $p 1]] }
            lappend c4 "curve [list "$cell ($edge)"] $col $dash $pts"
            set pts {}
            for {set w 0} {$w <= 200} {incr w 5} {
                set d [derive::delta $envl $w]
                if {$d eq ""} break
                lappend pts $w [format %.2f [expr {[lindex $mn 1] + $d}]]
            }
            lappend c5 "curve [list "$cell, W = [format %.1f $W] ps"] $col $dash $pts"
        }
    }
}
set s {}
lappend s "# Skew-absorption comparison: written by flow/skew_fig.tcl from $char ([join [dict get $opt -cells] { }]);"
lappend s "# committed; the PDF is built from it by flow/datasheet.tcl fig."
lappend s "title [dict get $opt -title]"
lappend s "subtitle Nedovic, Oklobdzija, Walker, ISSCC 2002 19.5, Figs. 19.5.4-19.5.6 for our cells -- IHP SG13G2 -- oxbow-flop-labs"
if {[dict get $opt -bench] ne ""} { lappend s "para [dict get $opt -bench]" }
lappend s "table skew 12 3 4 6 6 7 6 6 7 6 6 6 15"
lappend s "row cell | crn | edge | clk-Q | D-Q min | setup | hold | tCQmin | padding | W abs | Delta | eq.del | window t_D,clk"
foreach r $rows {
    lassign $r cell c edge cq dq su ho tm pad W D eq place
    lappend s "row $cell | $c | $edge | [f1 $cq] | [f1 $dq] | [f1 $su] | [f1 $ho] | [f1 $tm] | [f1 $pad] | [f1 $W] | [f1 $D] | [f1 $eq] | [f1 [lindex $place 0]]..[f1 [lindex $place 1]]"
}
lappend s "note All times ps. clk-Q: t_CQ plateau (data long before the clock); D-Q min and setup: the minimum of t_DQ and its t_D,clk; hold: 10% pushout; padding = hold - min t_CQ; W abs: absorbed skew (Delta(W) <= 0.2 W), Delta = Delta(W); eq.del = D-Q min + Delta - W; window: where the clock edge may fall (t_D,clk range) for W. Curves and figures: worse of D rising / D falling at each t_D,clk."
if {[dict get $opt -note] ne ""} { lappend s "note [dict get $opt -note]" }
lappend s {*}$c4
lappend s "plot t_D,clk (ps, data before the clock > 0) | t_DQ (ps) | Fig. 19.5.4: t_DQ against t_D,clk at [dict get $opt -plot] (worse of D rising / falling); capture fails left of each curve. | 700 350"
lappend s {*}$c5
lappend s "plot clock skew W (ps) | worst t_DQ (ps) | Fig. 19.5.5: worst t_DQ when the clock edge falls anywhere in a window W placed where it hurts least (t_DQ,min + Delta(W)), at [dict get $opt -plot]. | 250 300"
file mkdir [file dirname [dict get $opt -out]]
set f [open [dict get $opt -out] w]; puts $f [join $s \n]; close $f
foreach r $rows {
    lassign $r cell c edge cq dq su ho tm pad W D eq place
    puts [format "%-16s %s %-4s clk_q %7.1f dq_min %7.1f setup %7.1f hold %7.1f padding %7.1f absorbed %6.1f delta %5.1f eq_delay %7.1f" $cell $c $edge $cq $dq $su $ho $pad $W $D $eq]
}
puts "skew figures: [dict get $opt -out]"
