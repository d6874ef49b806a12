render probe $label
R1 a 0 $resistance
.end
