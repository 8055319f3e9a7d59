* NELPAD compensation capacitors against the Cgs of their output devices at the operating point
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

.control
op
let cgs_p = abs(@m.xdut.xoutput.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs])
let cgs_n = abs(@m.xdut.xoutput.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cm1p = @c.xdut.xoutput.xc1.c1[capacitance]
let cm1n = @c.xdut.xoutput.xc2.c1[capacitance]
let cm2p = @c.xdut.xoutput.xc3.c1[capacitance]
let cm2n = @c.xdut.xoutput.xc4.c1[capacitance]
let cap_ratio = cm1p / cgs_p
print cap_ratio
let cap_ratio = cm2p / cgs_p
print cap_ratio
let cap_ratio = cm1n / cgs_n
print cap_ratio
let cap_ratio = cm2n / cgs_n
print cap_ratio
.endc
.end
