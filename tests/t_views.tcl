# tests/t_views.tcl -- the library views (issue 4), sourced by tests/run.tcl.
# Reads the COMMITTED views in lib/ and proves the tools read them:
#   OpenSTA reads the three Liberty corners without errors or warnings, and its setup and clk->Q
#     numbers on a two-flop netlist are our tables' (looked up again here from the files);
#   OpenROAD reads the kit's tech LEF + cell LEF + ours without errors (and ours adds no warning);
#   yosys maps a small registered design's flip-flops onto our cells (dfflibmap -liberty ours);
#   Icarus compiles the models and a setup (and a hold) violation toggles the $setuphold notifier;
#     verilator lints the models and runs two_flop.v on them;
#   LEF, Liberty, Verilog and layout agree on pin names and sizes (against the fresh sign-off in
#     build/test/<cell>/);
#   the views are fresh: LEF regenerated from the fresh layout equals the committed one, the merged
#     LEF and the Verilog are what the committed parts give, and one NLDM point re-simulated on the
#     fresh R+C extraction matches the committed Liberty;
#   our tt clk->Q agrees with the METHOD.md t_DQ sweep's (the sweep job of tests/t_char.tcl) within 5%.
# Full characterisation is `make views` / `make bench-lib`, not a test.
source flow/liberty.tcl

set TV $T/views
file mkdir $TV
set tv_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set tv_corners {tt lib/oxbow_sg13g2_tt_1p20V_25C.lib ss lib/oxbow_sg13g2_ss_1p08V_125C.lib ff lib/oxbow_sg13g2_ff_1p32V_m40C.lib}
set tv_lefcells [exec tclsh flow/views_cells.tcl lef]
set tv_libcells [exec tclsh flow/views_cells.tcl lib]
set tv_missing {}
foreach f [concat [dict values $tv_corners] lib/oxbow_sg13g2.lef lib/oxbow_sg13g2.v [lmap c $tv_lefcells {set c lib/$c/$c.lef}]] {
    if {![file readable $f]} { lappend tv_missing $f }
}

