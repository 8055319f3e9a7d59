* NELPAD bandwidth: -3 dB frequency into 50 pF at mid-supply
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} ac 1
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 50p

.control
save v(pad)
ac dec 40 1k 100meg
let gain_db = vdb(pad)
meas ac g0 find gain_db at=1k
let target = g0 - 3
meas ac f3 when gain_db=$&target fall=last
let bw_mhz = f3 / 1e6
print bw_mhz
.endc
.end
