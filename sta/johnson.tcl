# OpenSTA check of the Johnson counter mapped onto one of our libraries.
# The caller sets liberty and netlist before sourcing this script.

read_liberty $liberty
read_verilog $netlist
link_design johnson

create_clock -name clk -period 10 [get_ports clk]
set_output_delay 0 -clock clk [all_outputs]

# constraint gaps come out as warnings, which fail the check
check_setup -verbose

report_checks -path_delay max -digits 4
