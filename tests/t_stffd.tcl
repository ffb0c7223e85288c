# tests/t_stffd.tcl -- lab 5 (differential skew-tolerant flip-flop, falling edge), sourced by
# tests/run.tcl.  The reference cell itself is signed off by run.tcl (labs/*/ox_*.sch).
#   sd_dmg_sb:    the damaged copy without the S_b contact of the precharge device MP_PS (one side
#                 of the differential pair S_b/R_b) must fail both LVS tools, and netgen must name
#                 S_b among the unmatched nets;
#   sd_grade_nosb: the same copy graded as a lab-5 hand-in (LVS item only): LVS FAIL, 0 marks;
#   in-process:   the clock edge and stimulus tables the characterisation takes for ox_stffd_1, and
#                 the committed skew comparison (lib/skew_stffse.txt): ox_stffd_1 absorbs skew
#                 (> 0, more than the lab-1 flop) with a smaller equivalent delay, at tt and ss.
source flow/char_fixture.tcl
set sd_s1 "-cell ox_stffd_1 -sch labs/5_stffd/ox_stffd_1.sch"
lappend jl sd_dmg_sb "tclsh flow/signoff.tcl $sd_s1 -layout tests/cases/5_stffd/grade_no_sb/ox_stffd_1.tcl -out $T/sd_dmg_sb -steps {cdl layout lvs_kit extract lvs_netgen}"
lappend jl sd_grade_nosb "tclsh flow/grade.tcl -lab 5 -j 2 -student tests/cases/5_stffd/grade_no_sb -out $T/sd_grade_nosb -items LVS"

proc check_stffd {} {
    upvar #0 st st T T
    check_dmg_lvs "ox_stffd_1 damaged (S_b contact of MP_PS removed)" $T/sd_dmg_sb {\|Net: S_b\s} "S_b in its net mismatch"
    check_grade_lvs_fail "ox_stffd_1 damaged (S_b contact of MP_PS removed) (LAB=5)" sd_grade_nosb $T/sd_grade_nosb
    check "char: ox_stffd_1 is characterised on the falling edge with lab 5's tables" \
        [expr {[char::edge_of ox_stffd_1] eq "fall" && [char::lab_of ox_stffd_1] eq "5_stffd"}] \
        "[char::edge_of ox_stffd_1] [char::lab_of ox_stffd_1]"
    # the committed comparison (make skew): columns as in tests/t_stffse.tcl
    array set SK {}
    if {[file readable lib/skew_stffse.txt]} {
        set fh [open lib/skew_stffse.txt]
        foreach ln [split [read $fh] \n] {
            set f [lmap x [split [string range $ln 4 end] |] {string trim $x}]
            if {[string match "row *" $ln] && [llength $f] == 13} { set SK([lindex $f 0],[lindex $f 1]) [list [lindex $f 9] [lindex $f 11]] }
        }
        close $fh
    }
    foreach k {tt ss} {
        set ok [expr {[info exists SK(ox_stffd_1,$k)] && [info exists SK(ox_dfftg_1,$k)]}]
        if {$ok} {
            lassign $SK(ox_stffd_1,$k) w e; lassign $SK(ox_dfftg_1,$k) w1 e1
            set ok [expr {$w > 0 && $w > $w1 && $e < $e1}]
        }
        check "lib/skew_stffse.txt: ox_stffd_1 at $k absorbs skew (> 0, > ox_dfftg_1) with a smaller equivalent delay" $ok \
            "[expr {[info exists SK(ox_stffd_1,$k)] ? $SK(ox_stffd_1,$k) : "missing"}] vs [expr {[info exists SK(ox_dfftg_1,$k)] ? $SK(ox_dfftg_1,$k) : "missing"}]"
    }
}
lappend checkers check_stffd
