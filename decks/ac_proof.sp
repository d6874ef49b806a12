WHIRL AC proof of ${name}, ${sections} sections over ${length_um} um
* copy a is driven at port 1 and copy b at port 2; the other port is shorted
* vga and vgb read the shunt current directly, which is far smaller than the port currents at low frequency
${subcircuit}
xa a1 a2 ga ${name}
va1 a1 0 dc 0 ac 1
va2 a2 0 dc 0
vga ga 0 dc 0
xb b1 b2 gb ${name}
vb1 b1 0 dc 0
vb2 b2 0 dc 0 ac 1
vgb gb 0 dc 0
.control
set filetype=binary
ac dec ${points_per_decade} ${f_first} ${f_last}
write proof_middle.raw i(va1) i(va2) i(vga) i(vb1) i(vb2) i(vgb)
ac lin 1 ${f_low} ${f_low}
write proof_low.raw i(va1) i(va2) i(vga) i(vb1) i(vb2) i(vgb)
ac lin 1 ${f_high} ${f_high}
write proof_high.raw i(va1) i(va2) i(vga) i(vb1) i(vb2) i(vgb)
.endc
.end
