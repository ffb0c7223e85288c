# flow/grade.tcl -- grade a student's layout of a lab cell; writes grade.txt.
#
# Usage: tclsh flow/grade.tcl -lab <n> -student <dir> [-cell <cell>] [-out <dir>]
#          [-sch <cell.sch>] [-items {DRC LVS function timing area}] [-j <cores>]
#          [-script-seconds <s>] [-stage-seconds <s>]
#   -lab      lab number (labs/<n>_<name>/) or folder name
#   -student  the folder handed in: <cell>.tcl (a Magic Tcl script on flow/template.tcl, run in a
#             safe interpreter) or <cell>.mag (hand-placed); it is only read, never written
#   -cell     default: the lab's first cell
#   -out      where grade.txt, measured.txt and the scratch folder go
#             (default build/grade/<lab>_<cell>_<student folder name>); scratch/ is made afresh
#   -sch      staff schematic (default the lab's <cell>.sch; a variant only for staff tests)
#   -items    the items to run (default all); an item left out is "SKIP not asked" and not counted
#   -script-seconds  wall-time limit of the layout script in its safe interpreter (default 30)
#   -stage-seconds   wall-time limit of each tool stage (default 900: a guard against hangs on a
#                    loaded machine, not a speed grade)
#
# Built on flow/signoff.tcl (layout, kit DRC, cdl + kit LVS + extraction + netgen + function at
# tt/ss) and flow/char_sweep.tcl (t_DQ sweep at tt on the R+C extraction, -quick 1, with the lab's
# stimulus tables in tests/cases/<lab>/; a cell with a latency, lab(latency), is timed from its last
# clock edge: clk_q of Q, dq_min = t_D,clk + t_CQ).
# A cell built from subcells (lab(subcells)) has the staff layouts of those built for it.  Each stage
# runs under `timeout`; the layout script also has its own time and command limit in the safe
# interpreter.  The band: lab(band) in the lab's lab.tcl, applied to the reference figures in the
# lab's reference.txt (flow/grade_ref.tcl).
#
# grade.txt: one line per item "<item> PASS|FAIL|SKIP <measured> | band: <band> | <marks>/<max>",
# "reason:" lines for what went wrong, then "SCORE <got>/<max>".  Nothing in it depends on the
# machine, the time or the scratch path: the same input gives the same file.
# Exit 0 when grade.txt was written (whatever the grade); 2 on a staff usage error (ERROR: line).
set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }

proc usage_error {msg} { puts stderr "ERROR: grade: $msg"; exit 2 }

array set opt {-cell "" -out "" -sch "" -items {DRC LVS function timing area} -j 2 -script-seconds 30 -stage-seconds 900}
if {[llength $argv] % 2} { usage_error "options come in pairs (see flow/grade.tcl)" }
foreach {k v} $argv {
    if {![info exists opt($k)] && $k ni {-lab -student}} { usage_error "unknown option $k" }
    set opt($k) $v
}
foreach k {-lab -student} { if {![info exists opt($k)] || $opt($k) eq ""} { usage_error "missing $k" } }

# ---- lab, config, cell
set labdirs [glob -nocomplain -types d [file join $root labs $opt(-lab)_*] [file join $root labs $opt(-lab)]]
if {[llength $labdirs] != 1} { usage_error "no single lab folder labs/$opt(-lab)_* (found [llength $labdirs])" }
set labdir [lindex $labdirs 0]
set labname [file tail $labdir]
regsub {_.*} $labname {} labno
proc read_lab {cfg} {
    set i [interp create -safe]
    interp expose $i source
    set code [catch {$i eval [list source $cfg]; $i eval {array get lab}} d]
    interp delete $i
    if {$code} { usage_error "lab config $cfg: $d" }
    return $d
}
array set lab [read_lab [file join $labdir lab.tcl]]
foreach k {cells pins band marks} {
    if {![info exists lab($k)]} { usage_error "$labname/lab.tcl sets no lab($k) (grading needs it)" }
}
set cell [expr {$opt(-cell) ne "" ? $opt(-cell) : [lindex $lab(cells) 0]}]
if {$cell ni $lab(cells)} { usage_error "cell $cell is not in lab $labname ($lab(cells))" }
set sch [expr {$opt(-sch) ne "" ? $opt(-sch) : [file join $labdir $cell.sch]}]
if {![file isfile $sch]} { usage_error "schematic $sch not found" }
set sch [file normalize $sch]
array set marks $lab(marks)
array set band $lab(band)
set items {DRC LVS function timing area}
foreach it $opt(-items) { if {$it ni $items} { usage_error "unknown item $it (items: $items)" } }

