# Lab 2: semi-dynamic flip-flop with conditional shutoff and keepers (data only).
set lab(name)      "Semi-dynamic flip-flop (Klass) with conditional shutoff and keeper"
set lab(cells)     {ox_sdff_1}
set lab(pins)      {D input CLK input Q output VDD inout VSS inout}
set lab(function)  "Q <= D on rising CLK"
set lab(kit_peer)  sg13g2_dfrbp_1
# width target in CoreSites (the kit's sg13g2_dfrbp_1 is 29)
set lab(target_sites) {ox_sdff_1 26}
# The lecture's experiment (flow/bench_window.tcl): the delayed clock ckd (normally made by two
# inverters from CLK, the second gated by ckb) is driven by an ideal copy of CLK delayed by each
# step (ps); with D=1 the dynamic node x must fall below 10% VDD before CLK falls.
set lab(window) {delayed ckd driver ckb node x steps {100 90 80 70 60 50 40 30 20 10}}
# Keeper check: CLK held high (evaluate) for hold_us at ss, D high at the edge and low from
# release_ps after it (past the hold time), so
# the low x is held by the keeper alone: x must stay below limit x VDD.
set lab(hold)   {hold_us 20 capture 1 limit 0.1 release_ps 1000}
