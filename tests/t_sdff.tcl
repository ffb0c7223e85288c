# tests/t_sdff.tcl -- lab 2 (semi-dynamic flip-flop): the lecture's window experiment and the
# keeper, each on the intact cell and on the damaged copy it must catch.
set sd_cell ox_sdff_1
set sd_s1 "-cell $sd_cell -sch labs/2_sdff/$sd_cell.sch"
set sd_env "env OX_JOBS=2"
foreach {name layout} [list sd_ref labs/2_sdff/$sd_cell.tcl \
                            sd_noshut tests/cases/2_sdff/dmg_no_shutoff.tcl \
                            sd_nokeep tests/cases/2_sdff/dmg_no_keeper.tcl] {
    set ext "tclsh flow/signoff.tcl $sd_s1 -layout $layout -out $T/$name -steps 'layout extract'"
    set bw "$sd_env tclsh flow/bench_window.tcl -netlist $T/$name/${sd_cell}_c.spice -cell $sd_cell -lab 2_sdff"
    switch -- $name {
        sd_ref    { lappend jl $name "sh -c \"$ext && $bw -corner tt -mode window -out $T/$name/win && $bw -corner tt -mode delay -out $T/$name/delay && $bw -corner ss -mode hold -out $T/$name/hold\"" }
        sd_noshut { lappend jl $name "sh -c \"$ext && $bw -corner tt -mode window -out $T/$name/win\"" }
        sd_nokeep { lappend jl $name "sh -c \"$ext && $bw -corner ss -mode hold -out $T/$name/hold\"" }
    }
}
# make grade LAB=2: the staff reference graded as a hand-in (all PASS), and labs/2_sdff/reference.txt
# regenerates from that grade
lappend jl sd_grade "tclsh flow/grade.tcl -lab 2 -student labs/2_sdff -cell $sd_cell -out $T/sd_grade/$sd_cell -j 2"
proc sd_results {out} {
    set d {}
    foreach l [split $out \n] { if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { dict set d $k $v } }
    return $d
}
proc check_sdff {} {
    upvar #0 st st T T
    set ref [sd_results [lindex $st(sd_ref) 1]]
    set cut [sd_results [lindex $st(sd_noshut) 1]]
    set nk  [sd_results [lindex $st(sd_nokeep) 1]]
    foreach {n d} [list ref $ref cut $cut nokeep $nk] { if {![dict size $d]} { check "sdff benches ran ($n)" 0 "see build/test/sd_*.log" } }
    set wr [expr {[dict exists $ref window_fail] ? [dict get $ref window_fail] : "missing"}]
    set wc [expr {[dict exists $cut window_fail] ? [dict get $cut window_fail] : "missing"}]
    set fr [expr {$wr eq "none" ? {} : [split $wr ,]}]
    set fc [expr {$wc eq "none" ? {} : [split $wc ,]}]
    check "ox_sdff_1: window sweep intact passes at 100 ps" [expr {$wr ne "missing" && 100 ni $fr}] $wr
    # the cell's own CK-to-CKD delay keeps a margin over the window it needs: at least twice the
    # longest failing step of the sweep at tt (measured: 125.6 ps against failing at <= 47 ps)
    set od [expr {[dict exists $ref own_delay_ps] ? [dict get $ref own_delay_ps] : "missing"}]
    set worst [expr {[llength $fr] ? [tcl::mathfunc::max {*}$fr] : 0}]
    check "ox_sdff_1: own CK-to-CKD delay at tt >= 2 x the longest failing window step" \
        [expr {[string is double -strict $od] && $wr ne "missing" && $od >= 2 * $worst}] "own delay $od ps, fails at {$fr}"
    set extra [lmap t $fc {expr {$t in $fr ? [continue] : $t}}]
    check "ox_sdff_1: shutoff cut -> window sweep flags failed pull-down at steps the intact cell passes" \
        [expr {$wc ne "missing" && [llength $extra] > 0}] "intact fails {$fr}, cut fails {$fc}"
    set hr [expr {[dict exists $ref hold] ? [dict get $ref hold] : "missing"}]
    set hn [expr {[dict exists $nk hold] ? [dict get $nk hold] : "missing"}]
    check "ox_sdff_1: keeper holds x through a 20 us evaluate at ss" [expr {$hr eq "PASS"}] $hr
    check "ox_sdff_1: keeper removed -> x droops past the threshold" [expr {$hn eq "FAIL"}] "$hn min=[expr {[dict exists $nk hold_min] ? [dict get $nk hold_min] : {?}}]"
    # grading the staff reference of lab 2: every item PASS, 100/100
    set gd $T/sd_grade/ox_sdff_1
    set gt [slurp $gd/grade.txt]
    foreach it {DRC LVS function timing area} {
        check "grade lab 2 reference ox_sdff_1: $it PASS" [regexp -line "^$it +PASS " $gt] \
            [lindex [regexp -inline -line "^$it .*$" $gt] 0]
    }
    check "grade lab 2 reference ox_sdff_1: SCORE 100/100" [regexp -line {^SCORE 100/100$} $gt] [lindex [regexp -inline -line {^SCORE.*$} $gt] 0]
    check_lib_grade ox_sdff_1 $gd
    if {[catch {exec tclsh flow/grade_ref.tcl -lab 2 -grades $T/sd_grade -out $T/sd_grade/reference.txt} e]} {
        check "grade lab 2: reference report regenerates from the reference grade" 0 $e
    } else {
        set strip {{f} {set fh [open $f]; set l [lsearch -all -inline -not -regexp [split [read $fh] \n] {^#|^$}]; close $fh; return $l}}
        set a [apply $strip labs/2_sdff/reference.txt]; set b [apply $strip $T/sd_grade/reference.txt]
        check "grade lab 2: committed labs/2_sdff/reference.txt matches a fresh grade of the reference" \
            [expr {$a eq $b}] "committed {$a} fresh {$b}: run make reference LAB=2"
    }
}
lappend checkers check_sdff