# reference figures of this cell
set refrep [file join $labdir reference.txt]
array set REF {}
if {[file readable $refrep]} {
    set fh [open $refrep]
    foreach l [split [read $fh] \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)} $l -> c k v] && $c eq $cell} { set REF($k) $v }
    }
    close $fh
}

# ---- student folder and output
set student $opt(-student)
set sdir [file normalize $student]
set stail [file tail $sdir]
set out [file normalize [expr {$opt(-out) ne "" ? $opt(-out) : [file join build grade ${labname}_${cell}_$stail]}]]
if {[string first "$sdir/" "$out/"] == 0} { usage_error "output $out is inside the student's folder: it is never written" }
set scratch [file join $out scratch]
file delete -force $scratch
file mkdir $scratch
file delete -force [file join $out grade.txt] [file join $out measured.txt]

# ---- grade state
array set line {}      ;# item -> {verdict measured band marks}
set reasons {}
set measured {}
proc reason {msg} {
    global reasons scratch
    set msg [string map [list $scratch <scratch>] $msg]
    if {$msg ni $reasons} { lappend reasons $msg }
}
proc item {it verdict meas bandtxt got} {
    global line marks
    set line($it) [list $verdict $meas $bandtxt $got]
}
proc progress {msg} { puts "grade: $msg"; flush stdout }
set stage 0
set nstage 5
proc stage {name} { global stage nstage; incr stage; progress "\[$stage/$nstage\] $name"; return [clock milliseconds] }
proc done {t0 what} { progress "      $what ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)" }

# Run a command under `timeout`; returns {status output} with status ok|timeout|error.
proc limited {secs args} {
    set code [catch {exec timeout -k 5 $secs {*}$args 2>@1} txt opts]
    if {!$code} { return [list ok $txt] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] in {124 137}} { return [list timeout $txt] }
    return [list error $txt]
}
# open the same under `timeout` as a pipe (run in parallel); finish with collect
proc start {secs args} { return [open |[list timeout -k 5 $secs {*}$args 2>@1] r] }
proc collect {ch} {
    set txt [read $ch]
    set code [catch {close $ch} err opts]
    if {!$code} { return [list ok $txt] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] in {124 137}} { return [list timeout $txt] }
    return [list error $txt]
}
proc errline {txt} {
    set e [lsearch -inline -regexp [split $txt \n] {^ERROR: }]
    regsub {^ERROR: } $e {} e
    return $e
}
proc results {dir} {
    set d {}
    if {![file readable $dir/results.txt]} { return $d }
    set fh [open $dir/results.txt]
    foreach l [split [read $fh] \n] {
        if {[regexp {^RESULT (\S+) ?(.*)$} $l -> k v]} { dict set d $k $v }
    }
    close $fh
    return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }
set signoff [list tclsh [file join $flow signoff.tcl] -cell $cell -sch $sch]

