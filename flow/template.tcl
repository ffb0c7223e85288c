# flow/template.tcl -- the Magic Tcl cell template shared by every lab.
#
# A cell is one row of PMOS (top) over NMOS (bottom) on the kit's 3.78 um CoreSite row:
#   - VSS rail (Metal1, centred on y=0) over a full-width p+ substrate tie (psd + psc),
#   - VDD rail (Metal1, centred on y=3.78) over a full-width n+ well tie (nsd + nsc) in NWell,
#   - NWell and the PMOS pSD strip full width and reaching past the cell edge as the kit draws them,
#   - prBoundary from FIXED_BBOX, pins on Metal1.
# Devices are laid out as a list of columns (see ox_columns); wiring is explicit (ox_track,
# ox_via, ox_m1), so a layout script reads like the layout.  All numbers are microns.

namespace eval ox {
    # --- kit row and rule numbers (sg13g2_stdcell.lef, sg13g2 DRC deck) ---
    variable site 0.48 height 3.78
    variable grid 0.48           ;# Metal1 routing grid (make_tracks): pins cover a grid line
    # column spacing (centre to centre), from the rules:
    #   contact|gate: strap 0.16/2 + M1.b 0.18 + gate pad 0.30/2 = 0.41 -> 0.42
    #   gate|gate (uncontacted stack): two gate pads side by side, 0.30 + Gat.b 0.18 = 0.48
    #     (0.40 would do where the pads sit at different heights; not worth a special case)
    #   contact|brk|contact: 0.16/2 + Cnt.c 0.07 + Act.b 0.21 + 0.07 + 0.16/2 = 0.51 -> 0.52
    variable sp_cg 0.42 sp_gg 0.48 sp_brk 0.52
    variable nbot 0.48           ;# NMOS active bottom: nFET >= 0.33 from the p-tie (pSD.j + pSD.c1)
    variable ptop 3.30           ;# PMOS active top:    pFET >= 0.30 from the n-tie (pSD.i)
    variable lgate 0.13 endcap 0.18 cont 0.16 cspace 0.18 cenc 0.07
    variable pcpad 0.30          ;# poly (and Metal1) pad around a poly contact: 0.16 + 2*0.07
    variable m2w 0.22            ;# Metal2 track width
    variable cols                ;# name -> {x kind ...}
    variable subcells            ;# placed subcell -> its GDS
    array set subcells {}
    variable cellname ""
    variable width 0
    array set cols {}
}

proc ox::um {v} { return [format %.3fum $v] }

# paint layer over a rectangle (microns)
proc ox::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ox::fail {msg} {
    puts stderr "ERROR: layout: $msg"
    quit -noprompt
    exit 1
}

# Start a new cell.  nsites: its width in CoreSites, or "auto": the narrowest width that holds
# the columns (last active edge + half the active spacing), fixed when the cell is finished.
proc ox::begin {name {nsites auto}} {
    variable cellname $name
    variable nsites_req $nsites
    variable lastx 0
    variable right 0
    array unset ox::cols
    array unset ox::subcells
    load $name -quiet
    box values 0 0 0 0
    select top cell
    erase *
}

# Rails, ties, well and abutment box for a cell of nsites CoreSites.
proc ox::frame {nsites} {
    variable width [expr {$nsites * $ox::site}]
    variable height
    set w $width
    # rails
    rect m1 0 -0.22 $w 0.22
    rect m1 0 [expr {$height-0.22}] $w [expr {$height+0.22}]
    # substrate tie (p+) and well tie (n+), full width, one contact per site
    rect psd 0 -0.15 $w 0.15
    rect nsd 0 [expr {$height-0.15}] $w [expr {$height+0.15}]
    for {set i 0} {$i < $nsites} {incr i} {
        set xc [expr {0.24 + $i*0.48}]
        rect psc [expr {$xc-0.08}] -0.08 [expr {$xc+0.08}] 0.08
        rect nsc [expr {$xc-0.08}] [expr {$height-0.08}] [expr {$xc+0.08}] [expr {$height+0.08}]
    }
    rect nwell -0.24 1.75 [expr {$w+0.24}] [expr {$height+0.39}]
    # abutment box (prBoundary in GDS); Magic takes the property in microns here
    property FIXED_BBOX "0 0 $w $height"
}

