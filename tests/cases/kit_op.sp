kit divider
.include $kit/a.spice
V1 in 0 DC 1
R1 in out 1k
R2 out 0 {rload}
.op
.control
run
let vdivider = v(out)
print vdivider
quit
.endc
.end
