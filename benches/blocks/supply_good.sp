* nelpad_supply_good: thresholds, hold after a dip, power-up glitch and supply current
.param test=0

* SUPPLY
* Test 0 ramps 0 to vdd and back over 200 us each way. Test 1 ramps up in 1 us, then dips
* to 1.3 V for 1 us at 30 us, 100 ns at 60 us and 10 us at 90 us, with 20 ns edges.
vramp ramp 0 pwl(0 0 1u 0 201u {test == 0 ? vdd : 0} 230u {test == 0 ? vdd : 0} 430u 0)
vdips vdd ramp pwl(0 0 1u 0 2u {test == 1 ? vdd : 0}
+ 30u {test == 1 ? vdd : 0} 30.02u {test == 1 ? 1.3 : 0} 31.02u {test == 1 ? 1.3 : 0} 31.04u {test == 1 ? vdd : 0}
+ 60u {test == 1 ? vdd : 0} 60.02u {test == 1 ? 1.3 : 0} 60.12u {test == 1 ? 1.3 : 0} 60.14u {test == 1 ? vdd : 0}
+ 90u {test == 1 ? vdd : 0} 90.02u {test == 1 ? 1.3 : 0} 100.02u {test == 1 ? 1.3 : 0} 100.04u {test == 1 ? vdd : 0})
vmeas vdd vdd_cell 0

* IBIAS AS THE BIAS CELL TAKES IT
ibias vdd ibias 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5

x1 ibias vdd_cell 0 good nelpad_supply_good
cgood good 0 5f

.control
save v(vdd) v(good) v(x1.above) i(vmeas)

* SLOW RAMP UP AND DOWN
alterparam test = 0
reset
tran 20n 440u
meas tran t_above when v(x1.above)=0.9 rise=1
meas tran vth_rise_v find v(vdd) at=t_above
meas tran t_good when v(good)=0.9 rise=1
meas tran t_fall when v(good)=0.9 fall=1
meas tran vth_fall_v find v(vdd) at=t_fall
let hysteresis_mv = (vth_rise_v - vth_fall_v) * 1e3
let hold_ramp_us = (t_good - t_above) * 1e6
print vth_rise_v vth_fall_v hysteresis_mv hold_ramp_us
set rise_v = $&vth_rise_v
destroy all

* FAST RAMP AND DIPS
alterparam test = 1
reset
tran 5n 125u
meas tran t_cross when v(vdd)=$rise_v rise=1
meas tran glitch_v max v(good) from=0 to=t_cross
meas tran t_good when v(good)=0.9 rise=1
let hold_start_us = (t_good - t_cross) * 1e6
meas tran idd_a avg i(vmeas) from=25u to=29u
let idd_ua = idd_a * 1e6
print glitch_v hold_start_us idd_ua

meas tran t_back when v(vdd)=$rise_v rise=2
meas tran t_good when v(good)=0.9 rise=2
meas tran low_1us max v(good) from=31.1u to=33u
let hold_us = (t_good - t_back) * 1e6
print hold_us low_1us

meas tran t_back when v(vdd)=$rise_v rise=3
meas tran t_good when v(good)=0.9 rise=3
meas tran low_100ns max v(good) from=60.3u to=62u
let hold_short_us = (t_good - t_back) * 1e6
print hold_short_us low_100ns

meas tran idd_reset_a avg i(vmeas) from=95u to=100u
let idd_reset_ua = idd_reset_a * 1e6
meas tran t_back when v(vdd)=$rise_v rise=4
meas tran t_good when v(good)=0.9 rise=4
let hold_long_us = (t_good - t_back) * 1e6
print hold_long_us idd_reset_ua
.endc
.end
