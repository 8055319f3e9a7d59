* nelpad_followers: gain into the output gates at 2 MHz, and the pull-offs while disabled

* More source-stepping steps: on the extracted cell at fast the operating point otherwise
* falls back to a transient one and the AC gain reads a floating node.
.option itl6=200

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vsup vdd vdd_cell 0
ifolln ref_follow_n 0 2u
ifollp ref_follow_p 0 2u
venb enb 0 0

* DRIVE NODES
* A DC servo sets each drive node so that its output device carries the 200 uA of
* quiescent current, as the class-AB loop does in the buffer, at any process and
* temperature. The chokes open the servos at every AC frequency used here, and the
* large capacitors apply the AC drive. The series resistors are opened for the
* disabled run, so that only the pull-offs hold the drive nodes.
bservo_n servo_n 0 v = {vdd/2} - 1e5 * (i(vsense_n) - 200u)
bservo_p servo_p 0 v = {vdd/2} + 1e5 * (i(vsense_p) - 200u)
lservo_n servo_n drive_n_src 1e9
lservo_p servo_p drive_p_src 1e9
rdrn drive_n_src drive_n 1m
rdrp drive_p_src drive_p 1m
cac_n ac_n drive_n 1
cac_p ac_p drive_p 1
vac_n ac_n 0 dc 0 ac 1
vac_p ac_p 0 dc 0 ac 1

x1 drive_n drive_p gate_n gate_p fs_n fs_p ref_follow_n ref_follow_p enb vdd_cell 0 nelpad_followers

* OUTPUT PAIR AND CM2 FIXTURES
vsense_p vdd source_p 0
vsense_n source_n 0 0
xmp pad gate_p source_p source_p sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48
xmn pad gate_n source_n source_n sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12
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
let level = v(drive_p)
echo "drive_p_v = $&level"
let level = v(drive_n)
echo "drive_n_v = $&level"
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
* The gate switches are open, so only the pull-offs hold the gates; the drive nodes
* are left where the replica loops put them, and the follower wells (FS_P, FS_N) float.
alter venb dc = $high
alter ifolln dc = 0
alter ifollp dc = 0
alter rdrn = 1e12
alter rdrp = 1e12
alter rpad = 100
set gate_p_off = 0
set gate_n_off = 0
set well_low = 0
set well_high = 0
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
  let distance = -min(v(fs_p), v(fs_n)) * 1000
  if distance > $well_low
    set well_low = "$&distance"
  end
  let distance = (max(v(fs_p), v(fs_n)) - v(vdd)) * 1000
  if distance > $well_high
    set well_high = "$&distance"
  end
  let current = abs(i(vsup)) * 1e9
  if current > $off_supply
    set off_supply = "$&current"
  end
end
echo "gate_p_off_mv = $gate_p_off"
echo "gate_n_off_mv = $gate_n_off"
echo "well_below_vss_mv = $well_low"
echo "well_above_vdd_mv = $well_high"
echo "off_supply_na = $off_supply"
.endc
.end