# Number of contacts that fit in an active of width w, and their centres from y0 upward.
proc ox::contact_ys {y0 w} {
    variable cont; variable cspace; variable cenc
    set n [expr {int(($w - 2*$cenc + $cspace) / ($cont + $cspace) + 1e-6)}]
    if {$n < 1} { fail "active $w too narrow for a contact" }
    set span [expr {$n*$cont + ($n-1)*$cspace}]
    set first [expr {$y0 + ($w - $span)/2.0 + $cont/2.0}]
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [expr {$first + $i*($cont+$cspace)}] }
    return $ys
}

proc ox::square {layer x y s} {
    set h [expr {$s/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# A poly contact at (x,y) with its poly and Metal1 pads (0.30 x 0.30: meets M1 area 0.09).
# narrow: a 0.16 um wide Metal1 pad, for a contact whose Metal1 continues in a line (the line
# then meets the area rule) and whose neighbour is too close for the square pad.
proc ox::pcontact {x y {narrow 0}} {
    square poly $x $y $ox::pcpad
    if {$narrow} {
        rect m1 [expr {$x-0.08}] [expr {$y-0.15}] [expr {$x+0.08}] [expr {$y+0.15}]
    } else {
        square m1 $x $y $ox::pcpad
    }
    square pc $x $y $ox::cont
}

# Lay out one row of columns.  Items, left to right, spaced by the rules above:
#   {c NAME strap|rail|vdd|vss|open|none}  diffusion contact column; strap joins the P and N
#                                    contacts in Metal1, rail ties P to VDD and N to VSS, vdd ties
#                                    P to VDD and leaves N a stub, vss ties N to VSS and leaves P a
#                                    stub, open leaves both stubs (stubs are wired by vias), none:
#                                    no contact
#   {c NAME strap|rail P|N}          contact on one side only
#   {g NAME WP WN YPC ?opts?}        gate shared by the PMOS and NMOS, poly contact at YPC
#                                    (YPC "-" for none; opts: narrow, l <length>: see gopts)
#   {s NAME WP WN YPCP YPCN}         split gate: PMOS gate contacted at YPCP, NMOS at YPCN
#   {gp NAME WP YPC} / {gn NAME WN YPC}  gate on one side only
#   brk                              diffusion break between two contact columns
#   {grid}                           move the next column right onto the Metal1 grid (pins)
# x0 is the first column's x.  Records column name -> x for the wiring commands.
proc ox::columns {x0 items} {
    variable nbot; variable ptop; variable lgate; variable endcap
    variable sp_cg; variable sp_gg; variable sp_brk; variable grid
    variable cols
    # drop the {grid} markers, remembering which item each one moves
    set snap {}
    set clean {}
    foreach it $items {
        if {$it eq "grid"} { lappend snap [llength $clean] } else { lappend clean $it }
    }
    set items $clean
    set n [llength $items]
    # first pass: positions
    set pos {}
    set x $x0
    set prev ""
    set i 0
    foreach it $items {
        set k [lindex $it 0]
        if {$k eq "brk"} {
            lappend pos $x
            set prev brk
            incr i
            continue
        }
        set k [expr {$k eq "c" ? "c" : "g"}]
        if {$prev eq "brk"} {
            set x [expr {$x + $sp_brk}]
        } elseif {$prev ne ""} {
            set x [expr {$x + ($prev eq "g" && $k eq "g" ? $sp_gg : $sp_cg)}]
        }
        if {$i in $snap} { set x [expr {ceil($x/$grid - 1e-9)*$grid}] }
        set x [expr {round($x*1000)/1000.0}]
        lappend pos $x
        set nm [lindex $it 1]
        if {[info exists cols($nm)]} { fail "column name $nm used twice" }
        set cols($nm) [list $x [lindex $it 0]]
        set prev $k
        incr i
    }
    variable lastx $x
    # active width on each side of each item: gates carry W, contacts take the widest neighbour
    set wp {}; set wn {}
    foreach it $items {
        switch -- [lindex $it 0] {
            g  { lappend wp [lindex $it 2]; lappend wn [lindex $it 3] }
            s  { lappend wp [lindex $it 2]; lappend wn [lindex $it 3] }
            gp { lappend wp [lindex $it 2]; lappend wn 0 }
            gn { lappend wp 0; lappend wn [lindex $it 2] }
            default { lappend wp 0; lappend wn 0 }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] ne "c"} continue
        foreach side {wp wn} {
            set l [expr {$i>0 ? [lindex [set $side] [expr {$i-1}]] : 0}]
            set r [expr {$i<$n-1 ? [lindex [set $side] [expr {$i+1}]] : 0}]
            lset $side $i [expr {max($l,$r)}]
        }
    }
    # second pass: paint
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set x [lindex $pos $i]
        set kind [lindex $it 0]
        set P [lindex $wp $i]; set N [lindex $wn $i]
        set prevg [expr {$i>0 && [lindex $items [expr {$i-1}] 0] ni {c brk}}]
        set nextg [expr {$i<$n-1 && [lindex $items [expr {$i+1}] 0] ni {c brk}}]
        switch -- $kind {
            brk { }
            c {
                set how [lindex $it 2]
                set only [lindex $it 3]
                # active under the contact (0.15 each side, as wide as the wider neighbour),
                # reaching half way to each neighbouring gate of the same row at its width
                set xl [expr {$prevg ? ($x + [lindex $pos [expr {$i-1}]])/2.0 : $x - 0.15}]
                set xr [expr {$nextg ? ($x + [lindex $pos [expr {$i+1}]])/2.0 : $x + 0.15}]
                set wl_p [expr {$prevg ? [lindex $wp [expr {$i-1}]] : 0}]
                set wr_p [expr {$nextg ? [lindex $wp [expr {$i+1}]] : 0}]
                set wl_n [expr {$prevg ? [lindex $wn [expr {$i-1}]] : 0}]
                set wr_n [expr {$nextg ? [lindex $wn [expr {$i+1}]] : 0}]
                if {$wl_p > 0} { rect pdiff $xl [expr {$ptop-$wl_p}] $x $ptop }
                if {$wr_p > 0} { rect pdiff $x [expr {$ptop-$wr_p}] $xr $ptop }
                if {$wl_n > 0} { rect ndiff $xl $nbot $x [expr {$nbot+$wl_n}] }
                if {$wr_n > 0} { rect ndiff $x $nbot $xr [expr {$nbot+$wr_n}] }
                set xl [expr {$x - 0.15}]; set xr [expr {$x + 0.15}]
                set ptop_m1 {}; set pbot_m1 {}; set ntop_m1 {}; set nbot_m1 {}
                if {$P > 0 && $only ne "N"} {
                    rect pdiff $xl [expr {$ptop-$P}] $xr $ptop
                    if {$how ne "none"} {
                        set ys [contact_ys [expr {$ptop-$P}] $P]
                        foreach y $ys { square pdc $x $y 0.16 }
                        set pbot_m1 [expr {[lindex $ys 0]-0.13}]
                        set ptop_m1 [expr {[lindex $ys end]+0.13}]
                    }
                } elseif {$P > 0} { rect pdiff $xl [expr {$ptop-$P}] $xr $ptop }
                if {$N > 0 && $only ne "P"} {
                    rect ndiff $xl $nbot $xr [expr {$nbot+$N}]
                    if {$how ne "none"} {
                        set ys [contact_ys $nbot $N]
                        foreach y $ys { square ndc $x $y 0.16 }
                        set nbot_m1 [expr {[lindex $ys 0]-0.13}]
                        set ntop_m1 [expr {[lindex $ys end]+0.13}]
                    }
                } elseif {$N > 0} { rect ndiff $xl $nbot $xr [expr {$nbot+$N}] }
                set h 0.08
                switch -- $how {
                    strap {
                        if {$nbot_m1 eq "" || $ptop_m1 eq ""} { fail "strap [lindex $it 1] needs contacts on both sides" }
                        rect m1 [expr {$x-$h}] $nbot_m1 [expr {$x+$h}] $ptop_m1
                    }
                    rail {
                        if {$pbot_m1 ne ""} { rect m1 [expr {$x-$h}] $pbot_m1 [expr {$x+$h}] 3.6 }
                        if {$nbot_m1 ne ""} { rect m1 [expr {$x-$h}] 0.18 [expr {$x+$h}] $ntop_m1 }
                    }
                    vdd {
                        if {$pbot_m1 ne ""} { rect m1 [expr {$x-$h}] $pbot_m1 [expr {$x+$h}] 3.6 }
                        if {$nbot_m1 ne ""} { stub $x $nbot_m1 $ntop_m1 up }
                    }
                    vss {
                        if {$nbot_m1 ne ""} { rect m1 [expr {$x-$h}] 0.18 [expr {$x+$h}] $ntop_m1 }
                        if {$pbot_m1 ne ""} { stub $x $pbot_m1 $ptop_m1 down }
                    }
                    open {
                        if {$nbot_m1 ne ""} { stub $x $nbot_m1 $ntop_m1 up }
                        if {$pbot_m1 ne ""} { stub $x $pbot_m1 $ptop_m1 down }
                    }
                    none { }
                    default { fail "unknown contact kind $how" }
                }
            }
            g - s - gp - gn {
                set o [gopts $it]
                set hl [expr {[dict get $o l]/2.0}]
                set xl [expr {($x + [lindex $pos [expr {$i-1}]])/2.0}]
                set xr [expr {($x + [lindex $pos [expr {$i+1}]])/2.0}]
                if {$kind in {g s gp}} {
                    set P [lindex $it 2]
                    rect pdiff $xl [expr {$ptop-$P}] $xr $ptop
                }
                if {$kind in {g s}} { set N [lindex $it 3] } elseif {$kind eq "gn"} { set N [lindex $it 2] }
                if {$kind in {g s gn}} { rect ndiff $xl $nbot $xr [expr {$nbot+$N}] }
                switch -- $kind {
                    g {
                        rect poly [expr {$x-$hl}] [expr {$nbot-$endcap}] [expr {$x+$hl}] [expr {$ptop+$endcap}]
                        if {[lindex $it 4] ne "-"} { pcontact $x [lindex $it 4] [dict get $o narrow] }
                    }
                    s {
                        set yp [lindex $it 4]; set yn [lindex $it 5]
                        rect poly [expr {$x-$hl}] [expr {$yp-0.15}] [expr {$x+$hl}] [expr {$ptop+$endcap}]
                        rect poly [expr {$x-$hl}] [expr {$nbot-$endcap}] [expr {$x+$hl}] [expr {$yn+0.15}]
                        pcontact $x $yp [dict get $o thin]
                        pcontact $x $yn [dict get $o thin]
                    }
                    gp {
                        set y [lindex $it 3]
                        rect poly [expr {$x-$hl}] [expr {$y-0.15}] [expr {$x+$hl}] [expr {$ptop+$endcap}]
                        pcontact $x $y [dict get $o thin]
                    }
                    gn {
                        set y [lindex $it 3]
                        rect poly [expr {$x-$hl}] [expr {$nbot-$endcap}] [expr {$x+$hl}] [expr {$y+0.15}]
                        pcontact $x $y [dict get $o thin]
                    }
                }
            }
            default { fail "unknown column item $it" }
        }
    }
}

# Options after a gate item's fixed fields: "narrow" (see pcontact; a full gate g only), "thin"
# (the narrow pad on any gate kind: s, gp and gn too), "l <length>" (gate length, default the
# minimum; a longer gate makes a weak keeper device).
proc ox::gopts {it} {
    set nfixed [dict get {g 5 s 6 gp 4 gn 4} [lindex $it 0]]
    set o [dict create narrow 0 thin 0 l $ox::lgate]
    set rest [lrange $it $nfixed end]
    while {[llength $rest]} {
        set rest [lassign $rest k]
        switch -- $k {
            narrow { dict set o narrow 1 }
            thin { dict set o narrow 1; dict set o thin 1 }
            l { set rest [lassign $rest v]; dict set o l $v }
            default { fail "unknown gate option '$k' in {$it}" }
        }
    }
    return $o
}

# Metal1 over a column's contacts that is wired later (by a via): lengthened toward the middle
# of the cell (dir up|down) to meet the Metal1 area rule (0.09 um2 at 0.16 um: 0.57 um long).
proc ox::stub {x y1 y2 dir} {
    if {$y2 - $y1 < 0.57} {
        if {$dir eq "up"} { set y2 [expr {$y1 + 0.57}] } else { set y1 [expr {$y2 - 0.57}] }
    }
    rect m1 [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2
}

proc ox::colx {name} {
    variable cols
    if {![info exists cols($name)]} { fail "no column named $name" }
    return [lindex $cols($name) 0]
}

# Via1 at column (or x) and y, with its Metal1 and Metal2 landing pads.
proc ox::via {col y} {
    set x [expr {[string is double -strict $col] ? $col : [colx $col]}]
    rect m1 [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]
    rect m2 [expr {$x-0.145}] [expr {$y-0.11}] [expr {$x+0.145}] [expr {$y+0.11}]
    square v1 $x $y 0.20
}

# Metal2 track at y from column a to column b, with a via at every listed column.
proc ox::track {y cols_with_vias} {
    set xs {}
    foreach c $cols_with_vias { lappend xs [colx $c]; via $c $y }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    set h [expr {$ox::m2w/2.0}]
    rect m2 $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# Vertical Metal1 line at a column from y1 to y2 (0.16 wide).
proc ox::m1v {col y1 y2} {
    set x [colx $col]
    rect m1 [expr {$x-0.08}] [expr {min($y1,$y2)}] [expr {$x+0.08}] [expr {max($y1,$y2)}]
}

# Pin: a Metal1 label over the given area (column, y1..y2), made a port.  widen: extra Metal1
# to the left of the column (um), so that the pin covers a line of the Metal1 routing grid.
proc ox::pin {name col y1 y2 class use {widen 0}} {
    set x [colx $col]
    if {$widen > 0} { rect m1 [expr {$x-0.08-$widen}] $y1 $x $y2 }
    box values [um [expr {$x-0.08-$widen}]] [um $y1] [um [expr {$x+0.08}]] [um $y2]
    label $name c m1
    port make
    port class $class
    port use $use
}

# A net name (not a pin) on a column's Metal1 at height y, so that extraction keeps the name
# of an internal node that a bench probes or drives (e.g. the SDFF's dynamic node x).
proc ox::netlabel {name col y} {
    set x [colx $col]
    box values [um [expr {$x-0.08}]] [um [expr {$y-0.08}]] [um [expr {$x+0.08}]] [um [expr {$y+0.08}]]
    label $name c m1
}

# Finish: rail pins, the full-width pSD strip over the PMOS row (as the kit's cells draw it),
# LEF properties, save .mag and write GDS.
proc ox::finish {outdir} {
    variable height; variable cellname; variable nsites_req; variable lastx
    variable right; variable subcells
    if {$nsites_req eq "auto"} {
        set nsites [expr {int(ceil(max($lastx + 0.15 + 0.105, $right) / $ox::site - 1e-9))}]
    } else {
        set nsites $nsites_req
        if {$lastx + 0.15 + 0.105 > $nsites * $ox::site + 1e-9} { fail "columns do not fit in $nsites sites" }
    }
    frame $nsites
    variable width
    box values [um 0] [um -0.22] [um $width] [um 0.22]
    label VSS c m1
    port make; port class bidirectional; port use ground
    box values [um 0] [um [expr {$height-0.22}]] [um $width] [um [expr {$height+0.22}]]
    label VDD c m1
    port make; port class bidirectional; port use power
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select top cell
    # DRC in Magic (full style) before writing anything
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    set ::ox_magic_drc [expr {$n eq "" ? 0 : $n}]
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    # placed subcells get a .mag here too (pointing at their GDS), for extraction
    foreach sub [array names subcells] { load $sub; save $sub }
    load $cellname
    save $cellname
    # full-width pSD over the PMOS row, 0.07 um past each edge (microns: the GDS writer reads
    # this property in microns, unlike FIXED_BBOX)
    property MASKHINTS_PSD "-0.07 1.76 [expr {$width+0.07}] 3.60"
    gds write $cellname.gds
    cd $here
}

# ---- hierarchical cells: place built cells as subcells (their GDS read verbatim) ----------
# OX_LIB (environment) is the folder holding <sub>/<sub>.gds of built cells (default build).
proc ox::libdir {} {
    expr {[info exists ::env(OX_LIB)] ? $::env(OX_LIB) : "build"}
}

# Place built cell sub with its lower-left abutment corner at (x, 0); returns its width (um).
proc ox::place {sub x} {
    variable cellname; variable subcells
    if {![info exists subcells($sub)]} {
        set gds [file normalize [file join [libdir] $sub $sub.gds]]
        if {![file readable $gds]} { fail "subcell $sub not built ($gds)" }
        gds readonly true
        gds read $gds
        set subcells($sub) $gds
        load $cellname
    }
    box values 0 0 0 0
    getcell $sub child 0um 0um parent [um $x] 0um
    set w [subwidth $sub]
    variable right [expr {max($right, $x + $w)}]
    return $w
}

# Width of a placed subcell from its abutment box (the kit's reader gives it in microns).
proc ox::subwidth {sub} {
    variable cellname
    load $sub
    set fb [property FIXED_BBOX]
    load $cellname
    return [expr {[lindex $fb 2] - [lindex $fb 0]}]
}

# A subcell's pin label box {x1 y1 x2 y2} (um), read from the built cell's .mag
# (label lines "rlabel|flabel <layer> x1 y1 x2 y2 ... <name>", with magscale 1 2: 0.005 um).
proc ox::pinbox {sub pin} {
    set mag [file join [libdir] $sub $sub.mag]
    if {[catch {open $mag} fh]} { fail "subcell $sub has no layout $mag" }
    set txt [read $fh]; close $fh
    foreach line [split $txt \n] {
        if {[regexp {^[rf]label\s+\S+\s+(?:\S+\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .*\s(\S+)$} $line -> a b c d name]
            && $name eq $pin} {
            return [lmap v [list $a $b $c $d] {expr {$v * 0.005}}]
        }
    }
    fail "subcell $sub has no pin $pin"
}

# Centre of a subcell's pin label, as {x y} in the subcell (um).
proc ox::pinxy {sub pin} {
    lassign [pinbox $sub $pin] x1 y1 x2 y2
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# Via1 + Via2 stack from Metal1 up to Metal3 at (x, y), with landing pads; the Metal2 pad
# reaches 0.39 um up (or down) from y to meet the Metal2 area rule (0.144 um2).
proc ox::via12 {x y {dir up}} {
    via $x $y
    if {$dir eq "up"} { set y1 [expr {$y-0.11}]; set y2 [expr {$y+0.39}] } else { set y1 [expr {$y-0.39}]; set y2 [expr {$y+0.11}] }
    rect m2 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
    rect m3 [expr {$x-0.145}] [expr {$y-0.11}] [expr {$x+0.145}] [expr {$y+0.11}]
    square v2 $x $y 0.20
}

# Metal3 wire (0.22 wide) along a list of points {x y x y ...}, Manhattan segments.
proc ox::m3path {pts} {
    set h 0.11
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        rect m3 [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}

# A pin of the parent over a subcell's pin: a Metal1 copy of the pin area with the label.
proc ox::subpin {name sub x0 class use} {
    lassign [pinbox $sub $name] x1 y1 x2 y2
    box values [um [expr {$x0+$x1}]] [um $y1] [um [expr {$x0+$x2}]] [um $y2]
    paint m1
    label $name c m1
    port make
    port class $class
    port use $use
}
