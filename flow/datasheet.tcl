# flow/datasheet.tcl -- one-page datasheet of a cell: committed text source -> PDF.
#
#   tclsh flow/datasheet.tcl src -cell <cell> -char <dir> -build <dir> -out <lib/cell> [-kit sg13g2_dfrbp_1] [-lab <labdir>]
#                                [-kitdir <dir>]   (the kit cell's results; default <char>/<kit>/kit)
#       Writes <out>/datasheet.txt (the datasheet's source: text, tables and plot data) and
#       <out>/figures.txt (every figure of the C and R+C extracted netlists and of the kit's
#       flops, tt and ss, with the kit's Liberty) from the characterisation results in
#       <char>/<cell>/{c,rc}/ and <char>/<kit cell>/kit/ (flow/char_cell.tcl), and the cell's
#       size from <build>/<cell>.mag.
#       The kit column comes from -kitdir (default <char>/<kit cell>/kit/) or, where that was not
#       run, from the kit_tt/kit_ss columns of a committed lib/*/figures.txt of the same bench (a
#       cell on the same stimulus tables; the note says which).
#       A cell with a latency (lab(latency), a synchroniser) is described as such; with a probe
#       net (lab(probe)) and its results in <char>/<cell>/rc_stage1/ (make char-stage1) and
#       <char>/<cell>/meta/ (make meta), a clock-domain-crossing table follows: first-stage
#       clk-to-Q, setup and hold, resolution time, tau, T0, MTBF; lab(area_peer) {<kit cell> <n>}
#       sets the kit cells the size is set beside.
#   tclsh flow/datasheet.tcl fig -src <figures source> -out <file.pdf>
#       Renders a figure page (no layout picture; e.g. flow/skew_fig.tcl's comparison) in the same
#       format: the blocks in their order, each plot drawing the curves given since the last plot
#       ("plot <x label> | <y label> | <caption> | <x span> <y span>": the axes' spans in ps,
#       default 450 300).
#   tclsh flow/datasheet.tcl pdf -src <datasheet.txt> -picture <layout.ppm> -out <file.pdf>
#       Renders the source on one A4 page (flow/pdf.tcl); the layout picture comes from
#       flow/layout_picture.py (KLayout) on the cell's GDS.
#
# Source format, one directive per line ("#" comments):
#   title <text> | subtitle <text> | section <text> | para <text> | picture <caption>
#   table <name> <col widths...>   then   row <cell> | <cell> | ...   (first row: header)
#   curve <label> <colour r,g,b> <dash on,off> <x y x y ...>   (t_D,clk, t_DQ in ps)
#   plot <x label> | <y label> | <caption>
#   note <text>
set here [file dirname [file normalize [info script]]]
source [file join $here util.tcl]
proc fail {msg} { puts stderr "ERROR: datasheet: $msg"; exit 1 }

# ---------------------------------------------------------------- source generation
proc readres {file} {
    if {[catch {ox_results $file} d]} { fail "characterisation result missing: $file (run make char / make char-kit)" }
    return $d
}
proc readcurve {file {step 1}} {
    set c [dict create r {} f {}]
    set f [open $file]
    foreach l [split [read $f] \n] {
        if {[regexp {^([rf]) (\S+) (\S+) (\S+)} $l -> dir x d q]} { dict lappend c $dir $x $d }
    }
    close $f
    return $c
}
# RESULT lines of a file, or an empty dict when it is absent (optional results)
proc readopt {file} { expr {[file isfile $file] ? [readres $file] : [dict create]} }
# one column of a committed figures.txt (as a RESULT dict)
proc readfigcol {file col} {
    set d [dict create]; set f [open $file]; set cols {}
    foreach l [split [read $f] \n] {
        if {[string match "#*" $l] || $l eq ""} continue
        if {[lindex $l 0] eq "figure"} { set cols $l; continue }
        set i [lsearch -exact $cols $col]
        if {$i > 0 && [lindex $l $i] ne "-"} { dict set d [lindex $l 0] [lindex $l $i] }
    }
    close $f
    return $d
}
# whose stimulus tables a cell is characterised on (as char::lab_of in flow/char_fixture.tcl):
# its lab's when tests/cases/<lab>/char_sweep.txt exists, else lab 1's
proc tablelab {cell} {
    set root [file dirname $::here]
    foreach sch [glob -nocomplain [file join $root labs * $cell.sch]] {
        set lab [file tail [file dirname $sch]]
        if {[file isfile [file join $root tests cases $lab char_sweep.txt]]} { return $lab }
    }
    return 1_dfftg
}
# a kit cell's size from the kit LEF (um2)
proc kitarea {cell} {
    set lef [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set f [open $lef]; set t [read $f]; close $f
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+)" $t -> w h]} { fail "no MACRO $cell in $lef" }
    return [expr {$w * $h}]
}
proc magarea {mag} {
    if {![file isfile $mag]} { return - }
    set fh [open $mag]; set m [read $fh]; close $fh
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $m -> x1 y1 x2 y2]} { return - }
    return [format %.2f [expr {($x2 - $x1) * 0.005 * ($y2 - $y1) * 0.005}]]
}
proc v {d k {fmt %.1f}} {
    if {![dict exists $d $k]} { return "-" }
    set x [dict get $d $k]
    if {$x eq ""} { return "-" }
    if {![string is double -strict $x]} { return $x }
    return [format $fmt $x]
}

