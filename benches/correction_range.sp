* NELPAD correction range of the parallel path: offset and X against a common current forced into both drive nodes
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 0.9
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

* TEST CURRENT
* Stands for the drive-node imbalance that mismatch leaves for the parallel path to absorb.
iforce_n 0 xdut.drive_n dc 0
iforce_p 0 xdut.drive_p dc 0

.control
foreach current -1u -800n -600n -500n -400n -300n -200n 0 200n 400n 600n 800n 1u 1.2u
  alter iforce_n dc = $current
  alter iforce_p dc = $current
  op
  let offset = (v(pad) - v(src)) * 1000
  let level = v(xdut.xparallel.x)
  let below_vdd = v(vdd) - level
  echo "forced $current: offset $&offset mV, X $&level V, $&below_vdd V below VDD"
end
.endc
.end
