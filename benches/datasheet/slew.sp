* NELPAD slew rate: 0.4 V to VDD-0.4 V and back, into 150 pF with 5 kOhm and into 50 pF alone
.include $ROOT/spice/nelpad.spice
.param load=0
.param cl={load == 0 ? 150p : 50p}
.param rl={load == 0 ? 5k : 1e12}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 pulse(0.4 {vdd-0.4} 20u 20n 20n 20u 80u)
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {cl}
rload pad 0 {rl}

.control
save v(pad)
foreach c 0 1
  alterparam load = $c
  reset
  tran 5n 60u

  * LEVELS BEFORE EACH EDGE
  meas tran v_low find v(pad) at=19.9u
  meas tran v_high find v(pad) at=40u
  let v_20 = v_low + 0.2 * (v_high - v_low)
  let v_80 = v_low + 0.8 * (v_high - v_low)

  * 20 TO 80 PERCENT
  meas tran t_rise_20 when v(pad)=$&v_20 rise=1 from=20u
  meas tran t_rise_80 when v(pad)=$&v_80 rise=1 from=20u
  meas tran t_fall_80 when v(pad)=$&v_80 fall=1 from=40.02u
  meas tran t_fall_20 when v(pad)=$&v_20 fall=1 from=40.02u
  let slew_rise_v_per_us = (v_80 - v_20) / (t_rise_80 - t_rise_20) / 1e6
  let slew_fall_v_per_us = (v_80 - v_20) / (t_fall_20 - t_fall_80) / 1e6
  if $c = 0
    echo "150 pF with 5 kOhm"
  else
    echo "50 pF alone"
  end
  print slew_rise_v_per_us slew_fall_v_per_us
  destroy all
end
.endc
.end
