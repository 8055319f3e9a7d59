* nelpad_pad_network: FB pole and clamp leakage, with the parallel path's input gates as load
vdd vdd 0 {vdd}
vpad pad 0 dc {vdd/2} ac 1
x1 pad fb vdd 0 nelpad_pad_network

* parallel-path pair gates at FB, about 0.2 pF
xload1 0 fb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.2 nf=6
xload2 0 fb 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=1

.control
op
let leak_na = abs(i(vpad)) * 1e9
print leak_na
ac dec 20 1meg 10g
meas ac fb_pole_hz when vdb(fb)=-3
.endc
.end
