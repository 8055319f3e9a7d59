# Enable pre-bias

## Overshoot after a long disable

With the input at 0.4 V, PAD passed its final value by 310 mV at fast after every enable (`signoff sim signoff/nelpad.toml startup --corner fast` on commit c20f9c4). Both drive nodes were released from their rails. DRIVE_P had only 0.3 V to travel at fast and the PMOS output came on within 0.1 us, while DRIVE_N had to climb about 0.9 V before the NMOS output could sink anything. The class-AB selector, which had seen both outputs off during the release delay, kept pulling DRIVE_P down meanwhile, so PAD ran to 0.69 V before the loop caught it.

## First fix: drain switches, not kept

The first cut followed the plan. Each follower's drain was cut by a switch while ENB was high, and a replica stack (an output-device diode and a follower diode, 2 uA) held each drive node at its working level through a transmission gate. Runs were made on a scratch copy of the cells with the input stage and output stage extracted, at fast, into 150 pF with 5 kOhm and into 10 pF alone.

- The 0.4 V case dropped from 290 to 43 mV.
- The replica read DRIVE_P 170 mV low at fast. A diode-connected follower replica runs at Vds = Vgs and misses the drain-induced barrier lowering of the real follower, whose drain sits at the far rail.
- A cut drain floats to its follower's source. When its switch closed it swung by up to 1.9 V and kicked the drive node through the follower's Cgd: DRIVE_P fell from 1.58 to 1.03 V and DRIVE_N rose by 0.13 to 0.30 V within 20 ns. With 10 pF alone at VDD-0.4 V, both outputs came on hard and PAD fell 142 mV past its final value. Holding the transmission gates on for a further 100 ns made it 210 mV.

## Fix kept: gate switches and replica loops

Each follower now drives its output gate through a series switch, and its drain stays at its rail. While ENB is high the follower runs into its own source or sink, and a 1/120 replica of the output device sits on the follower's source with its drain on the drive node and a 2 uA reference against it. The loop sets the drive node so that the replica carries 2 uA, so the follower's Vgs is its own, barrier lowering included. At release the gate switch closes and the gate moves from its rail to the follower's source, which was already there, so nothing swings. In the same scratch runs the drive nodes started within 31 mV (DRIVE_P) and 51 mV (DRIVE_N) of their working levels at fast, and every enable case at fast stayed within 43 mV, the 38 to 42 mV of X's hold offset included.

At slow the PMOS gate switch first was a regular pfet_01v8 of 10/0.15. Its gate sits 0.9 V below VDD there with 0.7 V of body effect, so it barely conducted, the output PMOS's gate pole fell into the loop, and with 5 kOhm at VDD-0.4 V the buffer rang at 27 mV peak to peak. A pfet_01v8_lvt of 40/0.35, as wide as the follower, removed the ringing, and the 10 pF case at VDD-0.4 V fell from 123 to 33 mV.

## Narrow replicas

The first replicas were one 120th of each output device at 2 uA, 4/0.5 for the PMOS and 1/0.5 for the NMOS. The 1 um NMOS replica reads the narrow-width threshold, not that of the output's 10 um fingers, and held DRIVE_N 57 mV high at slow. The NMOS output then led at release, and 10 pF alone at VDD-0.4 V, resting 60 mV above its value, was pulled 48 mV past it (start-up bench at slow on commit 99ae6f3, drawn cells extracted). Each replica is now one whole finger of its output device, 10/0.5, at Iq divided by the number of fingers (4 uA for the PMOS, 16 uA for the NMOS). In scratch runs of the same case that excursion fell from 31 to 12 mV with the followers as schematics.

## Class-AB wind-up

With the output gates at their rails during the release delay, the class-AB loop's sense devices saw no current, and the loop drove its full correction into both drive nodes against the pre-bias loops. At release it was still wound up: DRIVE_N rose by 126 mV and DRIVE_P fell by 69 mV within 40 ns, both outputs came on hard, and with 10 pF alone a PAD already at its value rang 51 mV past it (a full EN low at tt, 0.4 V, enable_glitch bench on commit 99ae6f3). Neither a stronger ENL inverter nor holding the class-AB reference off during the delay helped (scratch runs, 43 and 35 mV). The sense devices' gates now take the followers' sources (FS_P, FS_N), ahead of the gate switches, so the class-AB loop sees the pre-bias current and is balanced at release. In normal operation the switches join FS and GATE, so the sense is unchanged. In scratch runs the ring fell to 13 mV, and the schematic runs of the start-up, EN-low and supply benches at three corners then gave at most 21, 21 and 16 mV.
