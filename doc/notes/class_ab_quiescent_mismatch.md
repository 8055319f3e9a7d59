# Quiescent current under mismatch

The class-AB loop holds the output pair where a soft minimum of the two sense readings equals a reference. Each reading is a replica of an output device whose current is turned into a voltage by an NMOS diode, and a PMOS pair with a split side compares the lower of the two against the reference diode. An error of the replica or of the diodes and pair moves Iq as a whole.

## Cause

With the first replicas (pfet_01v8_lvt 4/0.5 and nfet_01v8_lvt 1.75/0.5) Iq spread far too much. The kit gives the lvt PMOS 10.9 mV um of threshold spread and the lvt NMOS 5.5 mV um, so the 2 um2 PMOS replica had 7.7 mV and the 0.9 um2 NMOS replica 5.8 mV. The output devices run at gm/Id of 14 and 18, which turns each into about 11% of current per sigma. The small diodes and pair (2/1 and 4/1) added several percent more, since the weak-inversion diodes gave only about 55 mV of sense voltage per e-fold of current.

A transient Iq deck on the whole buffer (a copy of signoff/nelpad.toml with one more bench, 100 samples, seed 1, the other blocks as they stood at each run) gave:

| Cut | Mean | Sigma | Least | Greatest | Greatest power |
|---|---|---|---|---|---|
| first replicas | 211 uA | 43.5 uA (20.6%) | 113 uA | 335 uA | 0.746 mW |
| whole-finger replicas | 212 uA | 17.3 uA (8.1%) | 170 uA | 250 uA | 0.696 mW |

## Fix

- The replicas are whole fingers of the output arrays at L = 0.5 um and in the same orientation: four 10 um fingers of M1 (1/12, 2.4 mV) and two of M2 (1/6, 1.7 mV).
- The sense diodes are nfet_01v8_lvt 3/4 units at about 4 uA each, near gm/Id of 9. A selector offset then moves Iq about half as much as before, and each unit holds 1.6 mV.
- The pair is pfet_01v8_lvt 12/2 on each sense side and 24/2 on the reference side (2.2 and 1.6 mV).
- The NMOS reading is copied by a 1/8 mirror (pfet_01v8 8/1 from 64/1, 2.1 mV), and the reference by a 2:1 mirror of pfet_01v8 8/4 fingers (under 1 mV).

Over the same 100 samples the cell alone gives 205 uA with a sigma of 11.5 uA (5.6%), so the replicas and selector make 44% of the buffer's variance. The rest is the drive-node imbalance of the other blocks, which the class-AB loop must absorb with a shift of Iq (`signoff sim signoff/nelpad_output_stage.toml blk_output_stage_alone --corner tt --samples 100 --seed 1 -j 2 --schematic`).

## Corners

The reference sets Iq near 205 uA in the cell alone at every corner (205, 219 and 196 uA at tt, slow and fast on the extracted layout, `signoff run signoff/nelpad_output_stage.toml`). In the whole buffer the same cell sits at 184, 208 and 229 uA (the transient Iq deck, schematics), because the input stage and the parallel path put a differential current into the drive nodes that changes sign between slow and fast. The selector answers it with MORE 100 nA above LESS at slow and 118 nA below it at fast. A faster class-AB loop would shrink that shift, but the loop already crosses at 4.1 MHz with 67 degrees of margin, and the phase lag of the followers and of the selector's output nodes limits it (see the note on the class-AB injection balance).

Run again with `make mismatch` on commit 047f45c (400 samples at tt, transient, schematics): Iq sigma 16.4 uA, 163 to 260 uA, worst power 0.72 mW. The figures above it come from runs made while the other blocks were still changing, as stated with each.
