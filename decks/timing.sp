WHIRL timing testbench ${title}
* Each bench is a driver, a line model and a load flip-flop whose CLK pin sits at the far end.
* The ideal sources are shared, so the benches of a deck do not load each other.
${models}
${netlist}
.temp ${temperature}
${subcircuits}
vdd vdd 0 ${vdd}
vin a 0 pwl(${input_pwl})
vdata d 0 pwl(${data_pwl})
${reset_source}
${benches}
.control
save ${saved}
tran ${step} ${stop} 0 ${largest_step}
${measures}
.endc
.end
