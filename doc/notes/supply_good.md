# Supply-good detector

nelpad_supply_good (ports IBIAS, VDD, VSS, GOOD) compares VDD with the source-gate voltage of a long PMOS whose gate sits at VSS. The PMOS (two strings of two 0.42/8 devices) pulls the node SENSE up against a sink mirrored from the IBIAS diode, so SENSE flips when the PMOS's saturation current at Vsg = VDD reaches the sink current. While VDD is below the threshold, a fifth leg of the sink is switched on, which gives the hysteresis. ABOVE, the buffered comparator output, releases a hold timer. A 0.54 pF MIM capacitor from TIMER to VDD is discharged by about 0.1 uA, and a Schmitt trigger on TIMER drives GOOD through two inverters.

We did not copy the input stage's M10 and M41 stack. Its need moves from 1.38 V at tt to 1.52 V at slow, and a replica would carry that spread into the threshold. The budget below allows a rising threshold of only about 1.42 V to 1.55 V at each corner. A PMOS at this current density has a nearly constant Vsg, because its threshold voltage falls from slow to fast while its overdrive rises. The sink is narrow and shorter than the IBIAS diode, so its current rises by about a third from slow to fast and lifts the fast threshold a little more. Both reasons are written beside the devices in `xschem/nelpad_supply_good.sch`.

## Normal operation

- Power-up. TIMER follows VDD through its capacitor, so the Schmitt trigger reads "not ready" from VDD = 0. The timer sink is cut while ABOVE is low, so the reset PMOS holds TIMER at VDD even in weak inversion. Once VDD passes the rising threshold, TIMER is discharged and GOOD rises 6 to 8 us later.
- Brown-out. Below the falling threshold, ABOVE falls within tens of nanoseconds, and a 4 um reset PMOS pulls TIMER back to VDD. GOOD falls only when the Schmitt trigger sees TIMER near VDD. Every GOOD low is therefore followed by a full hold, and a partial reset cannot give a short low.
- Defaults. Small MIM capacitors hold READY at VSS and GOOD_B at VDD while the supply ramps, before the inverters have any gain.

## Thresholds

Nominal figures come from `signoff sim signoff/nelpad.toml blk_supply_good --corner tt,slow,fast -j 3 --out build/supply_good`. Sigma and the worst samples come from `signoff sim signoff/nelpad.toml blk_supply_good --corner tt,slow,fast --samples 50 --seed 1 -j 6 --schematic --out build/supply_good_mc` (50 samples at each corner, seeds 10001 to 10050). The bench ramps VDD from 0 to its corner value over 200 us and back. The rising threshold is read where ABOVE rises, and the falling threshold where GOOD falls.

