# Damaged copy of ox_sdff_1: the weak feedback of the x keeper left out.
# Expected: the slow-clock hold test at ss shows x drooping past its threshold.
set drive 1
set keeper 0
source [file join [file dirname [info script]] ../../../labs/2_sdff/sdff_layout.tcl]
