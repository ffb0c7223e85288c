# flow/lef.tcl -- Magic batch job: write a cell's LEF abstract from its layout.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> flow/lef.tcl
#   env: OX_CELL, OX_DIR (folder holding <cell>.mag), OX_OUT (the .lef to write)
# Prints "RESULT lef <file>"; on a problem one line "ERROR: lef: <reason>" and exit 1.
#
# Magic writes the abstract (`lef write -pinonly`: a pin is the labelled Metal1 area only, so an
# input's GatPoly never becomes pin geometry), with CLASS CORE, SITE CoreSite and SYMMETRY X Y from
# the LEFclass/LEFsite/LEFsymmetry properties flow/template.tcl sets. This job then
#  - grows each pin by the Metal1 rectangles that touch it (transitively): -pinonly leaves the
#    rest of a pin's own Metal1 (pads, stubs to the rails) as OBS right against the pin; touching
#    shapes on one layer are one net, so they belong to the pin (the kit's power pins carry
#    their stubs the same way),
#  - moves into a signal pin the OBS rectangles on Metal1..Metal5 that lie on the pin's own net
#    (Magic's whole-net `lef write`, without -pinonly, names them): a pin whose net goes on up to
#    Metal2/Metal3 (the synchronisers' CLK joins both flops' clocks on a Metal3 bar with Metal2
#    landing pads right above the Metal1 pin) otherwise sits under OBS of its own net and the
#    router finds no access point (DRT-0073); those shapes are the pin, as wire of its net,
#  - adds the cell's via cuts (Magic's via1/via2 areas) as Via1/Via2 OBS: Magic's LEF has none,
#    and a router via dropped onto a pin next to the cell's own via breaks V1.a/V1.b,
#  - keeps OBS on Metal1 and Metal2 and drops the layers below Metal1 (GatPoly): the cells route
#    clocks and latch nets on Metal2 tracks, so Metal2 OBS is required for a correct abstract
#    (not only Metal1 OBS), while GatPoly is no routing layer of the abstract,
# and checks: SIZE equals the prBoundary (FIXED_BBOX) and is whole sites (0.48) by 3.78; CLASS
# CORE, SITE CoreSite, SYMMETRY X Y; pin names exactly the layout's port labels; signal pins on
# Metal1 (and upper metal of their own net); VDD USE POWER, VSS USE GROUND.

proc fail {msg} { puts stderr "ERROR: lef: $msg"; quit -noprompt; exit 1 }
foreach v {OX_CELL OX_DIR OX_OUT} {
    if {![info exists ::env($v)]} { fail "$v not set" }
}
set cell $::env(OX_CELL)
set dir [file normalize $::env(OX_DIR)]
set outf [file normalize $::env(OX_OUT)]
set mag [file join $dir $cell.mag]
if {![file readable $mag]} { fail "no layout $mag" }

# labels that are ports, and the abutment box, from the .mag (internal units: 0.005 um)
set fh [open $mag]; set magtxt [split [read $fh] \n]; close $fh
set ports {}
set bbox {}
for {set i 0} {$i < [llength $magtxt]} {incr i} {
    set l [lindex $magtxt $i]
    if {[regexp {^rlabel (\S+) \S+ \S+ \S+ \S+ \S+ (\S+)$} $l -> layer name] && [string match "port *" [lindex $magtxt [expr {$i+1}]]]} {
        lappend ports $name $layer
    }
    if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $l -> x1 y1 x2 y2]} { set bbox [list $x1 $y1 $x2 $y2] }
}
if {$bbox eq ""} { fail "$cell.mag has no FIXED_BBOX (prBoundary)" }
if {![llength $ports]} { fail "$cell.mag has no ports" }

# Magic writes into a scratch folder next to the output
set tmp [file join [file dirname $outf] .lef_$cell]
file delete -force $tmp
file mkdir $tmp
cd $dir
load $cell -silent
# A cell built from subcells (the synchronisers) is flattened first: `lef write` takes the top
# cell's own paint only, so the subcells' metal would be missing from the OBS. The flat copy keeps
# the top-level ports (-dotoplabels) and gets the top cell's LEF and boundary properties.
set lefcell $cell
if {[llength [cellname list children $cell]]} {
    set props {}
    foreach p {FIXED_BBOX LEFclass LEFsite LEFsymmetry} {
        if {![catch {property $p} v] && $v ne ""} { lappend props $p $v }
    }
    set lefcell ${cell}__flat
    flatten -dotoplabels $lefcell
    load $lefcell
    foreach {p v} $props { property $p $v }
}
select top cell
cd $tmp
lef write -pinonly
file mkdir net
cd net
lef write
# the (flattened) cell as Magic holds it, for its via cuts (Magic's LEF has no via layers)
save [file join $tmp $lefcell]
cd $dir
if {![file readable [file join $tmp $lefcell.lef]]} { fail "Magic wrote no LEF" }
if {![file readable [file join $tmp net $lefcell.lef]]} { fail "Magic wrote no whole-net LEF" }
set fh [open [file join $tmp $lefcell.lef]]; set lef [read $fh]; close $fh
set fh [open [file join $tmp net $lefcell.lef]]; set netlef [read $fh]; close $fh
if {$lefcell ne $cell} { set lef [string map [list $lefcell $cell] $lef] }
set fh [open [file join $tmp $lefcell.mag]]; set flatmag [split [read $fh] \n]; close $fh
file delete -force $tmp

