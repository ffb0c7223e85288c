# flow/block_fill.tcl -- the kit's metal/Activ/GatPoly filler and density rules on the routed block
# (the fill step of make block-signoff).
# usage: tclsh flow/block_fill.tcl -gds <6_final.gds> -top <cell> -die "x0 y0 x1 y1" (um) -out <dir>
#   [-size <test chip edge, um, default 300>]
# The kit's batch scripts, run with KLayout in batch (-zz) on the kit's technology (-n sg13g2,
# KLAYOUT_PATH = the kit's klayout folder):
#   libs.tech/klayout/tech/scripts/filler.py    runs the macros sg13g2_filler_{ActGatP,Metal,TopMetal}.lym
#   libs.tech/klayout/tech/scripts/sealring.py  the SG13_dev 'sealring' PCell around a layout
# The filler fills only EdgeSeal.holes, the inside of a seal ring (layer EdgeSeal 39/0), so:
#   own    the kit's density rules (run_drc.py --density_only) on the block's GDS as given, with the
#          fill shapes it has (make block: OpenROAD's metal fill, flow/orfs_fill_die.tcl)
#   bare   filler.py on the block as it is: fill shapes it adds (0 without a seal ring) and the
#          kit's density rules on the result
#   chip   the block centred in a kit seal ring of -size x -size um (a test chip), filler.py, then
#          the kit's DRC of the filled chip: all rules but density (flow/drc_kit.tcl deep) and the
#          density rules (density_only; global density is over the whole chip, seal ring and its
#          25 um edge box included, which take no fill)
#   block  the filled chip clipped to the block's die area (KLayout's strmclip): the kit's density
#          rules over the block's own footprint with the fill it gets in a chip
# Prints RESULT fill_<case> ... (fill_shapes: all filler polygons in the case's GDS), FILLRULE <case> <rule> <n>, DENSITY <case> <layer> <%> <limits>; exits 1
# with one ERROR line when a step could not run.
proc fail {msg} { puts stderr "ERROR: block_fill: $msg"; exit 1 }
array set opt {-size 300}
foreach {k v} $argv { set opt($k) $v }
foreach k {-gds -top -die -out} { if {![info exists opt($k)]} { fail "missing $k" } }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set kl $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
set ::env(KLAYOUT_PATH) $kl
set here [file dirname [file normalize [info script]]]
set gds [file normalize $opt(-gds)]
set out [file normalize $opt(-out)]
file mkdir $out
lassign $opt(-die) x0 y0 x1 y1
set S $opt(-size)
if {$S < [expr {max($x1 - $x0, $y1 - $y0) + 100}]} { fail "-size $S too small for the die $opt(-die)" }

proc run {what log args} {
    if {[catch {exec {*}$args >& $log} err]} {
        # klayout and the kit's runner may write to stderr and still succeed: judged by the outputs
        set ::lasterr $err
    }
    set fh [open $log]; set t [read $fh]; close $fh
    return $t
}
# KLayout batch run of one kit script; the output file must be fresh
proc kscript {script log outfile args} {
    file delete -force $outfile
    run $script $log klayout -n sg13g2 -zz -r $::kl/tech/scripts/$script {*}$args
    if {![file exists $outfile] || [file size $outfile] == 0} { fail "$script wrote no $outfile (see $log)" }
}
# the kit's DRC (flow/drc_kit.tcl) on one GDS; returns {total {RULE lines} {DENSITY lines} {fill counts}}
proc drc {gds dir args} {
    file delete -force $dir
    if {[catch {exec tclsh $::here/drc_kit.tcl $gds $::opt(-top) $dir deep {*}$args 2>@1} t]} {
        fail "drc_kit on $gds: [lindex [split $t \n] end]"
    }
    if {![regexp -line {^RESULT drc_kit (\d+)} $t -> n]} { fail "drc_kit on $gds: no RESULT" }
    set fills 0
    foreach f [glob -nocomplain -directory $dir *_density.log] {
        set fh [open $f]; set l [read $fh]; close $fh
        foreach {- c} [regexp -all -inline {_filler has (\d+) polygons} $l] { incr fills $c }
    }
    return [list $n [lsearch -all -inline -regexp [split $t \n] {^RULE }] \
                [lsearch -all -inline -regexp [split $t \n] {^DENSITY }] $fills]
}
proc show {case r} {
    foreach l [lindex $r 1] { puts "FILLRULE $case [lrange $l 1 end]" }
    foreach l [lindex $r 2] { puts "DENSITY $case [lrange $l 1 end]" }
}

# own: the block's GDS as it is, with the fill shapes it has (make block: OpenROAD's density_fill)
set t0 [clock seconds]
set r0 [drc $gds $out/drc_own density_only]
puts "RESULT fill_own fill_shapes [lindex $r0 3] density_violations [lindex $r0 0]"
show own $r0

# bare: the filler on the block as it is (fill shapes it adds)
kscript filler.py $out/filler_bare.log $out/bare_filled.gds -rd output_file=$out/bare_filled.gds $gds
set r [drc $out/bare_filled.gds $out/drc_bare density_only]
puts "RESULT fill_bare added_shapes [expr {[lindex $r 3] - [lindex $r0 3]}] density_violations [lindex $r 0]"
show bare $r

# chip: the block in a kit seal ring, filled
set dx [expr {-(($S - ($x1 - $x0)) / 2.0) + $x0}]
set dy [expr {-(($S - ($y1 - $y0)) / 2.0) + $y0}]
kscript sealring.py $out/sealring.log $out/chip.gds -rd width=$S -rd height=$S -rd offset_x=$dx \
    -rd offset_y=$dy -rd input=$gds -rd output=$out/chip.gds
kscript filler.py $out/filler_chip.log $out/chip_filled.gds -rd output_file=$out/chip_filled.gds $out/chip.gds
set rn [drc $out/chip_filled.gds $out/drc_chip]
set rd [drc $out/chip_filled.gds $out/drc_chip_density density_only]
puts "RESULT fill_chip size $S fill_shapes [lindex $rd 3] drc_no_density [lindex $rn 0] density_violations [lindex $rd 0]"
show chip $rn; show chip $rd

# block: the filled chip clipped to the die area
file delete -force $out/block_filled.gds
run strmclip $out/strmclip.log strmclip -r $x0,$y0,$x1,$y1 -t $opt(-top) -x $opt(-top) $out/chip_filled.gds $out/block_filled.gds
if {![file exists $out/block_filled.gds]} { fail "strmclip wrote no block_filled.gds (see $out/strmclip.log)" }
set rb [drc $out/block_filled.gds $out/drc_block density_only]
puts "RESULT fill_block fill_shapes [lindex $rb 3] density_violations [lindex $rb 0]"
show block $rb
puts "RESULT fill_time [expr {[clock seconds] - $t0}]"
