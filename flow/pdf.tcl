# flow/pdf.tcl -- a minimal one-page PDF writer in plain Tcl 8.6 (source it).
# Enough for the datasheets: text in the 14 standard fonts (no embedding), lines, polylines,
# rectangles, dashes, colours, and RGB images read from binary PPM (P6) files, deflated with
# Tcl's own zlib.  Coordinates in points (1/72 in), origin bottom left; A4 portrait 595 x 842.
#
#   pdf::begin                        start a page
#   pdf::font <F1|F2|F3|F4> <size>    F1 Helvetica, F2 Helvetica-Bold, F3 Courier, F4 Courier-Bold
#   pdf::text <x> <y> <string> ?align?    align l (default), c or r (widths: Courier exact,
#                                     Helvetica approximated by 0.5 em)
#   pdf::color <r> <g> <b>            stroke and fill colour, 0..1
#   pdf::width <w> ; pdf::dash <on> <off> (0 0 = solid)
#   pdf::line <x1> <y1> <x2> <y2> ; pdf::poly <xylist> ; pdf::rect <x> <y> <w> <h> ?fill?
#   pdf::image <ppmfile> <x> <y> <w> <h>
#   pdf::write <file>
namespace eval pdf {
    variable ops {}; variable images {}; variable fsize 10; variable fname F1
}

proc pdf::begin {} { variable ops {}; variable images {}; pdf::font F1 10 }
proc pdf::n {x} { return [format %.2f $x] }
proc pdf::esc {s} { return [string map {\\ \\\\ ( \\( ) \\)} $s] }
proc pdf::font {f size} { variable fsize $size; variable fname $f }
proc pdf::twidth {s} {
    variable fsize; variable fname
    set em [expr {$fname in {F3 F4} ? 0.6 : 0.5}]
    return [expr {[string length $s] * $em * $fsize}]
}
proc pdf::text {x y s {align l}} {
    variable ops; variable fsize; variable fname
    if {$align eq "c"} { set x [expr {$x - [pdf::twidth $s]/2.0}] } elseif {$align eq "r"} { set x [expr {$x - [pdf::twidth $s]}] }
    # keep to Latin-1 (the standard fonts' WinAnsi encoding)
    set s [encoding convertto iso8859-1 $s]
    lappend ops "BT /$fname $fsize Tf [pdf::n $x] [pdf::n $y] Td ([pdf::esc $s]) Tj ET"
}
proc pdf::color {r g b} { variable ops; lappend ops "$r $g $b RG $r $g $b rg" }
proc pdf::width {w} { variable ops; lappend ops "$w w" }
proc pdf::dash {on off} { variable ops; lappend ops [expr {$on == 0 ? "\[\] 0 d" : "\[$on $off\] 0 d"}] }
proc pdf::line {x1 y1 x2 y2} { variable ops; lappend ops "[pdf::n $x1] [pdf::n $y1] m [pdf::n $x2] [pdf::n $y2] l S" }
proc pdf::poly {xy} {
    variable ops
    if {[llength $xy] < 4} return
    set s "[pdf::n [lindex $xy 0]] [pdf::n [lindex $xy 1]] m"
    foreach {x y} [lrange $xy 2 end] { append s " [pdf::n $x] [pdf::n $y] l" }
    lappend ops "$s S"
}
proc pdf::rect {x y w h {fill 0}} { variable ops; lappend ops "[pdf::n $x] [pdf::n $y] [pdf::n $w] [pdf::n $h] re [expr {$fill ? "f" : "S"}]" }

proc pdf::ppm {file} {
    set f [open $file rb]; set d [read $f]; close $f
    # header: P6 <w> <h> <max> then one whitespace byte
    if {![regexp -indices {^P6\s+(\d+)\s+(\d+)\s+(\d+)\s} $d all]} { error "not a binary PPM: $file" }
    regexp {^P6\s+(\d+)\s+(\d+)\s+(\d+)\s} $d -> w h mx
    set pix [string range $d [expr {[lindex $all 1] + 1}] end]
    if {[string length $pix] != $w * $h * 3} { error "PPM $file: expected [expr {$w*$h*3}] bytes, got [string length $pix]" }
    return [list $w $h $pix]
}
proc pdf::image {file x y w h} {
    variable ops; variable images
    lassign [pdf::ppm $file] pw ph pix
    set k [llength $images]
    lappend images [list $pw $ph [zlib compress $pix]]
    lappend ops "q [pdf::n $w] 0 0 [pdf::n $h] [pdf::n $x] [pdf::n $y] cm /Im$k Do Q"
}

proc pdf::write {file} {
    variable ops; variable images
    set objs {}
    # 1 catalog, 2 pages, 3 page, 4 content, 5..8 fonts, 9.. images
    set fonts {F1 Helvetica F2 Helvetica-Bold F3 Courier F4 Courier-Bold}
    set xo ""
    set k 0
    foreach im $images { append xo "/Im$k [expr {9 + $k}] 0 R "; incr k }
    set fr ""
    set i 5
    foreach {n f} $fonts { append fr "/$n $i 0 R "; incr i }
    set content [encoding convertto iso8859-1 [join $ops \n]]
    set z [zlib compress $content]
    lappend objs "<< /Type /Catalog /Pages 2 0 R >>"
    lappend objs "<< /Type /Pages /Kids \[3 0 R\] /Count 1 >>"
    lappend objs "<< /Type /Page /Parent 2 0 R /MediaBox \[0 0 595 842\] /Contents 4 0 R /Resources << /Font << $fr>> /XObject << $xo>> >> >>"
    lappend objs [list stream "<< /Length [string length $z] /Filter /FlateDecode >>" $z]
    foreach {n f} $fonts { lappend objs "<< /Type /Font /Subtype /Type1 /BaseFont /$f /Encoding /WinAnsiEncoding >>" }
    foreach im $images {
        lassign $im w h zz
        lappend objs [list stream "<< /Type /XObject /Subtype /Image /Width $w /Height $h /ColorSpace /DeviceRGB /BitsPerComponent 8 /Filter /FlateDecode /Length [string length $zz] >>" $zz]
    }
    set out "%PDF-1.4\n%\xe2\xe3\xcf\xd3\n"
    set offs {}
    set n 1
    foreach o $objs {
        lappend offs [string length $out]
        if {[lindex $o 0] eq "stream" && [llength $o] == 3} {
            append out "$n 0 obj\n[lindex $o 1]\nstream\n[lindex $o 2]\nendstream\nendobj\n"
        } else {
            append out "$n 0 obj\n$o\nendobj\n"
        }
        incr n
    }
    set xref [string length $out]
    append out "xref\n0 $n\n0000000000 65535 f \n"
    foreach o $offs { append out [format "%010d 00000 n \n" $o] }
    append out "trailer\n<< /Size $n /Root 1 0 R >>\nstartxref\n$xref\n%%EOF\n"
    file mkdir [file dirname $file]
    set f [open $file wb]; puts -nonewline $f $out; close $f
}
