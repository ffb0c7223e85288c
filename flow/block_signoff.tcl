# flow/block_signoff.tcl -- sign-off of the routed block (make block-signoff).
# usage: tclsh flow/block_signoff.tcl -dir <WORK_HOME of the block> -build <cells' build dir> [-out <report>]
#   [-steps {drc lvs sim}] [-flow <ORFS flow dir, default /opt/orfs/flow>]
#  fill the kit's density rules on the final GDS with its own fill (OpenROAD's metal fill, make block), then
#       the kit's filler (tech/scripts/filler.py) and density rules: on the bare block, on the block in
#       a kit seal ring (tech/scripts/sealring.py) as a 300 um test chip (all rules), and over the
#       block's footprint of that filled chip (flow/block_fill.tcl)
#  drc  the kit's KLayout DRC (flow/drc_kit.tcl: run_drc.py --no_density) on 6_final.gds
#  lvs  the kit's LVS (flow/lvs_kit.tcl, run_lvs.py --run_mode=deep) of 6_final.gds against a CDL
#       written by OpenROAD (flow/block_cdl.tcl: write_cdl -include_fillers, masters = the kit's CDL
#       and our cells' CDL) with both appended (each .subckt once)
#  sim  Icarus, gate level: the routed netlist 6_final.v + lib/oxbow_sg13g2.v + the kit's Verilog,
#       block/tb_ox_block.v (self-checking; -gspecify), back-annotated ($sdf_annotate, -ginterconnect)
#       with the SDF at tt that flow/block_sdf.tcl writes from 6_final.odb + 6_final.spef (Liberty:
#       the ORFS platform's tt (-flow, ORFS's flow dir) and ours).  PASS needs the testbench's PASS and
#       the annotation confirmed: 0 SDF errors from Icarus, every INTERCONNECT applied, and the
#       simulated delay of dout after a clk_b edge inside STA's min..max (+-5 ps).
# Prints RESULT lines and TIME per step; writes them to <dir>/signoff/results.txt and, with -out,
# a short report.  Exit 1 with one ERROR line when a step could not run.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here util.tcl]
proc fail {msg} { puts stderr "ERROR: block_signoff: $msg"; exit 1 }
array set opt {-out "" -steps {drc lvs sim fill} -flow /opt/orfs/flow}
foreach {k v} $argv { set opt($k) $v }
foreach k {-dir -build} { if {![info exists opt($k)]} { fail "missing $k" } }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set dir [file normalize $opt(-dir)]
set res $dir/results/ihp-sg13g2/ox_block/base
set out $dir/signoff
file mkdir $out
set top ox_block
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
foreach f [list $res/6_final.gds $res/6_final.odb $res/6_final.v $dir/src/cells.txt] {
    if {![file readable $f]} { fail "missing $f (run make block first)" }
}
set cells {}
set fh [open $dir/src/cells.txt]
foreach l [split [read $fh] \n] { if {[regexp {^(stage|sync|rsync) (\S+)} $l -> - c]} { lappend cells $c } }
close $fh

set results {}
proc step {name args} {
    global results out
    set t0 [clock milliseconds]
    set code [catch {exec {*}$args 2>@1} txt]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open $out/log_$name.txt w]; puts $fh $txt; close $fh
    set rl [lsearch -all -inline -regexp [split $txt \n] {^(RESULT|RULE|FILLRULE|DENSITY) }]
    set e [lsearch -inline -regexp [split $txt \n] {^ERROR}]
    if {$e ne "" || ($code && ![llength $rl])} {
        fail "$name: [expr {$e ne "" ? $e : [lindex [split $txt \n] end]}] (see $out/log_$name.txt)"
    }
    foreach r $rl { lappend results $r; puts $r }
    lappend results "TIME $name $dt"; puts "TIME $name $dt"
    return $txt
}

