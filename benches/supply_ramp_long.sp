* NELPAD 1 ms supply ramp: VDD from 0 V in 1 ms with EN tied to VDD, into 150 pF with 5 kOhm, at 0.4 V and VDD-0.4 V
.include $ROOT/spice/nelpad.spice
* Gear integration: the release edges last about 3 ns, and trapezoidal integration at a 5 ns
* step rang numerically by up to 47 mV into 10 pF where a 1 ns step shows none.
.option method=gear
.param level=0

vdd vdd 0 pwl(0 0 10u 0 1.01m {vdd})
ibias vdd ibias 10u
ren vdd en 1k
vsrc src 0 {level == 0 ? 0.4 : vdd - 0.4}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k
cload pad 0 150p

.control
save v(pad) v(xdut.enb)
foreach lv 0 1
  alterparam level = $lv
  reset
  tran 50n 1.035m
  meas tran v_final find v(pad) at=1.0349m
  let err = abs(v(pad) - v_final)
  meas tran t_release when v(xdut.enb)=0.5 fall=last
  meas tran err_release find err at=$&t_release
  let t_reach = t_release
  if err_release > 1m
    meas tran t_reach when err=1m fall=1 td=$&t_release
  end
  meas tran excursion max err from=$&t_reach to=1.0349m
  let excursion_mv = excursion * 1e3
  meas tran t_in when err=1m fall=last
  let settle_1mv_us = (t_in - 1.01m) * 1e6
  if settle_1mv_us < 0
    let settle_1mv_us = 0
  end
  echo "ramp 1m level $lv"
  print excursion_mv settle_1mv_us
  destroy all
end
.endc
.end
