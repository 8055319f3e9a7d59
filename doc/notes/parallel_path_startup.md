# Parallel path wind-up at enable

After EN rose, PAD ran to VDD for several microseconds and settled only 20 us later (`signoff sim signoff/nelpad.toml startup --corner tt` on that cut). Two things added up. The bias lines of the path (BIAS_N and BIAS_FOLD) were drawn with L = 16 and L = 20 um devices and charged at 0.25 uA, so the output sinks turned on microseconds before the fold sources did. Meanwhile node X started at VSS, the output pair sat fully to one side, and its 1 uA per output outran the input stage, which can correct only a few hundred nanoamperes. The integrator then had to slew X back through 4.2 pF.

Fix:
- L = 4 um devices on BIAS_N and L = 8 um at 1 uA on BIAS_FOLD, so both lines settle within about 2 us. A first try at L = 8 um kept 0.25 uA in a 0.42 um wide diode; the narrow diode's higher threshold left the fold sources at 0.68 uA, below the 1 uA that each side of the input pair carries, the cascodes cut off and the block bench lost its gain. The diode is now four 1 um fingers at 1 uA and each fold source six of the same fingers.
- An input tail of 2 uA, with the degeneration resistor doubled to keep fc, so that X slews twice as fast.
- A clamp follower from VDD with its gate on CASC_N, which holds X within a threshold of its operating range while the path comes up and is off in normal operation.

Settling within 5 mV is now 5.6 to 7.6 us after power-up and after enable at the three corners (start-up row of `signoff run signoff/nelpad.toml` on commit 5978b88).