# the jobs (in a proc: no helper variable leaks into tests/run.tcl)
proc tv_jobs {} {
    upvar #0 jl jl T T TV TV env env tv_kit tv_kit tv_corners tv_corners tv_lefcells tv_lefcells tv_libcells tv_libcells tv_missing tv_missing
    if {![llength $tv_missing]} {
        # OpenSTA: three corners, two flops
        lappend jl views_sta [list env PDK=ihp-sg13g2 OX_LIBS=$tv_corners OX_NETLIST=tests/cases/views/two_flop.v \
            sta -no_init -exit tests/cases/views/sta.tcl]
        # OpenROAD: kit tech LEF, kit cell LEF, ours
        lappend jl views_openroad [list env PDK=ihp-sg13g2 "OX_KIT_LEF=$tv_kit/lef/sg13g2_tech.lef $tv_kit/lef/sg13g2_stdcell.lef" \
            OX_LEF=lib/oxbow_sg13g2.lef OX_CELLS=$tv_lefcells openroad -no_init -no_splash -exit tests/cases/views/openroad.tcl]
        # yosys: flip-flops onto our cells (tt Liberty), logic onto the kit's
        set fh [open tests/cases/views/synth.ys]; set ys [read $fh]; close $fh
        set ys [string map [list OX_LIB [dict get $tv_corners tt] OX_KITLIB $tv_kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib OX_OUT $TV/counter_syn.v] $ys]
        set fh [open $TV/synth.ys w]; puts $fh $ys; close $fh
        lappend jl views_yosys [list yosys -q -s $TV/synth.ys -l $TV/yosys.log]
        # Icarus: per cell, a D change inside the model's setup window and one inside its hold
        # window (typ limits of the committed model, the direction with the larger limit). The
        # window is (edge - setup, edge + hold), limits >= 0; with no setup side (setup 0: the cell's
        # own setup is negative), the setup violation is the late arrival just after the edge.
        set fh [open lib/oxbow_sg13g2.v]; set tv_v [read $fh]; close $fh
        set cmds {}
        foreach c $tv_libcells {
            if {![regexp "module $c \\(.*?endmodule" $tv_v body]} { continue }
            set L {}
            foreach k {tSU_r tSU_f tH_r tH_f} {
                if {[regexp "$k = \\S+?:(\\S+?):" $body -> v]} { dict set L $k $v }
            }
            if {[dict size $L] != 4} continue
            set sd [expr {[dict get $L tSU_r] >= [dict get $L tSU_f] ? 1 : 0}]
            set su [dict get $L [expr {$sd ? "tSU_r" : "tSU_f"}]]
            set hd [expr {[dict get $L tH_r] >= [dict get $L tH_f] ? 1 : 0}]
            set h [dict get $L [expr {$hd ? "tH_r" : "tH_f"}]]
            # the other side of the same direction's window, for a zero limit
            set h_sd [dict get $L [expr {$sd ? "tH_r" : "tH_f"}]]
            set su_hd [dict get $L [expr {$hd ? "tSU_r" : "tSU_f"}]]
            set su_off [expr {$su > 0 ? $su / 2 : -$h_sd / 2}]
            set h_off [expr {$h > 0 ? $h / 2 : -$su_hd / 2}]
            set lat [exec tclsh flow/views_cells.tcl latency $c]
            set neg [regexp {always @\(negedge CLK\) begin s|always @\(negedge CLK\) begin q_r} $body]
            set rst [expr {[regexp {input [^;]*RESET_B} $body] ? "-DRST" : ""}]
            lappend cmds "echo CELL $c && iverilog -Ttyp -g2005 -gspecify -o $TV/tb_$c -DCELL=$c -DLAT=$lat -DNEG=$neg $rst -DSU_OFF=$su_off -DSU_DIR=$sd -DH_OFF=$h_off -DH_DIR=$hd lib/oxbow_sg13g2.v tests/cases/views/tb_setup.v && vvp -n $TV/tb_$c"
        }
        # cells with RESET_B: the clear, a recovery violation and a short RESET_B pulse (tb_reset.v)
        foreach c $tv_libcells {
            if {![regexp "module $c \\(.*?endmodule" $tv_v body] || ![regexp {input [^;]*RESET_B} $body]} continue
            if {![regexp {tREC = \S+?:(\S+?):} $body -> rec] || ![regexp {tPWR = \S+?:(\S+?):} $body -> pw]} continue
            # a point inside the recrem window: before the edge by half the recovery, or (recovery 0:
            # the Liberty's is negative) after it by half the removal
            regexp {tREM = \S+?:(\S+?):} $body -> rem
            set recoff [expr {$rec > 0 ? $rec / 2 : -$rem / 2}]
            set lat [exec tclsh flow/views_cells.tcl latency $c]
            # the capturing block's clock edge (the behavioural checks have their own negedge blocks)
            set neg [regexp {always @\(negedge CLK or negedge RESET_B\)} $body]
            set hd [expr {[regexp {input [^;]*\mD\M} $body] ? "-DHAS_D" : ""}]
            lappend cmds "echo RCELL $c && iverilog -Ttyp -g2005 -gspecify -o $TV/tbr_$c -DCELL=$c -DLAT=$lat -DNEG=$neg $hd -DREC_OFF=$recoff -DPW_OFF=[expr {$pw / 2}] lib/oxbow_sg13g2.v tests/cases/views/tb_reset.v && vvp -n $TV/tbr_$c"
        }
        lappend jl views_iverilog [list sh -c [join $cmds " && "]]
        # verilator: lint each model, then run two_flop.v
        set cmds {}
        foreach c $tv_libcells { lappend cmds "verilator --lint-only lib/oxbow_sg13g2.v --top-module $c" }
        lappend cmds "verilator --binary --timing -CFLAGS -O0 --top-module tb_verilator -Mdir $TV/vl lib/oxbow_sg13g2.v tests/cases/views/two_flop.v tests/cases/views/tb_verilator.v >$TV/verilator_build.log 2>&1 && $TV/vl/Vtb_verilator"
        lappend jl views_verilator [list sh -c [join $cmds " && "]]
    }
}
tv_jobs
lappend checkers tv_check

