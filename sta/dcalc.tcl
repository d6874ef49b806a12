# OpenSTA's delay calculation of one driver into the SPEF of a reduced pi, and the arrival at the
# load's CLK pin. The caller sets liberty, netlist, top, spef, transition (ns), driver_in and
# driver_out (the driver's pins), load_pin, calculator (OpenSTA's delay calculator) and with_dcalc
# (1 to print report_dcalc) before sourcing this script.

read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef
sta::set_delay_calculator $calculator
set_cmd_units -time ns -capacitance pF
set_input_transition $transition [get_ports A]

# arnoldi prints a table lookup on the lumped load and no pi line, so its driver figures come from report_checks
if {$with_dcalc} {
    report_dcalc -from [get_pins $driver_in] -to [get_pins $driver_out] -digits 4
}

# -through the load pin would show only the worst path, often the flip-flop's own clock to Q
report_checks -unconstrained -from [get_ports A] -rise_to [get_pins $load_pin] -fields {slew} -digits 4
report_checks -unconstrained -from [get_ports A] -fall_to [get_pins $load_pin] -fields {slew} -digits 4
