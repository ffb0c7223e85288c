# flow/cdl.tcl -- netlist an xschem cell schematic.
# usage: tclsh flow/cdl.tcl <cell.sch> <outdir>      (run from the repo root, PDK=ihp-sg13g2)
# Writes <outdir>/<cell>.cdl       LVS netlist: real ".subckt <cell>" with M cards (lvs_netlist 1)
#        <outdir>/<cell>_sim.spice simulation netlist (X cards, .subckt line commented out by xschem);
#                                  kept for reference only.
# The function bench (flow/bench_function.tcl) is built from the .cdl: it takes the .subckt block
# and turns M cards into X calls of the kit's sg13_lv_nmos/pmos model subcircuits, so the same bench
# reads the schematic CDL and Magic's extracted netlists alike.
# On failure prints one line "ERROR: cdl: <reason>" to stderr and exits 1.

proc fail {msg} { puts stderr "ERROR: cdl: $msg"; exit 1 }

if {[llength $argv] != 2} { fail "usage: tclsh flow/cdl.tcl <cell.sch> <outdir>" }
lassign $argv sch outdir
if {![file isfile $sch]} { fail "schematic not found: $sch" }
set cell [file rootname [file tail $sch]]

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file isfile $rc]} { fail "xschemrc not found: $rc" }

file mkdir $outdir
set outdir [file normalize $outdir]
set sch [file normalize $sch]

# xschem's first run on an account makes ~/.xschem; several first runs at once (the suite's parallel
# sign-offs on a new machine) race there and all but one exit 1 without a word.  With the folder
# present they run side by side (file mkdir is a no-op when it exists).
if {[info exists ::env(HOME)] && $::env(HOME) ne ""} { catch {file mkdir [file join $::env(HOME) .xschem]} }

proc netlist {sch rc outdir fname lvs} {
    # labs/ joins the symbol path, so a lab's schematic can place another lab's cell as
    # {<n>_<name>/<cell>.sym} (e.g. the synchronisers instantiate the lab-1 flop)
    set labs [file join [file dirname [file dirname [file normalize [info script]]]] labs]
    set tcl "append XSCHEM_LIBRARY_PATH :$labs"
    if {$lvs} { append tcl "; set lvs_netlist 1" }
    set cmd [list xschem -n -s -q -x --rcfile $rc --tcl $tcl]
    lappend cmd --netlist_path $outdir --netlist_filename $fname $sch
    file delete -force [file join $outdir $fname]
    # xschem chats on stderr (MODELS_NGSPICE ...); keep it for the error message only
    if {[catch {exec {*}$cmd 2>@1} out]} {
        set code [lindex $::errorCode end]
        set last [lindex [split [string trim $out] \n] end]
        if {$last eq "child process exited abnormally"} { set last "" }
        if {[string match CHILDSTATUS* $::errorCode]} {
            # xschem -q exits 10 without a message e.g. when a symbol cannot be found
            fail "xschem exited $code on [file tail $sch] (missing symbol or netlist error?) $last"
        }
        fail "xschem failed on [file tail $sch]: $last"
    }
    return $out
}

set log [netlist $sch $rc $outdir $cell.cdl 1]
set cdl [file join $outdir $cell.cdl]
if {![file isfile $cdl]} { fail "xschem wrote no $cell.cdl" }
set f [open $cdl]; set txt [read $f]; close $f

# M devices per subcircuit, and the subcircuits each one instantiates (hierarchical cells)
set insub ""; set found 0; set ends 0
array set nmos {}; array set calls {}
foreach line [split $txt \n] {
    set w [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $w -> name]} {
        set insub $name; set nmos($name) 0; set calls($name) {}
        if {$name eq $cell} { set found 1 }
        continue
    }
    if {$insub ne "" && [regexp -nocase {^\.ends} $w]} {
        if {$insub eq $cell} { set ends 1 }
        set insub ""; continue
    }
    if {$insub ne "" && [regexp -nocase {^m\S*\s} $w]} { incr nmos($insub) }
    if {$insub ne "" && [regexp -nocase {^x\S*\s.*\s(\S+)\s*$} $w -> sub]} { lappend calls($insub) $sub }
}
if {!$found} { fail "$cell.cdl has no \".subckt $cell\" line (lvs_netlist not honoured?)" }
if {!$ends} { fail "$cell.cdl: .subckt $cell has no .ends" }
proc devices {c} {
    global nmos calls cell
    if {![info exists nmos($c)]} { fail "$cell.cdl: subcircuit $c is used but not defined" }
    set n $nmos($c)
    foreach s $calls($c) { incr n [devices $s] }
    return $n
}
set nm [devices $cell]
if {$nm == 0} { fail "$cell.cdl: .subckt $cell holds no M devices" }
if {[regexp -nocase {symbol not found|not found:} $log]} {
    fail "xschem reports a missing symbol: [lindex [regexp -inline -nocase {[^\n]*not found[^\n]*} $log] 0]"
}

netlist $sch $rc $outdir ${cell}_sim.spice 0
puts "cdl: $cdl ($nm M devices); sim netlist [file join $outdir ${cell}_sim.spice]"
exit 0
