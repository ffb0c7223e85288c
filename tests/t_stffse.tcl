# tests/t_stffse.tcl -- lab 4 (single-ended skew-tolerant flip-flop, falling edge), sourced by
# tests/run.tcl.  The reference cells themselves are signed off by run.tcl (labs/*/ox_*.sch).
#   st_dmg_sb: the damaged copy without the S_b contact of the precharge device must fail both
#              LVS tools, and netgen must name S_b among the unmatched nets;
#   in-process: the clock edge and stimulus tables the characterisation takes for the lab-4 cells,
#              derive::place on a synthetic curve, and the committed skew comparison
#              (lib/skew_stffse.txt): ox_stffse_1/2 absorb skew (> 0) and more than the lab-1 flop,
#              with a smaller equivalent delay, at tt and ss;
#   st_rise:   the intact ox_stffse_1, C-extracted, sampled on RISING clock edges (the bench's
#              default) must fail: the cell captures on the falling edge, so the PASS of the
#              reference sign-off (lab(edge) fall) is not one the bench gives any cell.
source flow/char_fixture.tcl
source flow/char_derive.tcl
set st_s1 "-cell ox_stffse_1 -sch labs/4_stffse/ox_stffse_1.sch"
lappend jl st_dmg_sb "tclsh flow/signoff.tcl $st_s1 -layout tests/cases/4_stffse/grade_no_sb/ox_stffse_1.tcl -out $T/st_dmg_sb -steps {cdl layout lvs_kit extract lvs_netgen}"
lappend jl st_grade_nosb "tclsh flow/grade.tcl -lab 4 -j 2 -student tests/cases/4_stffse/grade_no_sb -out $T/st_grade_nosb -items LVS"
lappend jl st_rise [list sh -c "tclsh flow/signoff.tcl $st_s1 -layout labs/4_stffse/ox_stffse_1.tcl -out $T/st_rise -steps 'cdl layout extract' >/dev/null && tclsh flow/bench_function.tcl $T/st_rise/ox_stffse_1_c.spice ox_stffse_1 tt $T/st_rise/fn_rise '' 1 rise"]

proc check_stffse {} {
    upvar #0 st st T T
    check_dmg_lvs "ox_stffse_1 damaged (S_b contact removed)" $T/st_dmg_sb {\|Net: S_b\s} "S_b in its net mismatch"
    check_grade_lvs_fail "ox_stffse_1 damaged (S_b contact removed) (LAB=4)" st_grade_nosb $T/st_grade_nosb
    # characterisation set-up of a falling-edge cell (flow/char_fixture.tcl)
    check "char: ox_stffse_1 is characterised on the falling edge with lab 4's tables, ox_dfftg_1 rising with lab 1's" \
        [expr {[char::edge_of ox_stffse_1] eq "fall" && [char::lab_of ox_stffse_1] eq "4_stffse" && [char::edge_of ox_dfftg_1] eq "rise" && [char::lab_of ox_dfftg_1] eq "1_dfftg"}] \
        "[char::edge_of ox_stffse_1] [char::lab_of ox_stffse_1] [char::edge_of ox_dfftg_1] [char::lab_of ox_dfftg_1]"
    set ctx [dict create vdd 1.2 edge fall load [char::table tests/cases/1_dfftg/char_load.txt] conn {clk_dut d_dut q q_n 0 vdd_dut} cell ox_stffse_1]
    set l [char::circuit $ctx "PWL(0 0 1n 1.2)" "PWL(0 0)"]
    check "char: a falling-edge DUT gets the ideal clock mirrored (VDD - v)" \
        [expr {[lsearch -exact $l "Eclk clk_in clk_ref clk_id 0 -1"] >= 0 && [lsearch -exact $l "Vcref clk_ref 0 1.2"] >= 0}] [lsearch -inline -glob $l V*clk*]
    # best-placed window: flat bottom 100 ps on [0, 50], slopes -3 and 1: W = 68 sits at -4.5 .. 63.5
    set c {}
    for {set x -30} {$x <= 200} {incr x} { set d [expr {100 + max(0, $x - 50) + 3 * max(0, -$x)}]; lappend c [list $x $d [expr {$d - $x}]] }
    set pl [derive::place $c 68]
    check "char derive: best-placed 68 ps window at -4.5 .. 63.5 ps" [expr {[llength $pl] == 2 && abs([lindex $pl 0] + 4.5) < 0.01 && abs([lindex $pl 1] - 63.5) < 0.01}] $pl
    # the committed comparison (make skew)
    array set SK {}
    if {[file readable lib/skew_stffse.txt]} {
        set fh [open lib/skew_stffse.txt]
        foreach ln [split [read $fh] \n] {
            set f [lmap x [split [string range $ln 4 end] |] {string trim $x}]
            if {[string match "row *" $ln] && [llength $f] == 13} { set SK([lindex $f 0],[lindex $f 1]) [list [lindex $f 9] [lindex $f 11]] }
        }
        close $fh
    }
    foreach cell {ox_stffse_1 ox_stffse_2} {
        foreach k {tt ss} {
            set ok [expr {[info exists SK($cell,$k)] && [info exists SK(ox_dfftg_1,$k)]}]
            if {$ok} {
                lassign $SK($cell,$k) w e; lassign $SK(ox_dfftg_1,$k) w1 e1
                set ok [expr {$w > 0 && $w > $w1 && $e < $e1}]
            }
            check "lib/skew_stffse.txt: $cell at $k absorbs skew (> 0, > ox_dfftg_1) with a smaller equivalent delay" $ok \
                "[expr {[info exists SK($cell,$k)] ? $SK($cell,$k) : "missing"}] vs [expr {[info exists SK(ox_dfftg_1,$k)] ? $SK(ox_dfftg_1,$k) : "missing"}]"
        }
    }
    lassign $st(st_rise) code txt
    check "ox_stffse_1 sampled on rising edges: function check fails" \
        [expr {$code != 0 && [regexp {RESULT function_tt FAIL} $txt]}] [lindex [split [string trim $txt] \n] end]
}
lappend checkers check_stffse
