WHIRL characterization of ${cell}: ${what}
* Every point has its own supply, input sources and load, so the points of a deck do not load each other.
${models}
${netlist}
.temp ${temperature}
* Truncation error is held tight, so fast edges take fine steps while quiet stretches take long ones.
.option reltol=${reltol} trtol=${trtol}${options}
${elements}
.control
save ${saved}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
