# OpenSTA check of the inverter and buffer chain mapped onto a library without a flip-flop.
# The caller sets liberty and netlist before sourcing this script.

read_liberty $liberty
read_verilog $netlist
link_design chain

# a virtual clock times the one combinational path from port to port
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition 0.05 [get_ports a]
set_load 0.01 [get_ports y]

# constraint gaps come out as warnings, which fail the check
check_setup -verbose

report_checks -path_delay max -digits 4
