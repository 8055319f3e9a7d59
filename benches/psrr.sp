* NELPAD supply rejection: each supply alone, unloaded and into 5 kOhm with 50 pF
.include $ROOT/spice/nelpad.spice
.param loaded=0
.param cl={loaded == 1 ? 50p : 1f}
.param rl={loaded == 1 ? 5k : 1e12}

vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} ac 0
rsrc src in 10k
xdut in pad en ibias vdd vss nelpad
cload pad 0 {cl}
rload pad 0 {rl}

.control
save v(pad) v(src) v(vdd) v(vss)
foreach k 0 1
  alterparam loaded = $k
  reset
  alter vsrc acmag = 1
  alter vdd acmag = 0
  alter vss acmag = 0
  ac dec 20 100 100meg
  write psrr_sig_{$k}.raw v(pad) v(src)
  destroy all
  alter vsrc acmag = 0
  alter vdd acmag = 1
  ac dec 20 100 100meg
  write psrr_vdd_{$k}.raw v(pad) v(vdd)
  destroy all
  alter vdd acmag = 0
  alter vss acmag = 1
  ac dec 20 100 100meg
  write psrr_vss_{$k}.raw v(pad) v(vss)
  destroy all
end
.endc
.end
