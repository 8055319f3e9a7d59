* NELPAD quiescent power, enabled and unloaded, IBIAS included
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

.control
save v(vdd) i(vdd)
tran 10n 40u
let p = -v(vdd) * i(vdd)
meas tran p_avg avg p from=20u to=40u
let power_mw = p_avg * 1000
print power_mw
.endc
.end