# ---- 1. input
set t0 [stage "input: $student"]
set entry ""; set kind ""
if {![file isdirectory $sdir]} {
    reason "input: $student is not a folder"
} else {
    set tcls [lsort [glob -nocomplain -types f -directory $sdir *.tcl]]
    set mags [lsort [glob -nocomplain -types f -directory $sdir *.mag]]
    if {[file isfile $sdir/$cell.tcl]} { set entry $sdir/$cell.tcl
    } elseif {[file isfile $sdir/$cell.mag]} { set entry $sdir/$cell.mag
    } elseif {[llength $tcls] + [llength $mags] == 1} { set entry [lindex [concat $tcls $mags] 0]
    } elseif {[llength $tcls] + [llength $mags] == 0} {
        set n [llength [glob -nocomplain -directory $sdir *]]
        reason "input: no layout in $student: expected $cell.tcl (Magic Tcl script) or $cell.mag ([expr {$n ? "$n other file(s)" : "the folder is empty"}])"
    } else {
        reason "input: no $cell.tcl or $cell.mag in $student, and more than one candidate: [lmap f [concat $tcls $mags] {file tail $f}]"
    }
}
if {$entry ne ""} {
    set kind [expr {[string match -nocase *.mag $entry] ? "mag" : "tcl"}]
    set fh [open $entry rb]; set head [read $fh 4096]; close $fh
    if {[file size $entry] > 2000000} {
        reason "input: [file tail $entry] is over 2 MB: not a layout"; set entry ""
    } elseif {[string first \x00 $head] >= 0} {
        reason "input: [file tail $entry] is not a layout (binary file)"; set entry ""
    } elseif {$kind eq "mag"} {
        # a hand-placed layout is graded from a copy in the scratch folder
        file mkdir $scratch/src
        file copy [file normalize $entry] $scratch/src/[file tail $entry]
        set entry $scratch/src/[file tail $entry]
    }
}
done $t0 [expr {$entry eq "" ? "no layout" : "[file tail $entry] ([expr {$kind eq "mag" ? "hand-placed .mag" : "Magic Tcl script"}])"}]

# ---- 2. layout (safe interpreter, time limits)
set t0 [stage "layout"]
set built 0
set wdir $scratch/$cell
# a cell built from other cells (lab(subcells): a synchroniser from lab-1 flops) gets the staff
# layouts of those, built beside it (the layout step finds them in the folder above its own)
if {$entry ne "" && [info exists lab(subcells)] && [dict exists $lab(subcells) $cell]} {
    set sub [dict get $lab(subcells) $cell]
    set ssch [lindex [glob -nocomplain [file join $root labs * $sub.sch]] 0]
    if {$ssch eq ""} { usage_error "subcell $sub of $cell: no staff schematic labs/*/$sub.sch" }
    lassign [limited $opt(-stage-seconds) tclsh [file join $flow signoff.tcl] -cell $sub -sch $ssch \
                 -layout [file rootname $ssch].tcl -out $scratch/$sub -steps layout] st txt
    if {$st ne "ok" || ![file isfile $scratch/$sub/$sub.gds]} {
        usage_error "the staff subcell $sub did not build: [errline $txt]"
    }
}
if {$entry ne ""} {
    set ::env(OX_SCRIPT_SECONDS) $opt(-script-seconds)
    lassign [limited [expr {$opt(-script-seconds) + 120}] {*}$signoff -layout $entry -out $wdir -steps layout] st txt
    set e [errline $txt]
    if {$st eq "timeout"} {
        reason "layout: still running after [expr {$opt(-script-seconds) + 120}] s (time limit)"
    } elseif {$e ne ""} {
        regsub {^layout: } $e {} e
        reason "layout: [string map [list [file normalize $sdir] $student] $e]"
    } elseif {![file isfile $wdir/$cell.gds] || ![file isfile $wdir/$cell.mag]} {
        reason "layout: the layout step wrote no $cell.gds ([lindex [split [string trim $txt] \n] end])"
    } else {
        set built 1
    }
}
done $t0 [expr {$built ? "built $cell" : "not built"}]

# pins and size from the built .mag (magscale 1 2: 0.005 um)
set pins_ok 0; set area ""
if {$built} {
    set fh [open $wdir/$cell.mag]; set mag [read $fh]; close $fh
    set ports {}
    foreach {all name} [regexp -all -inline -line {^[rf]label\s+.*\s(\S+)\nport } $mag] { lappend ports $name }
    # the lab's pins, less a pin the cell ties inside (lab(tied)), plus its reset pin (lab(reset))
    set want_pins $lab(pins)
    foreach k {tied reset} { set pr($k) [expr {[info exists lab($k)] && [dict exists $lab($k) $cell] ? [lindex [dict get $lab($k) $cell] 0] : ""}] }
    if {$pr(tied) ne ""} { set want_pins [dict remove $want_pins $pr(tied)] }
    if {$pr(reset) ne ""} { dict set want_pins $pr(reset) input }
    set missing [lmap {p dir} $want_pins { if {$p in $ports} continue; set p }]
    if {[llength $missing]} {
        reason "pins: the layout has no pin [join $missing {, }] (a label on Metal1 made a port: ox::pin)"
    } else { set pins_ok 1 }
    if {[regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $mag -> x1 y1 x2 y2]} {
        set area [format %.3f [expr {($x2-$x1)*0.005 * ($y2-$y1)*0.005}]]
        lappend measured "area_um2 $area"
    } else {
        reason "area: the layout has no abutment box (FIXED_BBOX)"
    }
}

