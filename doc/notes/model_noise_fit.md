# Model noise: flicker slope and the parallel path above its pole

The model first described each transconductor's input-referred noise as a white floor with a 1/f corner, read from two points of its block's noise sweep. At tt it gave 225 nV/rtHz at 100 kHz and 274 uV rms from 10 Hz to 1 MHz, where the transistor noise bench gives 538 nV/rtHz and 682 uV rms (benches/datasheet/noise.sp at tt, run on commit f48fdf8 before it was committed).

Two things were missing.
- The kit's flicker noise does not fall as 1/f. The input stage's density falls by 2.7 times a decade below 100 Hz, not 3.2, so a 1/f fit missed the sweep by 18%.
- The parallel path's input-referred noise rises above its pole at X (15 kHz at tt): the current noise of its output transconductor and mirrors is referred through a gain that falls with frequency. Reading the floor below 10 kHz left that out, and above 10 kHz it is 83 to 85% of the buffer's noise at every corner.

Fix: each fit now carries a flicker exponent, and the parallel path's sweep is fitted as input noise plus a drive-node current noise behind its own gain (`nelpad.blocks.noise_fit`, least squares in log density, refused when it misses any point by more than 10%). At tt the model now gives 216 nV/rtHz at 1 kHz and 698 uV rms, against 218 nV/rtHz and 682 uV rms on transistors.
