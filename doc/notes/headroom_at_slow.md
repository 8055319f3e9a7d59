# Headroom at slow and the supply each stack needs

The headroom deck (benches/headroom.sp) reads every device from ngspice's `show m : id : vds : vdsat` tables, and nelpad.margins finds the devices in the netlist that was simulated (run.sp and cells.spice of the run). The output devices are those with their channel between PAD and a rail and their gate on GATE_N or GATE_P, so Iq and the output currents come from the extracted output stage as well as from its schematic. An extracted device takes the name of the schematic device with the same model, gate, channel nets and length, which is what LVS matched. A shown device that matches no device or several devices in the netlist, a missing output device or a missing netlist fails the run.

Magic picks drain and source by position, so an extracted device can show a negative vds. The margin is |vds| - vdsat. The earlier script dropped such devices as if they were closed switches.

## Margins at the nominal supply

From `signoff sim signoff/nelpad.toml headroom --corner tt,slow,fast` on the extracted cells (quiescent point and the THD swing extremes, VDD/2 +- 0.5 V into 5 kOhm). "Before" is the drawing of commit 7db251f, "after" is with the fix below. Margins are in mV.

| Device | Corner | Before | After | Status |
|---|---|---|---|---|
| input stage M37 (cascode, DRIVE_P) | fast | 48.3 | 51.6 | fixed |
| input stage M32 (top source, FOLD_TOP_N) | slow | 51.1 | 50.4 | binds at slow |
| input stage M11 (CASC_P stack) | slow | -139.5 | -115.5 | triode by design |
| input stage M9 (CASC_P stack) | slow | -93.3 | -67.9 | triode by design |
| parallel path M2 (input tail) | slow | 15.5 | 164.2 | fixed at the switch reference, see below |

The least margin of the other devices is 62.7 mV at tt (M33), 50.4 mV at slow (M32) and 51.6 mV at fast (M37).

## Fix of M37 at fast

The CASC_P stack sets both the top sources' drop and the room left to the cascodes. With DRIVE_P 0.27 V below VDD at fast, the old stack left 48 mV to M37 and 51 mV to the top sources at slow, and the length of M11 alone moves both by nearly the same amount.

We widened the stack's diode M6 from 0.42/0.35 to 5/0.35 and lengthened M11 from 0.37 to 0.47. The wider diode runs near weak inversion, so its VSG falls by more at fast (hot) than at slow, and the longer M11 gives the slow corner its drop back. Both devices were drawn again in layout/nelpad_input_stage.tcl, and `signoff run signoff/nelpad_input_stage.toml` ends in SIGNOFF PASS (DRC, LVS and its own row).

On the schematics (`headroom --schematic`), M6 at 2.5 um with M11 at 0.42 gave 50.4 mV at slow and 51.5 mV at fast. 5 um with 0.47 was kept.

## Parallel path M2

M2 keeps 15.5 mV at slow with IN at VDD/2 + 0.5 V, where the switch M17 has carried the whole tail (1.68 uA) to the NMOS pair. TAIL_P is held there by the switch reference (M11, M12 of the parallel path), which is referred to VSS, so M2's room shrinks one for one with VDD. No size of M2 alone helps, since its saturation voltage is set by the mirror diode M1. The fix was made at the switch reference and is described below.

## Supply sweep

