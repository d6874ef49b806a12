WHIRL Johnson counter path of ${launch} to ${capture} on ${kit}
* The mapped counter runs from its operating point on an ideal clock, every cell from the kit netlist.
* The output ports are left open, as OpenSTA puts no load on them.
${models}
${netlist}
.temp ${temperature}
.option reltol=${reltol} trtol=${trtol}
vdd vdd 0 ${vdd}
vclk ${clock} 0 pulse(0 ${vdd} ${delay} ${rise} ${fall} ${width} ${period})
${instances}
.control
save ${saved}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
