# Damaged copy of ox_dfftg_1: the only NMOS-side contact of the D strap removed (Metal1 and
# active kept whole).  Expected: the kit LVS and netgen both fail.
set drive 1
source [file join [file dirname [info script]] ../../../labs/1_dfftg/dfftg_layout.tcl]
set x [ox::colx D]
box values [ox::um [expr {$x-0.08}]] [ox::um 0.61] [ox::um [expr {$x+0.08}]] [ox::um 0.77]
erase ndc
paint ndiff
paint m1
