# OpenROAD reads the kit's tech LEF, the kit's cell LEF, then ours (tests/t_views.tcl).
# env OX_KIT_LEF: "<tech.lef> <stdcell.lef>"; OX_LEF: our merged LEF; OX_CELLS: our cells.
# Prints a marker between the kit's files and ours (so the test can tell whose messages are whose),
# then per cell: master found, site, size, pins and their use.
foreach f $env(OX_KIT_LEF) { read_lef $f }
puts "OX_MARK ours"
read_lef $env(OX_LEF)
set db [ord::get_db]
foreach c $env(OX_CELLS) {
    set m [$db findMaster $c]
    if {$m eq "NULL" || $m eq ""} { puts "OX_MASTER $c missing"; continue }
    set site [$m getSite]
    set pins {}
    foreach t [$m getMTerms] { lappend pins [$t getName]:[$t getSigType] }
    puts "OX_MASTER $c site=[expr {$site eq "NULL" ? "none" : [$site getName]}] w=[ord::dbu_to_microns [$m getWidth]] h=[ord::dbu_to_microns [$m getHeight]] class=[$m getType] pins=[lsort $pins]"
}
puts "OX_DONE"
