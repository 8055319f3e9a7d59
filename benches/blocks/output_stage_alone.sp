* nelpad_output_stage alone: quiescent current, class-AB injection into the drive nodes, class-AB loop gain
.param pad_level={vdd/2}
.param rl=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
iclass ref_class_ab 0 2u

* FOLLOWERS, AS IN NELPAD_FOLLOWERS
* Each follower reaches its gate through a zero-volt source, which carries the
* AC test voltage that breaks the class-AB loop.
xfollow_p 0 drive_p follow_p follow_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4
ifollow_p vdd_load follow_p 10u
vbreak_p gate_p follow_p dc 0 ac 0
xfollow_n vdd_load drive_n follow_n follow_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
ifollow_n follow_n 0 10u
vbreak_n gate_n follow_n dc 0 ac 0

* WIRE LOADS OF THE NETS BETWEEN BLOCKS
cwire_dp drive_p 0 20f
cwire_dn drive_n 0 20f
cwire_gp gate_p 0 20f
cwire_gn gate_n 0 20f

* PAD HELD BY A SOURCE, WITH ITS LOAD
vpad pad_src 0 {pad_level}
rpad pad_src pad 1
rload pad 0 {rl}

* COMMON-MODE LOOP
* Both drive nodes are fed one current, steered by the current that holds PAD,
* so that the cell supplies its own load and the class-AB control alone sets
* the split of the drive nodes. The feed is minus the net current that the
* control puts into each node. It is bounded to keep Newton away from false
* operating points, and the 1 s filter holds it at its DC value in AC and
* transient runs.
bsteer steer 0 v = 2*tanh(25e6*i(vpad))
rsteer steer steer_slow 1meg
csteer steer_slow 0 1u
bfeed_p 0 drive_p i = v(steer_slow)*1e-6
bfeed_n 0 drive_n i = v(steer_slow)*1e-6

* OUTPUT CURRENT METERS
* Replicas of the output devices on the cell's gates read the quiescent current,
* also in the extracted netlist, where the cell's own devices are renumbered.
vmeter meter 0 {pad_level}
xmeter_p meter_p gate_p vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48
vmeter_p meter_p meter 0
xmeter_n meter_n gate_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12
vmeter_n meter meter_n 0

xdut drive_n drive_p gate_n gate_p gate_n gate_p pad ref_class_ab vdd 0 nelpad_output_stage

.control

* QUIESCENT, FROM A TRANSIENT
save i(vmeter_p) i(vmeter_n) v(steer_slow) i(vdd)
tran 10n 20u
meas tran iq_meter avg i(vmeter_n) from=10u to=20u
meas tran iq_p_meter avg i(vmeter_p) from=10u to=20u
meas tran feed avg v(steer_slow) from=10u to=20u
meas tran supply_current avg i(vdd) from=10u to=20u
let iq_ua = iq_meter * 1e6
let iq_p_ua = iq_p_meter * 1e6
let injection_na = -feed * 1e3
let supply_ua = -supply_current * 1e6
print iq_ua iq_p_ua injection_na supply_ua
destroy all

* CLASS-AB LOOP GAIN
* Differential test voltage in series with both followers, in the sense that
* raises both output currents, and T = -returned/sent.
save all
op
alter vbreak_p ac = -0.5
alter vbreak_n ac = 0.5
ac dec 40 100k 1g
let loop = -(v(follow_n) - v(follow_p)) / (v(gate_n) - v(gate_p))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let f_mhz = real(frequency)/1e6
meas ac class_ab_loop_mhz find f_mhz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
* cph can start a turn away from zero, so the margin is folded into one turn
let margin = 180 + loop_phase
let class_ab_margin_deg = margin - 360*floor((margin + 180)/360)
print class_ab_margin_deg
destroy all

* THD SWING EXTREMES INTO 5 KOHM
alter vbreak_p ac = 0
alter vbreak_n ac = 0
alterparam rl = 5k
alterparam pad_level = {vdd/2 + 0.5}
reset
op
let drive_p_sourcing = v(drive_p)
let nmos_sourcing_ua = i(vmeter_n)*1e6
print drive_p_sourcing nmos_sourcing_ua
alterparam pad_level = {vdd/2 - 0.5}
reset
op
let drive_n_sinking_below_vdd = v(vdd) - v(drive_n)
let pmos_sinking_ua = i(vmeter_p)*1e6
print drive_n_sinking_below_vdd pmos_sinking_ua
.endc
.end
