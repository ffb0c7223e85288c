# ox_dfrtg_1: lab-6 resettable flop at drive x1, the subcell of ox_sync2r_1 and ox_rsync_1
# (the geometry is in dfrtg_layout.tcl).
set drive 1
source [file join [file dirname [info script]] dfrtg_layout.tcl]
