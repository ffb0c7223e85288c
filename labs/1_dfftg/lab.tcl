# Lab 1: transmission-gate master-slave D flip-flop (data only: read by flow/ and tests/).
set lab(name)      "Transmission-gate master-slave DFF"
set lab(cells)     {ox_dfftg_1 ox_dfftg_2}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK"
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width targets in CoreSites (0.48 um): the kit's sg13g2_dfrbpq_1 (with reset) is 27
set lab(target_sites) {ox_dfftg_1 21 ox_dfftg_2 23}
