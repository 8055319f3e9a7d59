* NELPAD peaking: 16 loads from 10 pF to 150 pF, alone and with 5 kOhm, at three input levels
.include $ROOT/spice/nelpad.spice
.param level=1
.param with_r=0
.param load=0
.param vcm={level == 0 ? 0.4 : (level == 1 ? vdd/2 : vdd-0.4)}
.param cl={load <= 15 ? 10p*pow(15, load/15) : 150p*pow(1n/150p, (load-15)/7)}
.param rl={with_r == 1 ? 5k : 1e12}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vcm} ac 1
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {cl}
rload pad 0 {rl}

.control
save v(pad) v(src)

* BINDING GRID
foreach c 0 1 2
  foreach r 0 1
    foreach l 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
      alterparam level = $c
      alterparam with_r = $r
      alterparam load = $l
      reset
      ac dec 20 1k 300meg
      write peaking_{$c}_{$l}_{$r}.raw v(pad) v(src)
      destroy all
    end
  end
end

* STRETCH LOADS UP TO 1 NF AT MID-SUPPLY
foreach r 0 1
  foreach l 16 17 18 19 20 21 22
    alterparam level = 1
    alterparam with_r = $r
    alterparam load = $l
    reset
    ac dec 20 1k 300meg
    write peaking_1_{$l}_{$r}.raw v(pad) v(src)
    destroy all
  end
end
.endc
.end
