# Parallel path mirror in triode

To cut its offset share, the cascode mirror of the parallel path was first drawn narrow and long (nfet_01v8 0.5/8) at the same gate area. At the low input common modes, where the PMOS pair folds its current into the mirror too, the mirror carried 1.5 uA at about 0.4 V of overdrive with only 0.26 V across it, and went into triode. The tracking error at typical rose to 4.9 mV at 0.4 V, next to the 5 mV limit, and THD rose to -51.6 dB against -54 dB (`signoff sim signoff/nelpad.toml function --corner tt` and `thd --corner tt` on that cut).

The mirror was then made 3/6. It stayed saturated at typical, but with 0.21 to 0.24 V across it at a 0.4 V input rather than the 0.3 V that its comment gave, and at fast its margin above the saturation voltage was only 21 mV (headroom deck at fast, before the change of commit 6134b1d).

Fix: a mirror of 6/6, which lowers its saturation voltage at the same current. At the lowest input of the THD swing (VDD/2 - 0.5 V) it has 0.23, 0.21 and 0.24 V across it at typical, slow and fast, and keeps 90, 102 and 79 mV above its saturation voltage (`make headroom`, the margins that nelpad.margins prints from the deck's device table).
