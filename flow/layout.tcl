# flow/layout.tcl -- Magic batch job: build a cell's layout from its Tcl script.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> flow/layout.tcl  (env: OX_SCRIPT, OX_CELL, OX_OUT)
# Writes OX_OUT/<cell>.mag and .gds, prints "RESULT drc_magic <n>".
set here [file dirname [info script]]
source $here/template.tcl
foreach v {OX_SCRIPT OX_CELL OX_OUT} {
    if {![info exists ::env($v)]} { puts stderr "ERROR: layout: $v not set"; quit -noprompt; exit 1 }
}
if {![file readable $::env(OX_SCRIPT)]} { ox::fail "no layout script $::env(OX_SCRIPT)" }
if {[catch {source $::env(OX_SCRIPT)} err]} { ox::fail "layout script $::env(OX_SCRIPT): [lindex [split $err \n] 0]" }
if {$ox::cellname ne $::env(OX_CELL)} { ox::fail "script built cell '$ox::cellname', expected '$::env(OX_CELL)'" }
ox::finish $::env(OX_OUT)
puts "RESULT drc_magic $::ox_magic_drc"
if {$::ox_magic_drc > 0} {
    foreach {why boxes} [drc listall why] {
        puts "DRC [llength $boxes] $why at [lrange [lindex $boxes 0] 0 3] (internal units, 0.005 um)"
    }
}
quit -noprompt
