* NELPAD supply ramps and dips: VDD from 0 V in 1 us, 11 us and 100 us with EN tied to VDD, and dips from 1.62 V to 1.3 V for 100 ns, 1 us and 10 us, into 150 pF with 5 kOhm, at 0.4 V and VDD-0.4 V
.include $ROOT/spice/nelpad.spice
* Gear integration: the release edges last about 3 ns, and trapezoidal integration at a 5 ns
* step rang numerically by up to 47 mV into 10 pF where a 1 ns step shows none.
.option method=gear
.param ramp=1u
.param dip=0
.param level=0
.param nominal={vdd}
.param top={dip > 0 ? 1.62 : nominal}
.param t_dip={2u + ramp}

* SUPPLY
* A ramp starts at 1 us; a dip starts at 3 us from 1.62 V, settled, with 50 ns edges. The dip's
* breakpoints follow the ramp's end, so that they stay in order for every ramp.
* The excursion is taken from the release that follows (ENB falling), once PAD has first come
* within 1 mV of its final value, as its largest distance from it either way.
* Settling is timed from the end of the ramp or dip, and PAD may settle before a slow
* ramp has ended, which counts as zero.
vdd vdd 0 pwl(0 {dip > 0 ? top : 0} 1u {dip > 0 ? top : 0} {1u + ramp} {top} {t_dip} {top} {t_dip + 50n} {dip > 0 ? 1.3 : top} {t_dip + 50n + dip} {dip > 0 ? 1.3 : top} {t_dip + 100n + dip} {top})
ibias vdd ibias 10u
ren vdd en 1k
vsrc src 0 {level == 0 ? 0.4 : top - 0.4}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k
cload pad 0 150p

.control
save v(pad) v(xdut.enb)
set ramps = ( 1u 11u 100u )
set dips = ( 100n 1u 10u )

* RAMPS FROM 0 V
foreach rise $ramps
  foreach lv 0 1
    alterparam dip = 0
    alterparam ramp = $rise
    alterparam level = $lv
    reset
    let t_end = 1u + $rise
    let t_stop = t_end + 25u
    tran 10n $&t_stop
    let t_last = t_stop - 100n
    meas tran v_final find v(pad) at=$&t_last
    let err = abs(v(pad) - v_final)
    meas tran t_release when v(xdut.enb)=0.5 fall=last
    meas tran err_release find err at=$&t_release
    let t_reach = t_release
    if err_release > 1m
      meas tran t_reach when err=1m fall=1 td=$&t_release
    end
    meas tran excursion max err from=$&t_reach to=$&t_stop
    let excursion_mv = excursion * 1e3
    meas tran t_in when err=1m fall=last
    let settle_1mv_us = (t_in - t_end) * 1e6
    if settle_1mv_us < 0
      let settle_1mv_us = 0
    end
    echo "ramp $rise level $lv"
    print excursion_mv settle_1mv_us
    destroy all
  end
end

* DIPS TO 1.3 V
foreach width $dips
  foreach lv 0 1
    alterparam dip = $width
    alterparam ramp = 1u
    alterparam level = $lv
    reset
    let t_end = 3.1u + $width
    let t_stop = t_end + 25u
    tran 10n $&t_stop
    let t_last = t_stop - 100n
    meas tran v_final find v(pad) at=$&t_last
    let err = abs(v(pad) - v_final)
    meas tran t_release when v(xdut.enb)=0.5 fall=last
    meas tran err_release find err at=$&t_release
    let t_reach = t_release
    if err_release > 1m
      meas tran t_reach when err=1m fall=1 td=$&t_release
    end
    meas tran excursion max err from=$&t_reach to=$&t_stop
    let excursion_mv = excursion * 1e3
    meas tran err_max max err from=3u to=$&t_stop
    if err_max > 1m
      meas tran t_in when err=1m fall=last
      let settle_1mv_us = (t_in - t_end) * 1e6
    else
      let settle_1mv_us = 0
    end
    echo "dip $width level $lv"
    print excursion_mv settle_1mv_us
    destroy all
  end
end
.endc
.end
