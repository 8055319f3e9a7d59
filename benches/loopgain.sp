* NELPAD loop gain: the top cell with its feedback opened at FB, unloaded, 10 pF and 150 pF
.param cl=1f
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2}
rsrc src in 10k

* TOP CELL, FB SPLIT
* The choke closes the loop at DC and opens it at every frequency used here; the
* injection reaches the input pairs through the large capacitor.
xgood ibias vdd 0 good nelpad_supply_good
xbias en ibias good enb active ref_input ref_parallel ref_follow_n ref_follow_p ref_class_ab vdd 0 nelpad_bias
xinput in fb_in drive_n drive_p ref_input vdd 0 nelpad_input_stage
xparallel in fb_in drive_n drive_p ref_parallel enb vdd 0 nelpad_parallel_path
xfollow drive_n drive_p gate_n gate_p fs_n fs_p ref_follow_n ref_follow_p enb vdd 0 nelpad_followers
xoutput drive_n drive_p gate_n gate_p fs_n fs_p pad ref_class_ab vdd 0 nelpad_output_stage
xpad pad fb vdd 0 nelpad_pad_network
lbreak fb fb_in 1e9
cinject inject fb_in 1
vinject inject 0 dc 0 ac 1
cload pad 0 {cl}

.control
save v(fb) v(fb_in)
foreach load 1f 10p 150p
  alterparam cl = $load
  reset
  ac dec 40 100 100meg
  let loop = -v(fb) / v(fb_in)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let f_mhz = real(frequency) / 1e6
  meas ac fu_mhz find f_mhz when loop_db=0 fall=1
  meas ac lag_deg find loop_deg when loop_db=0 fall=1
  meas ac gain_10k_db find loop_db at=10k
  let pm_deg = 180 + lag_deg
  echo "load $load"
  print fu_mhz pm_deg gain_10k_db
  destroy all
end
.endc
.end
