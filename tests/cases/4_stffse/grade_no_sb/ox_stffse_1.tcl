# Damaged copy of ox_stffse_1 (tests/t_stffse.tcl: signed off, and graded as a hand-in, this
# folder being the student's): the S_b drain contact of the precharge PMOS (column SB1: the only
# contact of that S_b diffusion) is removed, so the precharge device's drain floats off the S_b
# net.  Kit LVS and netgen must both fail, and the grader's LVS item with them.
set drive 1
source [file join [file dirname [info script]] .. .. .. .. labs 4_stffse stffse_layout.tcl]
set x [ox::colx SB1]
box values [ox::um [expr {$x-0.15}]] [ox::um 2.40] [ox::um [expr {$x+0.15}]] [ox::um 3.30]
erase pdc