# via cuts (Magic's via1/via2 areas; touching fragments are one via): Via1/Via2 OBS, so that the
# router keeps its own vias at via spacing from the cell's (a pin's upper-metal pad has a via)
set vias {}
set sect ""; set magu ""
foreach l $flatmag {
    if {[regexp {^magscale (\d+) (\d+)$} $l -> m1 m2]} { set magu [expr {0.01 * $m1 / $m2}] }
    if {[regexp {^<< (\S+) >>$} $l -> sect]} continue
    if {$sect in {via1 via2} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d]} {
        lappend vias [list [expr {$sect eq "via1" ? "Via1" : "Via2"}] $a $b $c $d]
    }
}
set merged 1
while {$merged} {
    set merged 0
    set out {}
    foreach v $vias {
        set hit -1
        for {set k 0} {$k < [llength $out]} {incr k} {
            lassign [lindex $out $k] lo x1 y1 x2 y2
            lassign $v lv a b c d
            if {$lo eq $lv && $a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} { set hit $k; break }
        }
        if {$hit < 0} { lappend out $v; continue }
        lassign [lindex $out $hit] lo x1 y1 x2 y2
        lassign $v lv a b c d
        lset out $hit [list $lo [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$d)}]]
        set merged 1
    }
    set vias $out
}

# the whole-net LEF: each pin's metal rectangles (its net), Metal1..Metal5
array set netrects {}
set cur ""; set layer ""
foreach l [split $netlef \n] {
    set t [string trim $l]
    if {[regexp {^PIN (\S+)$} $t -> cur]} { set netrects($cur) {}; continue }
    if {$cur ne "" && $t eq "END $cur"} { set cur ""; continue }
    if {$cur eq ""} continue
    if {[regexp {^LAYER (\S+) ;} $t -> layer]} continue
    if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;} $t -> a b c d] && [regexp {^Metal[1-5]$} $layer]} {
        lappend netrects($cur) [list $layer $a $b $c $d]
    }
}

# ---- parse Magic's LEF: header lines, macro properties, pins (properties + rects), OBS rects
set head {}; set props {}; array set pprops {}; array set prects {}; set pinorder {}; set obs {}
set state head; set cur ""; set layer ""
foreach l [split $lef \n] {
    set t [string trim $l]
    switch -- $state {
        head {
            if {[regexp {^MACRO } $t]} { set state macro; continue }
            # NOWIREEXTENSIONATPIN is obsolete since LEF 5.6 (OpenROAD warns LEFPARS-2008): left out
            if {$t ne "" && ![string match "END LIBRARY" $t] && ![string match "NOWIREEXTENSIONATPIN*" $t]} { lappend head $t }
        }
        macro {
            if {[regexp {^PIN (\S+)$} $t -> cur]} {
                set state pin; lappend pinorder $cur
                set pprops($cur) {}; set prects($cur) {}; continue
            }
            if {$t eq "OBS"} { set state obs; continue }
            if {[regexp {^END } $t]} { set state done; continue }
            if {$t ne ""} { lappend props $t }
        }
        pin {
            if {$t eq "END $cur"} { set state macro; continue }
            if {[regexp {^LAYER (\S+) ;} $t -> layer]} continue
            if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;} $t -> a b c d]} { lappend prects($cur) [list $layer $a $b $c $d]; continue }
            if {$t in {PORT END}} continue
            lappend pprops($cur) $t
        }
        obs {
            if {$t eq "END"} { set state macro; continue }
            if {[regexp {^LAYER (\S+) ;} $t -> layer]} continue
            if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;} $t -> a b c d]} { lappend obs [list $layer $a $b $c $d] }
        }
    }
}
if {$state ne "done"} { fail "could not read Magic's LEF for $cell" }

# ---- OBS rectangles inside a signal pin's own net (whole-net LEF) belong to that pin
proc inside {a b} {
    lassign $a la ax1 ay1 ax2 ay2; lassign $b lb bx1 by1 bx2 by2
    expr {$la eq $lb && $ax1 >= $bx1 - 1e-9 && $ay1 >= $by1 - 1e-9 && $ax2 <= $bx2 + 1e-9 && $ay2 <= $by2 + 1e-9}
}
set keep {}
foreach r $obs {
    set owner ""
    foreach p $pinorder {
        if {$p in {VDD VSS} || ![info exists netrects($p)]} continue
        foreach nr $netrects($p) { if {[inside $r $nr]} { set owner $p; break } }
        if {$owner ne ""} break
    }
    if {$owner ne ""} { lappend prects($owner) $r } else { lappend keep $r }
}
set obs $keep

