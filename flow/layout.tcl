# flow/layout.tcl -- Magic batch job: build a cell's layout from its Tcl script (or take a .mag).
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> flow/layout.tcl  (env: OX_SCRIPT, OX_CELL, OX_OUT;
#        optional OX_ALLOW: more folders the script may source from)
# Writes OX_OUT/<cell>.mag and .gds, prints "RESULT drc_magic <n>".
# A script runs in a safe child interpreter (flow/sandbox.tcl), staff reference and student alike;
# it may source files from its own folder, the lab folder of OX_CELL and OX_ALLOW.
# A hand-placed <cell>.mag is copied into OX_OUT and written to GDS as it is.
set here [file dirname [file normalize [info script]]]
source $here/template.tcl
source $here/sandbox.tcl
foreach v {OX_SCRIPT OX_CELL OX_OUT} {
    if {![info exists ::env($v)]} { puts stderr "ERROR: layout: $v not set"; quit -noprompt; exit 1 }
}
set script $::env(OX_SCRIPT); set cell $::env(OX_CELL); set out [file normalize $::env(OX_OUT)]
if {![file isfile $script] || ![file readable $script]} { ox::fail "no layout script $script" }

if {[string match -nocase *.mag $script]} {
    # hand-placed layout: Magic names a cell after its file
    set fh [open $script rb]; set first [string trim [gets $fh]]; close $fh
    if {$first ne "magic"} {
        ox::fail "[file tail $script] is not a Magic layout (a .mag starts with the line 'magic')"
    }
    set name [file rootname [file tail $script]]
    if {$name ne $cell} { ox::fail "layout file [file tail $script] holds cell '$name', expected '$cell'" }
    set fh [open $script r]; set mag [read $fh]; close $fh
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $mag -> x1 y1 x2 y2]} {
        ox::fail "[file tail $script] has no abutment box (property FIXED_BBOX)"
    }
    file mkdir $out
    if {[file normalize $script] ne "$out/$cell.mag"} { file copy -force $script $out/$cell.mag }
    cd $out
    load $cell -silent
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    set ::ox_magic_drc [expr {$n eq "" ? 0 : $n}]
    save $cell
    # the full-width pSD strip over the PMOS row, as ox::finish adds it to a scripted cell
    property MASKHINTS_PSD "-0.07 1.76 [expr {($x2-$x1)*0.005+0.07}] 3.60"
    gds write $cell.gds
} else {
    set allow [list [file dirname [file normalize $script]]]
    foreach sch [glob -nocomplain [file join [file dirname $here] labs * $cell.sch]] { lappend allow [file dirname $sch] }
    if {[info exists ::env(OX_ALLOW)]} { lappend allow {*}$::env(OX_ALLOW) }
    set err [ox::sandbox::run $script $allow]
    if {$err ne ""} { ox::fail "layout script $script: $err" }
    if {$ox::cellname eq ""} { ox::fail "script built no cell (no ox::begin), expected '$cell'" }
    if {$ox::cellname ne $cell} { ox::fail "script built cell '$ox::cellname', expected '$cell'" }
    ox::finish $out
}
puts "RESULT drc_magic $::ox_magic_drc"
if {$::ox_magic_drc > 0} {
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes] $why at [lrange [lindex $boxes 0] 0 3] (internal units, 0.005 um)"
    }
}
quit -noprompt
