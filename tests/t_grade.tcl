# tests/t_grade.tcl -- the grader (flow/grade.tcl, issue 5), sourced by tests/run.tcl.
# Grades the lab-1 references as handed in (all PASS, reference.txt still matches), damaged copies
# (each asserting its FAIL line) and bad input (a reason, no crash, deterministic), and checks that
# a script cannot delete a file outside its scratch folder.  Student folders: tests/cases/grade/.
set GC tests/cases/grade
set GT $T/grade
set G "tclsh flow/grade.tcl -lab 1 -j 2"
foreach c {ox_dfftg_1 ox_dfftg_2} {
    lappend jl grade_ref_$c "$G -student labs/1_dfftg -cell $c -out $GT/ref/$c"
}
lappend jl grade_undersized "$G -student $GC/undersized -sch $GC/undersized_sch/ox_dfftg_1.sch -out $GT/undersized"
lappend jl grade_swap_a  "$G -student $GC/swap_dclk -out $GT/swap_a"
lappend jl grade_swap_b  "$G -student $GC/swap_dclk -out $GT/swap_b"
lappend jl grade_drc     "$G -student $GC/drc_m1 -out $GT/drc -items DRC"
lappend jl grade_nocont  "$G -student $GC/no_contact -out $GT/nocont -items LVS"
lappend jl grade_handmag "$G -student $GC/handmag -out $GT/handmag -items {DRC LVS area}"
foreach c {empty syntax wrongname nopins notalayout evil} {
    lappend jl grade_$c "$G -student $GC/$c -out $GT/$c"
}
lappend jl grade_syntax_b "$G -student $GC/syntax -out $GT/syntax_b"
lappend jl grade_loop "$G -student $GC/loop -out $GT/loop -script-seconds 5"

# the file the evil script tries to delete, outside any scratch folder
set fh [open $T/grade_victim.txt w]; puts $fh keep; close $fh
# the student folders must come out of grading untouched
proc grade_snapshot {dir} {
    set s {}
    foreach f [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $f] in {. ..}} continue
        if {[file isdirectory $f]} { lappend s {*}[grade_snapshot $f]; continue }
        lappend s [list $f [file size $f] [file mtime $f]]
    }
    return $s
}
set grade_before [grade_snapshot $GC]

proc grade_read {dir} {
    set d [dict create]
    if {![file readable $dir/grade.txt]} { return $d }
    set fh [open $dir/grade.txt]; set txt [read $fh]; close $fh
    dict set d text $txt
    foreach l [split $txt \n] {
        if {[regexp {^(DRC|LVS|function|timing|area)\s+(PASS|FAIL|SKIP) (.*)$} $l -> it v rest]} {
            dict set d $it [list $v $rest]
        }
        if {[regexp {^SCORE (\d+)/(\d+)} $l -> a b]} { dict set d score [list $a $b] }
        if {[regexp {^reason: (.*)$} $l -> r]} { dict lappend d reasons $r }
    }
    return $d
}
proc grade_v {d it} { expr {[dict exists $d $it] ? [lindex [dict get $d $it] 0] : "missing"} }
proc grade_m {d it} { expr {[dict exists $d $it] ? [lindex [dict get $d $it] 1] : ""} }
proc grade_reason {d pat} {
    expr {[dict exists $d reasons] && [lsearch -regexp [dict get $d reasons] $pat] >= 0}
}
proc grade_ran {name} {
    upvar #0 st st
    check "grade $name: grader exits 0 and writes grade.txt" \
        [expr {[info exists st(grade_$name)] && [lindex $st(grade_$name) 0] == 0}] \
        [lindex [split [string trim [lindex $st(grade_$name) 1]] \n] end]
}

