# Damaged copy of ox_sync2r_1 (tests/t_rsync.tcl): the staff layout, then RESET_B cut from the
# second stage: its Metal3 stub to the reset bus erased and its RESET_B gate line strapped to the
# VDD rail in Metal1 (held inactive), so the second stage is never cleared.
source [file join [file dirname [info script]] .. .. .. labs 6_sync ox_sync2r_1.tcl]
set x [expr {$x0s + $w + $xr}]
box values [ox::um [expr {$x - 0.11}]] [ox::um 3.09] [ox::um [expr {$x + 0.11}]] [ox::um 3.60]
erase m3
ox::rect m1 [expr {$x - 0.08}] 3.00 [expr {$x + 0.08}] 3.60
