# Start-up and enable

## Wind-up of the first cut

After EN rose, PAD ran to VDD for several microseconds and settled only 20 us later (`signoff sim signoff/nelpad.toml startup --corner tt` on that cut). Two things added up. The bias lines of the path (BIAS_N and BIAS_FOLD) were drawn with L = 16 and L = 20 um devices and charged at 0.25 uA, so the output sinks turned on microseconds before the fold sources did. Meanwhile node X started at VSS, the output pair sat fully to one side, and its 1 uA per output outran the input stage, which can correct only a few hundred nanoamperes. The integrator then had to slew X back through 4.2 pF.

Fix:
- L = 4 um devices on BIAS_N and L = 8 um at 1 uA on BIAS_FOLD, so both lines settle within about 2 us. A first try at L = 8 um kept 0.25 uA in a 0.42 um wide diode; the narrow diode's higher threshold left the fold sources at 0.68 uA, below the 1 uA that each side of the input pair carries, the cascodes cut off and the block bench lost its gain. The diode is now four fingers at 1 uA and each fold source six of the same fingers.
- An input tail of 2 uA, with the degeneration resistor doubled to keep fc, so that X slews twice as fast.
- A clamp follower from VDD with its gate on CASC_N, which holds X within a threshold of its operating range while the path comes up and is off in normal operation.

Settling within 5 mV was then 5.6 to 7.6 us (start-up row of `signoff run signoff/nelpad.toml` on commit 5978b88). That row times the settling only. After a long disable with the input at 0.4 V, PAD still went to 1.79 V at typical for about 2.5 us, because X rested at 0.09 V.

## Excursion past the final value

The start-up bench now starts the enable case from the disabled operating point (a long disable) rather than from all nodes at zero, and prints the largest excursion of PAD past its final value after power-up and after enable at 0.4 V, mid-supply and VDD - 0.4 V. The project's row allows 50 mV at every corner. Figures below are from `signoff sim signoff/nelpad.toml startup` on each cut, in the order power-up and enable.

| Cut | 0.4 V | VDD/2 | VDD - 0.4 V |
|---|---|---|---|
| attempt 1: X held at X_REF while disabled, CX returned to X_REF, both output arms on the drive nodes, 1 uA in X_REF, tt | 1068 / 109 mV | 588 / 404 mV | 124 / 331 mV |
| attempt 1 with 2.5 uA in X_REF, tt | 1061 / 117 mV | 607 / 127 mV | 178 / 88 mV |
| attempt 2: release delay in the bias cell, tt | 212 / 214 mV | 102 / 100 mV | 121 / 118 mV |
| attempt 3: hold timer on X after the release, tt | 150 / 148 mV | 41 / 41 mV | 36 / 36 mV |
| attempt 3 with the input tail taken to VSS during the hold and X_REF at 0.98 V, tt | 198 / 196 mV | 24 / 24 mV | 24 / 23 mV |
| the same, slow | 145 / 150 mV | 7 / 6 mV | 10 / 5 mV |
| the same, fast | 315 / 298 mV | 41 / 41 mV | 38 / 38 mV |
| commit c6a2cbd, drawn cells extracted, tt | 201 / 199 mV | 24 / 24 mV | 24 / 23 mV |
| commit c6a2cbd, slow | 135 / 140 mV | 6 / 5 mV | 10 / 5 mV |
| commit c6a2cbd, fast | 310 / 290 mV | 42 / 42 mV | 38 / 38 mV |

What each attempt found:
- The first cut sent PAD about 1.4 V past its final value on enable at 0.4 V (design review, "Review of the first build", R3). With X held that ramp was gone, but at enable the parallel path's fixed sinks came up with BIAS_N, faster than the X arm's diode, and pulled both drive nodes down for about 0.5 us. Driving the sinks from the X_REF arm through an equal mirror made both arms start together. Returning CX to X_REF made X start level with X_REF at power-up as well.
- At power-up with EN tied to VDD, the output pair conducted while the supply ramped and before the loop was biased, and PAD followed VDD. The bias cell now holds ENB high for about 1.8 us after the references start (2 pF charged at 1 uA), so the followers keep the output pair off until the loop is biased. The references themselves still start with EN.
- After the release, the integrator wound X up while PAD slewed to its target, and the correction it had built up then overshot. The hold timer in the parallel path keeps X at X_REF for a further 1.8 us, and the input tail is taken to VSS meanwhile, so the main loop alone brings PAD to its target and the integrator then removes the residual error slowly.

The row is met at mid-supply and VDD - 0.4 V at every corner. With the input at 0.4 V it is missed. There the excursion comes within 0.1 us of the release, before the integrator runs: the drive nodes are released from the rails, DRIVE_P swings below its operating level while the input stage is still far from balance at that common mode, and the PMOS output overshoots. The row stays on the pending list with these figures.

Settling within 5 mV is now 3.7 to 6.0 us after power-up and after enable at the three corners on commit c6a2cbd, against 10 us.
