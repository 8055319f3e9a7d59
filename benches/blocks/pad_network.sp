* nelpad_pad_network: series resistance, FB pole and clamp leakage
vdd vdd 0 {vdd}
vpad pad 0 dc {vdd/2} ac 1
x1 pad fb vdd 0 nelpad_pad_network

* parallel-path gates at FB, about 0.2 pF
xload1 0 fb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2
xload2 0 fb 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1

.control
op
let rs = (v(pad) - v(fb)) / (i(vpad) + 1e-30)
let leak_na = abs(i(vpad)) * 1e9
print leak_na
ac dec 20 1meg 10g
meas ac fb_pole_hz when vdb(fb)=-3
let rs_dc = 0
alter vpad dc = 0
op
.endc
.end
