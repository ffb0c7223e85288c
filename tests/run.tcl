# tests/run.tcl -- the test suite (run by `make test`).
# Signs off every reference cell and the damaged copies in parallel into build/test/, then
# asserts each verdict.  Ends with the line "N passed, N failed"; exits 1 on any failure.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs 2
foreach {k v} $argv { if {$k eq "-j"} { set jobs $v } }
source flow/util.tcl
set T build/test
file delete -force $T
file mkdir $T
set cases tests/cases/1_dfftg
set passed 0; set failed 0

proc check {label ok {detail ""}} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $label" } else { incr failed; puts "FAIL $label $detail" }
}

# results.txt of a run as a dict: RESULT name -> value; RULE lines under "rules"
proc results {dir} {
    set d [dict create rules {}]
    if {![file readable $dir/results.txt]} { return $d }
    set fh [open $dir/results.txt]
    foreach l [split [read $fh] \n] {
        if {[regexp {^RESULT (\S+) ?(.*)$} $l -> k v]} { dict set d $k $v }
        if {[regexp {^RULE (\S+)} $l -> r]} { dict lappend d rules $r }
    }
    close $fh
    return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "missing"} }
# a file's text, "" when it is not there (the suite judges what a run left, which may be nothing)
proc slurp {f} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# ---- run jobs: name -> command; at most $jobs at once (pipes run concurrently)
proc run_all {jobs_list} {
    global jobs T pool
    set pending $jobs_list
    array unset pool
    set pool(active) 0
    set t0 [clock seconds]
    while {[llength $pending] || $pool(active)} {
        # keep $jobs commands running; start the next as soon as one ends
        while {[llength $pending] && $pool(active) < $jobs} {
            set pending [lassign $pending name cmd]
            puts "  running $name ([expr {[clock seconds]-$t0}] s)"
            flush stdout
            # CPU time of each job and its children (/usr/bin/time, where there is one): the
            # suite's budget is CPU on a 2-core machine, and the summary names the costly jobs
            set tcmd $cmd
            if {[file executable /usr/bin/time]} { set tcmd [concat [list /usr/bin/time -f "%U %S %e" -o $T/$name.time] $cmd] }
            set ch [open "|$tcmd 2>@1" r]
            fconfigure $ch -blocking 0
            set pool(out,$name) ""
            fileevent $ch readable [list run_read $ch $name]
            incr pool(active)
        }
        vwait pool(active)
    }
    set st {}
    foreach k [array names pool st,*] { lappend st [string range $k 3 end] $pool($k) }
    return $st
}
proc run_read {ch name} {
    global pool T
    append pool(out,$name) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set code [catch {close $ch}]
        set fh [open $T/$name.log w]; puts $fh $pool(out,$name); close $fh
        set pool(st,$name) [list $code $pool(out,$name)]
        incr pool(active) -1
    }
}

