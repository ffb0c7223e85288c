# flow/drc_kit.tcl -- run the IHP SG13G2 kit KLayout DRC deck on one GDS and report.
#
# Usage:  tclsh flow/drc_kit.tcl <gds> <topcell> <rundir> [flat|deep] [density|density_only]
#
# Runs  $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
#         --path=<gds> --topcell=<topcell> --run_dir=<rundir> --no_density --run_mode=<mode>
# The deck's own run modes check the same rules; flat (the default here) takes about 40% less
# CPU than the deck's default deep mode on a cell or an abutment row (17 vs 29 CPU s on
# ox_dfftg_1, measured); deep is for whole blocks (flow/block_signoff.tcl).
# (density rules are chip-level and the only ones left out; with the fifth argument `density` they
# are checked too: --no_density is dropped, for a filled chip, flow/block_fill.tcl; `density_only`
# runs the density rules alone), then parses the
# .lyrdb result (XML, parsed with regexp: no tdom needed) and prints
#     RESULT drc_kit <count>
#     RULE <name> <count>          (one line per violated rule)
#     DENSITY <layer> <percent> <limits>   (with density: the deck's density table)
# Exit 0 when the deck ran (with or without violations).
# Exit 1 with "ERROR: drc_kit: <reason>" on stderr when the runner failed or
# produced no fresh .lyrdb.
#
# The runner's exit code is 1 both for "violations found" and for real failures,
# so the verdict here is taken from a fresh .lyrdb plus the runner's own log text.

proc fail {msg} {
    puts stderr "ERROR: drc_kit: $msg"
    exit 1
}

if {[llength $argv] ni {3 4 5}} {
    fail "usage: tclsh flow/drc_kit.tcl <gds> <topcell> <rundir> \[flat|deep\] \[density|density_only\]"
}
lassign $argv gds topcell rundir mode dens
if {$dens ni {"" density density_only}} { fail "fifth argument must be density or density_only, not '$dens'" }
# env OX_DRC_MP=<n>: the runner's --mp (its worker processes; without it, one per CPU) and, with
# density, its density threads
set mpopt {}
if {[info exists ::env(OX_DRC_MP)] && $::env(OX_DRC_MP) ne ""} {
    if {![string is integer -strict $::env(OX_DRC_MP)]} { fail "OX_DRC_MP must be an integer" }
    set mpopt [list --mp=$::env(OX_DRC_MP)]
}
set densopt --no_density
if {$dens ne ""} { set densopt --density_thr=[expr {[llength $mpopt] ? $::env(OX_DRC_MP) : 2}] }
if {$dens eq "density_only"} { lappend densopt --density_only }
if {$mode eq ""} { set mode flat }
if {$mode ni {flat deep}} { fail "run mode must be flat or deep, not '$mode'" }

# Environment: keep PDK_ROOT, force PDK (the login shell sets sky130A).
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [info script]] util.tcl]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set"
}
set py $::env(PYTHON_EXE)
set runner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {![file executable $py]}    { fail "PYTHON_EXE '$py' is not executable" }
if {![file isfile $runner]}    { fail "kit runner not found: $runner" }
if {![file isfile $gds]}       { fail "GDS not found: $gds" }

set gds    [file normalize $gds]
set rundir [file normalize $rundir]
file mkdir $rundir

# Remove stale result databases so that only this run's output can be read.
foreach f [glob -nocomplain -directory $rundir *.lyrdb] { file delete -force $f }

set outfile [file join $rundir drc_kit.out]
set t0 [clock seconds]
lassign [ox_run_logged "kit DRC runner" $outfile $py $runner --path=$gds --topcell=$topcell --run_dir=$rundir {*}$densopt {*}$mpopt --run_mode=$mode] rc out

# Did the runner really run?  Fresh run log + fresh lyrdb.
set freshlog 0
foreach f [glob -nocomplain -directory $rundir drc_run_*.log] {
    if {[file mtime $f] >= $t0 - 1} { set freshlog 1 }
}
set dbs {}
foreach f [glob -nocomplain -directory $rundir *.lyrdb] {
    if {[file mtime $f] >= $t0 - 1} { lappend dbs $f }
}
if {!$freshlog} {
    fail "runner left no fresh drc_run_*.log in $rundir (rc=$rc, see $outfile)"
}
if {[llength $dbs] == 0} {
    fail "no fresh .lyrdb produced in $rundir (rc=$rc, see $outfile)"
}
if {![regexp {KLayout DRC Check (Passed|Failed)} $out -> verdict]} {
    fail "runner did not reach its result check (rc=$rc, see $outfile)"
}
if {$rc != 0 && $verdict ne "Failed"} {
    fail "runner exited $rc without a DRC verdict (see $outfile)"
}
if {$rc == 0 && $verdict ne "Passed"} {
    fail "runner exited 0 but reported '$verdict' (see $outfile)"
}

# Pick the merged report if there are several.
set db [lindex $dbs 0]
foreach f $dbs { if {[string match *_full.lyrdb $f]} { set db $f } }

set fh [open $db r]; set xml [read $fh]; close $fh
if {![string match *<report-database>* $xml]} {
    fail "$db is not a KLayout report database"
}

# Count items per category.  An <item> holds <category>'NAME'</category> and
# optionally <multiplicity>N</multiplicity>.
array set cnt {}
set total 0
foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $xml] {
    if {![regexp {<category>([^<]*)</category>} $body -> cat]} {
        fail "item without category in $db"
    }
    set cat [string trim [string trim $cat] "'\""]
    set m 1
    if {[regexp {<multiplicity>\s*([0-9]+)\s*</multiplicity>} $body -> mm]} { set m $mm }
    if {![info exists cnt($cat)]} { set cnt($cat) 0 }
    incr cnt($cat) $m
    incr total $m
}
# Also accept the self-closing empty form "<items/>" (no items) silently.

# Cross-check against the runner's own verdict.
if {$verdict eq "Passed" && $total != 0} {
    fail "runner says passed but $db holds $total items"
}
if {$verdict eq "Failed" && $total == 0} {
    fail "runner says violations but no items parsed from $db"
}

puts "RESULT drc_kit $total"
foreach cat [lsort -dictionary [array names cnt]] {
    puts "RULE $cat $cnt($cat)"
}
foreach {- lay pct lim} [regexp -all -inline -line {(\w+)\s+Density % =\s*([0-9.]+)%\s*\[([^\]]*)\]} $out] {
    puts "DENSITY $lay $pct $lim"
}
exit 0
