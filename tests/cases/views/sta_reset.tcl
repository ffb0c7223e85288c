# OpenSTA on the RESET_B test cells' Liberty (tests/cases/views/reset_proof.tcl).
# env OX_LIB: the Liberty file; OX_NETLIST: reset_cells.v. Recovery/removal checks and the
# clear/preset arcs enabled; prints the recovery and removal checks and the rb -> q paths.
set sta_recovery_removal_checks_enabled 1
set sta_preset_clear_arcs_enabled 1
read_liberty $env(OX_LIB)
read_verilog $env(OX_NETLIST)
link_design reset_cells
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.0186 [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {din rb}]
set_input_transition 0.0186 [get_ports {din rb}]
set_output_delay 0 -clock clk [get_ports {q1 q1n q2 q3}]
set_load 0.0234 [get_ports {q1 q1n q2 q3}]
foreach u {u1 u2 u3} {
    foreach pd {max min} {
        puts "CHECK $u $pd"
        report_checks -path_delay $pd -to [get_pins $u/RESET_B] -format full -digits 5
    }
}
foreach q {q1 q1n q2 q3} {
    puts "ARC rb $q"
    report_checks -from [get_ports rb] -to [get_ports $q] -format full -digits 5
}
puts "STA_DONE"
