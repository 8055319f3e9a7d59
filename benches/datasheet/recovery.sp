* NELPAD overload recovery: PAD forced 0.5 V past each rail from 1 Ohm, then released, into 5 kOhm with 50 pF
.include $ROOT/spice/nelpad.spice
.param side=0
.param force={side == 0 ? vdd + 0.5 : -0.5}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 50p
rload pad 0 5k

* FORCING FIXTURE
vforce force 0 pwl(0 {vdd/2} 20u {vdd/2} 21u {force})
rforce force force_on 1
sforce force_on pad hold 0 release
vhold hold 0 pwl(0 1 40u 1 40.02u 0)
.model release sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
save v(pad) v(src) v(xdut.fb) i(vdd) i(vforce)
foreach s 0 1
  alterparam side = $s
  reset
  tran 5n 140u
  if $s = 0
    echo "forced 0.5 V above VDD"
  else
    echo "forced 0.5 V below VSS"
  end

  * WHILE FORCED
  meas tran pad_forced_v find v(pad) at=39.9u
  meas tran fb_forced_v find v(xdut.fb) at=39.9u
  meas tran vdd_current find i(vdd) at=39.9u
  meas tran force_current find i(vforce) at=39.9u
  let idd_forced_ma = -vdd_current * 1e3
  let ipad_forced_ma = -force_current * 1e3
  print pad_forced_v fb_forced_v idd_forced_ma ipad_forced_ma

  * AFTER RELEASE
  let error = abs(v(pad) - v(src))
  meas tran t_in when error=5m fall=last from=40u
  meas tran error_end find error at=139.9u
  let recovery_us = (t_in - 40u) * 1e6
  let final_error_mv = error_end * 1e3
  print recovery_us final_error_mv
  destroy all
end
.endc
.end
