# Damaged copy of ox_dfftg_1: one extra Metal1 shape 0.10 um from the D strap (rule M1.b: 0.18).
# Expected: kit DRC reports M1.b, Magic DRC is non-zero.
set drive 1
source [file join [file dirname [info script]] ../../../labs/1_dfftg/dfftg_layout.tcl]
set x [expr {[ox::colx D] + 0.08 + 0.10}]
ox::rect m1 $x 0.40 [expr {$x + 0.16}] 1.00
