operating point found by source stepping
V1 in 0 2
R1 out 0 1k
B1 out 0 I=v(out)*v(out)*v(out)-2*v(out)+v(in)
.options noopiter gminsteps=2 itl1=10
.op
.control
run
let vsolved = v(out)
print vsolved
quit
.endc
.end
