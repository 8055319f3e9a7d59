* NELPAD start-up: VDD ramp with EN high, EN rising with VDD up, into 150 pF with 5 kOhm, at three input levels; disabled currents
.include $ROOT/spice/nelpad.spice
.param mode=0
.param level=1

* POWER-UP OR ENABLE
vdd vdd 0 pwl(0 {mode == 0 ? 0 : vdd} 1u {mode == 0 ? 0 : vdd} 2u {vdd})
ibias vdd ibias 10u
ven en_drive 0 pwl(0 0 1u 0 2u {mode == 0 ? vdd : 0} 3u {mode == 0 ? vdd : 0} 3.02u {vdd})
ren en_drive en 1k
vsrc src 0 {level == 0 ? 0.4 : (level == 1 ? vdd/2 : vdd - 0.4)}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k
cload pad 0 150p

* DISABLED COPY, PAD HELD AT MID-SUPPLY
voff vdd_off 0 {vdd}
ioff vdd_off ibias_off 10u
vpad pad_off 0 {vdd/2}
vsrc_off in_off 0 {vdd/2}
xoff in_off pad_off 0 ibias_off vdd_off 0 nelpad

.control
save v(pad) v(src) i(voff) i(vpad)
op
let idd_off_ua = -i(voff) * 1e6
let ipad_off_na = i(vpad) * 1e9
print idd_off_ua ipad_off_na
destroy all

* SETTLING AND EXCURSION PAST THE FINAL VALUE
foreach lv 0 1 2
  foreach m 0 1
    alterparam level = $lv
    alterparam mode = $m
    reset
    tran 5n 30u
    if $m = 0
      let t_event = 1u
    else
      let t_event = 3u
    end
    meas tran v_final find v(pad) at=29.9u
    meas tran v_peak max v(pad) from=$&t_event to=30u
    let err = abs(v(pad) - v_final)
    meas tran t_in when err=5m fall=last
    let settle_us = (t_in - t_event) * 1e6
    let excursion_mv = (v_peak - v_final) * 1e3
    echo "level $lv mode $m"
    print settle_us excursion_mv
    destroy all
  end
end
.endc
.end
