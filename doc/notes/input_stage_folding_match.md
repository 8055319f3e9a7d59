# Input stage folding currents under mismatch

The folded cascode now runs its top sources and mirror sinks at 0.5 uA each. The top sources are pfet_01v8 12/2.4 (two fingers) in weak inversion and take their gate from a fold reference of their own (M17, one unit, fed with 0.5 uA by M18, a copy of the NMOS cascode bias diode). The mirror sinks are nfet_01v8 1/4. The tail keeps its mirror from REF_INPUT but has lost its cascode.

## Failure

With IN = FB and both drive nodes held at their operating levels, the net DC current into each drive node had a sigma of 92 to 112 nA over 100 mismatch samples at typical. The parallel path has to absorb that current through its 1.28 MOhm degeneration, which moves its node X by about 0.14 V per sigma (design review, "Review of the first build", R1).

The cause was the folding devices. The top sources (pfet_01v8 12/0.5, two fingers, 1 uA) and the mirror sinks (nfet_01v8 2/0.5, two fingers, about 0.9 uA) ran in weak inversion with gate areas of 6 and 1 um2. A linear sensitivity run put 62 nA on the sinks and 42 nA on the top sources against 18 nA on the NMOS pair. Note that the kit scales the threshold spread of nfet_01v8 by a width factor (1.09 at W = 2 um, 1.64 at W = 0.42 um), so narrow sinks match far worse than A/sqrt(WL) suggests, and pfet_01v8 has no such factor.

## Fix

- Fold current halved to 0.5 uA. Mismatch in nA scales with the current, and 0.5 uA still covers the largest pair half current (0.2 uA NMOS, 0.33 uA PMOS).
- Top sources 12/2.4 in weak inversion. They cannot be more strongly inverted, because DRIVE_P sits only 0.27 V below VDD at fast and the source and its cascode must both keep 50 mV above saturation there. Longer devices also add gate-drain capacitance at the folding nodes, which costs phase at 2 MHz.
- Sinks 1/4 in moderate inversion, with 0.2 to 0.25 V across them. The NMOS cascode bias diode (M4) is now 0.42/14, so the bottom cascodes still leave 0.1 V of margin with DRIVE_P at 0.376 V at slow.
- The PMOS cascode bias is a stack of three 0.42 wide devices (0.35, 0.35 and 0.37 long) in place of one 0.42/1 diode. A single long diode moved the top sources' drop by 60 mV from slow to fast, more than the 30 mV window between 50 mV above saturation at slow and 50 mV for the cascode at fast. The short stack moves it by about 20 mV.
- The tail cascode is removed and the tail source is 8.6/0.5. With the switch holding TAIL_P 0.13 V below VDD at slow, the old tail source and its cascode had 11 and 0 mV of margin. The single device keeps 86 mV, and gm still spreads by at most 8% over common mode.

The sinks trade matching against the mirror pole, because every sink gate hangs on the MIRROR node. The sweep below was made with the same top sources (linear sensitivity at typical, with the kit's width factor, and excess phase from the block bench circuit at 0.4 V and 1.3 V common mode).

| Sinks (W/L) | sigma at 0.9 V (nA) | sigma at 0.4 V (nA) | lag at 2 MHz (deg) |
|---|---|---|---|
| 0.42/3 | 33.1 | 37.9 | 2.7 / 4.1 |
| 1/3 | 27.3 | 31.3 | 3.0 / 4.8 |
| 1/4 | 25.0 | 27.0 | 3.8 / 5.7 |
| 2/4 | 23.3 | 24.7 | 4.8 / 7.2 |
| 2/8 | 21.5 | 20.7 | 10.1 / 13.4 |

We chose 1/4. Of the remaining 25 nA at typical, 18 nA comes from the NMOS pair (15 nA from the PMOS pair at low common mode), which this change leaves alone.

## Results

Mismatch run of the block bench, `signoff sim CONFIG blk_input_stage --corner tt --samples 100 --seed 1` on a copy of the whole-buffer configuration, schematic netlist:

| Common mode | sigma before (nA) | sigma after (nA) | worst sample after (nA) |
|---|---|---|---|
| 0.3 V | 111 / 112 | 27.6 / 27.5 | 88.9 |
| 0.9 V | 92 / 94 | 23.8 / 22.8 | 57.9 |
| 1.5 V | 92 / 94 | 24.2 / 23.2 | 58.4 |

The two figures of a cell are DRIVE_N and DRIVE_P. The mean is under 3 nA in both runs.

Block bench at each corner (`signoff sim CONFIG blk_input_stage --corner CORNER`):

| Figure | tt | slow | fast |
|---|---|---|---|
| gm_min_us to gm_max_us | 4.90 to 5.10 | 5.25 to 5.67 | 4.49 to 4.72 |
| gm_spread_pct | 4.1 | 8.0 | 5.0 |
| phase_2mhz_deg | 5.7 | 5.6 | 5.8 |
| f3db_mhz | 24 | 24 | 24 |
| lowest rout (MOhm) | 50 | 148 | 31 |
| supply_ua | 6.6 | 6.3 | 6.8 |

The excess phase at 2 MHz has grown from about 2 degrees to 5.7 degrees. At typical the whole buffer still meets its rows on the schematic: settled error 0.26 mV, overshoot 9.5% (it was 6.3%), THD -76.0 dB and peaking 0.53 dB. The stretch row for peaking up to 1 nF went from 5.3 dB to 6.5 dB at typical and now misses its 6 dB.

## Saturation margins

The block bench prints vds - vdsat of every device with `--at margins=1` and the schematic netlist. Each device is judged at five points (common mode at VDD/2, 0.3 V and VDD - 0.3 V, and the drive nodes at both swing extremes of the whole buffer at that corner), wherever it carries at least a quarter of its largest current. The least margins in mV are as follows, and every listed device keeps at least 50 mV (53.3 mV at slow, 50.4 mV at fast, 67.1 mV at typical).

| Device | tt | slow | fast |
|---|---|---|---|
| tail source M10 | 544 | 86 | 969 |
| top sources M30 to M33 | 67 | 53 | 63 |
| top cascodes M36, M37 (DRIVE_P 0.27 V below VDD at fast) | 447 | 295 | 50 |
| bottom cascodes M40, M41 (DRIVE_P at 0.376 V at slow) | 617 | 100 | 481 |
| mirror sinks M42 to M45 | 112 | 100 | 116 |

M9 and M11, the upper devices of the PMOS cascode bias stack, run in triode by design and are left out of the least margin.

The block-bench figures are from the input stage of commit 01876df, still with its estimated wire loads; the circuit drawn in commit c86f7d4 is the same less those loads.
