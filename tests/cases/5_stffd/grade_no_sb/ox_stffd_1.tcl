# Damaged copy of ox_stffd_1 (tests/t_stffd.tcl: signed off, and graded as a hand-in, this folder
# being the student's): the S_b drain contact of the precharge PMOS MP_PS (column SBB: the only
# contact of that S_b diffusion) is removed, so the precharge device's drain floats off the S_b
# net of the differential pair S_b/R_b.  Kit LVS and netgen must both fail, and the grader's LVS
# item with them.
source [file join [file dirname [info script]] .. .. .. .. labs 5_stffd ox_stffd_1.tcl]
set x [ox::colx SBB]
box values [ox::um [expr {$x-0.15}]] [ox::um 2.40] [ox::um [expr {$x+0.15}]] [ox::um 3.30]
erase pdc
