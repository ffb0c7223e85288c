# flow/grade_ref.tcl -- a lab's reference figures for the grader: labs/<lab>/reference.txt.
#
# Usage: tclsh flow/grade_ref.tcl -lab <n> -out <reference.txt> [-grades <dir>] [-lib <dir>] [-j <cores>]
#   Grades each of the lab's staff reference cells exactly as a student's hand-in (flow/grade.tcl
#   on the lab folder, named labs/<lab> as a student's folder would be) into <dir>/<cell>/ (default
#   build/grade/reference_<lab>), then writes "<cell> <figure> <value>" for area_um2, clk_q_ps and
#   dq_min_ps from their measured.txt.
#   With -grades given and <dir>/<cell>/measured.txt present, nothing is run (the suite uses this
#   to check that the committed report still matches a fresh grade of the reference).
#   -lib <dir> (default lib/ when the cells are graded here, none with -grades): each reference's
#   grade.txt is copied to <dir>/<cell>/grade.txt, the library's per-cell grade.  A grade's bands
#   come from the reference.txt of its run, so when the figures moved, the cells are graded once
#   more against the new reference.txt before their grade.txt is copied (same input, same figures).
# The file is written to a temporary name and renamed: a failed run leaves the old one.
set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
array set opt {-grades "" -j 2}
foreach {k v} $argv { set opt($k) $v }
proc fail {msg} { puts stderr "ERROR: grade_ref: $msg"; exit 1 }
foreach k {-lab -out} { if {![info exists opt($k)]} { fail "missing $k" } }
if {![info exists opt(-lib)]} { set opt(-lib) [expr {$opt(-grades) eq "" ? [file join $root lib] : ""}] }
# paths given are the caller's; the grader then runs from the project root
foreach k {-out -grades -lib} { if {$opt($k) ne ""} { set opt($k) [file normalize $opt($k)] } }
cd $root
set labdirs [glob -nocomplain -types d [file join $root labs $opt(-lab)_*] [file join $root labs $opt(-lab)]]
if {[llength $labdirs] != 1} { fail "no single lab folder labs/$opt(-lab)_*" }
set labdir [lindex $labdirs 0]; set labname [file tail $labdir]; regsub {_.*} $labname {} labno
set i [interp create -safe]; interp expose $i source
if {[catch {$i eval [list source [file join $labdir lab.tcl]]; $i eval {array get lab}} d]} { fail "lab config: $d" }
interp delete $i
array set lab $d
set grades [expr {$opt(-grades) ne "" ? $opt(-grades) : [file join $root build grade reference_$labname]}]
# the figure lines of a reference.txt (comments left out)
proc figures {f} {
    if {![file readable $f]} { return {} }
    set fh [open $f]; set l [lsearch -all -inline -not -regexp [split [read $fh] \n] {^#|^$}]; close $fh
    return $l
}
set before [figures $opt(-out)]
set o {}
lappend o "# Reference figures of lab $labname for the grader (written by flow/grade_ref.tcl; do not edit: make reference LAB=$labno)"
lappend o "# The staff reference layouts graded as hand-ins (flow/grade.tcl): area from the abutment box;"
lappend o "# clk_q_ps and dq_min_ps from the t_DQ sweep at tt (flow/char_sweep.tcl -quick 1) on the R+C extraction."
if {[info exists lab(latency)] && [llength [lmap {c n} $lab(latency) {expr {$n > 1 ? $c : [continue]}}]]} {
    lappend o "# Latency (lab(latency)): the sweep times Q from the last of the cell's clock edges; dq_min = t_D,clk + clk_q."
}
lappend o "# The band (lab(band) in lab.tcl) multiplies these."
proc grade_cell {cell} {
    global flow opt labname grades
    puts "grade_ref: grading the reference $cell"
    if {[catch {exec tclsh [file join $flow grade.tcl] -lab $opt(-lab) -student labs/$labname -cell $cell \
             -out [file join $grades $cell] -j $opt(-j) >@stdout 2>@stderr} e]} { fail "grading $cell: $e" }
}
# the figure lines from each cell's measured.txt in <grades>
proc figlines {} {
    global lab grades
    set f {}
    foreach cell $lab(cells) {
        set m [file join $grades $cell measured.txt]
        if {![file readable $m]} { fail "no $m" }
        set fh [open $m]; set txt [read $fh]; close $fh
        array unset M; array set M {}
        foreach l [split $txt \n] { if {[regexp {^(\S+) (\S+) (\S+)$} $l -> c k v] && $c eq $cell} { set M($k) $v } }
        foreach k {lvs_kit lvs_netgen function_rc_tt function_rc_ss} {
            if {![info exists M($k)] || $M($k) ne "PASS"} { fail "the reference $cell does not pass $k: no reference figures from it" }
        }
        foreach k {area_um2 clk_q_ps dq_min_ps} {
            if {![info exists M($k)]} { fail "the reference $cell has no $k measured (see [file join $grades $cell grade.txt])" }
            lappend f [format "%-12s %-10s %s" $cell $k $M($k)]
        }
    }
    return $f
}
foreach cell $lab(cells) {
    if {$opt(-grades) eq "" || ![file exists [file join $grades $cell measured.txt]]} { grade_cell $cell }
}
set figs [figlines]
lappend o {*}$figs
file mkdir [file dirname $opt(-out)]
set tmp $opt(-out).tmp[pid]
set fh [open $tmp w]; puts $fh [join $o \n]; close $fh
file rename -force $tmp $opt(-out)
puts [join $o \n]
if {$opt(-lib) eq ""} { exit 0 }
# the library's per-cell grade.txt: graded against the reference.txt just written
if {$figs ne $before} {
    puts "grade_ref: reference figures changed: grading the references again against the new $opt(-out)"
    foreach cell $lab(cells) { grade_cell $cell }
    if {[figlines] ne $figs} { fail "a second grade of the same references gave other figures: [figlines] (first: $figs)" }
}
foreach cell $lab(cells) {
    set g [file join $grades $cell grade.txt]
    set fh [open $g]; set txt [read $fh]; close $fh
    if {![regexp -line {^SCORE 100/100$} $txt]} { fail "the reference $cell does not score 100/100 (see $g)" }
    file mkdir [file join $opt(-lib) $cell]
    file copy -force $g [file join $opt(-lib) $cell grade.txt]
    puts "grade_ref: wrote [file join $opt(-lib) $cell grade.txt]"
}
