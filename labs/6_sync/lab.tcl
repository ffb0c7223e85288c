# Lab 6: synchronisers (data only: read by flow/ and tests/).
set lab(name)      "Synchronisers"
set lab(cells)     {ox_sync2_1 ox_sync2_2}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D two rising CLK edges later"
set lab(latency)   {ox_sync2_1 2 ox_sync2_2 2}
# built from lab-1 flops, which must be built first (make orders it)
set lab(subcells)  {ox_sync2_1 ox_dfftg_1 ox_sync2_2 ox_dfftg_2}
# width targets in CoreSites: two lab-1 flops side by side (two sg13g2_dfrbpq_1 are 54)
set lab(target_sites) {ox_sync2_1 42 ox_sync2_2 46}
