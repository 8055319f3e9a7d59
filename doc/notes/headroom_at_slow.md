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
| parallel path M2 (input tail) | slow | 15.5 | 15.5 | reason in schematic, not fixed |

The least margin of the other devices is 62.7 mV at tt (M33), 50.4 mV at slow (M32) and 51.6 mV at fast (M37).

## Fix of M37 at fast

The CASC_P stack sets both the top sources' drop and the room left to the cascodes. With DRIVE_P 0.27 V below VDD at fast, the old stack left 48 mV to M37 and 51 mV to the top sources at slow, and the length of M11 alone moves both by nearly the same amount.

We widened the stack's diode M6 from 0.42/0.35 to 5/0.35 and lengthened M11 from 0.37 to 0.47. The wider diode runs near weak inversion, so its VSG falls by more at fast (hot) than at slow, and the longer M11 gives the slow corner its drop back. Both devices were drawn again in layout/nelpad_input_stage.tcl, and `signoff run signoff/nelpad_input_stage.toml` ends in SIGNOFF PASS (DRC, LVS and its own row).

On the schematics (`headroom --schematic`), M6 at 2.5 um with M11 at 0.42 gave 50.4 mV at slow and 51.5 mV at fast. 5 um with 0.47 was kept.

## Parallel path M2

M2 keeps 15.5 mV at slow with IN at VDD/2 + 0.5 V, where the switch M17 has carried the whole tail (1.68 uA) to the NMOS pair. TAIL_P is held there by the switch reference (M11, M12 of the parallel path), which is referred to VSS, so M2's room shrinks one for one with VDD. No size of M2 alone helps, since its saturation voltage is set by the mirror diode M1. The reason is written beside M2. The fix belongs to the switch reference and was not made here.

## Supply sweep

benches/headroom_sweep.sp steps VDD from 1.62 V down to 1.20 V in 20 mV steps with IN at 0.4 V, VDD/2 and VDD-0.4 V into 5 kOhm (the function row's range) and takes the least margin of each device over the three inputs. M9 and M11 are left out as triode by design. The crossings are interpolated between steps (`signoff sim signoff/nelpad.toml headroom_sweep --corner slow,tt,fast`, extracted cells, after the fix).

| Stack (binding device) | Corner | VDD at 50 mV | VDD at 0 mV |
|---|---|---|---|
| parallel path input tail (M2) | slow | above 1.62 | 1.601 |
| input stage top sources (M32) | slow | 1.596 | under 1.20 |
| input stage PMOS tail (M10) | slow | 1.578 | 1.520 |
| input stage bottom cascode, DRIVE_P (M41) | slow | 1.557 | 1.501 |
| input stage CASC_P bias sink (M5) | slow | 1.518 | 1.463 |
| output stage M22 | slow | 1.511 | 1.456 |
| parallel path bias sink (M7) | tt | 1.438 | 1.373 |
| input stage CASC_P bias sink (M5) | tt | 1.431 | 1.375 |
| parallel path input tail (M2) | tt | 1.408 | 1.350 |
| parallel path cascode, X (M25) | fast | 1.493 | 1.434 |
| parallel path bias sink (M7) | fast | 1.377 | 1.313 |

The stack that needs the most supply is the parallel path's input tail at slow, which leaves saturation at 1.60 V. Below that the tail handed to the NMOS pair falls quickly with IN at VDD-0.4 V: 1.56 uA at 1.60 V, 0.51 uA at 1.50 V and 0.09 uA at 1.40 V (of 1.9 uA in M1). At tt the parallel path's bias sink M7 sets the need (1.37 V at 0 mV), and at fast its X cascode M25 (1.43 V at 0 mV).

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
