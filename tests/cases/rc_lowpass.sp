RC low-pass written in every raw format the measurement code reads
vsrc src 0 dc 0.9 ac 1 sin(0.9 0.5 10k)
r1 src pad 10k
c1 pad 0 100p
.control
ac dec 20 1k 100meg
write rc_ac.raw v(pad) v(src)
set filetype=ascii
write rc_ac_ascii.raw v(pad) v(src)
set filetype=binary
tran 0.5u 400u
write rc_tran.raw v(pad) v(src)
set appendwrite
ac dec 10 1k 1meg
write rc_tran.raw v(pad) v(src)
.endc
.end