| Corner | Rising (V) | Sigma (mV) | Highest sample (V) | Falling (V) | Sigma (mV) | Lowest sample (V) | Hysteresis (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.487 | 14.0 | 1.518 | 1.438 | 15.0 | 1.405 | 49.8 (44.8 to 56.5) |
| slow | 1.499 | 14.2 | 1.529 | 1.455 | 15.4 | 1.422 | 43.8 (39.1 to 51.3) |
| fast | 1.470 | 14.0 | 1.500 | 1.414 | 14.9 | 1.383 | 55.7 (50.7 to 62.1) |

Sample 10009 gives the highest thresholds and sample 10013 the lowest at every corner, so the spread comes from the same devices everywhere.

## Budget

The rising threshold plus three sigma plus the hysteresis must stay under 1.62 V, and the falling threshold less three sigma must stay above 1.35 V. Both hold at tt, slow and fast.

| Corner | Rising + 3 sigma + hysteresis (V) | Margin to 1.62 V (mV) | Falling - 3 sigma (V) | Margin to 1.35 V (mV) |
|---|---|---|---|---|
| tt | 1.579 | 41 | 1.392 | 42 |
| slow | 1.586 | 34 | 1.409 | 59 |
| fast | 1.567 | 53 | 1.369 | 19 |

Across the samples the highest rising threshold plus its own hysteresis is 1.572 V (slow), and the lowest falling threshold is 1.383 V (fast). The tightest margin is the falling threshold at fast. At slow the falling threshold is 45 to 65 mV below the 1.50 V to 1.52 V where M10 and M41 leave saturation, but the function row holds down to 1.34 V there (headroom note).

## Hold, glitch and current

The bench dips VDD from its corner value to 1.3 V for 1 us, 100 ns and 10 us (20 ns edges). The hold is measured from VDD rising back through the rising threshold to GOOD rising. The power-up holds come from a 1 us ramp and from the 200 us ramp. Ranges in parentheses are over the 50 samples.

| Figure | tt | slow | fast |
|---|---|---|---|
| Hold after the 1 us dip (us) | 7.34 (7.06 to 7.65) | 7.84 (7.51 to 8.21) | 8.35 (7.81 to 9.04) |
| Hold after the 100 ns dip (us) | 7.31 | 7.84 | 8.31 |
| Hold after the 10 us dip (us) | 7.34 | 7.84 | 8.35 |
| Hold at power-up, 1 us ramp (us) | 7.34 | 7.87 | 8.33 |
| Hold at power-up, 200 us ramp (us) | 6.54 (6.25 to 6.84) | 7.60 (7.27 to 7.97) | 6.03 (5.68 to 6.47) |
| Highest GOOD before the threshold, 1 us ramp (mV) | 13.9 | 18.0 | 20.1 (at most 28.6) |
| Supply current, GOOD high (uA) | 0.53 | 0.45 | 0.75 (at most 0.82) |
| Supply current at 1.3 V (uA) | 0.27 | 0.19 | 0.40 |

The shortest hold is 5.68 us, on the slow ramp at fast, where TIMER starts from the threshold rather than from the full supply. Every dip, including the 100 ns one, ends in a full hold. The cell draws at most 0.82 uA, which is under its 2 uA share of the disabled supply current.

## Hold at power-up

The first cut held GOOD low for 7.3 to 8.4 us after every crossing, power-up included, because TIMER's capacitor went to VDD and followed the ramp. With the release delay and X's hold after it, the start-up row (settled within 5 mV 10 us after the ramp starts) would have failed. At power-up the loop starts from reset anyway, so the hold is only needed after GOOD has been high.

Fix:
- TIMER's capacitor now goes to VSS, so TIMER starts empty and GOOD rises as soon as ABOVE does.
- MEM, a node on a small MIM capacitor, goes high the first time GOOD does and stays high through a dip. The set devices (M19, M34) charge TIMER only while ABOVE is low and MEM is high, so only a fall from good starts a hold.
- GOOD_B is the NAND of READY and ABOVE, so GOOD falls within nanoseconds of ABOVE, before TIMER has been set.
- M40 sets MEM only while ABOVE is high, and M41 keeps the timer sink on until MEM is set, so that leakage through the set devices cannot charge TIMER on a slow ramp at fast.

From `signoff sim signoff/nelpad.toml blk_supply_good --corner tt,slow,fast -j 3` on this cut, GOOD rises 0.059, 0.065 and 0.053 us after the threshold on the 1 us ramp (tt, slow, fast), and the holds after the dips are 7.47, 7.94 and 8.50 us. The thresholds did not move: the mismatch run repeated on this cut (`signoff sim signoff/nelpad.toml blk_supply_good --corner tt,slow,fast --samples 50 --seed 1 -j 3 --schematic` on commit bbbe781) gives the sigmas and extremes of the table above within 0.3 mV, holds after the dip of 7.19 to 9.18 us over all samples, and GOOD 0.048 to 0.071 us after the threshold at power-up. On the 200 us ramp at fast GOOD still rises 5.9 us after the threshold. A run of that ramp with MEM and TIMER saved shows why: while VDD is under 0.35 V the cell has no bias, its logic nodes follow leakage, and MEM is set at VDD = 0.1 V, so TIMER follows VDD and the first crossing starts a full hold. A slow ramp at fast therefore waits about 6 us longer, which costs only time.

## Operating point with EN high

With the supply-good cell in the buffer and EN high, ngspice's operating point failed in every bench that starts enabled: Newton iteration, gmin stepping and source stepping all failed, and the transient fallback stopped after its default 10 us, inside X's hold, with PAD 14 to 76 mV from IN and X at X_REF. Runs of single operating points on copies of the netlists traced it to the comparator's hysteresis: without it, or with an ideal GOOD, gmin stepping completes as it did before. Along a gmin or source step the comparator crosses its bistable window, and with EN high the whole buffer is released at that step, which the solver cannot follow. Gating the hysteresis with GOOD, with MEM, or a nodeset on the comparator output did not help.

The configuration now sets a 40 us transient fallback in sign-off's start-up file (`optran 1 1 1 50n 40u 0`), long enough for the release delay and X's hold to run out, so that every bench starts from a settled buffer (PAD within 0.2 mV of IN at typical in a single run). Benches that start disabled converge as before. Sign-off notes where a bench's operating point came from the fallback.

## At a skewed process

The argument for a corner-flat threshold holds only where NMOS and PMOS move together. The comparator trips where the grounded-gate PMOS carries the current that the NMOS sink mirrors from IBIAS, and that point moves with the skew between NMOS and PMOS. At sf, 1.62 V, -40 C, a crossing of benches/crossings.toml, the rising threshold lies above 1.62 V and the buffer is never released after a power-up. The start-up bench run there on commit 4cf869c is in the design review (Crossings). A copy of that run's deck for the 1 us power-up (150 pF with 5 kOhm, IN at VDD/2), with GOOD saved, shows GOOD at most 16 mV in 30 us and ENB high at the end.

Fix: none made. The specification does not bind its rows at skewed process, so the case stands in signoff/pending (crossing_sf_1v62_cold_never_released) and is not mended.
