* NELPAD distortion: 10 kHz, 1.0 Vpp at mid-supply into 5 kOhm with 100 pF
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.5 10k)
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k
cload pad 0 100p

.options reltol=1e-4
.control
save v(pad) v(src)
tran 20n 400u 0 20n
write thd.raw v(pad) v(src)
.endc
.end
