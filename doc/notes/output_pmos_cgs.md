# Output PMOS Cgs below Cm1p

The first output PMOS was the plan's pfet_01v8_lvt shape at L = 0.35 um, widened to 480 um. Its Cgs at the operating point was only 133 fF at typical (blk_output_stage at tt, in its first form, which stood in for the input stage with its transconductance as a test fixture), because the L = 0.35 um model bin puts the device deep in weak inversion at 190 uA, where most of the gate charge goes to the bulk. Cm1p of 0.2 pF would have broken the compensation row (ratio 1.5).

Fix: L = 0.5 um at the same width. Cgs rose to 263 fF at typical in the same bench (ratio 0.74 against the 0.2 pF then drawn; Cm1p is now 0.18 pF), and gm stayed near 2.8 mS. The sense replica followed to L = 0.5 um.
