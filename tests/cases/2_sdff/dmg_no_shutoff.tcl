# Damaged copy of ox_sdff_1: the conditional-shutoff feedback cut (NAND x input tied to VDD).
# Expected: the CK-to-CKD sweep flags failed pull-down of x at short windows.
set drive 1
set shutoff 0
source [file join [file dirname [info script]] ../../../labs/2_sdff/sdff_layout.tcl]