# ---- 3. DRC and 4. LVS + extraction + function (in parallel)
set want [lmap it $items { expr {$it in $opt(-items) ? $it : [continue]} }]
set t0 [stage "kit DRC | cdl, kit LVS, extraction, netgen, function tt/ss"]
set drc ""; set R {}
set chans {}
if {$built && "DRC" in $want} {
    file mkdir $scratch/drc
    file copy -force $wdir/$cell.gds $scratch/drc/$cell.gds
    dict set chans drc [start $opt(-stage-seconds) {*}$signoff -layout $entry -out $scratch/drc -steps drc_kit]
}
set steps {}
if {$built && $pins_ok && [llength [lsearch -all -inline -regexp $want {LVS|function|timing}]]} {
    set steps {cdl extract}
    if {"LVS" in $want} { lappend steps lvs_kit lvs_netgen }
    if {[lsearch -regexp $want {function|timing}] >= 0} { lappend steps function }
    dict set chans main [start $opt(-stage-seconds) {*}$signoff -layout $entry -out $wdir -steps $steps]
}
dict for {k ch} $chans { dict set chans $k [collect $ch] }
set drc_reason ""; set main_reason ""
if {[dict exists $chans drc]} {
    lassign [dict get $chans drc] st txt
    set d [results $scratch/drc]
    set drc [get $d drc_kit]
    if {$st eq "timeout"} { set drc_reason "kit DRC: still running after $opt(-stage-seconds) s (time limit)"
    } elseif {![string is integer -strict $drc]} { set drc_reason "kit DRC: [errline $txt]" }
    set rules {}
    if {[file readable $scratch/drc/results.txt]} {
        set fh [open $scratch/drc/results.txt]
        foreach l [split [read $fh] \n] { if {[regexp {^RULE (\S+) (\d+)} $l -> r n]} { lappend rules "$r $n" } }
        close $fh
    }
}
if {[dict exists $chans main]} {
    lassign [dict get $chans main] st txt
    set R [results $wdir]
    if {$st eq "timeout"} { set main_reason "sign-off steps: still running after $opt(-stage-seconds) s (time limit)"
    } elseif {[errline $txt] ne ""} { set main_reason [errline $txt] }
}
done $t0 "done"

