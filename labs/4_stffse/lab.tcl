# Lab 4: single-ended skew-tolerant flip-flop (STFF-SE, Nedovic, Oklobdzija, Walker, ISSCC 2002,
# 19.5) (data only: read by flow/ and tests/).
set lab(name)      "Single-ended skew-tolerant flip-flop (STFF-SE)"
set lab(cells)     {ox_stffse_1 ox_stffse_2}
set lab(pins)      {D input CLK input Q output Q_N output VDD inout VSS inout}
set lab(function)  "Q <= D on falling CLK; Q_N = !Q"
# the paper's cell evaluates on the falling clock edge; the pin keeps the kit's name CLK and every
# view models it as falling-edge (the function bench captures on falling edges)
set lab(edge)      {ox_stffse_1 fall ox_stffse_2 fall}
set lab(latency)   {ox_stffse_1 1 ox_stffse_2 1}
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width targets in CoreSites (0.48 um): the kit's sg13g2_dfrbp_1 is 29, the lab-1 flop 21
set lab(target_sites) {ox_stffse_1 45 ox_stffse_2 49}
