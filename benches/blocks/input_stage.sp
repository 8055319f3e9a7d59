* nelpad_input_stage: transconductance, output resistance and idle currents

* Drive levels where the loops hold them at each corner, told apart by the supply.
.param drive_n_mid = {vdd < 1.7 ? 1.16 : (vdd > 1.9 ? 0.90 : 1.02)}
.param drive_p_mid = {vdd < 1.7 ? 0.49 : (vdd > 1.9 ? 1.66 : 1.10)}
.param margins = 0
.csparam show_margins = {margins}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsup vdd vdd_stage 0
iref ref_input 0 2u

* INPUTS
vin in_src 0 dc {vdd/2} ac 0.5
vfb fb_src 0 dc {vdd/2} ac 0.5 180
rin in_src in 10k
rfb fb_src fb 10k

x1 in fb drive_n drive_p ref_input vdd_stage 0 nelpad_input_stage

* DRIVE NODE FIXTURES
vdrn drive_n 0 dc {drive_n_mid} ac 0
vdrp drive_p 0 dc {drive_p_mid} ac 0
cdn drive_n 0 20f
cdp drive_p 0 20f

* FOLLOWER GATES
xfn vdd drive_n gate_n gate_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1
ifn gate_n 0 10u
xfp 0 drive_p gate_p gate_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1
ifp vdd gate_p 10u

.control
op
let level = v(vdd) - 0.3
set cm_top = "$&level"
let level = v(vdd) / 2
set cm_mid = "$&level"
let level = v(drive_n)
set drive_n_mid = "$&level"
let level = v(drive_p)
set drive_p_mid = "$&level"
let level = v(vdd) - 0.25
set drive_p_top = "$&level"
let level = v(ref_input)
echo "ref_input_v = $&level"

set gm_max = 0
set gm_min = 1e6
set gm_error = 0
set split = 0
set imbalance = 0
set supply = 0
set f3db = 1e12
set lag = 0

* COMMON-MODE SWEEP
set tags = ( cm030 cm040 cm055 cm070 cm090 cm120 cmtop )
set k = 1
foreach cm 0.3 0.4 0.55 0.7 0.9 1.2 $cm_top
  alter vin dc = $cm
  alter vfb dc = $cm
  op
  let worst = (abs(i(vdrn)) + abs(i(vdrp)) + abs(abs(i(vdrn)) - abs(i(vdrp)))) * 0.5e9
  if worst > $imbalance
    set imbalance = "$&worst"
  end

  * net current into each held drive node, positive when the stage sources it
  let net = i(vdrn) * 1e9
  echo "net_n_na_$tags[$k] = $&net"
  let net = i(vdrp) * 1e9
  echo "net_p_na_$tags[$k] = $&net"
  let current = i(vsup) * 1e6
  if current > $supply
    set supply = "$&current"
  end

  ac dec 20 100 10g
  let share_n = -real(i(vdrn)[0])
  let share_p = -real(i(vdrp)[0])
  let gm = (share_n + share_p) * 1e6
  echo "gm_us_$tags[$k] = $&gm"
  if gm > $gm_max
    set gm_max = "$&gm"
  end
  if gm < $gm_min
    set gm_min = "$&gm"
  end
  let error = abs(gm / 5 - 1) * 100
  if error > $gm_error
    set gm_error = "$&error"
  end
  let mismatch = abs(share_n - share_p) / (share_n + share_p) * 200
  if mismatch > $split
    set split = "$&mismatch"
  end
  let total = -(i(vdrn) + i(vdrp))
  let size = mag(total)
  let threshold = size[0] / sqrt(2)
  meas ac f3db_hz_$tags[$k] when size=threshold fall=1

  * point 86 of the sweep is 2.0 MHz, the outer loop crossover
  let excess = -ph(total[86]) * 180 / pi
  if excess > $lag
    set lag = "$&excess"
  end
  let edge = f3db_hz_$tags[$k]
  if edge < $f3db
    set f3db = "$&edge"
  end

  let next = $k + 1
  set k = "$&next"
end

* FINE COMMON-MODE SWEEP
* Steps of 50 mV between the named points, so a dead band between the pairs shows up.
set level = 0.3
repeat 28
  if $level < $cm_top
    alter vin dc = $level
    alter vfb dc = $level
    ac lin 1 1k 1k
    let gm = -real(i(vdrn) + i(vdrp)) * 1e6
    if gm > $gm_max
      set gm_max = "$&gm"
    end
    if gm < $gm_min
      set gm_min = "$&gm"
    end
    let error = abs(gm / 5 - 1) * 100
    if error > $gm_error
      set gm_error = "$&error"
    end
  end
  let next = $level + 0.05
  set level = "$&next"
end

echo "gm_min_us = $gm_min"
echo "gm_max_us = $gm_max"
let spread = ($gm_max / $gm_min - 1) * 100
echo "gm_spread_pct = $&spread"
echo "gm_error_pct = $gm_error"
echo "split_pct = $split"
let f3db_mhz = $f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
echo "phase_2mhz_deg = $lag"

* single pole with the same phase lag at 2 MHz
let pole = 2 / tan($lag * pi / 180)
echo "phase_pole_mhz = $&pole"

* DRIVE LEVEL EXTREMES
alter vin dc = 0.9
alter vfb dc = 0.9
ac dec 5 100 1k
let nominal = -real(i(vdrn)[0])
set share_n_mid = "$&nominal"
let nominal = -real(i(vdrp)[0])
set share_p_mid = "$&nominal"
set level_change = 0
set mids = ( $share_n_mid $share_n_mid $share_p_mid $share_p_mid )

