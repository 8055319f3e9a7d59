* nelpad_followers: gain into the output gates at 2 MHz, and the pull-offs while disabled

* Drive levels where the loops hold them at each corner, told apart by the supply.
.param drive_n_mid = {vdd < 1.7 ? 1.16 : (vdd > 1.9 ? 0.90 : 1.02)}
.param drive_p_mid = {vdd < 1.7 ? 0.49 : (vdd > 1.9 ? 1.66 : 1.10)}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vsup vdd vdd_cell 0
ifolln ref_follow_n 0 2u
ifollp ref_follow_p 0 2u
venb enb 0 0

* DRIVE NODES
* The series resistors are opened for the disabled run, so that only the pull-offs hold the drive nodes.
vdrn drive_n_src 0 dc {drive_n_mid} ac 1
vdrp drive_p_src 0 dc {drive_p_mid} ac 1
rdrn drive_n_src drive_n 1m
rdrp drive_p_src drive_p 1m

x1 drive_n drive_p gate_n gate_p ref_follow_n ref_follow_p enb vdd_cell 0 nelpad_followers

* OUTPUT PAIR AND CM2 FIXTURES
xmp pad gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48
xmn pad gate_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12
xcp gate_p pad sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn gate_n pad sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
vpad pad_src 0 {vdd/2}
rpad pad_src pad 1m

.control
op
let level = v(vdd)
set high = "$&level"
let level = v(vdd) / 2
set middle = "$&level"
let level = v(vdd) + 0.5
set top = "$&level"
let level = v(gate_p)
echo "gate_p_v = $&level"
let level = v(gate_n)
echo "gate_n_v = $&level"
let current = i(vsup) * 1e6
echo "supply_ua = $&current"

* GAIN AT 2 MHZ
ac dec 20 1k 1g
meas ac gain_p_2mhz find vm(gate_p) at=2e6
meas ac gain_n_2mhz find vm(gate_n) at=2e6
meas ac phase_p find vp(gate_p) at=2e6
meas ac phase_n find vp(gate_n) at=2e6
meas ac gain_p_dc find vm(gate_p) at=1e3
meas ac gain_n_dc find vm(gate_n) at=1e3

let smaller = min(gain_p_2mhz, gain_n_2mhz)
echo "follower_gain_min = $&smaller"
let lag = -phase_p * 180 / pi
echo "lag_p_deg = $&lag"

* single pole with the same phase lag at 2 MHz
let pole = 2 / tan(-phase_p)
echo "pole_p_mhz = $&pole"
let lag = -phase_n * 180 / pi
echo "lag_n_deg = $&lag"
let pole = 2 / tan(-phase_n)
echo "pole_n_mhz = $&pole"

* DISABLED
* References stopped and drive nodes open, as in the buffer with EN low. PAD is
* driven through 100 Ohm to mid-supply, to each rail and to 0.5 V past each rail.
alter venb dc = $high
alter ifolln dc = 0
alter ifollp dc = 0
alter rdrn = 1e12
alter rdrp = 1e12
alter rpad = 100
set gate_p_off = 0
set gate_n_off = 0
set drive_p_off = 0
set drive_n_off = 0
set off_supply = 0
foreach level -0.5 0 $middle $high $top
  alter vpad dc = $level
  op
  let distance = (v(vdd) - v(gate_p)) * 1000
  if distance > $gate_p_off
    set gate_p_off = "$&distance"
  end
  let distance = abs(v(gate_n)) * 1000
  if distance > $gate_n_off
    set gate_n_off = "$&distance"
  end
  let distance = (v(vdd) - v(drive_p)) * 1000
  if distance > $drive_p_off
    set drive_p_off = "$&distance"
  end
  let distance = abs(v(drive_n)) * 1000
  if distance > $drive_n_off
    set drive_n_off = "$&distance"
  end
  let current = abs(i(vsup)) * 1e9
  if current > $off_supply
    set off_supply = "$&current"
  end
end
echo "gate_p_off_mv = $gate_p_off"
echo "gate_n_off_mv = $gate_n_off"
echo "drive_p_off_mv = $drive_p_off"
echo "drive_n_off_mv = $drive_n_off"
echo "off_supply_na = $off_supply"
.endc
.end