set signoff "tclsh flow/signoff.tcl"
set jl {}
set jl2 {}   ;# cells built from other cells (lab(subcells)): a second wave
foreach sch [lsort [glob labs/*/ox_*.sch]] {
    set cell [file rootname [file tail $sch]]
    set lab [file dirname $sch]
    set d [ox_lab_config $lab/lab.tcl]
    set wave [expr {[dict exists $d subcells $cell] ? "jl2" : "jl"}]
    lappend $wave ref_$cell "$signoff -cell $cell -sch $sch -layout $lab/$cell.tcl -out $T/$cell"
    lappend cells $cell
}
set S1 "-cell ox_dfftg_1 -sch labs/1_dfftg/ox_dfftg_1.sch"
lappend jl dmg_swap "$signoff $S1 -layout tests/cases/grade/swap_dclk/ox_dfftg_1.tcl -out $T/dmg_swap -steps {cdl layout extract function}"
lappend jl dmg_m1   "$signoff $S1 -layout $cases/dmg_m1_spacing.tcl -out $T/dmg_m1 -steps {layout drc_kit}"
lappend jl dmg_cont "$signoff $S1 -layout $cases/dmg_no_contact.tcl -out $T/dmg_cont -steps {cdl layout lvs_kit extract lvs_netgen}"
lappend jl bad_syntax  "$signoff $S1 -layout $cases/bad_syntax.tcl -out $T/bad_syntax -steps {layout}"
lappend jl bad_topname "$signoff $S1 -layout $cases/bad_topname.tcl -out $T/bad_topname -steps {layout}"
lappend jl bad_nosch   "$signoff -cell ox_dfftg_1 -sch $cases/no_such.sch -layout labs/1_dfftg/ox_dfftg_1.tcl -out $T/bad_nosch -steps {cdl}"
lappend jl bad_make    "make -s signoff CELL=ox_dfftg_1 LAYOUT=$cases/bad_syntax.tcl BUILD=$T/bad_make LIB=$T/bad_make_lib"

# A damaged copy that must fail LVS (signoff.tcl -steps {... lvs_kit ... lvs_netgen} into <dir>):
# both tools FAIL, and netgen's report matches <pat> (it names what is missing).
proc check_dmg_lvs {what dir pat patlabel} {
    set r [results $dir]
    check "$what: kit LVS fails" [string match FAIL* [get $r lvs_kit]] [get $r lvs_kit]
    check "$what: netgen fails" [string match FAIL* [get $r lvs_netgen]] [get $r lvs_netgen]
    set out [slurp $dir/netgen/netgen.out]
    check "$what: netgen names $patlabel" [regexp $pat $out] "see $dir/netgen/netgen.out"
}
# The same copy graded (grade.tcl -items LVS, job <job> into <dir>): LVS FAIL from both tools, 0 marks.
proc check_grade_lvs_fail {what job dir} {
    upvar #0 st st
    set g [slurp $dir/grade.txt]
    check "$what, graded: LVS FAIL from kit LVS and netgen, 0/20" \
        [expr {[lindex $st($job) 0] == 0 && [regexp {(?n)^LVS +FAIL kit LVS FAIL[^\n]*netgen FAIL[^\n]*\| 0/20$} $g]}] \
        [lindex [regexp -inline {(?n)^LVS .*$} $g] 0]
}

# The committed lib/<cell>/grade.txt (make reference) is byte for byte the fresh grade of the staff
# reference in <fresh>/grade.txt (grade.txt depends on nothing but its input).
proc check_lib_grade {cell fresh} {
    set a [slurp lib/$cell/grade.txt]; set b [slurp $fresh/grade.txt]
    check "$cell: committed lib/$cell/grade.txt is a fresh grade of the reference" [expr {$a ne "" && $a eq $b}] \
        "[expr {$a eq "" ? "no lib/$cell/grade.txt" : "differs from $fresh/grade.txt"}]: run make reference"
}

# More tests live in tests/t_*.tcl: each may add jobs to $jl (name, command) and register a
# checker proc in $checkers, called after every job has run (with st() holding {code output}).
set checkers {}
foreach t [lsort [glob -nocomplain tests/t_*.tcl]] { source $t }

set t0 [clock seconds]
array set st [run_all $jl]
array set st [run_all $jl2]
puts "  (jobs took [expr {[clock seconds]-$t0}] s)"

# ---- reference cells: full sign-off
foreach cell $cells {
    set r [results $T/$cell]
    check "$cell: sign-off ran" [expr {[lindex $st(ref_$cell) 0] == 0}] [lindex [split [lindex $st(ref_$cell) 1] \n] end]
    check "$cell: Magic DRC 0" [expr {[get $r drc_magic] eq "0"}] [get $r drc_magic]
    check "$cell: kit DRC 0 (run_drc.py --no_density)" [expr {[get $r drc_kit] eq "0"}] [get $r drc_kit]
    check "$cell: kit LVS netlists match" [expr {[get $r lvs_kit] eq "PASS"}] [get $r lvs_kit]
    check "$cell: netgen circuits match uniquely" [expr {[get $r lvs_netgen] eq "PASS"}] [get $r lvs_netgen]
    foreach k {function_c_tt function_c_ss function_rc_tt function_rc_ss} {
        check "$cell: post-extraction $k" [expr {[get $r $k] eq "PASS"}] [get $r $k]
    }
    check "$cell: abutment rows kit DRC 0" [expr {[get $r abut_drc] eq "0"}] [get $r abut_drc]
    check "$cell: abutment rows one VDD and one VSS net" [expr {[get $r abut_nets] eq "VDD=1 VSS=1"}] [get $r abut_nets]
    check "$cell: abutment rows metal rails: one shared VDD, one VSS per row" [expr {[get $r abut_rails] eq "VDD=1 VSS=2"}] [get $r abut_rails]
}
# width targets of the lab configs (CoreSites)
foreach cfg [glob labs/*/lab.tcl] {
    foreach {cell target} [dict get [ox_lab_config $cfg] target_sites] {
        set mag [slurp $T/$cell/$cell.mag]
        set w [expr {[regexp {FIXED_BBOX \S+ \S+ (\S+)} $mag -> x2] ? $x2*0.005 : 0}]
        set sites [expr {round($w/0.48)}]
        check "$cell: width $sites sites <= target $target" [expr {$w > 0 && $sites <= $target}] "[format %.2f $w] um"
    }
}
# the committed report agrees with a fresh sign-off (DRC/LVS verdicts and size)
foreach cell $cells {
    set rep lib/$cell/signoff.txt
    if {![file exists $rep]} { check "$cell: committed report exists" 0 $rep; continue }
    if {[catch {exec tclsh flow/report.tcl $cell $T/$cell $T/$cell/signoff.txt} e]} { check "$cell: report writes" 0 $e; continue }
    set strip {{set fh [open $f]; set l [lsearch -all -inline -not -regexp [split [read $fh] \n] {^(#|  )}]; close $fh; return $l}}
    set a [apply [list f [lindex $strip 0]] $rep]
    set b [apply [list f [lindex $strip 0]] $T/$cell/signoff.txt]
    check "$cell: committed lib/$cell/signoff.txt matches a fresh sign-off" [expr {$a eq $b}] "run make to refresh it"
    # the CDL view: the fresh sign-off's schematic netlist through flow/cdl_lib.tcl, byte for byte
    # (this checkout's paths are not the committer's: equal means no checkout path in the file)
    set ok [expr {![catch {exec tclsh flow/cdl_lib.tcl $T/$cell/$cell.cdl $T/$cell/lib_$cell.cdl} e]}]
    set a [slurp lib/$cell/$cell.cdl]
    check "$cell: committed lib/$cell/$cell.cdl is the fresh schematic CDL" [expr {$ok && $a ne "" && $a eq [slurp $T/$cell/lib_$cell.cdl]}] \
        "[expr {$ok ? "" : $e}] run make cdl"
}

# ---- damaged copies must fail the check that guards them
set r [results $T/dmg_swap]
check "damaged D/CLK swap: function check fails" [string match FAIL* [get $r function_c_tt]] [get $r function_c_tt]
set r [results $T/dmg_m1]
check "damaged M1 spacing: kit DRC > 0" [expr {[string is integer -strict [get $r drc_kit]] && [get $r drc_kit] > 0}] [get $r drc_kit]
check "damaged M1 spacing: kit DRC names rule M1.b" [expr {"M1.b" in [dict get $r rules]}] [dict get $r rules]
check "damaged M1 spacing: Magic DRC > 0" [expr {[string is integer -strict [get $r drc_magic]] && [get $r drc_magic] > 0}] [get $r drc_magic]
set r [results $T/dmg_cont]
check "damaged missing contact: kit LVS fails" [string match FAIL* [get $r lvs_kit]] [get $r lvs_kit]
check "damaged missing contact: netgen fails" [string match FAIL* [get $r lvs_netgen]] [get $r lvs_netgen]

# ---- bad input: one-line reason, non-zero exit, nothing half-written
foreach {name pat} {bad_syntax {ERROR: layout: .*} bad_topname {ERROR: layout: .*expected 'ox_dfftg_1'}
                    bad_nosch {ERROR: cdl: .*}} {
    lassign $st($name) code out
    set errs [lsearch -all -inline -regexp [split $out \n] {^ERROR: }]
    check "$name: non-zero exit with one ERROR line" [expr {$code != 0 && [llength $errs] == 1 && [regexp $pat [lindex $errs 0]]}] $errs
}
lassign $st(bad_make) code out
check "bad_make: make fails and writes no report in lib" [expr {$code != 0 && ![file exists $T/bad_make_lib/ox_dfftg_1/signoff.txt]}] $code

# each checker's own time (they run one after another in this process, after the jobs)
set chk_t {}
foreach c $checkers { set t1 [clock milliseconds]; $c; lappend chk_t [list $c [expr {([clock milliseconds] - $t1) / 1000.0}]] }

# CPU cost per job (user + system, children included), largest first
set cpu {}
foreach f [glob -nocomplain $T/*.time] {
    set fh [open $f]; set l [lindex [split [string trim [read $fh]] \n] end]; close $fh
    if {[llength $l] == 3 && [string is double -strict [lindex $l 0]]} {
        lappend cpu [list [file rootname [file tail $f]] [expr {[lindex $l 0] + [lindex $l 1]}] [lindex $l 2]]
    }
}
if {[llength $cpu]} {
    set cpu [lsort -real -decreasing -index 1 $cpu]
    set tot 0; foreach c $cpu { set tot [expr {$tot + [lindex $c 1]}] }
    puts [format "  jobs' CPU: %.0f s in all (%.1f min on 2 cores if evenly shared); largest:" $tot [expr {$tot / 120.0}]]
    foreach c [lrange $cpu 0 11] { puts [format "    %-22s %7.1f s CPU %7.1f s wall" {*}$c] }
}

set chk_t [lsort -real -decreasing -index 1 $chk_t]
set tot 0; foreach c $chk_t { set tot [expr {$tot + [lindex $c 1]}] }
puts [format "  checkers: %.0f s wall in all, one after another; largest: %s" $tot \
    [join [lmap c [lrange $chk_t 0 3] {format "%s %.0f s" {*}$c}] ", "]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
