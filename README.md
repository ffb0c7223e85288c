# oxbow-flop-labs

Graded flip-flop and synchroniser layout labs for a graduate VLSI course on the IHP SG13G2 open
process kit. Each lab ships a staff reference cell (xschem schematic + Magic Tcl layout), signed
off in the kit's own KLayout DRC and LVS decks.

## Set-up and use

```
make          # checks the tools, builds and signs off every reference cell, writes lib/<cell>/signoff.txt,
              # grades every reference (labs/<lab>/reference.txt, lib/<cell>/grade.txt)
make test     # the test suite; ends with "N passed, N failed"
```

`make` runs a step again where its sources changed or its build output is missing (a fresh clone
has every committed report but no `build/`, so its first `make` does all of it; `make -j 4` runs
cells side by side).

Everything needed is on the course machines (magic, netgen, klayout, xschem, ngspice, tclsh,
`$PDK_ROOT` with ihp-sg13g2, `$PYTHON_EXE` with klayout for the kit's decks). `make` names any tool
that is missing. Every recipe sets `PDK=ihp-sg13g2` itself; `PDK_ROOT` defaults to /opt/pdk.

One cell, one step (output in `build/<cell>/`):

```
make signoff CELL=ox_dfftg_1                 # the whole sign-off of one cell
make drc|lvs|extract|function|abut CELL=ox_dfftg_1
make signoff CELL=ox_dfftg_1 LAYOUT=path/to/student.tcl BUILD=build/student LIB=build/student/lib
```

## Library views (flow/views.mk)

```
make views                 # every committed view, from build/<cell>/ and our own ngspice runs
make lib CELL=ox_dfftg_1   # characterise one cell again (tt, ss, ff), rewrite the Liberty and Verilog
                           # (the other cells keep their committed Liberty groups)
make bench-lib             # time one cell's three-corner characterisation (limit 10 min on 8 cores)
```

| file | what |
|---|---|
| `lib/<cell>/<cell>.cdl` | the staff schematic's LVS netlist (xschem, flow/cdl.tcl; subcells included), for a block's LVS: `make cdl`, also part of `make` |
| `lib/<cell>/<cell>.lef`, `lib/oxbow_sg13g2.lef` | abstracts (Magic `lef write -pinonly`, flow/lef.tcl): CLASS CORE, SITE CoreSite, SYMMETRY X Y, SIZE = prBoundary, pins on Metal1 = the layout's labels, OBS on Metal1 and Metal2 (and Metal3 in the synchronisers): the cells route on Metal2 |
| `lib/oxbow_sg13g2_{tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_m40C}.lib` | Liberty (flow/lib_char.tcl, flow/lib_write.tcl): kit units, thresholds (50% delays, 20-80% slews) and index points; NLDM clk->Q and Q transition, setup/hold by bisection on the 10% pushout criterion, min pulse width, pin capacitance, internal power, leakage |
| `lib/oxbow_sg13g2.v` | behavioural models with specify (clk->Q, $setuphold, $width; ff:tt:ss) for Icarus and Verilator |

Every cell gets a CDL, LEF, Liberty and Verilog. A lab may list cells in `lab(views_pending)` (signed off
and graded, not yet characterised: left out of the Liberty, Verilog and block; `tclsh
flow/views_cells.tcl pending` lists them; none today): `make lib CELL=<cell>`, then drop the cell
from the list. RESET_B cells get clear arcs, recovery/removal and a RESET_B pulse width; a reset
synchroniser without D (ox_rsync_*) gets its RESET_B release as the clocked data (proved on the
kit's dfrbp_1 by tests/cases/views/reset_proof.tcl). A falling-edge cell (lab(edge) fall, the STFF-SE and STFF-D) is characterised with its
clock pin driven by the complement of the bench clock and written as clocked_on "!CLK", falling_edge
arcs, setup_falling/hold_falling, negedge in Verilog. A cell with Q_N gets the pin (function IQN) and
its own clk->Q_N tables, measured with the swept load on Q_N and Q at 0.0234 pF (and the reverse for Q).
The synchronisers (latency 2 or 3: lab(latency)) are chains of ff groups in Liberty (dont_use,
so synthesis never takes one for a plain flip-flop) and of registers in Verilog; their setup and hold
are their first stage's, measured on the first stage's own output (lab(probe), exposed from the R+C
netlist, loaded by the second stage as built) with the flop's 10% pushout criterion: stricter than
judging Q after the later edges (which absorb the first stage's pushout), and a third of the
simulated time of a latency-3 run. Every constraint bisection starts from its finished neighbours in
the table (seed +- 4 ps, widened by doubling until one end passes and the other fails, each end a
run), to the same 1 ps. The semi-dynamic
flop stops capturing on slow clock edges: its tables end at its last working clock slew (CLK
max_transition).

Characterisation takes minutes per cell, so `make` (the sign-off) does not run it: run `make views`
after a layout change (the suite's freshness checks say when a view is stale).

## The OpenROAD block (flow/block.mk, block/)

```
make block            # RTL + SDC from block/block.tcl and the views present, our cells' GDS when missing,
                      # OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2, NUM_CORES=2) to the final GDS in
                      # build/block/ (metal density fill over the die: flow/orfs_fill_die.tcl, block/fill.json),
                      # then block/report.txt
make block-route      # the same flow up to detailed routing only (what tests/t_block.tcl runs)
make block-signoff    # kit DRC + kit LVS (--run_mode=deep) of the final GDS, gate-level Icarus sim with the
                      # routed block's SDF (tt, SPEF) back-annotated, kit density rules on the final GDS with
                      # its own fill, kit filler (Activ/GatPoly in a seal ring) + density: block/signoff.txt
```

A gray-coded counter in clk_a crosses into clk_b through the latency-2 synchronisers (`ox_sync2_*`,
`ox_sync2r_*`: the bits take them in turn; the same gray bits also cross through each longer-latency
synchroniser, one bus per latency, out on `sync_l<n>`); in clk_b one pipeline stage per library flop
(every latency-1 cell drawn in `labs/*/` whose Liberty and LEF are committed, the resettable
`ox_dfrtg_*` included, on its own clock edge), +1 between stages, so the output is the count plus the
number of stages; cells with Q_N drive `qn_ok` (AND of Q xor Q_N). Input `arst_n` is clk_b's reset:
asserted at once, released through the reset synchronisers (`ox_rsync_*`, their outputs ANDed) on
RESET_B of every resettable cell. The testbench checks dout and every `sync_l<n>` bus (decoded: only
+1 steps, never X, the right end value). `flow/block_rtl.tcl` writes the RTL, SDC
and the ORFS variables (`block/config.mk` includes them); the kit's flip-flops are dont_use, so the
counter's inferred registers map to ours. Our views go in through ADDITIONAL_LEFS, ADDITIONAL_GDS
(`build/<cell>/<cell>.gds` from the sign-off's layout step) and ADDITIONAL_TYP/SLOW/FAST_LIBS.
`BLOCK_LEF=<file>` runs the flow on another LEF (experiments only; the report names the LEF used).

## Grading a student's cell (flow/grade.mk, flow/grade.tcl)

```
make grade LAB=1 STUDENT=path/to/folder [CELL=ox_dfftg_2] [OUT=dir]   # writes <OUT>/grade.txt
make reference [LAB=1]      # the staff reference figures, labs/<lab>/reference.txt, and each reference's
                            # own grade, lib/<cell>/grade.txt (also part of make)
make bench                  # grading the lab-1 reference end to end on 2 cores (target < 90 s)
```

The folder holds `<cell>.tcl` (a Magic Tcl script on flow/template.tcl, run in a safe interpreter
with a time and command limit) or a hand-placed `<cell>.mag`; it is only read. The schematic is always
the staff's. The grader builds the layout in a fresh scratch folder, runs the kit DRC, the kit LVS and
netgen against the staff CDL, the post-extraction function check at tt and ss, the t_DQ sweep at tt
and the area, and writes one line per item, `PASS|FAIL <measured> | band: <band> | <marks>`, then
`SCORE n/100`. The band is lab(band) in the lab's lab.tcl (for lab 1: clk-Q and minimum D-Q within
+10 % of the staff reference, area within +15 %) applied to the committed reference.txt. Bad input
(empty folder, syntax error, endless loop, wrong cell name, no pins, not a layout) gives a reason
line and a score, never a crash; the same input gives the same grade.txt. Every staff cell a lab
grades has its own grade committed as `lib/<cell>/grade.txt`: the reference graded as a hand-in
against the reference.txt of the same run (when the figures move, `make reference` grades again
on the new ones); the suite compares it byte for byte with a fresh grade where it grades the
reference (ox_dfftg_1/2, ox_sdff_1, ox_sync2_1) and checks every other one against reference.txt.

## Characterisation and skew absorption (flow/char.mk)

```
make char CELL=<cell>            # t_DQ sweep, power, input load, patterns at tt and ss (C and R+C)
make datasheet-src CELL=<cell>   # lib/<cell>/datasheet.txt + figures.txt (kit dfrbp_1 beside)
make skew [SKEW_QUICK=1]         # lib/skew_stffse.txt + build/skew.pdf: the paper's Figs. 19.5.4-19.5.6
```

The benches take each cell's active clock edge from its lab (`lab(edge)`; a falling-edge cell gets
the ideal clock mirrored, so every bench times the same for both kinds) and the stimulus tables of
its lab (`tests/cases/<lab>/char_*.txt`, else lab 1's). `make skew` sweeps the lab-4 flops, the lab-5 ox_stffd_1, ox_dfftg_1,
ox_sdff_1 and the kit's sg13g2_dfrbp_1 on one bench (lab 4's window) and tabulates clk-Q, D-Q,
setup, hold, minimum padding, absorbed skew (Delta(W) <= 0.2 W), equivalent delay and where the
clock may fall, with t_DQ against t_D,clk and the worst t_DQ against clock skew.

## Synchronisers: CDC figures, metastability, grading (lab 6)

```
make char CELL=ox_sync2_1          # t_DQ sweep through both stages (latency 2) + first-stage sweep (char-stage1)
make meta CELL=ox_sync2_1          # flow/bench_meta.tcl: tau and T0 at tt and ss (about 10-15 min per corner on 2 cores)
make datasheet-src CELL=ox_sync2_1 # lib/ox_sync2_1/datasheet.txt, figures.txt with the clock-domain-crossing table
make grade LAB=6 STUDENT=<dir> CELL=ox_sync2_1   # the lab-1 staff flops are built for the hand-in as subcells
```

Resettable cells (lab(reset) in labs/6_sync/lab.tcl names the pin and its active level): the
function bench (flow/bench_function.tcl) runs the pattern with the reset inactive, then clears Q
with the clock stopped (in its inactive and in its active phase), holds the reset over two clock
edges, and counts the synchronous release (Q still 0 until edge `latency`, 1 after it); it prints
the reset-to-Q delays. The reset synchroniser has no D (lab(tied)): its t_DQ sweep drives RESET_B
as the data, rising only (lab(dpin)), so its clk_q is the release's CLK-to-Q and dq_min the
smallest RESET_B-rise-to-Q less the two clock periods. The timing, power and load benches hold
the other cells' RESET_B inactive.

The first stage is timed on its output net inside the extraction (lab(probe) in labs/6_sync/lab.tcl,
made a port by flow/spice_prep.tcl). Resolution time = period - second stage setup (its lab-1 flop,
10% pushout) - first-stage clk-to-Q. Metastability: the data arrival is multisected to the capture
boundary, t_CQ of the first stage is fitted against ln(offset) on the capture side over a stated range
(t_CQ >= plateau + 100 ps x corner scale, offset >= 1e-15 s); T0 is referred to the clk-to-Q plateau.

## Tree

| path | what |
|---|---|
| `flow/` | the shared engine, one Tcl job per file: `template.tcl` (Magic cell template and column builder), `layout.tcl`, `cdl.tcl`, `drc_kit.tcl`, `lvs_kit.tcl`, `extract.tcl`, `lvs_netgen.tcl`, `bench_function.tcl`, `abut.tcl` + `abut_nets.tcl`, `signoff.tcl` (runs them all), `report.tcl`, `tools.tcl` |
| `labs/<n>_<name>/` | per lab: schematics (`<cell>.sch`, the source of truth), layout scripts (`<cell>.tcl`), `lab.tcl` (pins, function, targets) |
| `lib/` | committed reports (`<cell>/signoff.txt`, `<cell>/grade.txt`), views (`<cell>/<cell>.cdl`, `<cell>/<cell>.lef`, `oxbow_sg13g2.lef`, `.lib` per corner, `oxbow_sg13g2.v`), datasheet sources (`<cell>/datasheet.txt`, `figures.txt`) |
| `block/` | the OpenROAD block: `block.tcl` (data), `config.mk` (ORFS), `tb_ox_block.v` (gate-level testbench), committed `report.txt` and `signoff.txt` |
| `tests/` | `run.tcl` (the suite), `cases/` (stimulus tables, damaged copies, bad input) |
| `build/` | everything generated (GDS, extraction, decks' run folders): git-ignored |

## Cells

| cell | lab | what |
|---|---|---|
| ox_dfftg_1, ox_dfftg_2 | 1 | transmission-gate master-slave D flip-flop, x1 (21 sites) and x2 (23 sites), rising edge |
| ox_sdff_1 | 2 | semi-dynamic flip-flop with conditional shutoff and keeper (26 sites), rising edge |
| ox_saff_1 | 3 | improved sense-amplifier-based flip-flop (im-SAFF), Q and Q_N (39 sites), rising edge; graded (`make grade LAB=3`), datasheet source |
| ox_stffse_1, ox_stffse_2 | 4 | single-ended skew-tolerant flip-flop, Q and Q_N (45 / 49 sites), falling edge |
| ox_stffd_1 | 5 | differential skew-tolerant flip-flop (STFF-D, D-bar made inside), Q and Q_N (45 sites), falling edge |
| ox_sync2_1, ox_sync2_2 | 6 | two-flop synchroniser from the lab-1 flops (subcells), latency 2 |
| ox_sync3_1, ox_sync3_2 | 6 | three-flop synchroniser from the lab-1 flops (subcells), latency 3 (63 / 69 sites) |
| ox_dfrtg_1, ox_dfrtg_2 | 6 | transmission-gate master-slave D flip-flop with active-low asynchronous reset RESET_B (27 / 30 sites): the subcell of the resettable synchronisers |
| ox_sync2r_1, ox_sync2r_2 | 6 | two-flop synchroniser with RESET_B clearing both stages (Q -> 0), from ox_dfrtg (54 / 60 sites) |
| ox_rsync_1, ox_rsync_2 | 6 | reset synchroniser (CLK, RESET_B, Q): RESET_B low forces Q low at once, Q rises on the second rising CLK edge after RESET_B rises; first stage's D tied high by our own tie-high (57 / 63 sites) |

Every cell: Magic DRC 0, kit DRC 0, kit LVS pass, netgen match, post-extraction function at tt and
ss (C and R+C), abutment rows clean (the suite checks each again from scratch). See `lib/<cell>/signoff.txt` for the numbers.

## Layout style (flow/template.tcl)

One PMOS row over one NMOS row on the kit's 3.78 um CoreSite row; rails, ties, NWell and the
full-width pSD strip as the kit's sg13g2_stdcell cells draw them; columns on the 0.48 um Metal1
grid. Metal1 straps join P and N drains; Metal2 tracks carry the clocks and latch nets (so the
LEF will need Metal2 OBS). Pins are on Metal1.