# ---- grow pins by touching Metal1 OBS rectangles (fixed point)
proc touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9}
}
set changed 1
while {$changed} {
    set changed 0
    set keep {}
    foreach r $obs {
        set owner ""
        if {[lindex $r 0] eq "Metal1"} {
            foreach p $pinorder {
                foreach pr $prects($p) {
                    if {[lindex $pr 0] eq "Metal1" && [touch $r $pr]} { set owner $p; break }
                }
                if {$owner ne ""} break
            }
        }
        if {$owner ne ""} { lappend prects($owner) $r; set changed 1 } else { lappend keep $r }
    }
    set obs $keep
}
# two pins touching each other would be a short: refuse
foreach p $pinorder {
    foreach q $pinorder {
        if {[string compare $p $q] >= 0} continue
        foreach a $prects($p) { foreach b $prects($q) {
            if {[lindex $a 0] eq [lindex $b 0] && [touch $a $b]} { fail "pins $p and $q touch on [lindex $a 0]" }
        } }
    }
}
set obs [lsearch -all -inline -regexp $obs {^(Metal[1-5]|Via[1-4]|TopMetal[12]|TopVia[12]) }]
# Magic units: 0.01 um x magscale
if {[llength $vias] && $magu eq ""} { fail "no magscale in the saved $lefcell.mag" }
foreach v $vias {
    lassign $v ly a b c d
    lappend obs [list $ly [format %.3f [expr {$a*$magu}]] [format %.3f [expr {$b*$magu}]] [format %.3f [expr {$c*$magu}]] [format %.3f [expr {$d*$magu}]]]
}

# ---- checks
set u 0.005
set bw [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $u}]
set bh [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $u}]
set size ""
foreach p $props { if {[regexp {^SIZE (\S+) BY (\S+) ;} $p -> sw sh]} { set size [list $sw $sh] } }
if {$size eq ""} { fail "no SIZE in Magic's LEF" }
lassign $size sw sh
if {abs($sw - $bw) > 1e-6 || abs($sh - $bh) > 1e-6} { fail "SIZE $sw x $sh is not the prBoundary $bw x $bh" }
if {[lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} { fail "prBoundary does not start at the origin: $bbox" }
set sites [expr {$sw / 0.48}]
if {abs($sites - round($sites)) > 1e-6 || abs($sh - 3.78) > 1e-6} { fail "SIZE $sw x $sh is not whole 0.48 x 3.78 sites" }
foreach want {{CLASS CORE ;} {SITE CoreSite ;} {SYMMETRY X Y ;}} {
    if {$want ni $props} { fail "'$want' missing (LEF properties of the layout)" }
}
set labels [lsort [dict keys $ports]]
if {[lsort $pinorder] ne $labels} { fail "LEF pins [lsort $pinorder] differ from the layout's port labels $labels" }
foreach p $pinorder {
    set pp $pprops($p)
    set layers [lsort -unique [lmap r $prects($p) {lindex $r 0}]]
    if {"Metal1" ni $layers || [lsearch -not -regexp $layers {^Metal[1-5]$}] >= 0} { fail "pin $p on layers $layers (want Metal1, and upper metal of its own net only)" }
    if {[dict get $ports $p] ne "metal1"} { fail "label $p is on [dict get $ports $p], not metal1" }
    if {$p eq "VDD" && {USE POWER ;} ni $pp} { fail "VDD is not USE POWER" }
    if {$p eq "VSS" && {USE GROUND ;} ni $pp} { fail "VSS is not USE GROUND" }
}
foreach p {VDD VSS} { if {$p ni $pinorder} { fail "no $p pin" } }

# ---- write
set o {}
foreach h $head { lappend o $h }
lappend o "MACRO $cell"
foreach p $props { lappend o "  $p" }
foreach p $pinorder {
    lappend o "  PIN $p"
    foreach pp $pprops($p) { lappend o "    $pp" }
    lappend o "    PORT"
    set last ""
    foreach r [lsort -index 0 $prects($p)] {
        lassign $r ly a b c d
        if {$ly ne $last} { lappend o "      LAYER $ly ;"; set last $ly }
        lappend o "        RECT $a $b $c $d ;"
    }
    lappend o "    END"
    lappend o "  END $p"
}
if {[llength $obs]} {
    lappend o "  OBS"
    set last ""
    foreach r [lsort -index 0 $obs] {
        lassign $r ly a b c d
        if {$ly ne $last} { lappend o "      LAYER $ly ;"; set last $ly }
        lappend o "        RECT $a $b $c $d ;"
    }
    lappend o "  END"
}
lappend o "END $cell"
lappend o "END LIBRARY"
file mkdir [file dirname $outf]
set fh [open $outf.tmp w]; puts $fh [join $o \n]; close $fh
file rename -force $outf.tmp $outf
puts "RESULT lef $outf"
quit -noprompt
