* NELPAD settling: 0.4 V to VDD-0.4 V and back, into 50 pF and 150 pF, each with 5 kOhm
.include $ROOT/spice/nelpad.spice
.param load=0
.param cl={load == 0 ? 50p : 150p}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 pwl(0 0.4 20u 0.4 20.02u {vdd-0.4} 220u {vdd-0.4} 220.02u 0.4)
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {cl}
rload pad 0 5k

.control
save v(pad)
foreach c 0 1
  alterparam load = $c
  reset
  tran 5n 420u
  if $c = 0
    echo "50 pF with 5 kOhm"
  else
    echo "150 pF with 5 kOhm"
  end

  * FINAL VALUES
  * Each final value is the mean of PAD over the last 20 us before the next edge, 180 us after this one.
  * The drift is the change of that mean from the 20 us before, and shows that the tail has died out.
  meas tran v_high avg v(pad) from=200u to=220u
  meas tran v_high_before avg v(pad) from=180u to=200u
  meas tran v_low avg v(pad) from=400u to=420u
  meas tran v_low_before avg v(pad) from=380u to=400u
  let drift_high_uv = abs(v_high - v_high_before) * 1e6
  let drift_low_uv = abs(v_low - v_low_before) * 1e6
  print drift_high_uv drift_low_uv

  * RISING EDGE
  let error = abs(v(pad) - v_high)
  meas tran t_rise_in when error=1m fall=last from=20u to=220u
  let settle_1mv_us = (t_rise_in - 20u) * 1e6
  print settle_1mv_us

  * FALLING EDGE
  let error = abs(v(pad) - v_low)
  meas tran t_fall_in when error=1m fall=last from=220u to=420u
  let settle_1mv_us = (t_fall_in - 220u) * 1e6
  print settle_1mv_us
  destroy all
end
.endc
.end
