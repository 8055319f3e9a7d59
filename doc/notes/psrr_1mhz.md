# Supply rejection at 1 MHz

Each output device has its source on a supply rail, so PAD stays still under supply ripple only if the gate of that device moves with its own rail. The gate follows its drive node through the follower, and Cm1 ties the drive node to PAD. A drive node can therefore follow its rail only if something supplies the current Cm1 dV/dt, and without help that current comes from the input stage as an input error of about jw Cm1 v / gm1. With fu = gm1 / (2 pi (Cm1n + Cm1p)) and Cm1n = Cm1p, this limits the rejection at a frequency f to about 2 fu / f, or about 12 dB at 1 MHz with fu at 1.94 MHz (loop-gain bench, unloaded, tt). The stretch rows ask for 20 dB.

## Where the ripple enters

The supply-path deck (benches/psrr_paths.sp) instances the top cell block by block, gives each block its own VDD and VSS node tied through a 0 V source, and puts the AC stimulus on one block's source at a time while the other blocks see a quiet supply. It prints each block's contribution as a rejection (signal gain over the gain from that block's supply, as in the psrr bench), its phase at 1 MHz, the whole supply, and the complex sum of the parts. The sum agrees with the whole to better than -270 dB at every point.

The figures below are unloaded. Into 5 kOhm with 50 pF the 1 MHz figures move by less than 0.6 dB. They come from `signoff sim CONFIG psrr_paths --corner tt` and `--corner slow` on commit 59f31ec, where CONFIG is the project's configuration with the deck added as bench psrr_paths. The input stage, the followers and the output stage are extracted.

| Supply connection | VDD, 10 kHz | VDD, 1 MHz | phase | VSS, 10 kHz | VSS, 1 MHz | phase |
|---|---|---|---|---|---|---|
| whole buffer, tt | 54.0 dB | 9.9 dB | 64 deg | 54.4 dB | 13.5 dB | 83 deg |
| nelpad_output_stage | 53.1 dB | 9.0 dB | 65 deg | 54.7 dB | 12.0 dB | 70 deg |
| nelpad_followers | 88.1 dB | 30.3 dB | -108 deg | 81.2 dB | 32.8 dB | -109 deg |
| nelpad_parallel_path | 75.5 dB | 44.3 dB | -97 deg | 49.0 dB | 26.5 dB | 167 deg |
| nelpad_input_stage | 97.6 dB | 60.3 dB | -37 deg | 84.4 dB | 33.2 dB | -110 deg |
| nelpad_bias | 179 dB | 99.5 dB | -52 deg | 88.6 dB | 47.5 dB | 89 deg |
| nelpad_pad_network | 130 dB | 93.8 dB | -130 deg | 122 dB | 80.2 dB | -147 deg |
| whole buffer, slow | 49.9 dB | 9.1 dB | 59 deg | 49.6 dB | 12.9 dB | 83 deg |
| nelpad_output_stage | 48.7 dB | 8.2 dB | 60 deg | 52.3 dB | 11.3 dB | 67 deg |
| nelpad_followers | 85.2 dB | 30.5 dB | -111 deg | 76.4 dB | 31.4 dB | -114 deg |
| nelpad_parallel_path | 66.8 dB | 41.8 dB | -115 deg | 45.2 dB | 24.7 dB | 162 deg |
| nelpad_input_stage | 95.0 dB | 56.6 dB | -37 deg | 79.3 dB | 31.0 dB | -118 deg |
| nelpad_bias | 164 dB | 81.6 dB | -67 deg | 88.0 dB | 44.6 dB | 72 deg |
| nelpad_pad_network | 133 dB | 92.5 dB | -132 deg | 121 dB | 79.4 dB | -148 deg |

The output stage's own supply pins set the figure at both frequencies. The followers and the input stage come in at the opposite phase and take a little of it back. We also split the supply pins of a copy of the extracted output stage by device group at tt (a scratch deck, not kept). The output PMOS alone gives 10.8 dB from VDD, and the class-AB sense PMOS and the selector pair, whose bodies sit on VDD, add 29 and 30 dB in phase with it. From VSS the output NMOS alone gives 8.7 dB, and the NMOS sense devices and diodes, at the opposite phase, bring it back to 12 dB. This is why VDD is about 3.5 dB worse than VSS.

The last pass of the deck tests the cause. It lets each supply drive a copy of Cm1 referred to IN, and puts that current straight into its own drive node through an ideal current copy (a fixture in the bench only). The rejection then rises to 21.1 dB from VDD and 26.0 dB from VSS at tt, and 20.1 and 23.3 dB at slow. The Miller current through Cm1 is the cause. The rest is the class-AB sense path on VDD.

Two conclusions follow:
- Referring the follower bias, the drive-node sources or the gate path to VDD does not supply this current. With VDD ripple at 1 MHz, GATE_P already differs from DRIVE_P by only 4% of the ripple (scratch run), so the follower is not what holds the gate back.
- The correcting current must be referred to IN. A capacitor between a VDD-referred and a VSS-referred node carries VDD - VSS and helps one supply exactly as much as it hurts the other. A scratch run with the copies referred to the other rail left both figures within 0.2 dB of the plain buffer.

## Feedforward from IN

The parallel path's output transconductor has a PMOS diode (OUT_GATE) whose copies source into both drive nodes and an NMOS diode (SINK_GATE) whose copies sink from both. A capacitor from IN into OUT_GATE carries C d(VDD - IN)/dt, and its current reaches both drive nodes with the sign that makes them follow VDD. A capacitor from IN into SINK_GATE does the same for VSS. No DC current is added, so offset, power and the drive-node balance do not change.

The same currents carry -C dIN/dt, which is a feedforward of the signal from IN into the drive nodes. It puts a zero into the closed-loop signal response at about fu Cm1 / Cff, and the diode nodes lag by about 20 to 27 degrees at 3 MHz (the parallel path's block bench fixture in a scratch deck, tt). Together they raise the overshoot of the 150 pF step, which binds first at fast. With the feedforward current copied into the drive nodes without lag (the fixture above in a scratch step deck), the 150 pF step at tt is 9.3% with 150 and 100 fF and 12.6% with 190 and 110 fF, against 9.2% without it. A 120 kOhm resistor in series with each copy (poles at 7 and 12 MHz) raises the second case to 21%.

## Attempts

Attempt 1 was run on commit f48fdf8 and the others on commit 59f31ec, which has the same circuits, each with uncommitted changes to the parallel path (xschem/nelpad_parallel_path.sch for attempt 2, the same cell's netlist for attempts 1 and 3). Rejection is the psrr bench's worst of the two loads. Rows not listed hold at every corner.

| Attempt | Change | Corner | VDD, 10 kHz | VDD, 1 MHz | VSS, 10 kHz | VSS, 1 MHz | Rows that fail |
|---|---|---|---|---|---|---|---|
| none | the circuits as committed | tt | 53.9 dB | 9.8 dB | 54.3 dB | 13.5 dB | |
| | | slow | 49.6 dB | 8.9 dB | 49.3 dB | 12.9 dB | |
| | | fast | 54.3 dB | 10.5 dB | 55.9 dB | 13.7 dB | |
| 1 | 128 fF into OUT_GATE, 72 fF into SINK_GATE | tt | 53.7 dB | 23.4 dB | 54.5 dB | 23.2 dB | peaking 3.06 dB, step 32.5% |
| | | slow | 49.5 dB | 23.1 dB | 49.4 dB | 21.8 dB | step 27.4% |
| | | fast | 54.1 dB | 23.6 dB | 56.1 dB | 23.1 dB | not run |
| 2 | 105 fF into OUT_GATE, 45 fF into SINK_GATE | tt | 53.7 dB | 19.3 dB | 54.5 dB | 19.9 dB | none |
| | | slow | 49.5 dB | 18.6 dB | 49.4 dB | 19.3 dB | none |
| | | fast | 54.2 dB | 19.6 dB | 56.1 dB | 19.5 dB | none |
| 3 | attempt 1's 128 fF with 60.5 fF into SINK_GATE, and the source mirror (M34 to M36, M47, M48) at half width and half length | tt | 47.6 dB | 24.5 dB | 48.3 dB | 19.8 dB | none (step 25.0%) |
| | | slow | 44.1 dB | 23.1 dB | 44.3 dB | 18.8 dB | none |
| | | fast | 49.0 dB | 24.6 dB | 50.4 dB | 19.6 dB | step 25.7% |

Attempt 1 sized the capacitors for the full Miller current on each side, with VDD given the larger share for its class-AB path. Both rows reach 21.8 dB or more at every corner, but the signal feedforward lifts the 150 pF peaking to 3.06 dB at tt (VDD - 0.4 V) and the 150 pF step to 32.5% at tt and 27.4% at slow. Its fast corner was not run further, since the attempt already fails. The 1 nF stretch peaking rose to 7.4 dB.

Attempt 2 sized the capacitors for the overshoot at fast. A sweep of both sizes with the psrr and step fixtures (a scratch deck, 150 pF at mid-supply for the step) gave the following.

| C40 | C41 | 150 pF step at fast, alone and with 5 kOhm | VDD at slow, 1 MHz | VSS at slow, 1 MHz |
|---|---|---|---|---|
| 7.25 um | 4.75 um | 22.7%, 23.1% | 18.6 dB | 19.1 dB |
| 7.25 um | 5.25 um | 24.6%, 25.6% | 18.7 dB | 20.5 dB |
| 7.5 um | 4.75 um | 23.9%, 24.6% | 19.7 dB | 19.2 dB |
| 7.5 um | 5.0 um | 24.9%, 25.9% | 19.8 dB | 19.9 dB |
| 7.5 um | 5.25 um | 25.9%, 27.3% | 19.8 dB | 20.5 dB |

There is no size at which both rows reach 20 dB at slow while the step stays under 25% at fast. Attempt 2 (C40 and C41, 7.25 and 4.75 um) keeps 2% of margin on the step. Its other rows, from `signoff sim` on a copy of the project's configuration at each corner:

| Row | tt | slow | fast |
|---|---|---|---|
| peaking, 10 to 150 pF | 1.88 dB | 1.26 dB | 2.10 dB |
| bandwidth into 50 pF | 7.66 MHz | 7.64 MHz | 7.68 MHz |
| THD | -75.9 dB | -77.3 dB | -75.4 dB |
| step overshoot | 20.7% | 15.8% | 23.1% |
| settling after power-up and enable | 5.97 us | 5.02 us | 5.79 us |
| tracking error | 0.257 mV | 0.208 mV | 0.224 mV |
| fu with 150 pF (loop-gain bench) | 1.83 MHz | 1.68 MHz | 1.91 MHz |
| fc (parallel-path block bench) | 116 kHz | 97 kHz | 130 kHz |
| peaking up to 1 nF (stretch) | 6.97 dB | 5.87 dB | 6.26 dB |
| PAD past its final value after enable (project row, pending) | 201 mV | 140 mV | 308 mV |

Power is 0.601 mW and the compensation ratio 0.772 at tt, both unchanged. The excursion after enable is unchanged as well (201, 140 and 310 mV before). The 1 nF stretch peaking rose from 6.35 to 6.97 dB at tt. The offset sigma over 200 samples at tt is 1.83 mV (`signoff sim CONFIG offset --corner tt --samples 200 --seed 1 -j 1`). It was 1.60 mV before the change, but the capacitors carry no DC current. The two new instances shift the kit's random draws to other samples, and the same run with both capacitors at 0.1 um gives 1.83 mV as well. fu/fc is 15.8, 17.3 and 14.6. The block bench's fc includes the feedforward current from IN and reads about 4% lower than the integrator alone (121 kHz at tt before the change, and 101 and 135 kHz at slow and fast in the design review), so fu/fc from the old fc is 15.2, 16.7 and 14.1. The block bench's lag and pole figures are now set by the feedforward and no longer describe the integrator. The bandwidth into 50 pF rose from 2.4 MHz (slow) and 3.1 MHz (fast) to 7.7 MHz, which is the signal feedforward at work. In the supply-path deck the parallel path's supply now carries the correction. At tt it contributes 13.6 dB from VDD at -119 degrees against the output stage's 9.4 dB at 65 degrees, and 17.5 dB from VSS at -136 degrees against 12.3 dB at 70 degrees, which leaves 19.7 and 19.9 dB unloaded (19.1 and 19.3 dB at slow).

Attempt 3 went after the lag. The source mirror of the parallel path (M34 to M36, and M47 and M48 of the X_REF arm so that both arms stay equal) was drawn at half its width and half its length, which keeps its ratios and cuts the capacitance on OUT_GATE to a quarter. The sinks were left as they are, because a first variant with the sinks at 2/2 as well dropped the 10 kHz rejection to 40.6 dB from VDD and 40.9 dB from VSS at slow (psrr-path deck). With the faster source mirror, VDD reaches 23.1 dB at slow with 128 fF, but VSS stays at 18.8 to 19.8 dB and the 150 pF step is 25.0% at tt and 25.7% at fast. The shorter sources also lower the drive nodes' resistance, so the 10 kHz rejection falls by 5 to 6 dB at every corner (44.1 dB at slow against 49.5 dB) and the 1 nF stretch peaking improves to 6.0 dB at tt. The attempt costs 5 dB of the binding 10 kHz rejection and fails the step at fast, so it is not kept. Its figures are from the psrr, step and peaking benches at each corner (peaking 2.25 dB at tt and 1.91 dB at slow, THD -77.1 dB at slow).

## Decision

No attempt is kept, and the parallel path stays as committed. Attempt 2 holds every binding row, but it buys an unmet stretch row with the margins of two binding ones. The 150 pF step at fast rises from 11.2% to 23.1% against 25%, and the peaking from 0.67 to 2.10 dB against 3 dB, with the crossings of process, supply and temperature not yet run on it. The 1 nF stretch row moves the wrong way (6.35 to 6.97 dB), and the feedforward from IN is a change of the architecture that would need its own review and a new term in the model.

## Status

The stretch rows stay below 20 dB: 8.9 dB from VDD and 12.9 dB from VSS at slow on the circuits as committed. The best figures of the three attempts are 18.6 and 19.3 dB at slow (attempt 2, not kept). The limit is the Miller current through Cm1, which only an IN-referred correction can supply, and that correction feeds the signal forward as well. With the lag of the mirrors that deliver it, it costs the step's overshoot first. A lag-free copy of about the same current reaches 20.1 dB or more at tt and slow (the deck's last pass) and leaves the step near 12.6%, but a faster mirror needs either shorter devices, which spend the matching and output resistance of the drive-node sources, or new standing currents on the drive nodes, whose mismatch the parallel path must absorb. The class-AB sense path costs VDD about 3.5 dB and sits in the drawn output stage.
