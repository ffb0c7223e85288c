# tests/t_sync.tcl -- lab 6 (synchronisers), sourced by tests/run.tcl.  The reference cells are
# signed off by run.tcl (second wave: they are built from the lab-1 flops).
#   sync_grade: the reference ox_sync2_1 graded as a hand-in (lab-1 staff flops provided as
#               subcells, latency-aware t_DQ sweep): every item PASS, SCORE 100/100, and the
#               committed labs/6_sync/reference.txt matches the fresh grade;
#   sync_meta:  a real multisection of the data arrival (flow/bench_meta.tcl, tt, C extraction,
#               8 rounds of one point, no fit): the point closest to the boundary that still
#               captures resolves at least 50 ps later than the first stage's plateau;
#   tau fit:    meta::fit on synthetic t_CQ = a - tau ln(delta) (+ a plateau it must leave out and
#               points below delta_min it must leave out) recovers tau and T0; a flat curve is refused.
lappend jl2 sync_grade "tclsh flow/grade.tcl -lab 6 -student labs/6_sync -cell ox_sync2_1 -out $T/sync_grade/ox_sync2_1 -j 2"
lappend jl2 sync_meta "tclsh flow/bench_meta.tcl -netlist $T/ox_sync2_1/ox_sync2_1_c.spice -cell ox_sync2_1 -probe ox_dfftg_1_1/D -corners tt -rounds 8 -j 1 -fit none -out $T/sync_meta"

proc check_sync {} {
    upvar #0 st st T T
    # ---- the grade of the reference
    lassign $st(sync_grade) code out
    set g [slurp $T/sync_grade/ox_sync2_1/grade.txt]
    check "sync grade reference ox_sync2_1: grader exits 0 and writes grade.txt" [expr {$code == 0 && $g ne ""}] [lindex [split [string trim $out] \n] end]
    foreach it {DRC LVS function timing area} {
        set l [lsearch -inline -regexp [split $g \n] "^$it\\s"]
        check "sync grade reference ox_sync2_1: $it PASS" [regexp "^$it\\s+PASS" $l] $l
    }
    check "sync grade reference ox_sync2_1: SCORE 100/100" [regexp {(?n)^SCORE 100/100$} $g] [lsearch -inline -regexp [split $g \n] ^SCORE]
    check_lib_grade ox_sync2_1 $T/sync_grade/ox_sync2_1
    # the committed reference figures are this grade's (what flow/grade_ref.tcl would write for it)
    set read {{f c} {set d {}; if {[file readable $f]} { set fh [open $f]; foreach l [split [read $fh] \n] { if {[regexp {^(\S+)\s+(\S+)\s+(\S+)$} $l -> x k v] && $x eq $c && $k in {area_um2 clk_q_ps dq_min_ps}} { dict set d $k $v } }; close $fh }; return $d}}
    set a [apply $read labs/6_sync/reference.txt ox_sync2_1]
    set b [apply $read $T/sync_grade/ox_sync2_1/measured.txt ox_sync2_1]
    set same [expr {[dict size $a] == 3 && [dict size $b] == 3}]
    dict for {k v} $a { if {![dict exists $b $k] || [dict get $b $k] ne $v} { set same 0 } }
    check "sync: committed labs/6_sync/reference.txt (ox_sync2_1) matches a fresh grade" $same "committed {$a} fresh {$b}: run make reference LAB=6"
    # ---- one real metastable point
    lassign $st(sync_meta) code out
    set R [dict create]
    foreach l [split $out \n] { if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { dict set R $k $v } }
    set ok [expr {$code == 0 && [dict exists $R plateau_ps] && [dict exists $R latest_tcq_ps]}]
    set det [expr {$ok ? "plateau [dict get $R plateau_ps] ps, latest capture [dict get $R latest_tcq_ps] ps, bracket [dict get $R bracket_ps] ps" : [lindex [split [string trim $out] \n] end]}]
    check "sync metastability: a point near the boundary resolves >= 50 ps after the first stage's plateau" \
        [expr {$ok && [dict get $R latest_tcq_ps] >= [dict get $R plateau_ps] + 50}] $det
    # ---- the fit on synthetic data
    uplevel #0 {source flow/bench_meta.tcl}
    set tau 71.0; set a -1200.0; set plat 300.0
    set pts {}
    foreach e {-8 -9 -10 -10.5 -11 -11.5 -12 -12.5 -13 -13.5 -14 -15 -16 -17} {
        set d [expr {10.0**$e}]
        # the plateau far from the boundary, the ideal log law near it, scatter below 1e-14 s
        set t [expr {max($plat, $a - $tau*log($d))}]
        if {$d < 1e-14} { set t [expr {$t - 80*(($e*7) % 3)}] }
        lappend pts [list $d $t]
    }
    set F [::meta::fit $pts $plat 100 1e-14]
    set want_t0 [expr {2.0*exp(($a - $plat)/$tau)*1e12}]
    check "sync tau fit: synthetic tau 71 ps recovered" [expr {abs([dict get $F tau_ps] - $tau) < 0.01}] [dict get $F tau_ps]
    check "sync tau fit: synthetic T0 recovered (plateau reference)" [expr {abs([dict get $F t0_ps]/$want_t0 - 1) < 1e-3}] "[dict get $F t0_ps] vs $want_t0 ps"
    check "sync tau fit: range excludes the plateau and delta < 1e-14 s" \
        [expr {[dict get $F delta_lo_s] >= 1e-14 && [dict get $F tcq_lo_ps] >= $plat + 100}] "[dict get $F delta_lo_s]..[dict get $F delta_hi_s] s, n [dict get $F n]"
    set flat [lmap p $pts {list [lindex $p 0] [expr {$plat + 150 + 1e13*[lindex $p 0]}]}]
    check "sync tau fit: a curve that does not grow as delta shrinks is refused" [expr {[catch {::meta::fit $flat $plat 100 1e-14} e] && [string match "*does not grow*" $e]}] $e
}
lappend checkers check_sync
