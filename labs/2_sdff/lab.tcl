# Lab 2: semi-dynamic flip-flop with conditional shutoff and keepers (data only).
set lab(name)      "Semi-dynamic flip-flop (Klass) with conditional shutoff and keeper"
set lab(cells)     {ox_sdff_1}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK"
set lab(kit_peer)  sg13g2_dfrbp_1
# width target in CoreSites (the kit's sg13g2_dfrbp_1 is 29)
set lab(target_sites) {ox_sdff_1 26}
