# Damaged copy of ox_saff_1 (tests/t_saff.tcl: signed off, and graded as a hand-in, this folder
# being the student's): the always-on shorting NMOS MN_SH between ns and nr (the device that makes
# the sense amplifier static) is left out of the layout, with its two contact columns and wires.
# Kit LVS and netgen must both fail, and the grader's LVS item with them.
set short 0
source [file join [file dirname [info script]] .. .. .. .. labs 3_saff saff_layout.tcl]
