* NELPAD small-step overshoot: 20 mV at mid-supply, unloaded, 10 pF and 150 pF, alone and with 5 kOhm
.include $ROOT/spice/nelpad.spice
.param load=0
.param with_r=0
.param cl={load == 0 ? 1f : (load == 1 ? 10p : 150p)}
.param rl={with_r == 1 ? 5k : 1e12}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 pulse({vdd/2-0.01} {vdd/2+0.01} 20u 20n 20n 20u 80u)
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {cl}
rload pad 0 {rl}

.control
save v(pad)
foreach c 0 1 2
  foreach r 0 1
    alterparam load = $c
    alterparam with_r = $r
    reset
    tran 5n 60u
    meas tran v_low find v(pad) at=19.9u
    meas tran v_high find v(pad) at=39.9u
    meas tran v_max max v(pad) from=20u to=39.9u
    meas tran v_min min v(pad) from=40u to=59.9u
    meas tran v_end find v(pad) at=59.9u
    let rise = (v_max - v_high) / (v_high - v_low) * 100
    let fall = (v_end - v_min) / (v_high - v_end) * 100
    let overshoot_pct = rise
    if fall > rise
      let overshoot_pct = fall
    end
    print overshoot_pct
    destroy all
  end
end
.endc
.end
