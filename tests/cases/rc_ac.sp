rc low-pass $label
V1 in 0 DC 0 AC 1
R1 in out $resistance
C1 out 0 $capacitance
.ac dec 10 1e6 1e10
.meas ac gain_mid find vm(out) at=1e8
.meas ac f_corner when vm(out)=0.70710678
.control
set filetype=binary
run
write rc_ac.raw v(out) v(in)
quit
.endc
.end
