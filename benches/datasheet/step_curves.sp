* NELPAD step curves: 20 mV step at mid-supply into 10 pF and into 150 pF, waveforms for the datasheet
.include $ROOT/spice/nelpad.spice
.param load=0
.param cl={load == 0 ? 10p : 150p}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 pwl(0 {vdd/2-0.01} 20u {vdd/2-0.01} 20.02u {vdd/2+0.01})
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
cload pad 0 {cl}

.control
save v(pad) v(src) v(vdd)
foreach c 0 1
  alterparam load = $c
  reset

  * Only the last microsecond before the edge and 10 us after it are kept.
  tran 5n 30u 19u
  let pad_mv = (v(pad) - v(vdd) / 2) * 1e3
  let src_mv = (v(src) - v(vdd) / 2) * 1e3
  if $c = 0
    write step_curve_10p.raw pad_mv src_mv
    echo "10 pF"
  else
    write step_curve_150p.raw pad_mv src_mv
    echo "150 pF"
  end

  meas tran start_mv find pad_mv at=19.9u
  meas tran end_mv find pad_mv at=29.9u
  let step_mv = end_mv - start_mv
  print step_mv
  destroy all
end
.endc
.end
