* nelpad_bias: reference currents into their receiving diodes, enabled and disabled
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
vgood good_drive 0 {vdd}
rgood good_drive good 1k
x1 en ibias good enb active ref_input ref_parallel ref_follow_n ref_follow_p ref_class_ab vdd 0 nelpad_bias

* receiving diodes as in each block
xd1 ref_input ref_input vm1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xd2 ref_parallel ref_parallel vm2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xd3 ref_follow_n ref_follow_n vm3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xd4 ref_follow_p ref_follow_p vm4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xd5 ref_class_ab ref_class_ab vm5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
vm1 vdd vm1 0
vm2 vdd vm2 0
vm3 vdd vm3 0
vm4 vdd vm4 0
vm5 vdd vm5 0

.control
op
let ref_ua = i(vm1) * 1e6
print ref_ua
let ref_ua = i(vm5) * 1e6
print ref_ua
let enb_v = v(enb)
print enb_v
alter ven dc = 0
op
let off_na = (i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5)) * 1e9
let enb_v = v(enb)
print off_na enb_v
.endc
.end
