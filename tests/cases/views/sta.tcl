# OpenSTA on our Liberty views (tests/t_views.tcl): read the three corners, time two_flop.v.
# env OX_LIBS: "tt <file> ss <file> ff <file>"; OX_NETLIST: the netlist.
# Prints, per corner, the setup and hold paths ff1/CLK -> ff1/Q -> ff2/D for a rising and a falling
# D at ff2, with the slew and capacitance of each pin (parsed by the test).
set libs $env(OX_LIBS)
define_corners {*}[dict keys $libs]
dict for {c f} $libs { read_liberty -corner $c $f }
read_verilog $env(OX_NETLIST)
link_design two_flop
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.0186 [get_clocks clk]
set_input_delay 0 -clock clk [get_ports din]
set_input_transition 0.0186 [get_ports din]
set_output_delay 0 -clock clk [get_ports dout]
set_load 0.0234 [get_ports dout]
foreach c [dict keys $libs] {
    foreach dir {rise fall} {
        foreach pd {max min} {
            puts "PATH $c $dir $pd"
            report_checks -corner $c -path_delay $pd -from [get_pins ff1/CLK] -${dir}_to [get_pins ff2/D] \
                -fields {slew cap} -digits 5 -format full
        }
    }
}
puts "STA_DONE"
