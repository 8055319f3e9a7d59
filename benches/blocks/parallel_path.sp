* nelpad_parallel_path: integrator transconductance, crossover, output resistance and shut-off
.param vcm=0.9 vdrive_n=1.0 vdrive_p=1.1 kloop=1e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref ref_parallel 0 2u

* INPUTS, 10 kOhm EACH
vcm cm 0 {vcm}
vin in_src 0 dc {vcm} ac 1
rin in_src in 10k
rfb fb_src fb 10k

* DC LOOP
* FB is driven from the current sunk by both drive nodes, so the operating point
* settles at zero total output current. The choke opens the loop and the large
* capacitor grounds FB at every AC frequency used here, since the LC corner lies
* far below 1 mHz.
bloop fb_loop 0 v = v(cm) - {kloop}*(i(vdrive_n) + i(vdrive_p))
lloop fb_loop fb_src 1e12
cloop fb_src 0 1e6

* DRIVE NODES HELD AT DC, WITH THE FOLLOWER GATES AND WIRE LOADS
vdrive_n drive_n 0 {vdrive_n}
vdrive_p drive_p 0 {vdrive_p}
xfollow_n vdd_load drive_n gate_n gate_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
ifollow_n gate_n 0 10u
xfollow_p 0 drive_p gate_p gate_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4
ifollow_p vdd_load gate_p 10u
cwire_n drive_n 0 20f
cwire_p drive_p 0 20f

venb enb 0 0
x1 in fb drive_n drive_p ref_parallel enb vdd 0 nelpad_parallel_path

.control

* OPERATING POINT AT 0.9 V
op
set vdd_level = $&v(vdd)
let offset_mv = (v(in) - v(fb))*1e3
let supply_ua = -i(vdd)*1e6
print offset_mv supply_ua

* TRANSCONDUCTANCE AND CROSSOVER
ac dec 20 1m 100meg
let vid = v(in) - v(fb)
let gsum = -(i(vdrive_n) + i(vdrive_p))/vid
let gsum_us = mag(gsum)*1e6
let lag = -180/pi*cph(gsum) - 90
let split = 200*abs(mag(i(vdrive_n)) - mag(i(vdrive_p)))/(mag(i(vdrive_n)) + mag(i(vdrive_p)))
let f_khz = real(frequency)/1e3
let f_mhz = real(frequency)/1e6
meas ac gdc_us find gsum_us at=1m
meas ac fc_khz find f_khz when gsum_us=5
meas ac split_pct find split at=150k
meas ac lag_2mhz_deg find lag at=2meg
meas ac pole_mhz find f_mhz when lag=45

* TRANSCONDUCTANCE AT 150 KHZ OVER THE COMMON-MODE RANGE
alter vcm dc = 0.3
alter vin dc = 0.3
ac lin 1 150k 150k
let gm_us_cm300 = mag((i(vdrive_n) + i(vdrive_p))/(v(in) - v(fb)))*1e6
print gm_us_cm300

alter vcm dc = 0.55
alter vin dc = 0.55
ac lin 1 150k 150k
let gm_us_cm550 = mag((i(vdrive_n) + i(vdrive_p))/(v(in) - v(fb)))*1e6
print gm_us_cm550

alter vcm dc = 0.9
alter vin dc = 0.9
ac lin 1 150k 150k
let gm_us_cm900 = mag((i(vdrive_n) + i(vdrive_p))/(v(in) - v(fb)))*1e6
print gm_us_cm900

alter vcm dc = 1.2
alter vin dc = 1.2
ac lin 1 150k 150k
let gm_us_cm1200 = mag((i(vdrive_n) + i(vdrive_p))/(v(in) - v(fb)))*1e6
print gm_us_cm1200

let level = $vdd_level - 0.3
alter vcm dc = $&level
alter vin dc = $&level
ac lin 1 150k 150k
let gm_us_cmtop = mag((i(vdrive_n) + i(vdrive_p))/(v(in) - v(fb)))*1e6
print gm_us_cmtop

alter vcm dc = 0.9
alter vin dc = 0.9

* OUTPUT RESISTANCE AT THE ENDS OF EACH DRIVE RANGE
* The DC loop holds the sum of both output currents, so a step on one drive node
* moves the two currents in opposite directions and rout = -dV/(dIp - dIn).
* The same difference taken across the whole range, over the standing current of
* the output's source device, gives the current shift of that output.
op
set i_stand_p = $&@m.x1.xm36.msky130_fd_pr__pfet_01v8_lvt[id]
set i_stand_n = $&@m.x1.xm35.msky130_fd_pr__pfet_01v8_lvt[id]

alter vdrive_p dc = 0.3
op
let net = i(vdrive_p) - i(vdrive_n)
set p_low = $&net
alter vdrive_p dc = 0.32
op
let rout_mohm_p_low = 0.02/(($p_low) - (i(vdrive_p) - i(vdrive_n)))/1e6
print rout_mohm_p_low
let level = $vdd_level - 0.27
alter vdrive_p dc = $&level
op
let net = i(vdrive_p) - i(vdrive_n)
set p_high = $&net
let level = $vdd_level - 0.25
alter vdrive_p dc = $&level
op
let rout_mohm_p_high = 0.02/(($p_high) - (i(vdrive_p) - i(vdrive_n)))/1e6
print rout_mohm_p_high
let ishift_pct_p = 100*abs((i(vdrive_p) - i(vdrive_n)) - ($p_low))/$i_stand_p
print ishift_pct_p
alter vdrive_p dc = 1.1

alter vdrive_n dc = 0.7
op
let net = i(vdrive_n) - i(vdrive_p)
set n_low = $&net
alter vdrive_n dc = 0.72
op
let rout_mohm_n_low = 0.02/(($n_low) - (i(vdrive_n) - i(vdrive_p)))/1e6
print rout_mohm_n_low
let level = $vdd_level - 0.32
alter vdrive_n dc = $&level
op
let net = i(vdrive_n) - i(vdrive_p)
set n_high = $&net
let level = $vdd_level - 0.3
alter vdrive_n dc = $&level
op
let rout_mohm_n_high = 0.02/(($n_high) - (i(vdrive_n) - i(vdrive_p)))/1e6
print rout_mohm_n_high
let ishift_pct_n = 100*abs((i(vdrive_n) - i(vdrive_p)) - ($n_low))/$i_stand_n
print ishift_pct_n
alter vdrive_n dc = 1.0

* DISABLED, X HELD AT X_REF
alter iref dc = 0
alter venb dc = $vdd_level
op
let off_current_na = max(abs(i(vdrive_n)), abs(i(vdrive_p)))*1e9
let off_supply_na = abs(i(vdd))*1e9
let x_hold_mv = (v(x1.x) - v(x1.x_ref))*1e3
let x_ref_off = v(x1.x_ref)
print off_current_na off_supply_na x_hold_mv x_ref_off
.endc
.end
