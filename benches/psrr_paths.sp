* NELPAD supply rejection by block: the AC supply on one block at a time, the others quiet
.param loaded=0
.param cl={loaded == 1 ? 50p : 1f}
.param rl={loaded == 1 ? 5k : 1e12}

vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} ac 0
rsrc src in 10k

* SUPPLY OF EACH BLOCK
vdd_bias bias_vdd vdd dc 0 ac 0
vdd_input_stage input_stage_vdd vdd dc 0 ac 0
vdd_parallel_path parallel_path_vdd vdd dc 0 ac 0
vdd_followers followers_vdd vdd dc 0 ac 0
vdd_output_stage output_stage_vdd vdd dc 0 ac 0
vdd_pad_network pad_network_vdd vdd dc 0 ac 0
vss_bias bias_vss vss dc 0 ac 0
vss_input_stage input_stage_vss vss dc 0 ac 0
vss_parallel_path parallel_path_vss vss dc 0 ac 0
vss_followers followers_vss vss dc 0 ac 0
vss_output_stage output_stage_vss vss dc 0 ac 0
vss_pad_network pad_network_vss vss dc 0 ac 0

* TOP CELL, ONE SUPPLY PAIR A BLOCK
xgood ibias bias_vdd bias_vss good nelpad_supply_good
xbias en ibias good enb active ref_input ref_parallel ref_follow_n ref_follow_p ref_class_ab bias_vdd bias_vss nelpad_bias
xinput in fb drive_n drive_p ref_input input_stage_vdd input_stage_vss nelpad_input_stage
xparallel in fb drive_n drive_p ref_parallel enb parallel_path_vdd parallel_path_vss nelpad_parallel_path
xfollow drive_n drive_p gate_n gate_p fs_n fs_p ref_follow_n ref_follow_p enb followers_vdd followers_vss nelpad_followers
xoutput drive_n drive_p gate_n gate_p fs_n fs_p pad ref_class_ab output_stage_vdd output_stage_vss nelpad_output_stage
xpad pad fb pad_network_vdd pad_network_vss nelpad_pad_network
cload pad 0 {cl}
rload pad 0 {rl}

* IDEAL CANCELLATION, ANALYSIS ONLY
* In the last pass each supply drives the current that Cm1 of its own side asks for,
* through a copy of Cm1 referred to IN, straight into its drive node. The copies are
* off in every other pass.
ecopy in_copy 0 in 0 1
ximage_vdd vdd image_vdd sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 MF=1 m=1
vimage_vdd image_vdd in_copy 0
fimage_vdd 0 drive_p vimage_vdd 0
ximage_vss vss image_vss sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 MF=1 m=1
vimage_vss image_vss in_copy 0
fimage_vss 0 drive_n vimage_vss 0

* Each pass leaves its plot in place, so that the parts can be summed against the whole.
* Rejection is the signal gain over the gain from the driven supply, as in the psrr bench.
.control
save v(pad)
foreach load 0 1
  alterparam loaded = $load
  reset
  if $load = 0
    set tag = ""
  else
    set tag = "_loaded"
  end

  * SIGNAL
  alter vsrc acmag = 1
  ac dec 10 1k 10meg
  set signal = $curplot
  alter vsrc acmag = 0

  foreach supply vdd vss
    * WHOLE SUPPLY
    alter $supply acmag = 1
    ac dec 10 1k 10meg
    set whole = $curplot
    alter $supply acmag = 0
    let sum = 0 * v(pad)
    let rejection = db({$signal}.v(pad)) - db(v(pad))
    meas ac psrr_path_whole_{$supply}_10khz{$tag}_db find rejection at=10e3
    meas ac psrr_path_whole_{$supply}_1mhz{$tag}_db find rejection at=1e6

    * ONE BLOCK AT A TIME
    foreach block bias input_stage parallel_path followers output_stage pad_network
      alter {$supply}_{$block} acmag = 1
      ac dec 10 1k 10meg
      alter {$supply}_{$block} acmag = 0
      let {$whole}.sum = {$whole}.sum + v(pad)
      let rejection = db({$signal}.v(pad)) - db(v(pad))
      let phase = 180 / pi * ph(v(pad))
      meas ac psrr_path_{$block}_{$supply}_10khz{$tag}_db find rejection at=10e3
      meas ac psrr_path_{$block}_{$supply}_1mhz{$tag}_db find rejection at=1e6
      meas ac psrr_path_{$block}_{$supply}_1mhz{$tag}_deg find phase at=1e6
    end

    * SUM OF THE PARTS AGAINST THE WHOLE
    setplot $whole
    let rejection = db({$signal}.v(pad)) - db(sum)
    let residue = db(mag(sum - v(pad)) / mag(v(pad)))
    let phase = 180 / pi * ph(v(pad))
    meas ac psrr_path_sum_{$supply}_10khz{$tag}_db find rejection at=10e3
    meas ac psrr_path_sum_{$supply}_1mhz{$tag}_db find rejection at=1e6
    meas ac psrr_path_residue_{$supply}_1mhz{$tag}_db find residue at=1e6
    meas ac psrr_path_whole_{$supply}_1mhz{$tag}_deg find phase at=1e6

    * WHOLE SUPPLY WITH THE MILLER CURRENT SUPPLIED
    alter fimage_{$supply} gain = 1
    alter $supply acmag = 1
    ac dec 10 1k 10meg
    alter $supply acmag = 0
    alter fimage_{$supply} gain = 0
    let rejection = db({$signal}.v(pad)) - db(v(pad))
    meas ac psrr_path_cancelled_{$supply}_1mhz{$tag}_db find rejection at=1e6
  end
  destroy all
end
.endc
.end
