# Reference mirrors 10% low

The IBIAS diode was first drawn as two 5 um fingers and each reference copy as one 2 um finger. The copies delivered 1.79 uA instead of 2 uA at typical (blk_bias, tt), because the narrow copies have a higher threshold than the wide diode.

Fix: the diode was redrawn as five 2 um fingers, the width of each copy. The copies now give 2.00 uA at typical, 1.89 uA at slow and 2.09 uA at fast. The follower current mirrors were given the finger width of their diodes for the same reason.
