# flow/cdl_lib.tcl -- the library's CDL view of a cell: lib/<cell>/<cell>.cdl.
# usage: tclsh flow/cdl_lib.tcl <sign-off CDL> <out.cdl>
# The LVS netlist flow/cdl.tcl wrote from the staff schematic (subcells included, as xschem
# expands them), with xschem's absolute sch_path/sym_path comments cut to the project's labs/<lab>/
# part, so the committed file does not depend on where the project is checked out.
proc fail {msg} { puts stderr "ERROR: cdl_lib: $msg"; exit 1 }
if {[llength $argv] != 2} { fail "usage: tclsh flow/cdl_lib.tcl <sign-off CDL> <out.cdl>" }
lassign $argv in out
if {![file readable $in]} { fail "no $in (sign off the cell first)" }
set fh [open $in]; set txt [read $fh]; close $fh
set o {}
foreach l [split $txt \n] {
    if {[regexp {^(\*\* (?:sch|sym)_path: )(.*)$} $l -> head p]} {
        if {![regexp {(?:^|/)(labs/[^/]+/[^/]+)$} $p -> p]} { set p [file tail $p] }
        set l $head$p
    }
    lappend o $l
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts -nonewline $fh [join $o \n]; close $fh
file rename -force $out.tmp $out
puts "cdl_lib: $out ([llength [regexp -all -inline -line {^M} $txt]] M devices)"
