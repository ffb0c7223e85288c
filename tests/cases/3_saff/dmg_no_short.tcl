# Damaged copy of ox_saff_1 (tests/t_saff.tcl): the always-on shorting NMOS MN_SH between ns and
# nr (the device that makes the sense amplifier static) is left out of the layout, with its two
# contact columns and wires.  Kit LVS and netgen must both fail.
set short 0
source [file join [file dirname [info script]] .. .. .. labs 3_saff saff_layout.tcl]
