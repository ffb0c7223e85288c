# Internal contract (working notes for developers; read before adding a flow job)
- Every job is a Tcl script in flow/, run from the repo root by make. Build output: build/<cell>/.
- Environment: every recipe sets PDK_ROOT (kept from env, default /opt/pdk) and PDK=ihp-sg13g2.
- Cell files for lab 1: labs/1_dfftg/<cell>.sch (xschem), labs/1_dfftg/<cell>.tcl (Magic layout
  script, sourced after flow/template.tcl), labs/1_dfftg/lab.tcl (config: cells, pins, bands).
- Per-cell build products (build/<cell>/):
    <cell>.cdl            xschem LVS netlist (.subckt <cell> with M devices), pin order D CLK Q VDD VSS? (as xschem writes)
    <cell>.mag, <cell>.gds layout (Magic), top cell <cell>
    <cell>_lvs.spice      magic ext2spice lvs
    <cell>_c.spice        C-extracted, <cell>_rc.spice R+C extracted (subcircuit <cell>)
    drc_kit/, lvs_kit/    kit deck run dirs
- A job that fails prints ONE line "ERROR: <job>: <reason>" to stderr and exits non-zero.
- A job that produces a verdict prints lines "RESULT <name> <value>" to stdout (parsed by tests and reports).
