# oxbow-flop-labs

Graded flip-flop and synchroniser layout labs for a graduate VLSI course on the IHP SG13G2 open
process kit. Each lab ships a staff reference cell (xschem schematic + Magic Tcl layout), signed
off in the kit's own KLayout DRC and LVS decks.

## Set-up and use

```
make          # checks the tools, builds and signs off every reference cell, writes lib/<cell>/signoff.txt
make test     # the test suite; ends with "N passed, N failed"
```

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
make bench-lib             # time one cell's three-corner characterisation (limit 10 min on 8 cores)
```

| file | what |
|---|---|
| `lib/<cell>/<cell>.lef`, `lib/oxbow_sg13g2.lef` | abstracts (Magic `lef write -pinonly`, flow/lef.tcl): CLASS CORE, SITE CoreSite, SYMMETRY X Y, SIZE = prBoundary, pins on Metal1 = the layout's labels, OBS on Metal1 and Metal2 (and Metal3 in the synchronisers): the cells route on Metal2 |
| `lib/oxbow_sg13g2_{tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_m40C}.lib` | Liberty (flow/lib_char.tcl, flow/lib_write.tcl): kit units, thresholds (50% delays, 20-80% slews) and index points; NLDM clk->Q and Q transition, setup/hold by bisection on the 10% pushout criterion, min pulse width, pin capacitance, internal power, leakage |
| `lib/oxbow_sg13g2.v` | behavioural models with specify (clk->Q, $setuphold, $width; ff:tt:ss) for Icarus and Verilator |

Every cell gets all views. The synchronisers (latency 2) are chains of ff groups in Liberty (dont_use,
so synthesis never takes one for a plain flip-flop) and of registers in Verilog; their setup and hold
are the first stage's capture limits (its pushout is absorbed by the clock period). The semi-dynamic
flop stops capturing on slow clock edges: its tables end at its last working clock slew (CLK
max_transition).

Characterisation takes minutes per cell, so `make` (the sign-off) does not run it: run `make views`
after a layout change (the suite's freshness checks say when a view is stale).

## Synchronisers: CDC figures, metastability, grading (lab 6)

```
make char CELL=ox_sync2_1          # t_DQ sweep through both stages (latency 2) + first-stage sweep (char-stage1)
make meta CELL=ox_sync2_1          # flow/bench_meta.tcl: tau and T0 at tt and ss (about 10-15 min per corner on 2 cores)
make datasheet-src CELL=ox_sync2_1 # lib/ox_sync2_1/datasheet.txt, figures.txt with the clock-domain-crossing table
make grade LAB=6 STUDENT=<dir> CELL=ox_sync2_1   # the lab-1 staff flops are built for the hand-in as subcells
```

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
| `lib/` | committed reports (`<cell>/signoff.txt`), views (`<cell>/<cell>.lef`, `oxbow_sg13g2.lef`, `.lib` per corner, `oxbow_sg13g2.v`), later datasheets |
| `tests/` | `run.tcl` (the suite), `cases/` (stimulus tables, damaged copies, bad input) |
| `build/` | everything generated (GDS, extraction, decks' run folders): git-ignored |

## Cells

| cell | lab | status |
|---|---|---|
| ox_dfftg_1 | 1, TG master-slave DFF x1 | kit DRC 0, kit LVS pass, netgen match, post-extraction function tt/ss, abutment clean |
| ox_dfftg_2 | 1, TG master-slave DFF x2 | same |

See `lib/<cell>/signoff.txt` for the numbers.

## Layout style (flow/template.tcl)

One PMOS row over one NMOS row on the kit's 3.78 um CoreSite row; rails, ties, NWell and the
full-width pSD strip as the kit's sg13g2_stdcell cells draw them; columns on the 0.48 um Metal1
grid. Metal1 straps join P and N drains; Metal2 tracks carry the clocks and latch nets (so the
LEF will need Metal2 OBS). Pins are on Metal1.
