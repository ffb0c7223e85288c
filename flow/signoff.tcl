# flow/signoff.tcl -- sign off one cell: every step, its verdict and its runtime.
#
# Usage: tclsh flow/signoff.tcl -cell <cell> -sch <cell.sch> -layout <script.tcl> -out <dir>
#                               [-steps {cdl layout drc_kit lvs_kit extract lvs_netgen function abut}]
# Runs each job of flow/ in its own process, collects their "RESULT" lines into
# <dir>/results.txt and writes <dir>/signoff.txt (the committed report's source).
# Exit 0 when every step ran (verdicts may still be FAIL: the report says so), 1 when a step
# could not run (one "ERROR:" line on stderr).
set flow [file dirname [file normalize [info script]]]
array set opt {-steps {cdl layout drc_kit lvs_kit extract lvs_netgen function abut}}
foreach {k v} $argv { set opt($k) $v }
foreach k {-cell -sch -layout -out} {
    if {![info exists opt($k)]} { puts stderr "ERROR: signoff: missing $k"; exit 1 }
}
set cell $opt(-cell)
# the lab's config (beside the schematic) may set a D-to-Q latency in clock edges
source [file join $flow util.tcl]
set latency 1
set cfg [ox_lab_config [file join [file dirname [file normalize $opt(-sch)]] lab.tcl]]
if {[dict exists $cfg latency $cell]} { set latency [dict get $cfg latency $cell] }
# and the active clock edge (lab(edge) {<cell> fall ...}; default rise)
set edge rise
if {[dict exists $cfg edge $cell]} { set edge [dict get $cfg edge $cell] }
# an asynchronous reset pin (lab(reset) {<cell> {<pin> low|high} ...}) and a pin tied inside
# (lab(tied) {<cell> {<pin> 0|1} ...}): the function bench exercises the reset (none by default)
set reset ""; set tied ""
if {[dict exists $cfg reset $cell]} { set reset [dict get $cfg reset $cell] }
if {[dict exists $cfg tied $cell]} { set tied [dict get $cfg tied $cell] }
set out [file normalize $opt(-out)]
file mkdir $out
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set results {}
set times {}

proc run_step {name args} {
    global results times out
    set t0 [clock milliseconds]
    set code [catch {exec {*}$args 2>@1} txt]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times $name $dt
    set fh [open [file join $out log_$name.txt] w]; puts $fh $txt; close $fh
    foreach line [split $txt \n] {
        if {[regexp {^(RESULT|RULE) } $line]} { lappend results $line }
    }
    set errl [lsearch -inline -regexp [split $txt \n] {^ERROR: }]
    set verdict [lsearch -regexp [split $txt \n] {^RESULT }]
    # a job may exit non-zero to say FAIL: that is a verdict, not a crash
    if {($code && $verdict < 0) || $errl ne ""} {
        if {$errl eq ""} { set errl "ERROR: $name: failed ([lindex [split $txt \n] end])" }
        puts stderr $errl
        write_results
        exit 1
    }
    return $txt
}

proc write_results {} {
    global results times out
    set fh [open [file join $out results.txt] w]
    foreach r $results { puts $fh $r }
    foreach {n t} $times { puts $fh "TIME $n $t" }
    close $fh
}

proc magic_job {script envs} {
    global rc flow
    set e {}
    foreach {k v} $envs { lappend e $k=$v }
    return [list env {*}$e magic -dnull -noconsole -rcfile $rc $flow/$script]
}

foreach step $opt(-steps) {
    switch -- $step {
        cdl      { run_step cdl tclsh $flow/cdl.tcl $opt(-sch) $out }
        layout   { run_step layout {*}[magic_job layout.tcl [list OX_SCRIPT [file normalize $opt(-layout)] OX_CELL $cell OX_OUT $out OX_LIB [file dirname $out]]] }
        drc_kit  { run_step drc_kit tclsh $flow/drc_kit.tcl $out/$cell.gds $cell $out/drc_kit }
        lvs_kit  { run_step lvs_kit tclsh $flow/lvs_kit.tcl $out/$cell.gds $out/$cell.cdl $cell $out/lvs_kit }
        extract  {
            foreach m {lvs c rc} {
                run_step extract_$m {*}[magic_job extract.tcl [list OX_CELL $cell OX_DIR $out OX_MODE $m]]
            }
        }
        lvs_netgen { run_step lvs_netgen tclsh $flow/lvs_netgen.tcl $out/${cell}_lvs.spice $out/$cell.cdl $cell $out/netgen }
        function {
            foreach ex {c rc} {
                foreach corner {tt ss} {
                    set txt [run_step function_${ex}_$corner tclsh $flow/bench_function.tcl $out/${cell}_$ex.spice $cell $corner $out/function_${ex}_$corner "" $latency $edge {*}[expr {$reset ne "" || $tied ne "" ? [list $reset $tied] : ""}]]
                    # name the verdict by extraction as well as corner
                    set results [lreplace $results end end [string map [list "function_$corner" "function_${ex}_$corner"] [lindex $results end]]]
                }
            }
        }
        abut {
            run_step abut {*}[magic_job abut.tcl [list ABUT_GDS $out/$cell.gds ABUT_CELL $cell ABUT_OUTDIR $out/abut]]
        }
        default { puts stderr "ERROR: signoff: unknown step $step"; exit 1 }
    }
}
write_results
exit 0
