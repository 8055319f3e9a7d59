* nelpad_output_stage with nelpad_followers: quiescent point, headroom and class-AB loop
vdd vdd 0 {vdd}
vss vss 0 0
ifolln ref_follow_n 0 2u
ifollp ref_follow_p 0 2u
iclass ref_class_ab 0 2u
venb enb 0 0

* Stand-in for the input stage as a test fixture: gm1/2 into each drive node, 1 GOhm each.
vin in 0 {vdd/2}
ginp drive_p 0 in pad 2.5u
ginn drive_n 0 in pad 2.5u
rinp drive_p 0 1g
rinn drive_n 0 1g

xfol drive_n drive_p gate_n gate_p ref_follow_n ref_follow_p enb vdd vss nelpad_followers
xout drive_n drive_p gate_n gate_p pad ref_class_ab vdd vss nelpad_output_stage
cl pad 0 10p

.control
op
let iq_ua = @m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ip_ua = -@m.xout.xm1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let drive_p = v(drive_p)
let drive_n = v(drive_n)
let gate_p = v(gate_p)
let gate_n = v(gate_n)
let pad_v = v(pad)
let supply_ua = -i(vdd) * 1e6
print iq_ua ip_ua drive_p drive_n gate_p gate_n pad_v supply_ua
let cgs_p_ff = abs(@m.xout.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs]) * 1e15
let cgs_n_ff = abs(@m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs]) * 1e15
let gm_p_ms = @m.xout.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let gm_n_ms = @m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
print cgs_p_ff cgs_n_ff gm_p_ms gm_n_ms
print @m.xout.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xout.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xout.xm10.msky130_fd_pr__nfet_01v8_lvt[id] @m.xout.xm16.msky130_fd_pr__nfet_01v8_lvt[id] @m.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[id] v(xout.sense_p) v(xout.sense_n) v(xout.sense_ref) v(xout.tail)
.endc
.end
