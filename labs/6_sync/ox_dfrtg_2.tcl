# ox_dfrtg_2: lab-6 resettable flop at drive x2, the subcell of ox_sync2r_2 and ox_rsync_2
# (the geometry is in dfrtg_layout.tcl).
set drive 2
source [file join [file dirname [info script]] dfrtg_layout.tcl]
