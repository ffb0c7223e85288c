# flow/util.tcl -- small helpers shared by the tclsh jobs of flow/.

# Run a command with its output in outfile; return {exit-code output}.  A command that could
# not be started at all calls the caller's `fail` with why.
proc ox_run_logged {what outfile args} {
    set rc 0
    if {[catch {exec {*}$args >& $outfile} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } else {
            fail "could not run the $what: $err"
        }
    }
    set out ""
    if {[file isfile $outfile]} { set fh [open $outfile r]; set out [read $fh]; close $fh }
    return [list $rc $out]
}

# A lab's config (labs/<n>_<name>/lab.tcl, which sets lab(...)) as a dict, read in a child
# interpreter so that it cannot touch the caller's variables.  Empty dict if there is none.
proc ox_lab_config {cfg} {
    if {![file readable $cfg]} { return {} }
    set i [interp create]
    set code [catch {$i eval [list source $cfg]; $i eval {array get lab}} d]
    interp delete $i
    if {$code} { error "lab config $cfg: $d" }
    return $d
}

# Cores to use for parallel simulation: OX_JOBS if set, else all of this machine's.
proc ox_nproc {} {
    if {[info exists ::env(OX_JOBS)] && [string is integer -strict $::env(OX_JOBS)]} { return $::env(OX_JOBS) }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# "RESULT <key> <value>" lines of a result file (a sweep's char_<corner>.txt, a step's
# results.txt) as a dict; an error when the file is missing.
proc ox_results {file} {
    if {![file isfile $file]} { error "missing: $file" }
    set d [dict create]
    set f [open $file]
    foreach l [split [read $f] \n] { if {[regexp {^RESULT (\S+) ?(.*)$} $l -> k v]} { dict set d $k $v } }
    close $f
    return $d
}
