* nelpad_output_stage with its followers, driven by the input stage and closed through the pad network
.param cl=10p
vdd vdd 0 {vdd}
ifolln ref_follow_n 0 2u
ifollp ref_follow_p 0 2u
iclass ref_class_ab 0 2u
iinput ref_input 0 2u
venb enb 0 0
vsrc src 0 dc {vdd/2} pulse({vdd/2-0.01} {vdd/2+0.01} 10u 20n 20n 10u 20u)
rsrc src in 10k

xin in fb drive_n drive_p ref_input vdd 0 nelpad_input_stage
xfol drive_n drive_p gate_n gate_p fs_n fs_p ref_follow_n ref_follow_p enb vdd 0 nelpad_followers
xout drive_n drive_p gate_n gate_p fs_n fs_p pad ref_class_ab vdd 0 nelpad_output_stage
xpad pad fb vdd 0 nelpad_pad_network
cload pad 0 {cl}

.control
op
let iq_ua = @m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let drive_p = v(drive_p)
let drive_n = v(drive_n)
let gate_p = v(gate_p)
let gate_n = v(gate_n)
* No parallel path here, so the DC error is the drive nodes' imbalance over gm1 alone.
let offset_mv = (v(pad) - v(src)) * 1000
let supply_ua = -i(vdd) * 1e6
print iq_ua drive_p drive_n gate_p gate_n offset_mv supply_ua
let cgs_p_ff = abs(@m.xout.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs]) * 1e15
let cgs_n_ff = abs(@m.xout.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs]) * 1e15
print cgs_p_ff cgs_n_ff
destroy all

foreach c 1f 10p 50p 150p 470p
  alterparam cl = $c
  reset
  tran 5n 30u
  meas tran v_low find v(pad) at=9.9u
  meas tran v_high find v(pad) at=19.9u
  meas tran v_max max v(pad) from=10u to=19.9u
  let overshoot_pct = (v_max - v_high) / (v_high - v_low) * 100
  echo "load $c"
  print overshoot_pct
  destroy all
end
.endc
.end