proc check_grade {} {
    upvar #0 st st T T GT GT GC GC grade_before grade_before
    set sweep [file exists flow/char_sweep.tcl]
    # ---- the references, graded as a student hands them in: all PASS
    foreach c {ox_dfftg_1 ox_dfftg_2} {
        grade_ran ref_$c
        set d [grade_read $GT/ref/$c]
        foreach it {DRC LVS function area} {
            check "grade reference $c: $it PASS" [expr {[grade_v $d $it] eq "PASS"}] "[grade_v $d $it] [grade_m $d $it]"
        }
        if {$sweep} {
            check "grade reference $c: timing PASS" [expr {[grade_v $d timing] eq "PASS"}] "[grade_v $d timing] [grade_m $d timing]"
            check "grade reference $c: SCORE 100/100" [expr {[dict exists $d score] && [dict get $d score] eq {100 100}}] [expr {[dict exists $d score] ? [dict get $d score] : "none"}]
        } else {
            puts "PENDING grade reference $c: timing band (flow/char_sweep.tcl missing; timing is SKIP)"
        }
    }
    foreach c {ox_dfftg_1 ox_dfftg_2} { check_lib_grade $c $GT/ref/$c }
    # ---- every graded staff cell of every lab has its committed grade in lib/, on its lab's
    # committed reference figures (no fresh run: lib/<cell>/grade.txt against reference.txt)
    foreach cfg [lsort [glob labs/*/lab.tcl]] {
        set lc [ox_lab_config $cfg]
        if {![dict exists $lc band]} continue
        set R {}
        set ref [file join [file dirname $cfg] reference.txt]
        if {[file readable $ref]} {
            set fh [open $ref]
            foreach l [split [read $fh] \n] { if {[regexp {^(\S+)\s+(\S+)\s+(\S+)$} $l -> c k v]} { dict set R $c $k $v } }
            close $fh
        }
        foreach c [dict get $lc cells] {
            set d [grade_read lib/$c]
            set bad {}
            if {![dict exists $d score] || [dict get $d score] ne {100 100}} { lappend bad "SCORE [expr {[dict exists $d score] ? [dict get $d score] : "none"}]" }
            foreach it {DRC LVS function timing area} { if {[grade_v $d $it] ne "PASS"} { lappend bad "$it [grade_v $d $it]" } }
            if {![dict exists $R $c]} {
                lappend bad "no reference figures"
            } else {
                set f [dict get $R $c]
                if {![string match "clk_q [dict get $f clk_q_ps] ps, dq_min [dict get $f dq_min_ps] ps |*" [grade_m $d timing]]} { lappend bad "timing [grade_m $d timing]" }
                if {![string match "[dict get $f area_um2] um2 |*" [grade_m $d area]]} { lappend bad "area [grade_m $d area]" }
            }
            check "$c: committed lib/$c/grade.txt scores 100/100 on the figures of [file tail [file dirname $cfg]]/reference.txt" \
                [expr {![llength $bad]}] "[lrange $bad 0 2]: run make reference"
        }
    }
    # ---- the committed reference report still matches a fresh grade of the references
    if {[catch {exec tclsh flow/grade_ref.tcl -lab 1 -grades $GT/ref -out $GT/reference.txt} e]} {
        check "grade: reference report regenerates from the reference grades" 0 $e
    } else {
        set strip {{f} {set fh [open $f]; set l [lsearch -all -inline -not -regexp [split [read $fh] \n] {^#|^$}]; close $fh; return $l}}
        set a [apply $strip labs/1_dfftg/reference.txt]
        set b [apply $strip $GT/reference.txt]
        check "grade: committed labs/1_dfftg/reference.txt matches a fresh grade of the references" \
            [expr {$a eq $b}] "committed {$a} fresh {$b}: run make reference LAB=1"
    }
    # ---- damaged copies: each fails the item that guards it
    grade_ran undersized
    set d [grade_read $GT/undersized]
    foreach it {DRC LVS function} {
        check "grade undersized (clean, matching schematic variant): $it PASS" [expr {[grade_v $d $it] eq "PASS"}] "[grade_v $d $it] [grade_m $d $it]"
    }
    if {$sweep} {
        check "grade undersized: timing FAIL with measured clk_q and dq_min" \
            [expr {[grade_v $d timing] eq "FAIL" && [regexp {^clk_q [0-9.]+ ps, dq_min [0-9.]+ ps} [grade_m $d timing]]}] "[grade_v $d timing] [grade_m $d timing]"
        check "grade undersized: marks lost (SCORE below 100)" \
            [expr {[dict exists $d score] && [lindex [dict get $d score] 0] < [lindex [dict get $d score] 1]}] [expr {[dict exists $d score] ? [dict get $d score] : "none"}]
    } else {
        puts "PENDING grade undersized: timing band FAIL (flow/char_sweep.tcl missing; timing is SKIP)"
    }
    grade_ran swap_a
    set d [grade_read $GT/swap_a]
    check "grade D/CLK swapped: function FAIL" [expr {[grade_v $d function] eq "FAIL" && [string match "*FAIL*" [grade_m $d function]]}] "[grade_v $d function] [grade_m $d function]"
    check "grade D/CLK swapped: timing not credited" [expr {[grade_v $d timing] in {FAIL SKIP}}] [grade_v $d timing]
    grade_ran drc
    set d [grade_read $GT/drc]
    check "grade DRC error: DRC FAIL with its count and rule M1.b" \
        [expr {[grade_v $d DRC] eq "FAIL" && [regexp {^([1-9][0-9]*) violations? \(.*M1\.b [0-9]+} [grade_m $d DRC]]}] "[grade_v $d DRC] [grade_m $d DRC]"
    grade_ran nocont
    set d [grade_read $GT/nocont]
    check "grade missing contact: LVS FAIL" [expr {[grade_v $d LVS] eq "FAIL" && [string match "*FAIL*" [grade_m $d LVS]]}] "[grade_v $d LVS] [grade_m $d LVS]"
    grade_ran handmag
    set d [grade_read $GT/handmag]
    foreach it {DRC LVS area} {
        check "grade hand-placed .mag: $it PASS" [expr {[grade_v $d $it] eq "PASS"}] "[grade_v $d $it] [grade_m $d $it]"
    }
    # ---- bad input: grade.txt with a reason, every item FAIL (or not credited), no crash
    foreach {name pat} {
        empty      {^input: no layout in .*the folder is empty}
        syntax     {^layout: layout script .*: missing close-brace}
        wrongname  {^layout: layout file ox_wrong.mag holds cell 'ox_wrong', expected 'ox_dfftg_1'}
        notalayout {^layout: ox_dfftg_1.mag is not a Magic layout}
        evil       {^layout: layout script .*: 'exec rm' refused: a layout script runs in a safe interpreter}
        loop       {^layout: layout script .*: script still running after 5 s \(time limit}
        nopins     {^pins: the layout has no pin D, CLK, Q}
    } {
        grade_ran $name
        set d [grade_read $GT/$name]
        check "grade bad input $name: the reason is in grade.txt" [grade_reason $d $pat] [expr {[dict exists $d reasons] ? [dict get $d reasons] : "no reason"}]
        set bad [lmap it {LVS function timing area} { expr {[grade_v $d $it] eq "FAIL" ? [continue] : "$it=[grade_v $d $it]"} }]
        if {$name ne "nopins" && [grade_v $d DRC] ne "FAIL"} { lappend bad DRC=[grade_v $d DRC] }
        check "grade bad input $name: the items FAIL and a SCORE is given" [expr {![llength $bad] && [dict exists $d score]}] $bad
    }
    # ---- the sandbox: the file outside the scratch folder survives
    set ok [file exists $T/grade_victim.txt]
    if {$ok} { set fh [open $T/grade_victim.txt]; set ok [expr {[string trim [read $fh]] eq "keep"}]; close $fh }
    check "grade sandbox: a script's 'file delete' outside the scratch folder is stopped, the file survives" $ok
    check "grade: student folders untouched by grading" [expr {[grade_snapshot $GC] eq $grade_before}]
    # ---- deterministic: the same input twice gives the same grade.txt
    foreach {a b} {swap_a swap_b syntax syntax_b} {
        set da [grade_read $GT/$a]; set db [grade_read $GT/$b]
        check "grade deterministic: $a and $b give the same grade.txt" \
            [expr {[dict exists $da text] && [dict exists $db text] && [dict get $da text] eq [dict get $db text]}]
    }
}
lappend checkers check_grade
