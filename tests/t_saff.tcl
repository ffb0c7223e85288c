# tests/t_saff.tcl -- lab 3 (improved sense-amplifier-based flip-flop), sourced by tests/run.tcl.
# The reference cell itself is signed off by run.tcl (labs/*/ox_*.sch).
#   sa_dmg_short: the damaged copy without the always-on shorting device MN_SH (ns-nr) must fail
#                 both LVS tools, and netgen must name MN_SH as the device without a match;
#   sa_grade_noshort: the same copy graded as a hand-in (make grade LAB=3, LVS item only): LVS FAIL
#                 from both tools, 0/20;
#   sa_swap_q:    the damaged copy with the Q and Q_N pins swapped, C-extracted, must fail the
#                 function bench at tt (Q is the complement of the captured bit).
set sa_s1 "-cell ox_saff_1 -sch labs/3_saff/ox_saff_1.sch"
lappend jl sa_dmg_short "tclsh flow/signoff.tcl $sa_s1 -layout tests/cases/3_saff/dmg_no_short/ox_saff_1.tcl -out $T/sa_dmg_short -steps {cdl layout lvs_kit extract lvs_netgen}"
lappend jl sa_grade_noshort "tclsh flow/grade.tcl -lab 3 -j 2 -student tests/cases/3_saff/dmg_no_short -out $T/sa_grade_noshort -items LVS"
lappend jl sa_swap_q [list sh -c "tclsh flow/signoff.tcl $sa_s1 -layout tests/cases/3_saff/dmg_swap_q.tcl -out $T/sa_swap_q -steps 'cdl layout extract' >/dev/null && tclsh flow/bench_function.tcl $T/sa_swap_q/ox_saff_1_c.spice ox_saff_1 tt $T/sa_swap_q/fn"]

proc check_saff {} {
    upvar #0 st st T T
    check_dmg_lvs "ox_saff_1 damaged (shorting device MN_SH removed)" $T/sa_dmg_short {\(no matching instance\)\s+\|Instance: sg13_lv_nmos:MN_SH\s} "MN_SH as unmatched"
    check_grade_lvs_fail "ox_saff_1 damaged (shorting device MN_SH removed) (LAB=3)" sa_grade_noshort $T/sa_grade_noshort
    lassign $st(sa_swap_q) code txt
    check "ox_saff_1 damaged (Q and Q_N pins swapped): function check fails" \
        [expr {$code != 0 && [regexp {RESULT function_tt FAIL} $txt]}] [lindex [split [string trim $txt] \n] end]
}
lappend checkers check_saff
