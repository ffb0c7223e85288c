# tests/cases/views/reset_proof.tcl -- the views of the RESET_B test cells, end to end (not part of
# make test: it needs their characterisation, about an hour of ngspice at one corner).
# usage (repo root): tclsh tests/cases/views/reset_proof.tcl <char dir> <out dir>
#   <char dir>/<cell>/<cell>_tt.char from flow/lib_char.tcl for tst_dfrbp_1 (-latency 1),
#   tst_sync2r_1 and tst_rsync_1 (-latency 2), on tests/fixtures/views/<cell>.spice (they wrap the kit netlist).
# Writes <out>/tst_tt.lib (flow/lib_write.tcl; LEFs made up here: the kit dfrbp_1's size, twice it
# for the two-flop cells), OpenSTA reads it (recovery/removal and clear arcs on, reset_cells.v),
# <out>/tst.v (flow/verilog_write.tcl, the tt file as all three corners), Icarus runs tb_reset.v on
# each model, verilator lints them. Prints PASS/FAIL lines.
lassign $argv chard out
file mkdir $out
set cells {tst_dfrbp_1 tst_sync2r_1 tst_rsync_1}
array set W {tst_dfrbp_1 13.92 tst_sync2r_1 27.84 tst_rsync_1 27.84}
array set PINS {tst_dfrbp_1 {CLK INPUT D INPUT RESET_B INPUT Q OUTPUT Q_N OUTPUT}
                tst_sync2r_1 {CLK INPUT D INPUT RESET_B INPUT Q OUTPUT}
                tst_rsync_1 {CLK INPUT RESET_B INPUT Q OUTPUT}}
array set LAT {tst_dfrbp_1 1 tst_sync2r_1 2 tst_rsync_1 2}
set fails 0
proc res {ok what {info ""}} { global fails; puts "[expr {$ok ? "PASS" : "FAIL"}] $what[expr {$info ne "" ? " -- $info" : ""}]"; if {!$ok} { incr fails } }
foreach c $cells {
    file mkdir $out/lef/$c
    set l "MACRO $c\n  CLASS CORE ;\n  SIZE $W($c) BY 3.78 ;\n"
    foreach {p d} [concat $PINS($c) {VDD INOUT VSS INOUT}] {
        set use [expr {$p eq "VDD" ? "POWER" : $p eq "VSS" ? "GROUND" : "SIGNAL"}]
        append l "  PIN $p\n    DIRECTION $d ;\n    USE $use ;\n  END $p\n"
    }
    append l "END $c\n"
    set f [open $out/lef/$c/$c.lef w]; puts $f $l; close $f
}
set lib $out/tst_tt.lib
res [expr {![catch {exec tclsh flow/lib_write.tcl -corner tt -cells $cells -char $chard -lef $out/lef -out $lib} m]}] "lib_write" [lindex [split $m \n] end]
catch {exec env OX_LIB=$lib OX_NETLIST=tests/cases/views/reset_cells.v sta -no_init -exit tests/cases/views/sta_reset.tcl 2>@1} sto
set f [open $out/sta.log w]; puts $f $sto; close $f
set bad [lsearch -all -inline -regexp [split $sto \n] {(?i)warning|error}]
res [expr {[string match *STA_DONE* $sto] && ![llength $bad]}] "OpenSTA reads $lib with no warning or error" [lrange $bad 0 2]
foreach {u pd k} {u1 max recovery u1 min removal u2 max recovery u2 min removal u3 max recovery u3 min removal} {
    res [regexp "CHECK $u $pd\n\[^\n\]*\nEndpoint: $u \\($k check\[^\n\]*\n.*?library $k time\n.*?slack" $sto] "OpenSTA: $k check on $u/RESET_B"
}
foreach q {q1 q1n q2 q3} {
    res [regexp "ARC rb $q\\n.*?Startpoint: rb.*?Endpoint: $q" $sto] "OpenSTA: path rb -> $q through the clear/preset arc"
}
res [expr {![catch {exec tclsh flow/verilog_write.tcl -out $out/tst.v -ff $lib -tt $lib -ss $lib} m]}] "verilog_write" [lindex [split $m \n] end]
set f [open $out/tst.v]; set v [read $f]; close $f
foreach c $cells {
    regexp "module $c \\(.*?endmodule" $v body
    regexp {tREC = \S+?:(\S+?):} $body -> rec
    regexp {tPWR = \S+?:(\S+?):} $body -> pw
    set hd [expr {"D" in $PINS($c) ? "-DHAS_D" : ""}]
    # (iverilog warns on stderr that it does not run timing checks: judged by its output file)
    file delete $out/tbr_$c
    catch {exec iverilog -Ttyp -g2005 -gspecify -o $out/tbr_$c -DCELL=$c -DLAT=$LAT($c) -DNEG=0 {*}$hd -DREC_OFF=[expr {$rec / 2}] -DPW_OFF=[expr {$pw / 2}] $out/tst.v tests/cases/views/tb_reset.v 2>@1} m
    set ok [file exists $out/tbr_$c]
    if {$ok} { catch {exec vvp -n $out/tbr_$c 2>@1} m }
    set b $m
    set ok [expr {$ok && [regexp {SET toggles=0 q=1} $b] && [regexp {CLEAR toggles=0 q=0} $b] && [regexp {HELD toggles=0 q=0} $b]
                  && [regexp {EARLY toggles=0 q=0} $b] && [regexp {RELEASE toggles=0 q=1} $b] && [regexp {RECOVERY toggles=1 q=x} $b]
                  && [regexp {CLEARX toggles=1 q=0} $b] && [regexp {WIDTH toggles=2 q=x} $b]}]
    res $ok "iverilog $c: clear at once, held, back after $LAT($c) edges, recovery violation and short RESET_B pulse toggle the notifier (tREC $rec, tPWR $pw)" [string map {\n " | "} $b]
    res [expr {![catch {exec verilator --lint-only $out/tst.v --top-module $c 2>@1} m]}] "verilator --lint-only $c" [lindex [split $m \n] 0]
}
puts "reset_proof: $fails failed"
exit [expr {$fails > 0}]
