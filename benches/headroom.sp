* NELPAD headroom: every drive, gate and bias node with its margin to the rails, the output current, and each device's saturation margin
.include $ROOT/spice/nelpad.spice
.param swing=0
.param rl=1e12
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
vsrc src 0 {vdd/2 + swing}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad
rload pad 0 {rl}

.control
set width=400

* QUIESCENT, UNLOADED
* Devices are read from the show tables by the post script, which finds them in the simulated netlist.
op
echo "operating point: quiescent"
show m : id : vds : vdsat
let pad_v = v(pad)
print pad_v
foreach node drive_p drive_n gate_p gate_n fb ref_input ref_parallel ref_follow_n ref_follow_p ref_class_ab xoutput.sense_p xoutput.sense_n xoutput.sense_ref xoutput.tail xoutput.more xoutput.less xfollow.nbias xinput.casc_n xinput.casc_p xinput.fold_bot_fb xinput.fold_bot_n xinput.fold_bot_p xinput.fold_top_fb xinput.fold_top_n xinput.fold_top_p xinput.mirror xinput.switch xinput.tail_n xinput.tail_p xparallel.x xparallel.x_ref xparallel.bias_fold xparallel.casc_p xparallel.casc_n xparallel.top_l xparallel.top_r xparallel.bottom_l xparallel.bottom_r xparallel.mirror xparallel.tail_p xparallel.tail_n
  let volts = v(xdut.$node)
  let to_vdd = v(vdd) - volts
  echo "node $node: $&volts V, $&to_vdd V below VDD"
end
destroy all

* THD SWING EXTREMES INTO 5 KOHM
foreach level -0.5 0.5
  alterparam rl = 5k
  alterparam swing = $level
  reset
  op
  echo "operating point: swing $level"
  show m : id : vds : vdsat
  let pad_v = v(pad)
  let iload_ua = v(pad) / 5k * 1e6
  echo "swing $level: pad $&pad_v V, load $&iload_ua uA"
  foreach node drive_p drive_n gate_p gate_n xparallel.x
    let volts = v(xdut.$node)
    let to_vdd = v(vdd) - volts
    echo "  node $node: $&volts V, $&to_vdd V below VDD"
  end
  destroy all
end
.endc
.end
