# flow/lvs_kit.tcl -- run the IHP SG13G2 kit KLayout LVS deck and give a verdict.
#
# Usage:  tclsh flow/lvs_kit.tcl <gds> <cdl> <topcell> <rundir> ?<runner option> ...?
#   (extra options go to run_lvs.py as they are, e.g. --run_mode=deep for a block)
#
# Runs  $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
#         --layout=<gds> --netlist=<cdl> --topcell=<topcell> --run_dir=<rundir>
# The runner can exit 0 and print "Status PASS" after an abort, so the only
# accepted pass is its line "Outcome ... Comparison mode: PASS (netlists match)."
# (backed by "Congratulations! Netlists match." in this run's fresh layout log).
#
# Prints on stdout:
#     RESULT lvs_kit PASS
#     RESULT lvs_kit FAIL <short reason>
# Exit 0 when the comparison ran (PASS or a real mismatch FAIL).
# Exit 1 with "ERROR: lvs_kit: <reason>" on stderr when the runner crashed or
# aborted (no comparison verdict); a "RESULT lvs_kit FAIL aborted" line is then
# printed as well, so that no parser can mistake the run for a pass.

proc fail {msg {result 1}} {
    if {$result} { puts "RESULT lvs_kit FAIL aborted" }
    puts stderr "ERROR: lvs_kit: $msg"
    exit 1
}

if {[llength $argv] < 4} {
    fail "usage: tclsh flow/lvs_kit.tcl <gds> <cdl> <topcell> <rundir> ?<runner option> ...?" 0
}
set extra [lassign $argv gds cdl topcell rundir]

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [info script]] util.tcl]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { fail "PYTHON_EXE is not set" }
set py $::env(PYTHON_EXE)
set runner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
if {![file executable $py]} { fail "PYTHON_EXE '$py' is not executable" }
if {![file isfile $runner]} { fail "kit runner not found: $runner" }
if {![file isfile $gds]}    { fail "GDS not found: $gds" }
if {![file isfile $cdl]}    { fail "netlist not found: $cdl" }

set gds    [file normalize $gds]
set cdl    [file normalize $cdl]
set rundir [file normalize $rundir]
file mkdir $rundir

# The runner finds its layout log etc. by looking in the run dir: remove what an
# earlier run left there, so that a stale "Netlists match" cannot be read.
foreach pat {*.log *.lvsdb *.cir lvs_kit.out} {
    foreach f [glob -nocomplain -directory $rundir $pat] { file delete -force $f }
}

set outfile [file join $rundir lvs_kit.out]
set t0 [clock seconds]
lassign [ox_run_logged "kit LVS runner" $outfile $py $runner --layout=$gds --netlist=$cdl --topcell=$topcell --run_dir=$rundir {*}$extra] rc out

if {![regexp -line {\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$} $out -> outcome]} {
    fail "runner printed no Outcome line (rc=$rc, see $outfile)"
}

# The layout log of this run (named after the GDS stem), must be fresh.
set laylog [file join $rundir "[file rootname [file tail $gds]].log"]
set logtext ""
if {[file isfile $laylog] && [file mtime $laylog] >= $t0 - 1} {
    set fh [open $laylog r]; set logtext [read $fh]; close $fh
}

if {[regexp {^Comparison mode: PASS \(netlists match\)\.?$} $outcome]} {
    if {$logtext eq "" || ![string match "*Congratulations! Netlists match.*" $logtext]} {
        fail "Outcome says PASS but this run's layout log $laylog does not confirm it"
    }
    if {$rc != 0} {
        fail "Outcome says PASS but the runner exited $rc (see $outfile)"
    }
    puts "RESULT lvs_kit PASS"
    exit 0
}

if {[regexp {^Comparison mode: FAIL} $outcome]} {
    # A real comparison that did not match.  Short reason from the layout log.
    set reason "netlists do not match"
    set n 0
    foreach line [split $logtext \n] {
        if {[regexp {(Mismatch|mismatch|not match|ERROR)} $line]} { incr n }
    }
    if {$n > 0} { append reason " ($n mismatch/error lines in [file tail $laylog])" }
    puts "RESULT lvs_kit FAIL $reason"
    exit 0
}

# Anything else: the runner aborted or crashed.
set why $outcome
foreach line [split $out \n] {
    if {[regexp {\|\s*ERROR\s*\|\s+-?\s*(.*)$} $line -> msg]} {
        regsub {^- } [string trim $msg] {} msg
        if {$msg ne "" && $msg ne "Key errors:"} { set why "$outcome; $msg"; break }
    }
}
fail "runner aborted (rc=$rc): $why (see $outfile)"
