# flow/lvs_netgen.tcl -- netgen LVS of Magic's extraction against the xschem CDL.
# Usage: tclsh flow/lvs_netgen.tcl <layout_lvs.spice> <cell.cdl> <cell> <rundir>
# Prints "RESULT lvs_netgen PASS" or "RESULT lvs_netgen FAIL <reason>"; exit 1 only if netgen
# could not run.
lassign $argv lay cdl cell rundir
if {[llength $argv] != 4} { puts stderr "ERROR: lvs_netgen: usage: lvs_netgen.tcl layout.spice cell.cdl cell rundir"; exit 1 }
foreach f [list $lay $cdl] {
    if {![file readable $f]} { puts stderr "ERROR: lvs_netgen: missing $f"; exit 1 }
}
file mkdir $rundir
set setup $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
set out [file join $rundir netgen.out]
file delete -force $out
if {[catch {exec netgen -batch lvs "$lay $cell" "$cdl $cell" $setup $out >& [file join $rundir netgen.log]} err]
    && ![file exists $out]} {
    puts stderr "ERROR: lvs_netgen: netgen failed: [lindex [split $err \n] 0]"; exit 1
}
set fh [open $out]; set txt [read $fh]; close $fh
if {[regexp {Circuits match uniquely\.} $txt] && ![regexp {Property errors were found} $txt]
    && ![regexp {Netlists do not match} $txt]} {
    puts "RESULT lvs_netgen PASS"
} else {
    set why "netlists do not match"
    if {[regexp {Property errors were found} $txt]} { set why "device property (W/L) errors" }
    if {[regexp {Cell pin lists are equivalent} $txt] == 0 && [regexp {pin} $txt]} { }
    puts "RESULT lvs_netgen FAIL $why (see $out)"
}
