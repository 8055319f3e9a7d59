* NELPAD input offset at 0.9 V, one mismatch sample a run
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 0.9
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

.control
op
let offset_mv = (v(pad) - v(src)) * 1000
print offset_mv
.endc
.end