proc gen_src {opt} {
    set cell [dict get $opt -cell]; set char [dict get $opt -char]; set kit [dict get $opt -kit]
    foreach ex {c rc} { foreach c {tt ss} { set R($ex,$c) [readres [file join $char $cell $ex char_$c.txt]] } }
    # the kit cell's results: -kitdir, default <char>/<kit>/kit
    set kd [expr {[dict exists $opt -kitdir] ? [dict get $opt -kitdir] : [file join $char $kit kit]}]
    set kitsrc "its SPICE"
    foreach c {tt ss} {
        set kf [file join $kd char_$c.txt]
        if {[file isfile $kf]} { set K($c) [readres $kf]; continue }
        # the same bench (same stimulus tables) on the kit cell, committed beside another of our cells
        set K($c) ""
        set tl [tablelab $cell]
        foreach fig [lsort [glob -nocomplain [file join [file dirname [dict get $opt -out]] * figures.txt]]] {
            set fc [file tail [file dirname $fig]]
            if {$fc eq $cell || [tablelab $fc] ne $tl} continue
            set fh [open $fig]; set head [gets $fh]; close $fh
            if {[string match "*kit's $kit *" $head]} { set K($c) [readfigcol $fig kit_$c]; set kitsrc "the same bench's figures committed in [file join [file tail [file dirname [file dirname $fig]]] $fc figures.txt]"; break }
        }
        if {$K($c) eq ""} { readres $kf }
    }
    # size from the layout (the abutment box)
    set mag [file join [dict get $opt -build] $cell.mag]
    if {![file isfile $mag]} { fail "layout missing: $mag (run make extract CELL=$cell)" }
    set fh [open $mag]; set m [read $fh]; close $fh
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $m -> x1 y1 x2 y2]} { fail "no FIXED_BBOX in $mag" }
    set w [expr {($x2 - $x1) * 0.005}]; set h [expr {($y2 - $y1) * 0.005}]
    set area [expr {$w * $h}]
    # lab data: pins and function
    set labtcl [file join [dict get $opt -lab] lab.tcl]
    array set lab {function "Q <= D on rising CLK" pins {} name "" edge {} paper {} datasheet_note "" peers {}}
    if {[file isfile $labtcl]} { source $labtcl }
    set lat [expr {[info exists lab(latency)] && [dict exists $lab(latency) $cell] ? [dict get $lab(latency) $cell] : 1}]
    # active clock edge (lab(edge)), outputs, and the paper's column to set beside ours
    # (lab(paper): label, what, note and figure -> value; default the paper's master-slave latch)
    set edge [expr {[dict exists $lab(edge) $cell] ? [dict get $lab(edge) $cell] : "rise"}]
    set kind [expr {$edge eq "fall" ? "negative-edge (falling CLK)" : "positive-edge"}]
    set outs [expr {[lsearch -exact $lab(pins) Q_N] >= 0 ? "Outputs Q and Q_N (complement), no reset" : "Single output Q, no reset"}]
    # a reset pin (lab(reset)), a pin tied inside (lab(tied)), a data pin other than D (lab(dpin))
    foreach k {reset tied dpin} { set cr($k) [expr {[info exists lab($k)] && [dict exists $lab($k) $cell] ? [dict get $lab($k) $cell] : ""}] }
    if {$cr(reset) ne ""} {
        set outs "Single output Q, asynchronous reset [lindex $cr(reset) 0] active [lindex $cr(reset) 1] (Q -> 0 without a clock)"
        if {$cr(dpin) eq ""} { append outs "; [lindex $cr(reset) 0] is held inactive in the timing, power and load benches" }
    }
    if {$cr(tied) ne ""} { append outs "; [lindex $cr(tied) 0] tied to [lindex $cr(tied) 1] inside" }
    if {$cr(dpin) ne ""} { append outs "; the benches drive [lindex $cr(dpin) 0] as the data ([expr {[lindex $cr(dpin) 1] eq "r" ? "rising only: the synchronous release; D rows below mean [lindex $cr(dpin) 0]" : [lindex $cr(dpin) 1]}])" }
    set cpins $lab(pins)
    if {$cr(tied) ne ""} { set cpins [dict remove $cpins [lindex $cr(tied) 0]] }
    if {$cr(reset) ne ""} { set cpins [dict merge [lrange $cpins 0 3] [list [lindex $cr(reset) 0] input] [lrange $cpins 4 end]] }
    set paper [dict merge {label {paper MS*} setup_ps 55 hold_ps 23 clk_q_ps 113 dq_min_ps 168 sampling_window_ps 78
        min_padding_ps -47.4 absorbed_skew_ps N/A eq_delay_ps 168 power_fixed_257_uW 10.6 edp_257_e24Js 55.2
        cap_d_inv 8.7 cap_clk_inv 6.9 size 46.08 what {master-slave latch}} $lab(paper)]
    # our other flops drawn and tabulated beside this one (their R+C results in <char>/<peer>/rc/)
    foreach p $lab(peers) { foreach c {tt ss} { set PR($p,$c) [readres [file join $char $p rc char_$c.txt]] } }
    set ours $R(rc,tt)
    set s {}
    lappend s "# Datasheet source of $cell: generated by flow/datasheet.tcl src from [dict get $opt -char] (make datasheet-src CELL=$cell);"
    lappend s "# committed; the PDF is built from it by make datasheet CELL=$cell (flow/datasheet.tcl pdf)."
    lappend s "title $cell"
    if {$lat > 1} {
        lappend s "subtitle $lat-flop synchroniser -- IHP SG13G2 (sg13_lv devices, 1.2 V) -- oxbow-flop-labs"
    } else {
        lappend s "subtitle $lab(name), $kind D flip-flop -- IHP SG13G2 (sg13_lv devices, 1.2 V) -- oxbow-flop-labs"
    }
    lappend s "section Function"
    set latnote [expr {$lat > 1 ? " Pin figures through all $lat stages: clk-Q from the clock edge that moves Q ([expr {$lat - 1}] edge[expr {$lat > 2 ? "s" : ""}] after the capturing one), t_DQ = t_D,clk + clk-Q (D-to-Q delay less [expr {$lat - 1}] period[expr {$lat > 2 ? "s" : ""}]); setup/hold are the first stage's capture limits." : ""}]
    # a cell's own function text and area peer where its lab has several kinds of cell
    # (lab(cell_function) {<cell> <text>}, lab(cell_area_peer) {<cell> {<kit cell> <n>}})
    if {[info exists lab(cell_function)] && [dict exists $lab(cell_function) $cell]} { set lab(function) [dict get $lab(cell_function) $cell] }
    if {[info exists lab(cell_area_peer)] && [dict exists $lab(cell_area_peer) $cell]} { set lab(area_peer) [dict get $lab(cell_area_peer) $cell] }
    lappend s "para $lab(function). $outs. Figures: post-layout R+C extracted netlist (Magic), ngspice, METHOD.md fixture: FO4 drivers on CLK and D, Q loads 14 x sg13g2_inv_1 ([format %.1f [dict get $ours load_fF]] fF at tt by charge).$latnote"
    lappend s "section Pins"
    lappend s "table pins 5 7 30"
    lappend s "row pin | dir | capacitance (tt)"
    set pd [dict create D "[v $ours cap_d_fF %.2f] fF = [v $ours cap_d_inv %.2f] inv_1" CLK "[v $ours cap_clk_fF %.2f] fF = [v $ours cap_clk_inv %.2f] inv_1" \
            Q "drives 14 inv_1 in the bench" Q_N "drives 14 inv_1 in the bench" VDD "supply 1.2 V" VSS ground]
    if {$cr(dpin) ne ""} { dict set pd [lindex $cr(dpin) 0] [dict get $pd D] } elseif {$cr(reset) ne ""} { dict set pd [lindex $cr(reset) 0] "held inactive in the benches" }
    foreach {p d} $cpins { lappend s "row $p | $d | [expr {[dict exists $pd $p] ? [dict get $pd $p] : ""}]" }
    lappend s "section Size"
    set peer "kit sg13g2_dfrbp_1 (with reset, Q_N): [v $K(tt) lib_area_um2 %.2f] um2"
    if {[info exists lab(area_peer)]} {
        lassign $lab(area_peer) pc pn
        set pa [expr {$pn * [kitarea $pc]}]
        set peer "$pn x kit $pc: [format %.2f $pa] um2 (ours [format %.0f [expr {100.0*$area/$pa}]]%)"
    }
    lappend s "para [format %.2f $w] um x [format %.2f $h] um = [format %.2f $area] um2 ([expr {round($w/0.48)}] CoreSites); $peer."
    lappend s "picture Layout (kit layer colours)"
    # plot: tt curves of ours (R+C) and the kit's dfrbp_1
    set cv [list "$cell tt, D rising" [dict get [readcurve [file join $char $cell rc tdq_tt.txt]] r] 0,0.25,0.75 0,0 \
                 "$cell tt, D falling" [dict get [readcurve [file join $char $cell rc tdq_tt.txt]] f] 0,0.25,0.75 4,2]
    # the kit's curves where its results were run (not from a committed figures.txt)
    set kc [file join $kd tdq_tt.txt]
    if {[file isfile $kc]} {
        lappend cv "$kit tt, D rising" [dict get [readcurve $kc] r] 0.8,0.1,0.1 0,0 \
                   "$kit tt, D falling" [dict get [readcurve $kc] f] 0.8,0.1,0.1 4,2
    }
    foreach {lab2 d col dash} $cv {
        lappend s "curve [list $lab2] $col $dash [lmap x $d {format %.2f $x}]"
    }
    set pcols {{0.1 0.55 0.2} {0.55 0.35 0.75} {0.75 0.5 0.1}}
    foreach p $lab(peers) col $pcols {
        if {$p eq ""} break
        set pc [readcurve [file join $char $p rc tdq_tt.txt]]
        foreach dir {r f} dn {rising falling} dash {0,0 4,2} {
            lappend s "curve [list "$p tt, D $dn"] [join $col ,] $dash [lmap x [dict get $pc $dir] {format %.2f $x}]"
        }
    }
    set ncells [expr {1 + [file isfile $kc] + [llength $lab(peers)]}]
    set both [expr {$ncells > 2 ? ", same bench for every cell" : ($ncells == 2 ? ", same bench for both cells" : "")}]
    set lt [expr {$lat > 1 ? " (t_DQ = t_D,clk + clk-Q from the edge that moves Q)" : ""}]
    lappend s "plot t_D,clk (ps, data before the clock > 0) | t_DQ (ps) | t_DQ against t_D,clk at tt$lt$both; capture fails left of each curve."
    lappend s "section Figures"
    set np [llength $lab(peers)]
    lappend s "table figures 42 [string repeat {10 } [expr {4 + 2*$np}]]12"
    set hdr "row figure (R+C extracted; kit: its SPICE) | ours tt"
    foreach p $lab(peers) { append hdr " | [string map {ox_ {}} $p] tt" }
    append hdr " | kit tt | ours ss"
    foreach p $lab(peers) { append hdr " | [string map {ox_ {}} $p] ss" }
    append hdr " | kit ss | [dict get $paper label]"
    lappend s $hdr
    set rows {
        {Setup time, t_DQ minimum [ps]} setup_ps @
        {Setup time, 10% pushout [ps]} setup10_ps -
        {Hold time, 10% pushout [ps]} hold_ps @
        {Clk-Q delay, t_su -> inf [ps]} clk_q_ps @
        {  Clk-Q rise / fall [ps]} clk_q_rf -
        {D-Q delay, minimum [ps]} dq_min_ps @
        {Failure point t_D,clk [ps]} fail_ps -
        {Sampling window [ps]} sampling_window_ps @
        {Minimum padding [ps]} min_padding_ps @
        {Absorbed skew [ps]} absorbed_skew_ps @
        {Equivalent delay [ps]} eq_delay_ps @
        {Power 25%, 257 MHz [uW]} power_fixed_257_uW @
        {Power 25% pseudo-random, 257 MHz [uW]} power_random_257_uW -
        {Power 25%, 100 MHz [uW]} power_fixed_100_uW -
        {Energy/cycle x D-Q min, 257 MHz [1e-24 Js]} edp_257_e24Js @
        {Input load D [inv_1]} cap_d_inv @
        {Input load CLK [inv_1]} cap_clk_inv @
        {Input load D / CLK [fF]} cap_fF -
        {Clk-Q rise/fall mismatch [ps]} clkq_mismatch_ps -
        {t_DQ spread over data patterns [ps]} spread_ps -
        {FO4 slew of the corner, 20-80% [ps]} slew_fo4_ps -
    }
    foreach {label key pp} $rows {
        # rows with nothing of ours are left out; a synchroniser's skew-absorption rows too (its
        # t_DQ curve is flat up to failure: the paper's skew figures say nothing about it)
        if {$key ni {clk_q_rf cap_fF} && [v $R(rc,tt) $key] eq "-" && [v $R(rc,ss) $key] eq "-"} continue
        if {$lat > 1 && $key in {absorbed_skew_ps eq_delay_ps min_padding_ps}} continue
        set pv [expr {$pp eq "@" && [dict exists $paper $key] ? [dict get $paper $key] : "-"}]
        set row "row $label"
        set cols [list $R(rc,tt)]
        foreach p $lab(peers) { lappend cols $PR($p,tt) }
        lappend cols $K(tt) $R(rc,ss)
        foreach p $lab(peers) { lappend cols $PR($p,ss) }
        lappend cols $K(ss)
        foreach d $cols {
            switch -- $key {
                clk_q_rf { set x "[v $d clk_q_r_ps %.0f]/[v $d clk_q_f_ps %.0f]" }
                cap_fF   { set x "[v $d cap_d_fF %.2f]/[v $d cap_clk_fF %.2f]" }
                cap_d_inv - cap_clk_inv { set x [v $d $key %.2f] }
                default  { set x [v $d $key] }
            }
            append row " | $x"
        }
        append row " | $pv"
        lappend s $row
    }
    # rows without per-cell results: ours | peers | kit (tt), the same at ss, paper
    set pa [lmap p $lab(peers) { magarea [file join [file dirname [dict get $opt -build]] $p $p.mag] }]
    set dash [lrepeat [llength $lab(peers)] -]
    set pvs [dict get $paper size]
    foreach {label t k} [list {Size [um2]} [list [format %.2f $area] {*}$pa] [list [v $K(tt) lib_area_um2 %.2f] [v $K(ss) lib_area_um2 %.2f]] \
        {Kit Liberty clk-Q rise/fall [ps]} [list - {*}$dash] [list "[v $K(tt) lib_clk_q_r_ps %.0f]/[v $K(tt) lib_clk_q_f_ps %.0f]" "[v $K(ss) lib_clk_q_r_ps %.0f]/[v $K(ss) lib_clk_q_f_ps %.0f]"] \
        {Kit Liberty setup rise/fall [ps]} [list - {*}$dash] [list "[v $K(tt) lib_setup_r_ps %.0f]/[v $K(tt) lib_setup_f_ps %.0f]" "[v $K(ss) lib_setup_r_ps %.0f]/[v $K(ss) lib_setup_f_ps %.0f]"]] {
        lappend s "row $label | [join [concat $t [lindex $k 0] $t [lindex $k 1] [list [expr {[string match Size* $label] ? $pvs : "-"}]]] { | }]"
    }
    set pnote [expr {[dict exists $paper note] ? [dict get $paper note] : "Nedovic et al., ISSCC 2002 19.5, [dict get $paper what] in 0.11 um CMOS, measured"}]
    lappend s "note * Paper column: $pnote: context only, never a pass band."
    if {$lab(datasheet_note) ne ""} { lappend s "note $lab(datasheet_note)" }
    # a cell that captures data arriving after the clock edge (negative setup) or whose hold
    # outlasts its fastest clk-Q (positive padding) gets the consequence spelt out (a flop: a
    # synchroniser's padding is not tabulated, see above)
    foreach c [expr {$lat > 1 ? {} : {tt ss}}] {
        set st [v $R(rc,$c) setup_ps]; set ho [v $R(rc,$c) hold_ps]; set pd [v $R(rc,$c) min_padding_ps]; set cq [v $R(rc,$c) tcq_min_ps]
        if {[string is double -strict $st] && [string is double -strict $pd] && ($st < 0 || $pd > 0)} {
            lappend s "note Timing at $c: setup $st ps[expr {$st < 0 ? " (negative: D may arrive up to [format %.1f [expr {-$st}]] ps after the CLK edge and still give the minimum D-Q delay)" : ""}], hold $ho ps; minimum padding = hold - fastest clk-Q ($cq ps) = $pd ps[expr {$pd > 0 ? ": every path into D needs at least $pd ps of contamination delay beyond the clock skew" : ": no padding needed"}]."
        }
    }
    lappend s [regsub -all {(\d+\.\d)\d{4,}} "note Corners tt 1.20 V 25 C, ss 1.08 V 125 C (kit models mos_tt/mos_ss). [expr {[dict exists $K(tt) lib_clk_q_index] ? "Kit Liberty at the nearest index: [v $K(tt) lib_clk_q_index] (clk-Q), [v $K(tt) lib_setup_index] (setup); " : ""}]our bench: CLK pin slew [v $K(tt) slew_clk_pin_ps] ps, Q load [v $K(tt) lib_load_fF] fF (14 x Liberty inv_1 A)." {\1}]
    foreach n [expr {[info exists lab(notes)] ? $lab(notes) : {}}] { lappend s "note $n" }
    lappend s "note Setup: t_D,clk at the t_DQ minimum (paper's definition); 10% pushout: t_CQ = 1.1 x plateau (Liberty-style). Worse of D rising/falling. EDP = energy per cycle x min D-Q."
    if {$kitsrc ne "its SPICE"} { lappend s "note Kit column: $kitsrc." }
    # ---- clock-domain crossing (a cell with a probe net: the first stage of a synchroniser)
    foreach c {tt ss} {
        set S1($c) [readopt [file join $char $cell rc_stage1 sweep_$c.txt]]
        set MT($c) [readopt [file join $char $cell meta meta_$c.txt]]
    }
    if {[dict size $S1(tt)] && [dict size $S1(ss)]} {
        # the second stage's setup: the subcell's committed figures (same bench), 10% pushout
        set sub [expr {[info exists lab(subcells)] && [dict exists $lab(subcells) $cell] ? [dict get $lab(subcells) $cell] : ""}]
        set subfig [file join [file dirname [dict get $opt -out]] $sub figures.txt]
        if {$sub eq "" || ![file isfile $subfig]} { fail "first-stage results but no subcell figures ($subfig): the second stage's setup" }
        foreach c {tt ss} { set SB($c) [readfigcol $subfig rc_$c] }
        lappend s "section Clock-domain crossing"
        lappend s "table cdc 58 16 16"
        lappend s "row figure (R+C extracted) | tt | ss"
        # a cell whose data is a reset release (lab(dpin)): no hold (asserting the reset again
        # clears it at once), and no setup pushout where its curve stays flat: shown as "-"
        foreach c {tt ss} {
            foreach k {clk_q_ps setup10_ps setup_ps hold_ps} {
                if {![string is double -strict [dict get $S1($c) $k]]} {
                    if {$cr(dpin) ne "" && $k ne "clk_q_ps"} { dict set S1($c) $k - ; continue }
                    fail "first stage $k at $c not measured"
                }
            }
        }
        set r1 "row First stage clk-Q, t_su -> inf, to the 2nd stage D \[ps\]"
        set r2 "row First stage setup, 10% pushout / t_DQ minimum \[ps\]"
        set r3 "row First stage hold, 10% pushout \[ps\]"
        set r4 "row Second stage setup, 10% pushout ($sub) \[ps\]"
        foreach c {tt ss} {
            append r1 " | [format %.1f [dict get $S1($c) clk_q_ps]]"
            append r2 " | [join [lmap k {setup10_ps setup_ps} {expr {[dict get $S1($c) $k] eq "-" ? "-" : [format %.1f [dict get $S1($c) $k]]}}] { / }]"
            append r3 " | [expr {[dict get $S1($c) hold_ps] eq "-" ? "-" : [format %.1f [dict get $S1($c) hold_ps]]}]"
            append r4 " | [format %.1f [dict get $SB($c) setup10_ps]]"
        }
        lappend s $r1 $r2 $r3 $r4
        # a latency-L chain has L-1 stages that may resolve, each with a period less the next
        # stage's setup and its own clk-Q (stage k+1's taken as the first stage's: same flop, same load)
        set nres [expr {$lat - 1}]
        set trlab [expr {$nres > 1 ? "$nres (T - setup2 - clk-Q1)" : "T - setup2 - clk-Q1"}]
        foreach f {100 250 500} {
            foreach c {tt ss} { set TR($f,$c) [expr {$nres * (1e6/$f - [dict get $SB($c) setup10_ps] - [dict get $S1($c) clk_q_ps])}] }
            lappend s "row Resolution time at $f MHz = $trlab \[ps\] | [format %.0f $TR($f,tt)] | [format %.0f $TR($f,ss)]"
        }
        if {[dict size $MT(tt)] && [dict size $MT(ss)]} {
            lappend s "row tau, resolution time constant \[ps\] | [v $MT(tt) tau_ps] | [v $MT(ss) tau_ps]"
            lappend s "row T0, window at t_r = 0 past clk-Q1 \[ps\] | [v $MT(tt) t0_ps] | [v $MT(ss) t0_ps]"
            lappend s "row   fit: delta = t_D,clk - t_D,clk* \[s\] | [v $MT(tt) delta_lo_s %.1e]..[v $MT(tt) delta_hi_s %.1e] | [v $MT(ss) delta_lo_s %.1e]..[v $MT(ss) delta_hi_s %.1e]"
            lappend s "row   fit: t_CQ1 range \[ps\], points, max residual \[ps\] | [v $MT(tt) tcq_lo_ps %.0f]..[v $MT(tt) tcq_hi_ps %.0f], [v $MT(tt) n %.0f], [v $MT(tt) maxres_ps] | [v $MT(ss) tcq_lo_ps %.0f]..[v $MT(ss) tcq_hi_ps %.0f], [v $MT(ss) n %.0f], [v $MT(ss) maxres_ps]"
            foreach f {100 250 500} {
                set r "row MTBF at $f MHz, data $f/4 MHz \[s\]"
                foreach c {tt ss} {
                    set x [expr {$TR($f,$c) / [dict get $MT($c) tau_ps]}]
                    set lg [expr {$x / log(10) - log10([dict get $MT($c) t0_ps]*1e-12 * $f*1e6 * $f*1e6/4.0)}]
                    if {$lg > 300} { append r " | > 1e300" } else { append r " | [format %.1e [expr {10.0**$lg}]]" }
                }
                lappend s $r
            }
            lappend s "note Metastability (flow/bench_meta.tcl, make meta): rising D multisected to the capture boundary t_D,clk* (ngspice, reltol 1e-6, 1 ps step); t_CQ1 fitted against ln(delta) on the capture side over the range above (t_CQ1 >= plateau + [v $MT(tt) fit_excess_min_ps %.0f]/[v $MT(ss) fit_excess_min_ps %.0f] ps, delta >= [v $MT(tt) fit_delta_min_s %.0e] s: smaller offsets meet the simulator's resolution). T0 = 2 exp((a - clk-Q1)/tau), failing side taken as the mirror of the capturing one; MTBF = exp(t_r/tau) / (T0 f_clk f_data). For scale: a kit flop at 130 nm, tau 60-90 ps typical, 110-160 ps slow (public measurement)."
        }
        lappend s "note Resolution time t_r: period - second stage setup (its flop's 10% pushout figure, lib/$sub) - first-stage clk-Q plateau to the second stage's D (sweep timing that net: make char-stage1)[expr {$nres > 1 ? ", times the $nres stages that may resolve before Q (a stage still metastable at the next edge passes it on: the chances multiply, the resolution times add; stages 2..$nres taken as the first: same flop, same load)" : ""}]."
    }
    file mkdir [dict get $opt -out]
    set f [open [file join [dict get $opt -out] datasheet.txt] w]; puts $f [join $s \n]; close $f
    # every figure, for the record
    set keys {}
    foreach d [list $R(c,tt) $R(rc,tt) $K(tt)] { foreach k [dict keys $d] { if {$k ni $keys} { lappend keys $k } } }
    set f [open [file join [dict get $opt -out] figures.txt] w]
    puts $f "# Figures of $cell (C and R+C extracted) and of the kit's $kit (kit SPICE, same bench), tt and ss."
    puts $f "# Written by flow/datasheet.tcl src from build/char; times ps, power uW, energy fJ, capacitance fF."
    puts $f [format "%-26s %14s %14s %14s %14s %14s %14s" figure c_tt rc_tt kit_tt c_ss rc_ss kit_ss]
    foreach k $keys {
        if {$k in {netlist cell corner lib_clk_q_index lib_setup_index}} continue
        set row [format "%-26s" $k]
        foreach d [list $R(c,tt) $R(rc,tt) $K(tt) $R(c,ss) $R(rc,ss) $K(ss)] { append row [format " %14s" [v $d $k %.2f]] }
        puts $f $row
    }
    # first stage (probe) and metastability figures where measured: R+C columns only
    foreach {pre A} {stage1_ S1 meta_ MT} {
        if {![info exists ${A}(tt)] || ![dict size [set ${A}(tt)]]} continue
        foreach k [dict keys [set ${A}(tt)]] {
            if {$k in {corner probe wall_s sweep_s}} continue
            set row [format "%-26s" $pre$k]
            foreach d [list {} [set ${A}(tt)] {} {} [set ${A}(ss)] {}] { append row [format " %14s" [v $d $k [expr {$pre eq "meta_" ? "%.4g" : "%.2f"}]]] }
            puts $f $row
        }
    }
    close $f
    puts "datasheet source: [file join [dict get $opt -out] datasheet.txt]"
}

