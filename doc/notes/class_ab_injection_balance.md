# Class-AB injection balance

The class-AB control corrects Iq by steering its 1 uA tail between MORE and LESS. Each drive node receives a fixed 0.5 uA from a PMOS copy of the reference (M24, M25), and loses a mirrored copy of one of the two currents: DRIVE_P the MORE copy (M18), DRIVE_N the LESS copy (M19). The loop settles where the two nodes see the same net current, and whatever is left over must be absorbed by the parallel path through its degenerated output pair. That residue should be near zero.

## Cause

The first cut sank a copy of MORE from DRIVE_P and of LESS from DRIVE_N, and sourced the other current into each node through a second NMOS copy and a PMOS mirror, all nfet_01v8_lvt 1/2 and pfet_01v8 2/2 at 1 uA. The copies on the drive nodes sat near 1 V against 0.45 V on their diodes and carried 1.05 uA against 0.99 uA in the PMOS path, so each node lost about 60 nA at every corner. Threshold spread of the small lvt devices added about as much again at random.

## Fix

- Sources from the reference, not from the selector. They carry no signal, so they are drawn as pfet_01v8 8/4 fingers near weak inversion. They work down to 0.1 V from VDD, and the error of the reference diode cancels, since the tail is a copy of the same mirror.
- The NMOS copies are nfet_01v8 0.7/3 under nfet_01v8 2/0.5 cascodes, with the diode side cascoded the same way (M20, M21). Every mirror device sees the 0.2 V that the weak diode M27 sets, whatever the drive node voltage.
- The tail is 1 uA. The path from the sense nodes to MORE then lags 45 degrees at 33 MHz, and the loop crosses at about 4 MHz. A 2 uA tail with copies twice as wide crossed at 9.5 MHz with only 33 to 43 degrees of margin, and its residue had a sigma of 26 nA.

The cascoded sinks keep 72 mV above saturation (M18) and 132 mV (M22) with DRIVE_P at 0.365 V, the slow corner with PAD at 1.31 V sourcing into 5 kOhm. The source into DRIVE_N keeps 0.38 V with DRIVE_N 0.45 V below VDD at the other swing extreme.

## Results

Net current that the control puts into each drive node, with the drive nodes' common mode held by a DC loop on the output current (`signoff sim signoff/nelpad_output_stage.toml blk_output_stage_alone`, 100 samples with `--samples 100 --seed 1 -j 2`).

| Cut | Netlist | tt | slow | fast | Mean, 100 samples at tt | Sigma |
|---|---|---|---|---|---|---|
| first | schematic | -61.4 nA | -74.2 nA | -59.4 nA | -57.6 nA | 59.2 nA |
| fixed sources, cascoded sinks | schematic | 0.5 nA | 4.2 nA | -2.2 nA | 0.9 nA | 20.2 nA |
| fixed sources, cascoded sinks | extracted | 0.4 nA | 5.0 nA | -3.2 nA | -3.5 nA | 19.6 nA |

At slow and fast the sigma over 100 samples is 22.6 and 18.7 nA (schematic). The class-AB loop gain, broken in series with both followers in the same bench, crosses at 4.1 MHz with 67 degrees of margin at tt on the extracted layout (4.2 MHz and 70 degrees at slow, 4.2 MHz and 65 degrees at fast). The first cut crossed at 7.2 MHz with 73 degrees.

## Large loads

The lossy copies of the first cut also damped the drive nodes. With the high output resistance of the new sources and sinks, the stretch peaking up to 1 nF at typical rose from 4.7 dB to 5.7 dB (peaking bench at tt with each cut and the other blocks as they stand), and it is 4.6 and 5.1 dB at slow and fast. The binding peaking up to 150 pF is unchanged at 0.5 dB. On an intermediate cut, a 5 MOhm load on each drive node took the 1 nF figure down to 4.2 dB, but any such path would bring back a current that depends on the drive node voltage, so none was added.

## Supply rejection

The rejection at 10 kHz fell with the new injection. At typical it is 54.0 dB from VDD and 54.3 dB from VSS against 66.2 and 64.3 dB with the first cut, and 49.7 and 49.3 dB at slow, 54.4 and 55.9 dB at fast (psrr bench on schematics, the other blocks as they stand). The specification's 40 dB still holds at every corner. Swapping the two halves of the cell shows that the injection alone causes it: the new sense and selector with the first injection give 65.3 dB, and the first sense with the new injection 54.0 dB. The cause is not found yet. It is not the lost damping of the drive nodes (10 MOhm from each to mid-supply changed nothing), and the new injection moves less net current with VDD than the first (-3 nA/V against 71 nA/V in the cell alone). Iq moves more with VDD in the cell alone (-17 uA/V against -3 uA/V). The PMOS source on DRIVE_N sees the whole supply step while DRIVE_P follows VDD, and the class-AB loop, with less gain than before, absorbs that difference with a shift of Iq. Whether this is what reaches PAD at 10 kHz was not checked.

The cell-alone figures are from its configuration on the output stage of commit eaf9efc, which has not changed since; `signoff run signoff/nelpad_output_stage.toml` on commit f9fb008 gives the same Iq (196 to 219 uA). The supply-rejection figures were taken while the other blocks were still changing; the sign-off run on commit 28f7aed, with the drawn cells extracted, gives 49.3 to 55.9 dB over the corners.