# ---- judge DRC
set drcband "0 violations (kit run_drc.py, no density rules)"
if {"DRC" ni $want} { item DRC SKIP "not asked" "" - } elseif {!$built} {
    item DRC FAIL "not run: no layout" $drcband 0
} elseif {$drc_reason ne ""} {
    reason $drc_reason; item DRC FAIL "not measured" $drcband 0
} else {
    lappend measured "drc_kit $drc"
    set v [expr {$drc == 0 ? "PASS" : "FAIL"}]
    set m "$drc violation[expr {$drc == 1 ? "" : "s"}]"
    if {[llength $rules]} { append m " ([join $rules {, }])" }
    item DRC $v $m $drcband [expr {$drc == 0 ? $marks(DRC) : 0}]
}
if {$main_reason ne ""} { reason $main_reason }
# ---- judge LVS
set nores [expr {!$built ? "not run: no layout" : !$pins_ok ? "not run: no pins" : "not measured"}]
if {"LVS" ni $want} { item LVS SKIP "not asked" "" - } else {
    set k [get $R lvs_kit]; set n [get $R lvs_netgen]
    set bt "kit LVS and netgen match the staff schematic [file tail $sch]"
    if {$k eq "" || $n eq ""} {
        item LVS FAIL $nores $bt 0
    } else {
        set ok [expr {$k eq "PASS" && $n eq "PASS"}]
        regsub { \(see [^)]*\)} $n {} n
        regsub { \([0-9]+ mismatch/error lines in [^)]*\)} $k {} k
        lappend measured "lvs_kit [lindex $k 0]" "lvs_netgen [lindex $n 0]"
        item LVS [expr {$ok ? "PASS" : "FAIL"}] "kit LVS $k, netgen $n" $bt [expr {$ok ? $marks(LVS) : 0}]
    }
}
# ---- judge function
set fkeys {function_c_tt function_c_ss function_rc_tt function_rc_ss}
set func_ok [expr {[llength [lmap k $fkeys { expr {[lindex [get $R $k] 0] eq "PASS" ? $k : [continue]} }]] == 4}]
if {"function" ni $want} { item function SKIP "not asked" "" - } else {
    set got {}; set bad {}
    foreach k $fkeys {
        set v [get $R $k]
        if {$v ne ""} { lappend got "[string range $k 9 end] [lindex $v 0]" }
        if {[lindex $v 0] ne "PASS"} { lappend bad $k }
    }
    # the cell's own function text where the lab gives one (lab(cell_function)); a cell whose D is
    # tied inside (lab(tied): the reset synchroniser) has no D to follow
    set ftxt [expr {[info exists lab(cell_function)] && [dict exists $lab(cell_function) $cell] ? [dict get $lab(cell_function) $cell] : $lab(function)}]
    set bt "[expr {[info exists lab(tied)] && [dict exists $lab(tied) $cell] ? "Q as specified" : "Q follows D"}] ($ftxt) at tt and ss, C and R+C extraction"
    if {[llength $got] == 0} {
        item function FAIL $nores $bt 0
    } else {
        foreach k $fkeys { if {[get $R $k] ne ""} { lappend measured "$k [lindex [get $R $k] 0]" } }
        item function [expr {$func_ok ? "PASS" : "FAIL"}] [join $got {, }] $bt [expr {$func_ok ? $marks(function) : 0}]
    }
}

# ---- 5. timing: the t_DQ sweep at tt (measured whenever the cell functions; judged on the band)
set t0 [stage "timing: t_DQ sweep at tt (flow/char_sweep.tcl -quick 1)"]
set sweep [file join $flow char_sweep.tcl]
set haveref [expr {[info exists REF(clk_q_ps)] && [info exists REF(dq_min_ps)]}]
if {$haveref} {
    foreach k {clk_q_ps dq_min_ps} { set lim($k) [format %.2f [expr {$band($k) * $REF($k)}]] }
    set tband "clk_q <= $band(clk_q_ps) x $REF(clk_q_ps) = $lim(clk_q_ps) ps, dq_min <= $band(dq_min_ps) x $REF(dq_min_ps) = $lim(dq_min_ps) ps"
} else {
    set tband "clk_q <= $band(clk_q_ps) x ref, dq_min <= $band(dq_min_ps) x ref (no reference figures)"
}
if {"timing" ni $want} {
    item timing SKIP "not asked" "" -
} elseif {![file isfile $sweep]} {
    item timing SKIP "not available (flow/char_sweep.tcl missing)" $tband -
} elseif {!$func_ok} {
    item timing FAIL [expr {$built && $pins_ok ? "not measured: function fails" : $nores}] $tband 0
} else {
    set lat [expr {[info exists lab(latency)] && [dict exists $lab(latency) $cell] ? [dict get $lab(latency) $cell] : 1}]
    lassign [limited $opt(-stage-seconds) tclsh $sweep -netlist $wdir/${cell}_rc.spice -cell $cell -corner tt -out $scratch/timing -quick 1 -j $opt(-j) -lab $labname -latency $lat] st txt
    set T {}
    foreach l [split $txt \n] { if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { dict set T $k $v } }
    if {$st eq "timeout"} {
        reason "timing: t_DQ sweep still running after $opt(-stage-seconds) s (time limit)"
        item timing FAIL "not measured" $tband 0
    } elseif {![string is double -strict [get $T clk_q_ps]] || ![string is double -strict [get $T dq_min_ps]]} {
        set e [errline $txt]
        reason "timing: t_DQ sweep gave no clk_q_ps/dq_min_ps[expr {$e ne "" ? ": $e" : ""}]"
        item timing FAIL "not measured" $tband 0
    } else {
        set got 0; set ok 1; set m {}
        foreach k {clk_q_ps dq_min_ps} {
            set v [get $T $k]
            lappend measured "$k $v"
            lappend m "[string map {_ps ""} $k] $v ps"
            if {!$haveref} { set ok 0; continue }
            if {$v <= $lim($k)} { incr got [expr {$marks(timing) / 2}] } else {
                set ok 0
                reason "timing: [string map {_ps ""} $k] $v ps is [format %+.1f [expr {100.0*($v/$REF($k)-1)}]]% on the reference $REF($k) ps (band +[format %.0f [expr {100*($band($k)-1)}]]%)"
            }
        }
        if {!$haveref} { reason "timing: no reference figures for $cell in $labname/reference.txt (make reference LAB=$labno)" }
        item timing [expr {$ok ? "PASS" : "FAIL"}] [join $m {, }] $tband $got
    }
}
done $t0 [lindex $line(timing) 0]

