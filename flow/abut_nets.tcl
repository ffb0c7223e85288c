# flow/abut_nets.tcl -- power-net connectivity of an abutment test layout (Magic Tcl).
#
#   PDK=ihp-sg13g2 ABUT_ROW_GDS=build/<cell>/abut_<cell>.gds ABUT_TOP=abut_<cell> \
#   ABUT_EXTDIR=build/<cell>/abut_ext \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         flow/abut_nets.tcl
# (or positionally: ... flow/abut_nets.tcl <gds> <top> [extdir]).  Normally run by flow/abut.tcl.
#
# Reads the written GDS back (so what is checked is the file), flattens the top cell
# (Magic then prefixes every label with its instance: "sg13g2_inv_1_0.VDD"), and
# extracts it twice:
#  1. full device extraction (wells, taps, substrate as Magic's ngspice style sees them):
#       RESULT abut_nets VDD=<n> VSS=<m>
#     n, m = number of distinct extracted nets that carry a VDD / VSS label.  Pass = 1 1.
#     Note: the two VSS rails (y=0 and y=7.56) have no metal between them; they are one
#     net here through the substrate taps (as in the kit LVS), so VSS=1 alone does not
#     prove a rail is unbroken.  Hence also:
#  2. metal-only extraction (wells, active, poly erased; Metal1 and up and vias kept):
#       RESULT abut_rails VDD=<n> VSS=<m>
#     Pass = VDD=1 (shared rail at y=3.78) and VSS=2 (one rail per row).
# An INFO line gives how many VDD / VSS labels were found (one per instance expected).
# Exit 0 when it ran, 1 with "ERROR: abut_nets: <reason>".

proc nets_fail {msg} {
    puts stderr "ERROR: abut_nets: $msg"
    flush stdout
    exit 1
}

set ::env(PDK) ihp-sg13g2
set gds ""; set top ""; set extdir ""
set me [lsearch -exact $argv [info script]]
if {$me >= 0} {
    set rest [lrange $argv [expr {$me + 1}] end]
    if {[llength $rest] >= 2} { lassign $rest gds top extdir }
}
if {$gds eq ""    && [info exists ::env(ABUT_ROW_GDS)]} { set gds $::env(ABUT_ROW_GDS) }
if {$top eq ""    && [info exists ::env(ABUT_TOP)]}     { set top $::env(ABUT_TOP) }
if {$extdir eq "" && [info exists ::env(ABUT_EXTDIR)]}  { set extdir $::env(ABUT_EXTDIR) }
if {$gds eq "" || $top eq ""} { nets_fail "set ABUT_ROW_GDS and ABUT_TOP" }
if {![file isfile $gds]} { nets_fail "GDS not found: $gds" }
if {$extdir eq ""} { set extdir [file join [file dirname $gds] abut_ext] }
file mkdir $extdir
set extdir [file normalize $extdir]
foreach f [glob -nocomplain -directory $extdir *.ext] { file delete -force $f }

drc off
units microns
gds readonly true
if {[catch {gds read [file normalize $gds]} err]} { nets_fail "reading $gds: $err" }
if {[lsearch -exact [cellname list allcells] $top] < 0} { nets_fail "no cell $top in $gds" }
set ninst [llength [cellname list childinst $top]]

proc ::uf_find {arr x} {
    upvar #0 $arr p
    while {$p($x) ne $x} { set x $p($x) }
    return $x
}

# Parse a .ext file: union-find over node names and their equiv aliases.
proc ext_groups {extfile} {
    if {![file isfile $extfile]} { nets_fail "extraction wrote no $extfile" }
    set fh [open $extfile r]; set txt [read $fh]; close $fh
    array unset ::UF
    foreach line [split $txt \n] {
        if {[regexp {^(node|substrate) "([^"]+)"} $line -> kind name]} {
            if {![info exists ::UF($name)]} { set ::UF($name) $name }
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} {
            foreach n [list $a $b] { if {![info exists ::UF($n)]} { set ::UF($n) $n } }
            set ra [::uf_find ::UF $a]; set rb [::uf_find ::UF $b]
            if {$ra ne $rb} { set ::UF($rb) $ra }
        }
    }
    # label -> root
    set res {}
    foreach n [array names ::UF] { lappend res $n [::uf_find ::UF $n] }
    return $res
}

proc count_label {pairs lab} {
    set roots {}; set nlab 0
    foreach {n r} $pairs {
        if {$n eq $lab || [string match "*.$lab" $n] || [string match "*/$lab" $n]} {
            incr nlab
            if {[lsearch -exact $roots $r] < 0} { lappend roots $r }
        }
    }
    return [list [llength $roots] $nlab]
}

extract path $extdir

# --- 1. full extraction of the flattened layout
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
if {[catch {extract all} err]} { nets_fail "extract (full): $err" }
set p1 [ext_groups [file join $extdir ${top}_flat.ext]]
lassign [count_label $p1 VDD] vdd nvdd
lassign [count_label $p1 VSS] vss nvss

# --- 2. metal-only extraction: erase wells, active (incl. taps and FETs) and poly.
load $top
select top cell
flatten ${top}_metal
load ${top}_metal
select top cell
if {[catch {erase allwellplane,allactive,allpoly} err]} { nets_fail "erase: $err" }
select clear
if {[catch {extract all} err]} { nets_fail "extract (metal): $err" }
set p2 [ext_groups [file join $extdir ${top}_metal.ext]]
lassign [count_label $p2 VDD] mvdd mnvdd
lassign [count_label $p2 VSS] mvss mnvss

puts "INFO abut_nets: $ninst instances; labels found: VDD $nvdd, VSS $nvss (metal pass: VDD $mnvdd, VSS $mnvss)"
if {$nvdd == 0 || $nvss == 0} { nets_fail "no VDD or VSS labels found in $top" }
if {$nvdd != $ninst || $nvss != $ninst} {
    puts "WARNING abut_nets: expected one VDD and one VSS label per instance ($ninst)"
}
puts "RESULT abut_nets VDD=$vdd VSS=$vss"
puts "RESULT abut_rails VDD=$mvdd VSS=$mvss"
flush stdout
exit 0
