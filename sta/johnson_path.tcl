# OpenSTA arrival at the D pin of one register-to-register path of the Johnson counter.
# The caller sets liberty, netlist, period and clock_transition (ns), and launch and
# capture (the launching CLK pin and the capturing D pin) before sourcing this script.

read_liberty $liberty
read_verilog $netlist
link_design johnson
set_cmd_units -time ns -capacitance pF

# ideal clock, so every CLK pin sees its edge at 0 with the stated transition
create_clock -name clk -period $period [get_ports clk]
set_clock_transition $clock_transition [get_clocks clk]

# the ngspice deck leaves the ports open too
set_load 0 [all_outputs]

report_checks -path_delay max -from [get_pins $launch] -rise_to [get_pins $capture] -fields {slew cap} -digits 4
report_checks -path_delay max -from [get_pins $launch] -fall_to [get_pins $capture] -fields {slew cap} -digits 4
