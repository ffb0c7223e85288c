# Graded case: the lab-1 flop with one extra Metal1 shape 0.10 um from the D strap (rule M1.b
# asks 0.18).  Expected: DRC FAIL with the kit's count (M1.b named).
set drive 1
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
set x [expr {[ox::colx D] + 0.08 + 0.10}]
ox::rect m1 $x 0.40 [expr {$x + 0.16}] 1.00
