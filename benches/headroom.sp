* NELPAD headroom: every drive, gate and bias node with its margin to the rails, and the output current
.include $ROOT/spice/nelpad.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
vsrc src 0 {vdd/2}
rsrc src in 10k
xdut in pad en ibias vdd 0 nelpad

.control
op
let iq_ua = @m.xdut.xoutput.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
print iq_ua
foreach node drive_p drive_n gate_p gate_n fb pad ref_input ref_parallel ref_follow_n ref_follow_p ref_class_ab xoutput.sense_p xoutput.sense_n xoutput.sense_ref xoutput.tail xoutput.more xoutput.less xfollow.nbias
  let volts = v(xdut.$node)
  let to_vdd = v(vdd) - volts
  echo "node $node: $&volts V, $&to_vdd V below VDD"
end
.endc
.end
