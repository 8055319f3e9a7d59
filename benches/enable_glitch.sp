* NELPAD short disables: EN low for 100 ns, 1 us, just longer than the EN filter and 5 ns longer than it, and a full disable during X's hold after an enable, into 150 pF with 5 kOhm and into 10 pF alone, at 0.4 V and VDD-0.4 V
.include $ROOT/spice/nelpad.spice
* Gear integration: the release edges last about 3 ns, and trapezoidal integration at a 5 ns
* step rang numerically by up to 47 mV into 10 pF where a 1 ns step shows none.
.option method=gear
.param mode=0
.param width=100n
.param level=0
.param heavy=1

* ENABLE, THEN AN EN LOW
* Every case starts from a long disable and enables at 1 us, because the enabled operating
* point converges only through ngspice's transient fallback. Modes 0, 1, 2 and 4 take EN low
* at 13 us, once PAD has settled; mode 3 takes it low at 3.5 us, during X's hold. Mode 4 ends
* the low 5 ns after the filter has run out, so that ACTIVE gives only a runt pulse.
.param t_low={mode == 3 ? 3.5u : 13u}
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 pwl(0 0 1u 0 1.02u {vdd} {t_low} {vdd} {t_low + 20n} 0 {t_low + width} 0 {t_low + width + 20n} {vdd})
ren en_drive en 1k
vsrc src 0 {level == 0 ? 0.4 : vdd - 0.4}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 {heavy == 1 ? 5k : 1e12}
cload pad 0 {heavy == 1 ? 150p : 10p}

.control
save v(pad) v(xdut.active) v(xdut.enb)

* SHORTEST FULL DISABLE
* A 6 us low at 0.4 V into the heavy load; ACTIVE falls once the filter has run out.
alterparam mode = 0
alterparam width = 6u
reset
tran 10n 20u
meas tran t_off when v(xdut.active)=0.5*vdd fall=last
let filter_us = (t_off - 13u) * 1e6
print filter_us
let just_longer = t_off - 13u + 0.3u
set just_longer = "$&just_longer"
let runt = t_off - 13u + 5n
set runt = "$&runt"
destroy all

* EXCURSION AND RETURN WITHIN 1 MV
* A filtered low must leave PAD where it was, so its excursion is the largest step either
* way. After a full disable PAD is high impedance until the release, and 10 pF alone drifts
* on the output devices' leakage meanwhile. From the release on, once PAD has first come
* within 1 mV of its final value, the excursion is its largest distance from it either way.
foreach load 1 0
  foreach lv 0 2
    foreach m 0 1 2 3 4
      alterparam heavy = $load
      alterparam level = $lv
      alterparam mode = $m
      if $m = 0
        alterparam width = 100n
        let t_back = 13.1u
      end
      if $m = 1
        alterparam width = 1u
        let t_back = 14u
      end
      if $m = 2
        alterparam width = $just_longer
        let t_back = 13u + $just_longer
      end
      if $m = 3
        alterparam width = $just_longer
        let t_back = 3.5u + $just_longer
      end
      if $m = 4
        alterparam width = $runt
        let t_back = 13u + $runt
      end
      set t_back = "$&t_back"
      reset
      tran 5n 28u
      meas tran v_final find v(pad) at=27.9u
      if $m <= 1
        let deviation = abs(v(pad) - v_final)
        meas tran excursion max deviation from=12.9u to=28u
        let excursion_mv = excursion * 1e3
      else
        meas tran t_release when v(xdut.enb)=0.5*vdd fall=last
        let err = abs(v(pad) - v_final)
        meas tran err_release find err at=$&t_release
        let t_reach = t_release
        if err_release > 1m
          meas tran t_reach when err=1m fall=1 td=$&t_release
        end
        meas tran excursion max err from=$&t_reach to=28u
        let excursion_mv = excursion * 1e3
      end
      let err = abs(v(pad) - v_final)
      meas tran err_max max err from=$t_back to=28u
      if err_max > 1m
        meas tran t_in when err=1m fall=last
        let settle_1mv_us = (t_in - $t_back) * 1e6
      else
        let settle_1mv_us = 0
      end
      echo "load $load level $lv mode $m"
      print excursion_mv settle_1mv_us
      destroy all
    end
  end
end
.endc
.end
