* NELPAD start-up: VDD ramp with EN tied to VDD, and EN rising after a long disable, into 150 pF with 5 kOhm and into 10 pF alone, at three input levels; disabled currents
.include $ROOT/spice/nelpad.spice
* Gear integration: the release edges last about 3 ns, and trapezoidal integration at a 5 ns
* step rang numerically by up to 47 mV into 10 pF where a 1 ns step shows none.
.option method=gear
.param mode=0
.param level=1
.param heavy=1

* POWER-UP OR ENABLE
vdd vdd 0 pwl(0 {mode == 0 ? 0 : vdd} 1u {mode == 0 ? 0 : vdd} 2u {vdd})
ibias vdd ibias 10u
ven en_drive 0 pwl(0 0 1u 0 2u {mode == 0 ? vdd : 0} 3u {mode == 0 ? vdd : 0} 3.02u {vdd})
ren en_drive en 1k
vsrc src 0 {level == 0 ? 0.4 : (level == 1 ? vdd/2 : vdd - 0.4)}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 {heavy == 1 ? 5k : 1e12}
cload pad 0 {heavy == 1 ? 150p : 10p}

* DISABLED COPY, PAD HELD AT MID-SUPPLY
voff vdd_off 0 {vdd}
ioff vdd_off ibias_off 10u
vpad pad_off 0 {vdd/2}
vsrc_off in_off 0 {vdd/2}
xoff in_off pad_off 0 ibias_off vdd_off 0 nelpad

.control
save v(pad) v(src) v(xdut.enb) i(voff) i(vpad)
op
let idd_off_ua = -i(voff) * 1e6
let ipad_off_na = i(vpad) * 1e9
print idd_off_ua ipad_off_na
destroy all

* SETTLING AND EXCURSION PAST THE FINAL VALUE
* Settling is timed from the event. Until the release (ENB falling) PAD is high impedance,
* and 10 pF alone drifts on the output devices' leakage, which drift_mv reports. From the
* release on, once PAD has first come within 1 mV of its final value, the excursion is its
* largest distance from that value either way, so a ring back past the value counts too.
foreach load 1 0
  foreach lv 0 1 2
    foreach m 0 1
      alterparam heavy = $load
      alterparam level = $lv
      alterparam mode = $m
      reset
      tran 5n 30u
      if $m = 0
        let t_event = 1u
      else
        let t_event = 3u
      end
      meas tran t_release when v(xdut.enb)=0.5*vdd fall=last
      meas tran v_final find v(pad) at=29.9u
      meas tran v_drift max v(pad) from=$&t_event to=$&t_release
      let err = abs(v(pad) - v_final)
      meas tran t_in when err=5m fall=last
      let settle_us = (t_in - t_event) * 1e6
      meas tran err_release find err at=$&t_release
      let t_reach = t_release
      if err_release > 1m
        meas tran t_reach when err=1m fall=1 td=$&t_release
      end
      meas tran excursion max err from=$&t_reach to=30u
      let excursion_mv = excursion * 1e3
      let release_us = (t_release - t_event) * 1e6
      let drift_mv = (v_drift - v_final) * 1e3
      echo "load $load level $lv mode $m"
      print settle_us excursion_mv release_us drift_mv
      destroy all
    end
  end
end
.endc
.end
