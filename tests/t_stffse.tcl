# tests/t_stffse.tcl -- lab 4 (single-ended skew-tolerant flip-flop, falling edge), sourced by
# tests/run.tcl.  The reference cells themselves are signed off by run.tcl (labs/*/ox_*.sch).
#   st_dmg_sb: the damaged copy without the S_b contact of the precharge device must fail both
#              LVS tools, and netgen must name S_b among the unmatched nets;
#   st_rise:   the intact ox_stffse_1, C-extracted, sampled on RISING clock edges (the bench's
#              default) must fail: the cell captures on the falling edge, so the PASS of the
#              reference sign-off (lab(edge) fall) is not one the bench gives any cell.
set st_s1 "-cell ox_stffse_1 -sch labs/4_stffse/ox_stffse_1.sch"
lappend jl st_dmg_sb "tclsh flow/signoff.tcl $st_s1 -layout tests/cases/4_stffse/grade_no_sb/ox_stffse_1.tcl -out $T/st_dmg_sb -steps {cdl layout lvs_kit extract lvs_netgen}"
lappend jl st_grade_nosb "tclsh flow/grade.tcl -lab 4 -j 2 -student tests/cases/4_stffse/grade_no_sb -out $T/st_grade_nosb -items LVS"
lappend jl st_rise [list sh -c "tclsh flow/signoff.tcl $st_s1 -layout labs/4_stffse/ox_stffse_1.tcl -out $T/st_rise -steps 'cdl layout extract' >/dev/null && tclsh flow/bench_function.tcl $T/st_rise/ox_stffse_1_c.spice ox_stffse_1 tt $T/st_rise/fn_rise '' 1 rise"]

proc check_stffse {} {
    upvar #0 st st T T
    set r [results $T/st_dmg_sb]
    check "ox_stffse_1 damaged (S_b contact removed): kit LVS fails" [string match FAIL* [get $r lvs_kit]] [get $r lvs_kit]
    check "ox_stffse_1 damaged (S_b contact removed): netgen fails" [string match FAIL* [get $r lvs_netgen]] [get $r lvs_netgen]
    set out ""
    if {[file readable $T/st_dmg_sb/netgen/netgen.out]} {
        set fh [open $T/st_dmg_sb/netgen/netgen.out]; set out [read $fh]; close $fh
    }
    check "ox_stffse_1 damaged: netgen names S_b in its net mismatch" [regexp {\|Net: S_b\s} $out] "see $T/st_dmg_sb/netgen/netgen.out"
    set g ""
    if {[file readable $T/st_grade_nosb/grade.txt]} { set fh [open $T/st_grade_nosb/grade.txt]; set g [read $fh]; close $fh }
    check "ox_stffse_1 damaged, graded (LAB=4): LVS FAIL from kit LVS and netgen, 0/20" \
        [expr {[lindex $st(st_grade_nosb) 0] == 0 && [regexp {(?n)^LVS +FAIL kit LVS FAIL[^\n]*netgen FAIL[^\n]*\| 0/20$} $g]}] \
        [lindex [regexp -inline {(?n)^LVS .*$} $g] 0]
    lassign $st(st_rise) code txt
    check "ox_stffse_1 sampled on rising edges: function check fails" \
        [expr {$code != 0 && [regexp {RESULT function_tt FAIL} $txt]}] [lindex [split [string trim $txt] \n] end]
}
lappend checkers check_stffse
