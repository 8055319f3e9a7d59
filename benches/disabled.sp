* NELPAD disabled: supply and pad current, and the wells that follow a source, with PAD held or forced past a rail
.include $ROOT/spice/nelpad.spice
.param force=0
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 0
vsrc in 0 {vdd/2}
vpad pad_force 0 {force == 0 ? vdd/2 : (force == 1 ? -0.5 : vdd + 0.5)}
rpad pad_force pad 100
xdut in pad en ibias vdd 0 nelpad

.control
foreach case 0 1 2
  alterparam force = $case
  reset
  op
  let idd_ua = -i(vdd) * 1e6
  let ipad_ua = -i(vpad) * 1e6
  let pad_v = v(pad)
  echo "case $case: pad $&pad_v V, supply $&idd_ua uA, pad current $&ipad_ua uA"
  let disabled_supply_ua = idd_ua
  let disabled_pad_ua = ipad_ua
  print disabled_supply_ua disabled_pad_ua
  let lowest = 10
  let highest = -10
  foreach well xparallel.tail_p xinput.tail_p xinput.tail_n fs_p fs_n
    let level = v(xdut.$well)
    echo "  well $well: $&level V"
    if level < lowest
      let lowest = level
    end
    if level > highest
      let highest = level
    end
  end
  let well_below_vss_mv = -lowest * 1e3
  let well_above_vdd_mv = (highest - v(vdd)) * 1e3
  print well_below_vss_mv well_above_vdd_mv
  destroy all
end
.endc
.end
