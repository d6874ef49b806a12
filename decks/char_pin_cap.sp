WHIRL pin capacitance of ${cell} pin ${pin}
* charge over swing: the pin is ramped by an ideal source and its current integrated over each edge
${models}
${netlist}
.temp ${temperature}
vdd vdd 0 ${vdd}
vpin pin 0 pwl(${ramp})
${instance}
.control
save i(vpin)
tran 1p ${stop} 0 2p
meas tran charge_rise integ i(vpin) from=${rise_from} to=${rise_to}
meas tran charge_fall integ i(vpin) from=${fall_from} to=${fall_to}
.endc
.end
