* NELPAD input noise: .noise referred to the input source, unloaded at mid-supply
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 dc {vdd/2} ac 1
rsrc src in 10k noisy=0
xdut in pad en ibias vdd 0 nelpad

* KLU gives wrong .noise results in this ngspice, so the sparse solver is asked for.
.option sparse

.control
* SPECTRUM AND TOTAL, 10 HZ TO 1 MHZ
noise v(pad) vsrc dec 20 10 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot noise2
let noise_rms_uv = inoise_total * 1e6
print noise_rms_uv
destroy all

* SPOT DENSITIES
* meas does not read noise plots, so each spot frequency is a noise run of one point.
noise v(pad) vsrc lin 1 1k 1k
setplot noise1
let noise_1khz_nv = inoise_spectrum * 1e9
print noise_1khz_nv
destroy all
noise v(pad) vsrc lin 1 100k 100k
setplot noise1
let noise_100khz_nv = inoise_spectrum * 1e9
print noise_100khz_nv
.endc
.end