proc tv_read {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc tv_near {a b tol} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= $tol} }
# LEF of one macro: size, pins (name -> use), from a LEF text
proc tv_lef {txt cell} {
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;(.*?)END $cell\\s" $txt -> w h body]} { return "" }
    set pins {}
    foreach {- p pb} [regexp -all -inline {PIN (\S+)\s(.*?)END \1\s} $body] {
        set use SIGNAL; regexp {USE (\S+) ;} $pb -> use
        dict set pins $p $use
    }
    return [list $w $h $pins]
}
# port labels and abutment box of a .mag
proc tv_mag {f} {
    set l [split [tv_read $f] \n]
    set ports {}; set bb {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        if {[regexp {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} [lindex $l $i] -> n] && [string match "port *" [lindex $l [expr {$i+1}]]]} { lappend ports $n }
        regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [lindex $l $i] -> x1 y1 x2 y2
    }
    if {[info exists x2]} { set bb [list [expr {($x2-$x1)*0.005}] [expr {($y2-$y1)*0.005}]] }
    return [list [lsort $ports] $bb]
}
proc tv_cell {lib c} { lindex [lib_kids $lib cell $c] 0 }
# the clk->Q timing type of a Liberty cell: falling_edge when its ff groups are clocked on !CLK
proc tv_edge {cellnode} {
    expr {[lib_attr [lindex [lib_kids $cellnode ff] 0] clocked_on] eq "!CLK" ? "falling_edge" : "rising_edge"}
}
proc tv_tab {cellnode pin timing_type group {related CLK}} {
    set p [lindex [lib_kids $cellnode pin $pin] 0]
    foreach t [lib_kids $p timing] {
        if {[lib_attr $t timing_type] eq $timing_type && [lib_attr $t related_pin] eq $related} {
            return [lib_table [lindex [lib_kids $t $group] 0]]
        }
    }
    return ""
}

