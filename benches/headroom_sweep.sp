* NELPAD headroom against supply: saturation margins over the function row's input range, VDD stepped down
.include $ROOT/spice/nelpad.spice
.param place=0.5
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {0.4 + place*(vdd - 0.8)}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 5k

.control
set width=400

* INPUT AT 0.4 V, VDD/2 AND VDD-0.4 V INTO 5 KOHM
foreach supply 1.62 1.60 1.58 1.56 1.54 1.52 1.50 1.48 1.46 1.44 1.42 1.40 1.38 1.36 1.34 1.32 1.30 1.28 1.26 1.24 1.22 1.20
  foreach spot 0 0.5 1
    alterparam vdd = $supply
    alterparam place = $spot
    reset
    op
    echo "operating point: vdd $supply, place $spot"
    show m : id : vds : vdsat
    destroy all
  end
end
.endc
.end
