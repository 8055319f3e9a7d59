# Parallel path mirror in triode

To cut its offset share, the cascode mirror of the parallel path was first drawn narrow and long (nfet_01v8 0.5/8) at the same gate area. At the low input common modes, where the PMOS pair folds its current into the mirror too, the mirror carried 1.5 uA at about 0.4 V of overdrive with only 0.26 V across it, and went into triode. The tracking error at typical rose to 4.9 mV at 0.4 V, next to the 5 mV limit, and THD rose to -51.6 dB against -54 dB (`signoff sim signoff/nelpad.toml function --corner tt` and `thd --corner tt` on that cut).

Fix: a mirror of 3/6, saturated at the same current. The tracking error is at most 0.24 mV over the corners and THD is -78.9 dB at worst (`signoff run signoff/nelpad.toml` on commit 5978b88, function and THD rows).