foreach s $opt(-steps) {
    if {$s eq "drc"} {
        step drc tclsh $here/drc_kit.tcl $res/6_final.gds $top $out/drc deep
    } elseif {$s eq "lvs"} {
            # our cells' CDL (the sign-off's cdl step wrote build/<cell>/<cell>.cdl), each subckt once
            set ours {}; set seen {}
            foreach c $cells {
                set f [file join $opt(-build) $c $c.cdl]
                if {![file readable $f]} { fail "missing $f (make block builds it)" }
                set fh [open $f]; set t [read $fh]; close $fh
                set blk ""; set name ""
                foreach l [split $t \n] {
                    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set blk "" }
                    if {$name ne ""} { append blk $l\n }
                    if {[regexp -nocase {^\.ends} $l] && $name ne ""} {
                        if {$name ni $seen} { lappend seen $name; append ours $blk }
                        set name ""
                    }
                }
            }
            set fh [open $out/ours.cdl w]; puts $fh $ours; close $fh
            step cdl env OX_ODB=$res/6_final.odb [list OX_MASTERS=$kit/cdl/sg13g2_stdcell.cdl $out/ours.cdl] OX_OUT=$out/top.cdl \
                openroad -no_init -exit $here/block_cdl.tcl
            set fh [open $out/top.cdl]; set t [read $fh]; close $fh
            if {![regexp -nocase {\.subckt ox_block } $t]} { fail "write_cdl wrote no ox_block" }
            set fh [open $kit/cdl/sg13g2_stdcell.cdl]; set k [read $fh]; close $fh
            set fh [open $out/$top.cdl w]; puts $fh $t; puts $fh $k; puts $fh $ours; close $fh
            step lvs tclsh $here/lvs_kit.tcl $res/6_final.gds $out/$top.cdl $top $out/lvs --run_mode=deep
    } elseif {$s eq "sim"} {
            # the SDF of the routed block at tt (flow/block_sdf.tcl), back-annotated with $sdf_annotate
            set v $kit/verilog
            file mkdir $out/sim
            # the kit's cell models declare `timescale 1ns/10ps: Icarus rounds their annotated SDF
            # delays to 10 ps (a clock buffer's 0.0843 ns fall ran as 0.080). A build copy with 1 ps
            # precision (nothing else changed) keeps the SDF's values; the UDPs are used as they are.
            set fh [open $v/sg13g2_stdcell.v]; set kv [read $fh]; close $fh
            set nts [regsub -all -line {^`timescale\s+1ns/10ps\s*$} $kv {`timescale 1ns/1ps} kv]
            if {$nts == 0} { fail "sim: no `timescale 1ns/10ps in the kit's sg13g2_stdcell.v (expected one per cell)" }
            set fh [open $out/sim/sg13g2_stdcell_1ps.v w]; puts -nonewline $fh $kv; close $fh
            set sdf $out/sim/$top.sdf
            set libs [list $opt(-flow)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                          $root/lib/oxbow_sg13g2_tt_1p20V_25C.lib]
            if {![file readable $res/6_final.spef]} { fail "missing $res/6_final.spef" }
            set txt [step sdf env OX_ODB=$res/6_final.odb OX_SDC=$res/6_final.sdc OX_SPEF=$res/6_final.spef \
                         "OX_LIBS=[join $libs]" OX_OUT=$sdf openroad -no_init -exit $here/block_sdf.tcl]
            if {![regexp -line {^RESULT sdf cells (\d+) iopath (\d+) cond (\d+) interconnect (\d+) .* cond_only (\d+)} $txt -> ncell niop ncond nic nco]
                || ![regexp -line {^RESULT sdf_sta_dout min (\S+) max (\S+)} $txt -> sta_min sta_max]} {
                fail "sdf: no RESULT lines (see $out/log_sdf.txt)"
            }
            step sim_compile sh -c "iverilog -g2005 -gspecify -ginterconnect -Ttyp -DOX_SDF=\\\"$sdf\\\" -I $dir/src -o $out/sim/tb $root/block/tb_ox_block.v $res/6_final.v $root/lib/oxbow_sg13g2.v $out/sim/sg13g2_stdcell_1ps.v $v/sg13g2_udp.v 2>$out/sim/iverilog.txt && echo RESULT sim_compile ok"
            set txt [step sim_run sh -c "vvp -n $out/sim/tb -sdf-verbose"]
            # what Icarus' SDF reader did: every error it can give names the entry it could not apply
            set lines [split $txt \n]
            set nerr [llength [lsearch -all -regexp $lines {^SDF ERROR}]]
            set nim [llength [lsearch -all -regexp $lines {^SDF INFO: .*Created a vpiInterModPath}]]
            set ncw [llength [lsearch -all -regexp $lines {^SDF WARNING: .*COND not supported}]]
            set ntc [llength [lsearch -all -regexp $lines {^SDF WARNING: .*TIMINGCHECK not supported}]]
            set loaded [expr {[lsearch -regexp $lines {^SDF INFO: Loading }] >= 0}]
            set nio [expr {$niop - $ncond}]
            set ann "SDF [file tail $sdf]: [expr {$loaded ? "loaded" : "NOT loaded"}], $nerr SDF errors;\
                [expr {$ncell - 1}] cell instances, $nio IOPATH and $nim of $nic INTERCONNECT delays annotated;\
                $ncw COND IOPATHs skipped by Icarus ($nco arcs without an unconditional IOPATH, which is annotated), $ntc TIMINGCHECK\
                blocks skipped by Icarus (the models' own checks run)"
            # the annotation took effect: the simulated dout delay after a clk_b edge is STA's
            set dly ""
            if {[regexp -line {^dout after clk_b edge: min (\S+) max (\S+) ns} $txt -> sim_min sim_max]} {
                set dok [expr {$sim_min >= $sta_min - 0.005 && $sim_max <= $sta_max + 0.005 && $sim_min <= $sta_max && $sim_max >= $sta_min}]
                set dly "dout after clk_b edge: sim [format %.3f $sim_min]..[format %.3f $sim_max] ns, STA [format %.3f $sta_min]..[format %.3f $sta_max] ns ([expr {$dok ? "agree" : "DISAGREE"}])"
            } else { set dok 0; set dly "dout delay: not measured" }
            set ok [expr {[regexp -line {^PASS tb_ox_block: (.*)$} $txt -> what] && ![regexp -line {^FAIL} $txt]}]
            set aok [expr {$loaded && $nerr == 0 && $nim == $nic && $nco == 0 && $dok}]
            set r "RESULT sim [expr {$ok && $aok ? "PASS $what" : "FAIL [expr {$ok ? "annotation not confirmed" : [lindex [lsearch -all -inline -regexp $lines {^FAIL}] 0]}]"}]"
            lappend results $r; puts $r
            lappend results "RESULT sdf_annotation $ann" "RESULT sdf_delay $dly"
            puts "RESULT sdf_annotation $ann"; puts "RESULT sdf_delay $dly"
    } elseif {$s eq "fill"} {
            # the kit's filler and density rules (flow/block_fill.tcl): bare block, block in a kit seal ring, block footprint
            set die {}
            set fh [open $dir/src/vars.mk]; set t [read $fh]; close $fh
            if {![regexp -line {^export DIE_AREA = (.*)$} $t -> die]} { fail "no DIE_AREA in $dir/src/vars.mk" }
            step fill tclsh $here/block_fill.tcl -gds $res/6_final.gds -top $top -die $die -out $out/fill
    } else { fail "unknown step $s" }
}
set fh [open $out/results.txt w]; puts $fh [join $results \n]; close $fh
# one case's density lines for the report: violated rules, then the densities
proc dens {case} {
    global results
    set rl {}; set dl {}
    foreach r $results {
        if {[regexp "^FILLRULE $case (\\S+) (\\d+)" $r -> n c]} { lappend rl "$n $c" }
        if {[regexp "^DENSITY $case (\\S+) (\\S+)" $r -> n p]} { lappend dl "$n $p%" }
    }
    return "[expr {[llength $rl] ? " ([join $rl {, }])" : ""}]\n    density: [join $dl {, }]"
}
if {$opt(-out) ne ""} {
    set o [list "# block/signoff.txt -- make block-signoff (flow/block_signoff.tcl) on the final GDS of make block; do not edit"]
    if {[file readable $dir/orfs_finish.time]} {
        set fh [open $dir/orfs_finish.time]; set run [string trim [read $fh]]; close $fh
        if {[regexp {lef (\S+)} $run -> lefused]} { lappend o "block built with LEF $lefused" }
    }
    foreach r $results {
        if {[regexp {^RESULT drc_kit (\S+)} $r -> n]} { lappend o "kit DRC (run_drc.py, all rules but density): $n violations" }
        if {[regexp {^RULE (.*)} $r -> x]} { lappend o "  rule $x" }
        if {[regexp {^RESULT lvs_kit (.*)} $r -> x]} { lappend o "kit LVS (run_lvs.py --run_mode=deep, write_cdl -include_fillers + our CDL): $x" }
        if {[regexp {^RESULT sim (.*)} $r -> x]} { lappend o "gate-level Icarus (6_final.v + lib/oxbow_sg13g2.v + kit Verilog, block/tb_ox_block.v, SDF at tt from the final odb + SPEF): $x" }
        if {[regexp {^RESULT sdf_annotation (.*)} $r -> x]} { lappend o "  $x" }
        if {[regexp {^RESULT sdf_delay (.*)} $r -> x]} { lappend o "  $x" }
        if {[regexp {^RESULT fill_own fill_shapes (\d+) density_violations (\d+)} $r -> a b]} {
            lappend o "kit density rules (run_drc.py --density_only) on the final GDS with its own fill ($a fill shapes: OpenROAD density_fill over the die, block/fill.json, flow/orfs_fill_die.tcl): $b violations[dens own]"
        }
        if {[regexp {^RESULT fill_bare added_shapes (\d+) density_violations (\d+)} $r -> a b]} {
            lappend o "kit filler (tech/scripts/filler.py, KLayout batch) on the bare block: adds $a fill shapes (it fills inside a seal ring only: EdgeSeal.holes); kit density rules: $b violations[dens bare]"
        }
        if {[regexp {^RESULT fill_chip size (\S+) fill_shapes (\d+) drc_no_density (\d+) density_violations (\d+)} $r -> sz a b c]} {
            lappend o "block in a $sz um kit seal ring (tech/scripts/sealring.py), filled by filler.py ($a fill shapes, the block's own included): kit DRC all rules but density $b violations; density rules $c violations (global over the whole test chip: its seal ring and edge take no fill)[dens chip]"
        }
        if {[regexp {^RESULT fill_block fill_shapes (\d+) density_violations (\d+)} $r -> a b]} {
            lappend o "the block's footprint of that filled chip (clipped to the die, $a fill shapes): kit density rules $b violations[dens block]"
        }
        if {[regexp {^TIME (\S+) (\S+)} $r -> n t]} { lappend tl "$n $t s" }
    }
    lappend o "time: [join $tl {, }]"
    set fh [open $opt(-out) w]; puts $fh [join $o \n]; close $fh
}
