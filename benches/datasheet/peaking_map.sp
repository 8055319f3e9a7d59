* NELPAD peaking map: loads from 1 pF to 10 nF, alone and with 5 kOhm, at mid-supply
.include $ROOT/spice/nelpad.spice
.param load_pf=1
.param with_r=0
.param rl={with_r == 1 ? 5k : 1e12}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} ac 1
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {load_pf * 1p}
rload pad 0 {rl}

.control
save v(pad) v(src)
foreach r 0 1
  foreach l 1 3.3 10 33 100 330 1000 3300 10000
    alterparam load_pf = $l
    alterparam with_r = $r
    reset

    * Loads of a few nF peak sharply, and 20 points a decade read the 10 nF peak 3 dB low, so the sweep is denser.
    ac dec 100 1k 300meg
    write peaking_map_{$l}pf_{$r}.raw v(pad) v(src)
    destroy all
  end
end
.endc
.end
