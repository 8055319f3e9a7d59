* NELPAD function: settled tracking error on a staircase into 5 kOhm with 50 pF
.include $ROOT/spice/nelpad.spice
.param step=10u
.param l0=0.4
.param l1=0.55
.param l2=min(0.5, vdd-0.4)
.param l3=min(0.6, vdd-0.4)
.param l4=min(0.7, vdd-0.4)
.param l5=min(0.8, vdd-0.4)
.param l6=min(0.9, vdd-0.4)
.param l7=min(1.0, vdd-0.4)
.param l8=min(1.1, vdd-0.4)
.param l9=min(1.2, vdd-0.4)
.param l10=min(1.3, vdd-0.4)
.param l11=min(1.4, vdd-0.4)
.param l12=min(1.5, vdd-0.4)
.param l13=vdd-0.4

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 pwl(0 {l0} {1*step} {l0} {1*step+20n} {l1} {2*step} {l1} {2*step+20n} {l2}
+ {3*step} {l2} {3*step+20n} {l3} {4*step} {l3} {4*step+20n} {l4} {5*step} {l4} {5*step+20n} {l5}
+ {6*step} {l5} {6*step+20n} {l6} {7*step} {l6} {7*step+20n} {l7} {8*step} {l7} {8*step+20n} {l8}
+ {9*step} {l8} {9*step+20n} {l9} {10*step} {l9} {10*step+20n} {l10} {11*step} {l10} {11*step+20n} {l11}
+ {12*step} {l11} {12*step+20n} {l12} {13*step} {l12} {13*step+20n} {l13})
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k
cload pad 0 50p

.control
save v(pad) v(src)
tran 10n 140u
let k = 1
while k < 15
  let t = k * 10u - 100n
  meas tran vout find v(pad) at=$&t
  meas tran vin find v(src) at=$&t
  let error_mv = abs(vout - vin) * 1000
  print error_mv
  let k = k + 1
end
.endc
.end
