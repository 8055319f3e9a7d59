# Parallel path wind-up at enable

After EN rose, PAD ran to VDD for several microseconds and settled only 20 us later (start-up bench, tt). Two things added up. The bias lines of the path (BIAS_N and BIAS_FOLD) were drawn with L = 16 and L = 20 um devices and charged at 0.25 uA, so the output sinks turned on microseconds before the fold sources did. Meanwhile node X started at VSS, the output pair sat fully to one side, and its 1 uA per output outran the input stage, which can correct only a few hundred nanoamperes. The integrator then had to slew X back through 4.2 pF.

Fix:
- L = 4 um devices on BIAS_N and L = 8 um at 1 uA on BIAS_FOLD, so both lines settle within about 2 us.
- An input tail of 2 uA, with the degeneration resistor doubled to keep fc, so that X slews twice as fast.
- A clamp follower from VDD with its gate on CASC_N, which holds X within a threshold of its operating range while the path comes up and is off in normal operation.

Settling within 5 mV is now 5.6 to 7.6 us after power-up and after enable at the three corners (start-up row).