proc tv_check {} {
    upvar #0 st st T T tv_missing tv_missing tv_corners tv_corners tv_lefcells tv_lefcells tv_libcells tv_libcells TV TV
    check "views: committed LEF, Liberty and Verilog files exist" [expr {![llength $tv_missing]}] $tv_missing
    if {[llength $tv_missing]} return
    set L {}
    dict for {c f} $tv_corners {
        if {[catch {dict set L $c [lib_parse $f]} m]} { check "views: $f parses" 0 $m; return }
    }

    # ---- OpenSTA
    lassign $st(views_sta) code out
    set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    check "views: OpenSTA reads tt, ss and ff Liberty with no error or warning" [expr {$code == 0 && [string match *STA_DONE* $out] && ![llength $bad]}] [lrange $bad 0 2]
    set n 0; set errs {}; set dq {}
    foreach m [lrange [split [string map [list "\nPATH " \x01] "\n$out"] \x01] 1 end] {
        if {![regexp {^(\S+) (\S+) (\S+)} $m -> c dir pd]} continue
        if {![regexp {\n\s*([\d.]+)\s+([\d.]+)\s+([-\d.]+)\s+[-\d.]+\s+[v^] ff1/Q \(ox_dfftg_1\)} $m -> cap slew dly]} { lappend errs "$c $dir $pd: no ff1/Q line"; continue }
        set kind [expr {$pd eq "max" ? "setup" : "hold"}]
        if {![regexp "\\n\\s+(\[-\\d.\]+)\\s+\[-\\d.\]+\\s+library $kind time" $m -> lim]} { lappend errs "$c $dir $pd: no library $kind time"; continue }
        set C [tv_cell [dict get $L $c] ox_dfftg_1]
        # the capacitance STA used is one of the D pin's own figures
        set dpin [lindex [lib_kids $C pin D] 0]
        set caps [concat [lib_attr $dpin ${dir}_capacitance] [lib_attr $dpin capacitance] [lib_nums [join [dict get [dict get $dpin cattrs] ${dir}_capacitance_range]]]]
        set capok 0
        foreach x $caps { if {[tv_near $x $cap 1.5e-5]} { set capok 1 } }
        set d_exp [lib_lookup [tv_tab $C Q rising_edge cell_$dir] 0.0186 $cap]
        set s_exp [lib_lookup [tv_tab $C Q rising_edge ${dir}_transition] 0.0186 $cap]
        set l_exp [lib_lookup [tv_tab $C D ${kind}_rising ${dir}_constraint] $slew 0.0186]
        # STA prints the setup as a required-time increment of -setup, the hold as +hold
        set l_sta [expr {$kind eq "setup" ? -$lim : $lim}]
        if {!$capok || ![tv_near $dly $d_exp 5e-5] || ![tv_near $slew $s_exp 5e-5] || ![tv_near $l_sta $l_exp 5e-5]} {
            lappend errs "$c $dir $pd: cap $cap ($capok) clk->Q $dly vs [format %.5f $d_exp], slew $slew vs [format %.5f $s_exp], $kind $l_sta vs [format %.5f $l_exp]"
        }
        if {$pd eq "max"} { dict set dq $c $dir $dly }
        incr n
    }
    check "views: OpenSTA's clk->Q, Q slew, setup and hold (3 corners x rise/fall x setup/hold) are our tables'" [expr {$n == 12 && ![llength $errs]}] "$n paths; [lrange $errs 0 1]"
    set ord 1
    foreach dir {rise fall} {
        if {![dict exists $dq ss $dir] || ![dict exists $dq tt $dir] || ![dict exists $dq ff $dir]} { set ord 0; continue }
        if {!([dict get $dq ss $dir] > [dict get $dq tt $dir] && [dict get $dq tt $dir] > [dict get $dq ff $dir])} { set ord 0 }
    }
    check "views: clk->Q in OpenSTA is slowest at ss and fastest at ff" $ord $dq

    # ---- OpenROAD
    lassign $st(views_openroad) code out
    set lines [split $out \n]
    set mark [lsearch $lines "OX_MARK ours"]
    set errl [lsearch -all -inline -regexp $lines {\[ERROR}]
    set ours [lrange $lines $mark end]
    set warn [lsearch -all -inline -regexp $ours {\[WARNING}]
    check "views: OpenROAD reads kit tech LEF + kit cell LEF + ours with no error" [expr {$code == 0 && $mark >= 0 && ![llength $errl] && [string match *OX_DONE* $out]}] [lrange $errl 0 1]
    check "views: our LEF adds no OpenROAD warning" [expr {$mark >= 0 && ![llength $warn]}] [lrange $warn 0 1]
    set merged [tv_read lib/oxbow_sg13g2.lef]
    set bad {}
    foreach c $tv_lefcells {
        set lf [tv_lef $merged $c]
        if {$lf eq ""} { lappend bad "$c: not in lib/oxbow_sg13g2.lef"; continue }
        lassign $lf w h pins
        set want [lsort [lmap {p u} $pins {set x $p:[string map {SIGNAL SIGNAL POWER POWER GROUND GROUND} $u]}]]
        if {![regexp "OX_MASTER $c site=CoreSite w=(\\S+) h=(\\S+) class=CORE pins=(\[^\\n\]*)" $out -> ow oh opins]} { lappend bad "$c: [lsearch -inline -regexp $lines "OX_MASTER $c"]"; continue }
        if {![tv_near $ow $w 1e-6] || ![tv_near $oh 3.78 1e-6] || [lsort $opins] ne $want} { lappend bad "$c: $ow x $oh $opins (LEF $w x $h $want)" }
    }
    check "views: OpenROAD has every cell on CoreSite, CLASS CORE, LEF size, pins with VDD POWER and VSS GROUND" [expr {![llength $bad]}] [lrange $bad 0 1]

    # ---- yosys
    lassign $st(views_yosys) code out
    set nl [expr {[file readable $TV/counter_syn.v] ? [tv_read $TV/counter_syn.v] : ""}]
    set ours [regexp -all -line {^\s*(ox_\w+)\s+\S+\s*\(} $nl]
    set other [regexp -all -line {^\s*(\\\$_\w*(DFF|SDFF|DLATCH)\w*|\\\$(dff|sdff|adff|dffe)\w*|sg13g2_df\w*)\s} $nl]
    check "views: yosys dfflibmap -liberty ours puts the 7 flip-flops of counter.v on our cells" [expr {$code == 0 && $ours == 7 && $other == 0}] "code $code, ours $ours, other flops $other"

    # ---- Icarus and verilator
    lassign $st(views_iverilog) code out
    # the output in blocks, one per "CELL <c>" / "RCELL <c>" line, in one pass (a non-greedy regexp
    # per cell over the whole 114 kB output took 240 s of the suite's serial checker time)
    set blocks {}; set cur ""
    foreach l [split $out \n] {
        if {[regexp {^(R?CELL) (\S+)$} $l -> k n]} { set cur [list $k $n]; dict set blocks $cur ""; continue }
        if {$cur ne ""} { dict append blocks $cur "$l\n" }
    }
    set bad {}
    set tv_vm [tv_read lib/oxbow_sg13g2.v]
    foreach c $tv_libcells {
        # a cell without D (the reset synchroniser) has no setup/hold: tb_reset.v below checks it
        if {[regexp "module $c \\(.*?endmodule" $tv_vm body] && ![regexp {input [^;]*\mD\M} $body]} continue
        if {![dict exists $blocks [list CELL $c]]} { lappend bad "$c: no run"; continue }
        set b [dict get $blocks [list CELL $c]]
        set ok [expr {[regexp {CLEAN toggles=0 q=(\S) want=\1} $b] && [regexp {SETUP toggles=1 q=x} $b]
                      && [regexp {RECOVER toggles=1 q=(\S) want=\1} $b] && [regexp {HOLD toggles=2 q=x} $b]}]
        if {!$ok} { lappend bad "$c: [string map {\n " | "} $b]" }
    }
    check "views: iverilog compiles the models; setup and hold violations toggle the \$setuphold notifier (Q -> X), clean edges do not" [expr {$code == 0 && ![llength $bad]}] [lrange $bad 0 1]
    # cells with RESET_B (none until the reset labs' cells are in the library)
    set bad {}; set nr 0
    dict for {k b} $blocks {
        lassign $k kind c
        if {$kind ne "RCELL"} continue
        incr nr
        set ok [expr {[regexp {SET toggles=0 q=1} $b] && [regexp {CLEAR toggles=0 q=0} $b] && [regexp {HELD toggles=0 q=0} $b]
                      && [regexp {EARLY toggles=0 q=0} $b] && [regexp {RELEASE toggles=0 q=1} $b] && [regexp {RECOVERY toggles=1 q=x} $b]
                      && [regexp {CLEARX toggles=1 q=0} $b] && [regexp {WIDTH toggles=2 q=x} $b]}]
        if {!$ok} { lappend bad "$c: [string map {\n " | "} $b]" }
    }
    if {$nr} { check "views: iverilog: RESET_B clears at once (Q held through edges, back after the latency), a recovery violation and a short RESET_B pulse toggle the notifier ($nr cells)" [expr {$code == 0 && ![llength $bad]}] [lrange $bad 0 1] }
    lassign $st(views_verilator) code out
    check "views: verilator lints every model and runs two_flop.v on them" [expr {$code == 0 && [string match "*VERILATOR PASS*" $out]}] [lindex [split [string trim $out] \n] end]

    # ---- LEF, Liberty, Verilog and layout agree (names and sizes)
    set vtxt [tv_read lib/oxbow_sg13g2.v]
    set bad {}
    foreach c $tv_lefcells {
        set lf [tv_lef [tv_read lib/$c/$c.lef] $c]
        set mag $T/$c/$c.mag
        if {$lf eq "" || ![file readable $mag]} { lappend bad "$c: no LEF or no fresh layout"; continue }
        lassign $lf w h pins
        lassign [tv_mag $mag] labels bb
        if {[lsort [dict keys $pins]] ne $labels} { lappend bad "$c: LEF pins [lsort [dict keys $pins]] vs layout labels $labels" }
        if {![tv_near $w [lindex $bb 0] 1e-6] || ![tv_near $h [lindex $bb 1] 1e-6]} { lappend bad "$c: LEF $w x $h vs prBoundary $bb" }
        if {[tv_lef [tv_read lib/oxbow_sg13g2.lef] $c] ne $lf} { lappend bad "$c: merged LEF differs from lib/$c/$c.lef" }
        if {$c ni $tv_libcells} continue
        set sig [lsort [lmap {p u} $pins {if {$u ne "SIGNAL"} continue; set p}]]
        foreach {corner lib} $L {
            set C [tv_cell $lib $c]
            if {$C eq ""} { lappend bad "$c: not in the $corner Liberty"; continue }
            set lp [lsort [lmap p [lib_kids $C pin] {dict get $p name}]]
            if {$lp ne $sig} { lappend bad "$c $corner: Liberty pins $lp vs LEF signal pins $sig" }
            if {![tv_near [lib_attr $C area] [expr {$w * $h}] 1e-3]} { lappend bad "$c $corner: area [lib_attr $C area] vs LEF [expr {$w*$h}]" }
        }
        if {![regexp "module $c \\((\[^)\]*)\\)" $vtxt -> vp] || [lsort [split [string map {" " ""} $vp] ,]] ne $sig} { lappend bad "$c: Verilog ports [expr {[info exists vp] ? $vp : "none"}]" }
    }
    check "views: LEF, Liberty, Verilog and the fresh layout agree on pin names and size (LEF SIZE = prBoundary, area = SIZE)" [expr {![llength $bad]}] [lrange $bad 0 2]
    # footprints: ours, never one of the kit's (MATCH_CELL_FOOTPRINT swaps cells of one footprint)
    set kitfp [lsort -unique [regexp -all -inline -line {cell_footprint : "[^"]*"} [exec grep cell_footprint [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]]]
    set bad {}
    foreach c $tv_libcells {
        set C [tv_cell [dict get $L tt] $c]
        set fp [lib_attr $C cell_footprint]
        set q [lindex [lib_kids $C pin Q] 0]
        set ck [lindex [lib_kids $C pin CLK] 0]
        if {$fp eq "" || "cell_footprint : \"$fp\"" in $kitfp} { lappend bad "$c: footprint '$fp'" }
        # ff groups: one per stage, a chain from D to Q's function, all clocked on CLK
        set ffs {}
        set want [expr {[exec tclsh flow/views_cells.tcl edge $c] eq "fall" ? "!CLK" : "CLK"}]
        foreach g [lib_kids $C ff] {
            if {[lib_attr $g clocked_on] ne $want} { lappend bad "$c: ff not on $want (the lab's edge)" }
            dict set ffs [lib_attr $g next_state] [lindex [split [string map {, " "} [dict get $g name]]] 0]
        }
        # a cell without D (reset synchroniser) shifts a constant 1 in; with RESET_B every stage is cleared by it
        set at [expr {[llength [lib_kids $C pin D]] ? "D" : "1"}]; set n 0
        set rbp [llength [lib_kids $C pin RESET_B]]
        foreach g [lib_kids $C ff] { if {[lib_attr $g clear] ne [expr {$rbp ? "!RESET_B" : ""}]} { lappend bad "$c: ff clear '[lib_attr $g clear]' with[expr {$rbp ? "" : "out"}] RESET_B" } }
        while {[dict exists $ffs $at] && $n <= [dict size $ffs]} { set at [dict get $ffs $at]; incr n }
        set lat [exec tclsh flow/views_cells.tcl latency $c]
        if {$n != $lat || [dict size $ffs] != $lat || [lib_attr $q function] ne $at || [lib_attr $ck clock] ne "true"} { lappend bad "$c: ff chain / function / clock ($n stages, latency $lat)" }
        # a synchroniser is never a plain flip-flop for synthesis
        if {($lat > 1) != ([lib_attr $C dont_use] eq "true")} { lappend bad "$c: dont_use '[lib_attr $C dont_use]' with latency $lat" }
    }
    check "views: Liberty cells have ff groups from D to Q's function on CLK (!CLK for a falling-edge cell) (one per stage, dont_use for synchronisers), clock : true and a footprint none of the kit's" [expr {![llength $bad]}] $bad
    # a synchroniser's constraints are its first stage's (flow/lib_char.tcl): its lab must name the
    # first stage's output net (lab(probe)), and that net must be in the cell's fresh R+C extraction
    set bad {}
    foreach c $tv_libcells {
        if {[exec tclsh flow/views_cells.tcl latency $c] < 2} continue
        set pn [exec tclsh flow/views_cells.tcl probe $c]
        if {$pn eq ""} { lappend bad "$c: no lab(probe)"; continue }
        set net $T/$c/${c}_rc.spice
        if {![file readable $net] || [string first $pn [tv_read $net]] < 0} { lappend bad "$c: $pn not in $net" }
    }
    check "views: every synchroniser names its first stage's output (lab(probe)) and the fresh extraction has it" [expr {![llength $bad]}] $bad

    # ---- freshness: LEF from the fresh layout, merged LEF, Verilog
    set bad {}
    file mkdir $TV/lef
    foreach c $tv_lefcells {
        if {![file readable $T/$c/$c.mag]} { lappend bad "$c: no fresh layout"; continue }
        set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        catch {exec env PDK=ihp-sg13g2 OX_CELL=$c OX_DIR=$T/$c OX_OUT=$TV/lef/$c.lef magic -dnull -noconsole -rcfile $rc flow/lef.tcl >& $TV/lef/$c.log}
        if {![file readable $TV/lef/$c.lef]} { lappend bad "$c: [lsearch -inline -regexp [split [tv_read $TV/lef/$c.log] \n] ^ERROR]"; continue }
        if {[tv_read $TV/lef/$c.lef] ne [tv_read lib/$c/$c.lef]} { lappend bad "$c: lib/$c/$c.lef is stale" }
    }
    check "views: every committed LEF equals the LEF of the fresh layout (run make views)" [expr {![llength $bad]}] [lrange $bad 0 2]
    catch {exec tclsh flow/lef_merge.tcl $TV/merged.lef {*}[lmap c $tv_lefcells {set c lib/$c/$c.lef}]}
    check "views: lib/oxbow_sg13g2.lef is the merge of the committed cell LEFs" [expr {[file readable $TV/merged.lef] && [tv_read $TV/merged.lef] eq [tv_read lib/oxbow_sg13g2.lef]}]
    catch {exec tclsh flow/verilog_write.tcl -out $TV/oxbow_sg13g2.v -ff [dict get $tv_corners ff] -tt [dict get $tv_corners tt] -ss [dict get $tv_corners ss]}
    check "views: lib/oxbow_sg13g2.v is what the committed Liberty files give" [expr {[file readable $TV/oxbow_sg13g2.v] && [tv_read $TV/oxbow_sg13g2.v] eq [tv_read lib/oxbow_sg13g2.v]}]
    # one NLDM point (tt, CLK slew 0.0966 ns, load 0.0234 pF) again on each fresh R+C extraction
    # (one ngspice run per cell, all cells at once)
    set bad {}; set chans {}
    foreach c $tv_libcells {
        set net $T/$c/${c}_rc.spice
        if {![file readable $net]} { lappend bad "$c: no fresh extraction"; continue }
        set lab [exec tclsh flow/views_cells.tcl lab $c]
        dict set chans $c [open "|tclsh flow/lib_char.tcl -cell $c -netlist $net -lab $lab -out $TV/char_$c -corners tt -only nldm -slews 1 -loads 1 -j 1 2>@1" r]
    }
    dict for {c ch} $chans {
        set o [read $ch]
        if {[catch {close $ch}]} { lappend bad "$c: [lindex [split [string trim $o] \n] end]"; continue }
        set D [tv_read $TV/char_$c/${c}_tt.char]
        set C [tv_cell [dict get $L tt] $c]
        foreach {key g} {cell_rise cell_rise cell_fall cell_fall rise_tr rise_transition fall_tr fall_transition} {
            # without D (reset synchroniser) the clocked arc has its rise only (Q falls by the clear)
            if {![dict exists $D $key] && [dict exists $D has_d] && ![dict get $D has_d] && [string match *fall* $key]} continue
            set fresh [dict get $D $key 1,1]
            set com [lindex [lindex [tv_tab $C Q [tv_edge $C] $g] 2] 1 1]
            if {![tv_near $fresh $com [expr {0.01 * $com}]]} { lappend bad "$c $g: fresh [format %.4f $fresh] vs committed $com" }
        }
    }
    check "views: committed tt NLDM point (0.0966 ns, 0.0234 pF) within 1% of a fresh run on the fresh R+C extraction" [expr {![llength $bad]}] [lrange $bad 0 2]

    # ---- our Liberty clk->Q against the METHOD.md t_DQ sweep (tests/t_char.tcl's job char_ox1:
    # ox_dfftg_1, R+C, tt, FO4 drivers, 14 inv_1 loads), interpolated at that fixture's CLK slew
    # (the corner's FO4 slew) and load (14 x the kit's inv_1 A capacitance)
    if {![info exists st(char_ox1)]} {
        check "views: Liberty clk->Q vs the t_DQ sweep (needs the char_ox1 job of tests/t_char.tcl)" 0 "no char_ox1 job"
    } else {
        set out [lindex $st(char_ox1) 1]
        set R {}
        foreach l [split $out \n] { if {[regexp {^RESULT (\S+) (\S+)} $l -> k v]} { dict set R $k $v } }
        set kt [tv_read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
        set cin ""
        regexp {cell \(sg13g2_inv_1\).*?pin \(A\).*?\n\s*capacitance : ([\d.eE+-]+);} $kt -> cin
        set cl [expr {[string is double -strict $cin] ? 14 * $cin : 0.04}]
        set C [tv_cell [dict get $L tt] ox_dfftg_1]
        set bad {}; set info {}
        foreach {dir k} {rise clk_q_r_ps fall clk_q_f_ps} {
            if {![dict exists $R $k] || ![dict exists $R slew_fo4_ps]} { lappend bad "no $k in the sweep"; continue }
            set s [expr {[dict get $R slew_fo4_ps] / 1000.0}]
            set tab [tv_tab $C Q rising_edge cell_$dir]
            set lib [expr {1000 * [lib_lookup $tab $s $cl]}]
            set sw [dict get $R $k]
            # the nearest index point, for the record
            set i [lindex [lsort -real -index 1 [lmap x [lindex $tab 0] {list [incr ii] [expr {abs($x - $s)}]}]] 0 0]
            set j [lindex [lsort -real -index 1 [lmap x [lindex $tab 1] {list [incr jj] [expr {abs($x - $cl)}]}]] 0 0]
            unset ii jj
            lappend info "$dir: sweep [format %.1f $sw] ps, Liberty [format %.1f $lib] ps at [format %.4f $s] ns / [format %.4f $cl] pF (nearest index [format %.1f [expr {1000*[lindex $tab 2 [expr {$i-1}] [expr {$j-1}]]}]] ps)"
            if {abs($lib - $sw) > 0.05 * $sw} { lappend bad "$dir off by [format %.1f [expr {100.0*($lib-$sw)/$sw}]]%" }
        }
        check "views: tt Liberty clk->Q of ox_dfftg_1 within 5% of the t_DQ sweep's plateau (rise and fall)" [expr {[lindex $st(char_ox1) 0] == 0 && ![llength $bad]}] "$bad $info"
        puts "  views: [join $info {; }]"
    }
}
