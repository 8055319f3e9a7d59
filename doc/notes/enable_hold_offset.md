# X's hold offset after a release

After a release the parallel path holds X at X_REF for 1.8 us with its input tail off, so that the integrator does not wind up while the main loop slews PAD. During that time PAD sits where the main loop alone puts it. The drive nodes need a small correction from the parallel path at every corner, which X supplies in normal operation at X - X_REF = 11 mV (slow), 40 mV (tt) and 83 mV (fast). With X held at X_REF, PAD sat 9, 24 and 42 mV above its final value until the hold ended (start-up bench on commit 6b8d46a). With 150 pF and 5 kOhm PAD comes from below, so the whole offset counted as excursion past the final value, 42.8 mV against 50 mV at fast. A design review of the enable change showed that this leaves almost nothing for the release itself, and the main loop's own offset under mismatch adds to it.

## Fix

The parallel path's output pair has its two tails (M32 on the X side, M33 on the X_REF side) and a degeneration resistor between them. We made M33 4% narrower than M32. At X = X_REF the pair then already passes the correction that the drive nodes need near typical, so X's held level is close to its working level there. The offset during the hold moves by the same amount at every corner, so it is split about zero:

| Tail M33 | slow | tt | fast |
|---|---|---|---|
| 5 um, equal to M32 | 14 mV above | 25 mV above | 36 mV above |
| 4.9 um | 7 mV above | 18 mV above | 29 mV above |
| 4.8 um (kept) | 16 mV below | 10 mV above | 21 mV above |

The figures are the largest excursion over the start-up cases (0.4 V, VDD/2 and VDD-0.4 V, 150 pF with 5 kOhm and 10 pF alone) in runs of a scratch copy of the netlists, with the input and output stages extracted and the followers as schematics. An offset below the final value counts where PAD comes from above, which is the 10 pF case at slow. The buffer's DC offset is set by the parallel path's input pairs, not by its output pair, and the offset row reads the same within its sample spread.

The offset still moves with the main loop's own mismatch during the hold. Precharging X to its working level would remove it, but that level is not known before the loop has run, so it is not done.
