# ox_sdff_1: lab-2 reference layout at drive x1 (the geometry is in sdff_layout.tcl).
set drive 1
source [file join [file dirname [info script]] sdff_layout.tcl]
