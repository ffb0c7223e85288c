# Graded case: the lab-1 flop with the NMOS-side diffusion contact of the D strap removed
# (Metal1 and active kept whole).  Expected: LVS FAIL.
set drive 1
source [file join [file dirname [info script]] ../../../../labs/1_dfftg/dfftg_layout.tcl]
set x [ox::colx D]
foreach y [ox::contact_ys $ox::nbot $WN] {
    box values [ox::um [expr {$x-0.08}]] [ox::um [expr {$y-0.08}]] [ox::um [expr {$x+0.08}]] [ox::um [expr {$y+0.08}]]
    erase ndc
    paint ndiff
    paint m1
}
