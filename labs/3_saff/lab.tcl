# Lab 3: improved sense-amplifier-based flip-flop (im-SAFF: Nikolic, Oklobdzija, Stojanovic, Jia,
# Chiu, Leung, JSSC 35(6) 2000; Nikolic, Oklobdzija, ESSCIRC 1999) (data only: read by flow/ and tests/).
set lab(name)      "Improved sense-amplifier-based flip-flop (im-SAFF)"
set lab(cells)     {ox_saff_1}
set lab(pins)      {D input CLK input Q output Q_N output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK; Q_N = !Q"
set lab(latency)   {ox_saff_1 1}
set lab(kit_peer)  sg13g2_dfrbp_1
# layout width target in CoreSites (0.48 um): the kit's sg13g2_dfrbp_1 is 29, the lab-1 flop 21
set lab(target_sites) {ox_saff_1 39}
