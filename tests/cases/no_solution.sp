operating point without a solution
V1 in 0 1
R1 out 0 1k
B1 out 0 I=1+v(out)*v(out)
.tran 1n 10n
.control
run
quit
.endc
.end