# ---------------------------------------------------------------- rendering
proc render {opt} {
    source [file join $::here pdf.tcl]
    set src [dict get $opt -src]
    if {![file isfile $src]} { fail "source missing: $src" }
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set blocks {}; set curves {}; set tables [dict create]; set cur ""
    foreach l $lines {
        if {[regexp {^\s*(#|$)} $l]} continue
        set kw [lindex [split $l] 0]; set rest [string trim [string range $l [string length $kw] end]]
        switch -- $kw {
            table   { set cur [lindex $rest 0]; dict set tables $cur [dict create widths [lrange $rest 1 end] rows {}]; lappend blocks [list table $cur] }
            row     { dict with tables $cur { lappend rows [lmap c [split $rest |] {string trim $c}] } }
            curve   { lappend curves [list [lindex $rest 0] [split [lindex $rest 1] ,] [split [lindex $rest 2] ,] [lrange $rest 3 end]] }
            default { lappend blocks [list $kw $rest] }
        }
    }
    pdf::begin
    set L 36; set R 559; set y 800
    # title block
    foreach b $blocks {
        lassign $b kw rest
        if {$kw eq "title"} { pdf::color 0 0 0; pdf::font F2 18; pdf::text $L $y $rest; set y [expr {$y - 14}] }
        if {$kw eq "subtitle"} { pdf::font F1 8.5; pdf::text $L $y $rest; set y [expr {$y - 6}] }
    }
    pdf::width 0.8; pdf::line $L $y $R $y; set y [expr {$y - 14}]
    # sections holding tables other than pins and figures are drawn below the figures
    set extrasec {}; set sec ""
    foreach b $blocks {
        if {[lindex $b 0] eq "section"} { set sec [lindex $b 1] }
        if {[lindex $b 0] eq "table" && [lindex $b 1] ni {pins figures}} { lappend extrasec $sec }
    }
    # left column: function, pins, size; right column: layout picture
    set colW 250; set yl $y
    set pic [dict get $opt -picture]
    foreach b $blocks {
        lassign $b kw rest
        switch -- $kw {
            section {
                if {$rest eq "Figures" || $rest in $extrasec} continue
                pdf::font F2 10; pdf::text $L $yl $rest; set yl [expr {$yl - 12}]
            }
            para {
                pdf::font F1 8
                foreach ln [wrap $rest [expr {int($colW / 4.2)}]] { pdf::text $L $yl $ln; set yl [expr {$yl - 10}] }
                set yl [expr {$yl - 4}]
            }
            table {
                if {$rest ne "pins"} continue
                set yl [table_draw [dict get $tables pins] $L $yl 7.5]
                set yl [expr {$yl - 6}]
            }
            picture {
                set x0 [expr {$L + $colW + 14}]; set pw [expr {$R - $x0}]
                lassign [pdf::ppm $pic] iw ih
                set ph [expr {$pw * $ih / double($iw)}]
                pdf::image $pic $x0 [expr {$y - $ph}] $pw $ph
                pdf::color 0 0 0; pdf::width 0.5; pdf::rect $x0 [expr {$y - $ph}] $pw $ph
                pdf::font F1 7.5; pdf::text $x0 [expr {$y - $ph - 10}] $rest
                set ypic [expr {$y - $ph - 16}]
            }
        }
    }
    set y [expr {min($yl, $ypic) - 6}]
    # plot
    foreach b $blocks { if {[lindex $b 0] eq "plot"} { set plot [lindex $b 1] } }
    lassign [lmap x [split $plot |] {string trim $x}] xl yl2 cap
    # more tables (a synchroniser's clock-domain-crossing table) leave less room for the plot
    set extra [lmap b $blocks { expr {[lindex $b 0] eq "table" && [lindex $b 1] ni {pins figures} ? [lindex $b 1] : [continue]} }]
    set ph [expr {[llength $extra] ? 90 : 215}]
    set y [plot_draw $curves [expr {$L + 34}] [expr {$y - $ph}] [expr {$R - $L - 34}] $ph $xl $yl2]
    pdf::font F1 7.5; pdf::color 0 0 0; pdf::text $L [expr {$y - 4}] $cap
    set y [expr {$y - 18}]
    pdf::font F2 10; pdf::text $L $y "Figures"; set y [expr {$y - 10}]
    set y [table_draw [dict get $tables figures] $L $y 6.6]
    set sec ""
    foreach b $blocks {
        if {[lindex $b 0] eq "section"} { set sec [lindex $b 1] }
        if {[lindex $b 0] ne "table" || [lindex $b 1] ni $extra} continue
        set y [expr {$y - 8}]
        pdf::font F2 10; pdf::text $L $y $sec; set y [expr {$y - 10}]
        set y [table_draw [dict get $tables [lindex $b 1]] $L $y 6.6]
    }
    pdf::font F1 6.5
    foreach b $blocks {
        if {[lindex $b 0] ne "note"} continue
        foreach ln [wrap [lindex $b 1] 150] { set y [expr {$y - 8}]; pdf::text $L $y $ln }
    }
    if {$y < 20} { fail "content does not fit on one page (ends at y=$y)" }
    pdf::write [dict get $opt -out]
    puts "datasheet: [dict get $opt -out]"
}

proc render_fig {opt} {
    source [file join $::here pdf.tcl]
    set src [dict get $opt -src]
    if {![file isfile $src]} { fail "source missing: $src" }
    set f [open $src]; set lines [split [read $f] \n]; close $f
    pdf::begin
    set L 36; set R 559; set y 800; set curves {}; set tab ""
    foreach l $lines {
        if {[regexp {^\s*(#|$)} $l]} continue
        set kw [lindex [split $l] 0]; set rest [string trim [string range $l [string length $kw] end]]
        if {$kw ne "row" && $tab ne ""} { set y [expr {[table_draw $tab $L $y 6.6] - 4}]; set tab "" }
        switch -- $kw {
            title    { pdf::color 0 0 0; pdf::font F2 16; pdf::text $L $y $rest; set y [expr {$y - 13}] }
            subtitle { pdf::font F1 8.5; pdf::text $L $y $rest; set y [expr {$y - 6}]
                       pdf::width 0.8; pdf::line $L $y $R $y; set y [expr {$y - 14}] }
            section  { pdf::font F2 10; pdf::text $L $y $rest; set y [expr {$y - 12}] }
            para - note {
                pdf::font F1 [expr {$kw eq "para" ? 8 : 6.5}]
                foreach ln [wrap $rest [expr {$kw eq "para" ? 120 : 150}]] { pdf::text $L $y $ln; set y [expr {$y - 9}] }
                set y [expr {$y - 4}]
            }
            table    { set tab [dict create widths [lrange $rest 1 end] rows {}] }
            row      { dict lappend tab rows [lmap c [split $rest |] {string trim $c}] }
            curve    { lappend curves [list [lindex $rest 0] [split [lindex $rest 1] ,] [split [lindex $rest 2] ,] [lrange $rest 3 end]] }
            plot {
                lassign [lmap x [split $rest |] {string trim $x}] xl yl2 cap span
                set ph 200
                if {[llength $span] != 2} { set span {450 300} }
                set y [plot_draw $curves [expr {$L + 34}] [expr {$y - $ph - 4}] [expr {$R - $L - 34}] $ph $xl $yl2 {*}$span]
                pdf::font F1 7.5; pdf::color 0 0 0
                foreach ln [wrap $cap 130] { pdf::text $L [expr {$y - 4}] $ln; set y [expr {$y - 9}] }
                set y [expr {$y - 12}]; set curves {}
            }
        }
    }
    if {$tab ne ""} { set y [table_draw $tab $L $y 6.6] }
    if {$y < 20} { fail "content does not fit on one page (ends at y=$y)" }
    pdf::write [dict get $opt -out]
    puts "figure page: [dict get $opt -out]"
}

proc wrap {s n} {
    set out {}; set line ""
    foreach w [split $s] {
        if {$line ne "" && [string length "$line $w"] > $n} { lappend out $line; set line $w } else { set line [string trim "$line $w"] }
    }
    if {$line ne ""} { lappend out $line }
    return $out
}

# a table in Courier: widths in characters; returns the y below it
proc table_draw {t x y size} {
    set cw [expr {0.6 * $size}]
    set widths [dict get $t widths]
    set first 1
    foreach r [dict get $t rows] {
        pdf::font [expr {$first ? "F4" : "F3"}] $size
        set xx $x
        foreach c $r w $widths {
            if {$w eq ""} break
            set c [string range $c 0 [expr {$w - 1}]]
            pdf::text $xx $y $c
            set xx [expr {$xx + ($w + 1) * $cw}]
        }
        if {$first} { pdf::width 0.4; pdf::line $x [expr {$y - 2}] $xx [expr {$y - 2}] }
        set first 0
        set y [expr {$y - $size - 1.6}]
    }
    return $y
}

# t_DQ vs t_D,clk, all curves on one pair of axes; returns the y below the axis labels
proc plot_draw {curves x0 y0 w h xl yl {xspan 450} {yspan 300}} {
    set xs {}; set ys {}
    foreach c $curves { foreach {a b} [lindex $c 3] { lappend xs $a; lappend ys $b } }
    set xmin [tcl::mathfunc::min {*}$xs]; set ymin [tcl::mathfunc::min {*}$ys]
    set xmin [expr {floor(($xmin - 10) / 50.0) * 50}]
    set xmax [expr {min([tcl::mathfunc::max {*}$xs], $xmin + $xspan)}]
    set xmax [expr {ceil($xmax / 50.0) * 50}]
    set ymin [expr {floor(($ymin - 10) / 50.0) * 50}]
    set ymax [expr {$ymin + $yspan}]
    set sx [expr {$w / ($xmax - $xmin)}]; set sy [expr {$h / ($ymax - $ymin)}]
    pdf::color 0 0 0; pdf::width 0.6; pdf::dash 0 0
    pdf::rect $x0 $y0 $w $h
    pdf::font F1 7
    pdf::color 0.85 0.85 0.85; pdf::width 0.3
    for {set gx $xmin} {$gx <= $xmax + 1e-6} {set gx [expr {$gx + 50}]} {
        set px [expr {$x0 + ($gx - $xmin) * $sx}]
        pdf::color 0.85 0.85 0.85; pdf::line $px $y0 $px [expr {$y0 + $h}]
        pdf::color 0 0 0; pdf::text $px [expr {$y0 - 9}] [format %.0f $gx] c
    }
    for {set gy $ymin} {$gy <= $ymax + 1e-6} {set gy [expr {$gy + 50}]} {
        set py [expr {$y0 + ($gy - $ymin) * $sy}]
        pdf::color 0.85 0.85 0.85; pdf::line $x0 $py [expr {$x0 + $w}] $py
        pdf::color 0 0 0; pdf::text [expr {$x0 - 3}] [expr {$py - 2.5}] [format %.0f $gy] r
    }
    pdf::text [expr {$x0 + $w/2}] [expr {$y0 - 19}] $xl c
    pdf::text [expr {$x0 - 30}] [expr {$y0 + $h + 4}] $yl
    set ly [expr {$y0 + 10 + 10 * ([llength $curves] - 1)}]
    foreach c $curves {
        lassign $c label col dash pts
        set xy {}
        foreach {a b} $pts {
            if {$a < $xmin || $a > $xmax || $b < $ymin || $b > $ymax} continue
            lappend xy [expr {$x0 + ($a - $xmin) * $sx}] [expr {$y0 + ($b - $ymin) * $sy}]
        }
        pdf::color {*}$col; pdf::width 1.1; pdf::dash {*}$dash
        pdf::poly $xy
        # legend
        set lx [expr {$x0 + $w - 150}]
        pdf::line $lx [expr {$ly + 2.5}] [expr {$lx + 22}] [expr {$ly + 2.5}]
        pdf::dash 0 0; pdf::color 0 0 0; pdf::font F1 7
        pdf::text [expr {$lx + 26}] $ly $label
        set ly [expr {$ly - 10}]
    }
    pdf::dash 0 0
    return [expr {$y0 - 24}]
}

# ---------------------------------------------------------------- command line
set mode [lindex $argv 0]
set opt [dict create -kit sg13g2_dfrbp_1 -lab labs/1_dfftg]
foreach {k v} [lrange $argv 1 end] { dict set opt $k $v }
switch -- $mode {
    src {
        foreach k {-cell -char -build -out} { if {![dict exists $opt $k]} { fail "missing $k" } }
        gen_src $opt
    }
    pdf {
        foreach k {-src -picture -out} { if {![dict exists $opt $k]} { fail "missing $k" } }
        render $opt
    }
    fig {
        foreach k {-src -out} { if {![dict exists $opt $k]} { fail "missing $k" } }
        render_fig $opt
    }
    default { fail "usage: tclsh flow/datasheet.tcl src|pdf|fig ..." }
}