benches/headroom_sweep.sp steps VDD from 1.62 V down to 1.20 V in 20 mV steps with IN at 0.4 V, VDD/2 and VDD-0.4 V into 5 kOhm (the function row's range) and takes the least margin of each device over the three inputs. M9 and M11 are left out as triode by design. The crossings are interpolated between steps (`signoff sim signoff/nelpad.toml headroom_sweep --corner slow,tt,fast`, extracted cells, after the fix). The two M2 rows are with the switch reference of the last section.

| Stack (binding device) | Corner | VDD at 50 mV | VDD at 0 mV |
|---|---|---|---|
| parallel path input tail (M2) | slow | 1.503 | 1.445 |
| input stage top sources (M32) | slow | 1.596 | under 1.20 |
| input stage PMOS tail (M10) | slow | 1.578 | 1.520 |
| input stage bottom cascode, DRIVE_P (M41) | slow | 1.557 | 1.501 |
| input stage CASC_P bias sink (M5) | slow | 1.518 | 1.463 |
| output stage M22 | slow | 1.511 | 1.456 |
| parallel path bias sink (M7) | tt | 1.438 | 1.373 |
| input stage CASC_P bias sink (M5) | tt | 1.431 | 1.375 |
| parallel path input tail (M2) | tt | under 1.20 | under 1.20 |
| parallel path cascode, X (M25) | fast | 1.493 | 1.434 |
| parallel path bias sink (M7) | fast | 1.377 | 1.313 |

Before the switch reference was changed, the stack that needed the most supply was the parallel path's input tail at slow, which left saturation at 1.60 V. Below that the tail handed to the NMOS pair falls quickly with IN at VDD-0.4 V: 1.56 uA at 1.60 V, 0.51 uA at 1.50 V and 0.09 uA at 1.40 V (of 1.9 uA in M1). At tt the parallel path's bias sink M7 sets the need (1.37 V at 0 mV), and at fast its X cascode M25 (1.43 V at 0 mV).

The function row (settled error at most 5 mV) at slow, from `signoff sim signoff/nelpad.toml function --corner slow --at vdd=...`:

| VDD (V) | Largest settled error (mV) |
|---|---|
| 1.62 | 0.22 |
| 1.56 | 0.22 |
| 1.50 | 0.51 |
| 1.45 | 1.14 |
| 1.40 | 2.46 |
| 1.35 | 4.09 |
| 1.34 | 4.52 |
| 1.33 | 8.12 |
| 1.30 | 54.7 |

The row holds down to 1.34 V at slow even with the parallel path's tail nearly gone at the top of the range, because that path acts only below crossover. The error grows from 1.50 V down, and the margin table, not the function row, is what should set the supply-good threshold: with M2 as drawn no threshold under 1.62 V keeps every stack in saturation at slow.

## Rows after the fix

The rows that the CASC_P stack could move were run again on the extracted cells with the fix. Each is within rounding of the README's figures.

| Row | Corner | Figure | Command |
|---|---|---|---|
| Function, settled error | fast | 0.224 mV | `signoff sim signoff/nelpad.toml function step --corner slow,fast` |
| Function, settled error | slow | 0.219 mV | same |
| Small-step overshoot | fast | 11.23 % | same |
| THD | fast | -75.42 dB | `signoff sim signoff/nelpad.toml thd psrr --corner slow,fast` |
| VDD rejection at 10 kHz | slow | 49.62 dB | same |
| VSS rejection at 10 kHz | slow | 49.32 dB | same |
| Peaking | fast | 0.666 dB | `signoff sim signoff/nelpad.toml peaking --corner fast`, post rerun on that run's folder |

Peaking at slow was not run.

## Switch reference of the parallel path

Once the switch M17 has the tail, TAIL_P sits one VSG of M17 above SWITCH_REF, and M2 has what is left of VDD. At slow that VSG is 0.90 V, so with the old diode M12 (nfet_01v8, 2/4, SWITCH_REF at 0.65 V) TAIL_P rose to 1.55 V. We made M12 an nfet_01v8_lvt of 4/2. SWITCH_REF falls to 0.49 V at slow (0.42 V at tt, 0.36 V at fast), and TAIL_P stops at 1.40 V at slow. M1, M2, M11, M17 and the pairs keep their sizes, and the wire loads are unchanged.

The switch point moves down with SWITCH_REF. The NMOS pair takes half of the tail at IN = 0.62 V at slow (0.57 V at tt, 0.52 V at fast), where M19 keeps more than 80 mV. At the bottom of the function range (IN = 0.4 V) the switch already passes 1.4% of the tail at slow, 6% at tt and 15% at fast, and M19 keeps 24 mV, 47 mV and 59 mV. These split and margin figures come from a scratch deck on the extracted cells (the headroom sweep's netlist with IN stepped by 50 mV), not from a signoff bench.

The window is narrow. With a regular pair, TAIL_P must stay under VDD less M2's saturation voltage (52 mV), and the pair's own VSG (0.79 V at slow) then fixes the highest IN at which the hand-over can end. The NMOS pair needs about 0.6 V on IN before M19 keeps 50 mV. A 6/2 lvt diode left M2 19 mV at 1.45 V but M19 only 16 mV at IN = 0.4 V at slow and 36 mV at tt. An lvt PMOS pair with an lvt switch gave M2 more than 250 mV at 1.45 V, but at fast TAIL_P fell to 0.36 V with IN at 0.4 V, and the switch and the pair then kept under 60 mV, so it was not taken.

M7 and M25 were left as drawn, with the reasons beside them in the schematic. M7 copies M4 at 1:1 under CASC_P, which M8 sets for the fold sources. M25's room is TOP_R less X, and a longer M25 would raise TOP_R and take the same room from M23.

Margins at the nominal supply, from `signoff sim signoff/nelpad.toml headroom --corner slow,tt,fast` (extracted cells, in mV):

| Device | Corner | Before | After |
|---|---|---|---|
| M2 (input tail) | slow | 15.5 | 164.2 |
| M2 (input tail) | tt | not low | 594.4 |
| M2 (input tail) | fast | not low | 995.1 |
| M19 (NMOS pair tail) | slow | not low | -1.9 |
| M19 (NMOS pair tail) | tt | not low | 48.3 |
| M19 (NMOS pair tail) | fast | not low | 76.5 |

The M19 figure at slow is taken at the THD swing's low end (IN = 0.31 V, below the function range), where the switch passes 0.2% of the tail (1.5 nA in M19). The least margin over the deck moves from 15.5 mV (M2) to -1.9 mV (M19) at slow and from 62.7 mV (input stage M33) to 48.3 mV (M19) at tt.

Supply sweep, from `signoff sim signoff/nelpad.toml headroom_sweep --corner CORNER`, run once at each corner:

| Device | Corner | Before, 50 mV / 0 mV (V) | After, 50 mV / 0 mV (V) |
|---|---|---|---|
| M2 (input tail) | slow | above 1.62 / 1.601 | 1.503 / 1.445 |
| M2 (input tail) | tt | 1.408 / 1.350 | under 1.20 / under 1.20 |
| M19 (NMOS pair tail) | slow | under 1.20 / under 1.20 | above 1.62 / under 1.20 |
| M19 (NMOS pair tail) | tt | under 1.20 / under 1.20 | above 1.62 / under 1.20 |
| M7 (bias sink) | tt | 1.438 / 1.373 | 1.438 / 1.373 |
| M7 (bias sink) | slow | 1.482 / 1.416 | 1.482 / 1.416 |
| M25 (X cascode) | fast | 1.493 / 1.434 | 1.497 / 1.437 |

The sweep's vdd_margin_zero at slow moves from 1.601 V to 1.520 V, where the input stage's PMOS tail (M10) now binds. At tt and slow vdd_margin_low now reads 1.62 V, because M19 keeps less than 50 mV at IN = 0.4 V at every supply.

Rows with the new switch reference, each from a single run of `signoff sim signoff/nelpad.toml BENCH --corner CORNER`:

| Row | Corner | Before | After |
|---|---|---|---|
| Function, largest settled error | slow | 0.219 mV | 0.205 mV |
| Function, largest settled error | fast | 0.224 mV | 0.178 mV |
| Small-step overshoot | fast | 11.23 % | 11.24 % |
| THD | slow | -77.24 to -75.42 dB over the corners | -77.08 dB |
| VDD rejection at 10 kHz | slow | 49.62 dB | 49.68 dB |
| VSS rejection at 10 kHz | slow | 49.32 dB | 50.27 dB |
| VDD and VSS rejection at 1 MHz (stretch, missed) | slow | 8.94 dB, 12.87 dB | 8.90 dB, 12.89 dB |
| Offset sigma, 200 samples (`-j 4`), default seed, seed 1, seed 2 | tt | 1.601, 1.830, 1.809 mV | 1.938, 1.777, 1.841 mV |
| Least fu (`loopgain`) over fc (`blk_parallel_path`) | fast | | 1.909 MHz / 134.8 kHz = 14.2 |

The "before" offsets were run on the old schematic with the same seeds. The lvt diode changes the order of the mismatch draws, so sample k is not the same circuit in both runs, and the three draws put the change at about +0.1 mV, within their spread. X was read from the sample logs of `signoff sim signoff/nelpad.toml mismatch --corner tt --samples 100 --seed 1 -j 3`: over 100 samples it stays from 0.88 V to 1.15 V, at least 0.65 V from either rail. Sign-off refused that run, since its iq_settled measure names an output device that the extracted output stage does not have (the figure reads exactly 0). The parallel path's block bench (`blk_parallel_path`, three corners) moves as follows, because at 0.9 V the hand-over used to be incomplete at slow:

| Figure | slow before / after | tt before / after | fast before / after |
|---|---|---|---|
| DC transconductance (uS) | 5239 / 6088 | 8800 / 9306 | 10757 / 11255 |
| fc (kHz) | 100.7 / 106.5 | 120.7 / 119.3 | 135.4 / 134.8 |
| gm at 150 kHz, CM 0.55 V (uS) | 3.52 / 3.61 | 3.87 / 4.06 | 4.69 / 4.71 |
| gm at 150 kHz, CM 0.9 V (uS) | 3.35 / 3.54 | 4.01 / 3.96 | 4.50 / 4.48 |