set sides = ( n n p p )
set fixtures = ( vdrn vdrn vdrp vdrp )
set ends = ( lo hi lo hi )
set k = 1
foreach level 0.7 $cm_top 0.3 $drive_p_top
  alter vdrn dc = $drive_n_mid
  alter vdrp dc = $drive_p_mid
  alter $fixtures[$k] dc = $level
  op
  let worst = (abs(i(vdrn)) + abs(i(vdrp)) + abs(abs(i(vdrn)) - abs(i(vdrp)))) * 0.5e9
  if worst > $imbalance
    set imbalance = "$&worst"
  end

  alter vin acmag = 0.5
  alter vfb acmag = 0.5
  ac dec 5 100 1k
  let share = -real(i($fixtures[$k])[0])
  let change = abs(share / $mids[$k] - 1) * 100
  if change > $level_change
    set level_change = "$&change"
  end

  alter vin acmag = 0
  alter vfb acmag = 0
  alter $fixtures[$k] acmag = 1
  ac dec 5 100 1k
  let rout = 1 / mag(i($fixtures[$k])[0]) / 1e6
  echo "rout_$sides[$k]_$ends[$k]_mohm = $&rout"
  alter $fixtures[$k] acmag = 0

  let next = $k + 1
  set k = "$&next"
end
echo "level_pct = $level_change"
echo "imbalance_na = $imbalance"
echo "supply_ua = $supply"

* REFERENCE OFF
alter vdrn dc = $drive_n_mid
alter vdrp dc = $drive_p_mid
alter iref dc = 0
op
let off = (abs(i(vdrn)) + abs(i(vdrp)) + abs(abs(i(vdrn)) - abs(i(vdrp)))) * 0.5e9
echo "off_current_na = $&off"
let off = abs(i(vsup)) * 1e9
echo "off_supply_na = $&off"
alter iref dc = 2u

* SATURATION MARGINS
* Printed only with margins=1 and the schematic netlist, because device names change in an extracted one.
* A device counts at a point only while it carries a quarter of its largest current over the points.
* M9 and M11, the upper devices of the PMOS cascode bias stack, run in triode by design and are not listed.
if show_margins > 0
  set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm17 xm18 xm10 xm12 xm13 xm14 xm15 xm16 xm50 xm70 xm19 xm20 xm21 xm22 xm30 xm31 xm32 xm33 xm34 xm35 xm36 xm37 xm38 xm39 xm40 xm41 xm42 xm43 xm44 xm45 )
  set models = ( pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 )
  * drive swing extremes of the whole buffer at each corner (THD swing at slow, quiescent DRIVE_P at fast)
  let drive_low = 0.95
  let drive_high = v(vdd) - 0.65
  if v(vdd) < 1.7
    let drive_low = 0.376
    let drive_high = v(vdd) - 0.465
  end
  if v(vdd) > 1.9
    let drive_low = 0.85
    let drive_high = v(vdd) - 0.27
  end

  * points: common mode, DRIVE_N, DRIVE_P
  set point_cm = ( $cm_mid 0.3 $cm_top $cm_mid $cm_mid )
  set point_n = ( $drive_n_mid $drive_n_mid $drive_n_mid $&drive_low $&drive_high )
  set point_p = ( $drive_p_mid $drive_p_mid $drive_p_mid $&drive_low $&drive_high )
  setplot const
  let current = vector(190) * 0
  let headroom = vector(190) * 0

  set p = 0
  repeat 5
    let index = $p + 1
    set k = "$&index"
    alter vin dc = $point_cm[$k]
    alter vfb dc = $point_cm[$k]
    alter vdrn dc = $point_n[$k]
    alter vdrp dc = $point_p[$k]
    op
    set d = 0
    repeat 38
      let index = $d + 1
      set k = "$&index"
      let slot = $p * 38 + $d
      set s = "$&slot"
      set name = $devices[$k]
      set model = $models[$k]
      let current[$s] = abs(@m.x1.{$name}.msky130_fd_pr__{$model}[id])
      let drain = abs(@m.x1.{$name}.msky130_fd_pr__{$model}[vds])
      let saturation = @m.x1.{$name}.msky130_fd_pr__{$model}[vdsat]
      let headroom[$s] = (drain - saturation) * 1e3
      let next = $d + 1
      set d = "$&next"
    end
    let next = $p + 1
    set p = "$&next"
  end

  let least = 1e3
  set d = 0
  repeat 38
    let peak = 0
    let worst = 1e4
    set p = 0
    repeat 5
      let slot = $p * 38 + $d
      set s = "$&slot"
      if current[$s] > peak
        let peak = current[$s]
      end
      let next = $p + 1
      set p = "$&next"
    end
    set p = 0
    repeat 5
      let slot = $p * 38 + $d
      set s = "$&slot"
      if current[$s] >= peak / 4
        if headroom[$s] < worst
          let worst = headroom[$s]
        end
      end
      let next = $p + 1
      set p = "$&next"
    end
    let index = $d + 1
    set k = "$&index"
    echo "margin_mv_$devices[$k] = $&worst"
    if worst < least
      let least = worst
    end
    let next = $d + 1
    set d = "$&next"
  end
  echo "margin_min_mv = $&least"
end
.endc
.end
