# tests/t_rsync.tcl -- lab 6 resettable synchronisers, sourced by tests/run.tcl (the reference
# cells ox_dfrtg_*, ox_sync2r_*, ox_rsync_* are signed off by run.tcl like every cell, their
# function benches exercising RESET_B: lab(reset) in labs/6_sync/lab.tcl).
#   rsync_dmg: ox_sync2r_1 with RESET_B cut from its second stage (tests/cases/6_sync/dmg_rb_stage2.tcl):
#              kit LVS and netgen fail, and the function bench (tt, C extraction only, to keep it
#              quick) fails on the asynchronous clear with the clock stopped.
set rs_dir $T/rsync_dmg
lappend jl2 rsync_dmg "sh -c \"tclsh flow/signoff.tcl -cell ox_sync2r_1 -sch labs/6_sync/ox_sync2r_1.sch -layout tests/cases/6_sync/dmg_rb_stage2.tcl -out $rs_dir -steps 'cdl layout lvs_kit extract lvs_netgen' && tclsh flow/bench_function.tcl $rs_dir/ox_sync2r_1_c.spice ox_sync2r_1 tt $rs_dir/function_c_tt '' 2 rise 'RESET_B low'\""

proc check_rsync {} {
    upvar #0 st st T T rs_dir rs_dir
    lassign $st(rsync_dmg) code out
    set r [results $rs_dir]
    check "damaged ox_sync2r_1 (RESET_B cut from stage 2): kit LVS fails" [string match FAIL* [get $r lvs_kit]] [get $r lvs_kit]
    check "damaged ox_sync2r_1 (RESET_B cut from stage 2): netgen fails" [string match FAIL* [get $r lvs_netgen]] [get $r lvs_netgen]
    set v [lsearch -inline -regexp [split $out \n] {^RESULT function_tt }]
    check "damaged ox_sync2r_1 (RESET_B cut from stage 2): function fails on the clear with the clock stopped" \
        [regexp {^RESULT function_tt FAIL .*clear\(clock stopped inactive\):want=0} $v] \
        [expr {$v ne "" ? $v : [lindex [split [string trim $out] \n] end]}]
}
lappend checkers check_rsync
