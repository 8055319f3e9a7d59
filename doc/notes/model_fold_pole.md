# Model peaking at 1 nF without the folded-cascode pole

The first model took gm1 as a pure conductance from each block's admittance at 1 kHz. Its unloaded |Zout| at 100 kHz was within 1.2% of the transistors at tt, but its peaking into 1 nF read 5.30 dB against the 6.35 dB that the stretch row gives at tt (model bench at tt on the tree of commit f08a4a6 before the change, sign-off of commit 8ae820c). A nodal solution built from every admittance of the five blocks gave 6.48 dB, so the loss was in what the named model left out.

Swapping rows of the named matrix for the full ones one at a time placed the difference in the drive nodes' FB column. The input transconductor is not real at 2 MHz: -Y(drive, FB) is gm1 - jw 24.5 fF at tt, a pole of the folded cascode near 16 MHz that costs about 7 degrees at the crossover of a 1 nF load. The class-AB injection's own lag and the asymmetric gate-drain charge of the output devices moved the 1 nF figure by less than 0.02 dB.

Fix: the model carries gm1 / (1 + s / w_fold), with w_fold = gm1 / C from the imaginary part of -Y(drive, FB) at 1 MHz. Peaking into 1 nF now reads 6.46 dB at tt, and the |Zout| error at 100 kHz is 1.5%. `make model-map` compares the map with transistor runs from 1 pF to 10 nF at every corner (datasheet, model section).
