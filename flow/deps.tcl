# flow/deps.tcl -- make dependencies between cells from the labs' configs: a cell built from
# subcells (lab(subcells) in labs/*/lab.tcl) is signed off after them.  Prints make rules.
# Usage: tclsh flow/deps.tcl <libdir>
set libdir [lindex $argv 0]
source [file join [file dirname [info script]] util.tcl]
foreach cfg [lsort [glob -nocomplain labs/*/lab.tcl]] {
    set d [ox_lab_config $cfg]
    if {[dict exists $d subcells]} {
        foreach {cell sub} [dict get $d subcells] {
            puts "$libdir/$cell/signoff.txt: $libdir/$sub/signoff.txt"
        }
    }
}
