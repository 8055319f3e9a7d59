* NELPAD under mismatch: offset, the parallel path's node X against the rails, quiescent current and power
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 0.9
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

.control
save v(vdd) v(pad) v(xdut.xparallel.x) i(vdd) @m.xdut.xoutput.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 30u

* SETTLED FIGURES, LAST 5 US
meas tran pad_settled avg v(pad) from=25u to=30u
meas tran x_settled avg v(xdut.xparallel.x) from=25u to=30u
meas tran vdd_level avg v(vdd) from=25u to=30u
meas tran idd_settled avg i(vdd) from=25u to=30u
meas tran iq_settled avg @m.xdut.xoutput.xm2.msky130_fd_pr__nfet_01v8_lvt[id] from=25u to=30u

let offset_mv = (pad_settled - 0.9) * 1000
let x_above_vss_v = x_settled
let x_below_vdd_v = vdd_level - x_settled
let iq_ua = iq_settled * 1e6
let power_mw = -idd_settled * vdd_level * 1000
print offset_mv x_above_vss_v x_below_vdd_v iq_ua power_mw
.endc
.end