# ---- 6. area
set t0 [stage "area"]
if {"area" ni $want} { item area SKIP "not asked" "" - } else {
    if {[info exists REF(area_um2)]} {
        set alim [format %.3f [expr {$band(area_um2) * $REF(area_um2)}]]
        set bt "<= $band(area_um2) x $REF(area_um2) = $alim um2, LVS clean"
    } else {
        set bt "<= $band(area_um2) x reference (no reference figure)"
        reason "area: no reference area for $cell in $labname/reference.txt (make reference LAB=$labno)"
    }
    if {$area eq ""} {
        item area FAIL [expr {$built ? "no abutment box" : "not run: no layout"}] $bt 0
    } elseif {![info exists REF(area_um2)]} {
        item area FAIL "$area um2 (not judged)" $bt 0
    } else {
        set lvs_ok [expr {[get $R lvs_kit] eq "PASS" && [get $R lvs_netgen] eq "PASS"}]
        if {"LVS" ni $want} { set lvs_ok 1; set bt "<= $band(area_um2) x $REF(area_um2) = $alim um2" }
        set ok [expr {$area <= $alim && $lvs_ok}]
        if {$area > $alim} {
            reason "area: $area um2 is [format %+.1f [expr {100.0*($area/$REF(area_um2)-1)}]]% on the reference $REF(area_um2) um2 (band +[format %.0f [expr {100*($band(area_um2)-1)}]]%)"
        } elseif {!$lvs_ok} { reason "area: not credited, the layout fails LVS" }
        item area [expr {$ok ? "PASS" : "FAIL"}] "$area um2" $bt [expr {$ok ? $marks(area) : 0}]
    }
}
done $t0 [lindex $line(area) 0]

# ---- grade.txt
file mkdir $out
set o {}
lappend o "# Grade: lab $labname ($lab(name)), cell $cell"
lappend o "# student: $student ([expr {$entry eq "" ? "no layout" : [file tail $entry]}]); schematic: [expr {$opt(-sch) eq "" ? "staff [file tail $sch]" : "$opt(-sch) (staff variant)"}]"
lappend o "# band: lab(band) in $labname/lab.tcl on the reference figures in $labname/reference.txt"
set got 0; set max 0
foreach it $items {
    lassign $line($it) v m b g
    if {$v ne "SKIP"} { incr got $g; incr max $marks($it) }
    lappend o [format "%-9s %-4s %s | band: %s | %s" $it $v $m [expr {$b eq "" ? "-" : $b}] \
        [expr {$v eq "SKIP" ? "not counted" : "$g/$marks($it)"}]]
}
foreach r $reasons { lappend o "reason: $r" }
set skipped [lmap it $items { expr {[lindex $line($it) 0] eq "SKIP" ? $it : [continue]} }]
lappend o "SCORE $got/$max[expr {[llength $skipped] ? " (not counted: [join $skipped {, }])" : ""}]"
set fh [open $out/grade.txt.tmp w]; puts $fh [join $o \n]; close $fh
file rename -force $out/grade.txt.tmp $out/grade.txt
set fh [open $out/measured.txt w]; puts $fh [join [lmap m $measured {set m "$cell $m"}] \n]; close $fh
progress "wrote $out/grade.txt"
puts [join $o \n]
exit 0
