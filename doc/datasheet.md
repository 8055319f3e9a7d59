# NELPAD datasheet

NELPAD is an analog output pad buffer for the 1.8 V DAC and reference pins of a microcontroller on SKY130. It is a unity-gain class-AB driver with its pad clamps, and it runs from the core supply. It drives board capacitance from 10 pF to 150 pF, alone or in parallel with 5 kOhm, with at most 3 dB of peaking at every corner.

The buffer is stabilised by output impedance shaping (R. van der Zee and F. Mostert, "Output Impedance Shaping for Frequency Compensation of MOS Audio Power Amplifiers", sections II and III). Each output gate is driven by a source follower of unity gain inside a nested Miller loop, and a parallel integrating path raises the loop gain below crossover only. No compensation capacitor is larger than the gate-source capacitance of the output device it sits around. The specification asks for no logic, so the block has no logic bench, no OpenROAD flow and no logic fault.

## Pins

| Pin | Type | Function |
|---|---|---|
| IN | analog input | signal from the DAC or reference, 0.4 V to VDD-0.4 V |
| PAD | analog output | the pin, behind the output pair and the clamps; high impedance while EN is low |
| EN | digital input | enable, active high, 1.8 V CMOS levels |
| IBIAS | bias input | 10 uA reference current into the pin |
| VDD | supply | shared with the core logic |
| VSS | ground | |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input level | 0.4 | | VDD-0.4 | V |
| Load capacitance, binding range | 10 | | 150 | pF |
| Load resistance | 5 | | | kOhm |
| IBIAS | | 10 | | uA |

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Every bench drives IN through 10 kOhm with 20 ns edges and EN through 1 kOhm.

## Specification

The table is written by `tools/datasheet.py` from the sign-off report of the commit it names. The input stage, the followers and the output stage are simulated from their extracted layouts, and the bias cell, the parallel path and the pad network from their schematics with estimated wire loads, so a transistor figure reads "extracted core". The model row compares the model with those same netlists.

<!-- specification begin -->
From `make check` (sign-off of every configuration, as CI runs it) on commit e7d4e0d.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Peaking, 10 to 150 pF alone and with 5 kOhm, at 0.4 V, VDD/2 and VDD-0.4 V | at most 3 | 0.665 | dB | fast | 0.469 | 0.665 | met on the schematic | extracted core |
| -3 dB bandwidth into 50 pF at VDD/2 | at least 1 | 2.4327 | MHz | slow | 2.4327 | 3.0587 | met on the schematic | extracted core |
| Rejection of VDD at 10 kHz | at least 40 | 49.618 | dB | slow | 49.618 | 54.349 | met on the schematic | extracted core |
| Rejection of VSS at 10 kHz | at least 40 | 49.318 | dB | slow | 49.318 | 55.903 | met on the schematic | extracted core |
| THD, 10 kHz 1.0 Vpp at VDD/2 into 5 kOhm with 100 pF | at most -54 | -75.416 | dB | fast | -77.236 | -75.416 | met on the schematic | extracted core |
| Input offset standard deviation at 0.9 V, untrimmed | at most 2.5 | 1.601 | mV | tt, sigma of 200 samples | 1.601 | 1.601 | met on the schematic | extracted core |
| Quiescent power, enabled and unloaded | at most 0.9 | 0.60108 | mW | tt | 0.60108 | 0.60108 | met on the schematic | extracted core |
| Largest compensation capacitor over the Cgs of its output device | at most 1 | 0.77219 |  | tt | 0.33488 | 0.77219 | met on the schematic | extracted core |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2565 | mV | tt | 0.087 | 0.2565 | met on the schematic | extracted core |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2565 | mV | tt | 0.0543 | 0.2565 | met on the schematic | extracted core |
| Small-step overshoot, unloaded, 10 pF and 150 pF, each alone and with 5 kOhm | at most 25 | 11.219 | % | fast | 4.8269 | 11.219 | met on the schematic | extracted core |
| Settling within 5 mV after power-up and after enable | at most 10 | 5.9651 | us | tt | 3.7142 | 5.9651 | met on the schematic | extracted core |
| Model against transistors, unloaded closed-loop Zout at 100 kHz | at most 20 | 1.771 | % | fast | 0.937 | 1.771 | met on the schematic | model |
| Rejection of VDD at 1 MHz | at least 20 | 8.941 | dB | slow | 8.941 | 10.51 | missed on the schematic (stretch) | extracted core |
| Rejection of VSS at 1 MHz | at least 20 | 12.869 | dB | slow | 12.869 | 13.726 | missed on the schematic (stretch) | extracted core |
| Peaking up to 1 nF | at most 6 | 6.345 | dB | tt | 5.167 | 6.345 | missed on the schematic (stretch) | extracted core |
| PAD past its final value after power-up and after enable, at 0.4 V, VDD/2 and VDD-0.4 V | at most 50 | 309.71 | mV | fast | 4.973 | 309.71 | missed on the schematic | extracted core |
<!-- specification end -->

## Main curves

<!-- curves begin -->
From `make model-map` and `make datasheet` on commit e7d4e0d: transistors on the extracted core, the model dotted or drawn as lines where it covers the curve.
<!-- curves end -->

Peaking against load capacitance at VDD/2, from 1 pF to 10 nF, is shown with the model's map as lines and transistor runs as points. The shaded band is the binding range.

![peaking map](datasheet_peaking_map.png)

The unloaded closed-loop output impedance is inductive below the outer crossover, flat near 1/gm3 above it, and rises again past the gate pole.

![output impedance](datasheet_zout.png)

![supply rejection](datasheet_supply_rejection.png)

![step into 10 pF](datasheet_step_10p.png)

![step into 150 pF](datasheet_step_150p.png)

![input noise](datasheet_input_noise.png)

## Further figures

These come from the datasheet benches (`make datasheet`), run on the extracted core at every corner, and from a mismatch run of 200 samples at typical on the schematics, since the mismatch bench probes the output device by its schematic name. Recovery is timed from the release of PAD, forced 0.5 V past a rail from 1 Ohm for 20 us, until PAD stays within 5 mV of its target. Settling is timed from the source edge of a 0.4 V to VDD-0.4 V step until PAD stays within 1 mV of its final value. Disabled currents are taken with EN low and PAD held at VDD/2, and a negative pad current flows out of PAD.

<!-- figures begin -->
From `make datasheet` on commit e7d4e0d.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| Supply current, enabled and unloaded, with IBIAS | 334 | 294 | 368 | uA |
| Supply current, disabled | 10.6 | 10.3 | 24.0 | uA |
| Pad current, disabled | -0.013 | -0.000 | -5.406 | uA |
| Slew rate, rising / falling, 150 pF with 5 kOhm | 1.12 / 1.68 | 0.83 / 1.36 | 1.45 / 1.86 | V/us |
| Slew rate, rising / falling, 50 pF alone | 1.16 / 1.74 | 0.85 / 1.41 | 1.50 / 1.96 | V/us |
| Settling to 1 mV, 0.4 V to VDD-0.4 V, worst edge and load | 5.53 | 6.80 | 4.61 | us |
| Recovery from PAD forced above VDD / below VSS | 5.01 / 8.42 | 3.95 / 9.37 | 5.60 / 7.68 | us |
| Input noise at 1 kHz, transistors / model | 218 / 216 | 303 / 301 | 211 / 209 | nV/rtHz |
| Input noise at 100 kHz, transistors / model | 538 / 542 | 559 / 565 | 516 / 520 | nV/rtHz |
| Input noise, 10 Hz to 1 MHz, transistors / model | 682 / 698 | 622 / 641 | 742 / 755 | uV rms |
| Supply rejection at 1 MHz, VDD / VSS, transistors | 9.8 / 13.5 | 8.9 / 12.9 | 10.5 / 13.7 | dB |
| Supply rejection at 1 MHz, VDD / VSS, model | 10.5 / 14.2 | 9.9 / 13.4 | 11.2 / 14.6 | dB |
| Input offset sigma, model | 1.70 | 1.78 | 1.71 | mV |

Over 200 mismatch samples at typical (seed 1), the output pair's quiescent current is 209 uA with a sigma of 16.4 uA (7.9%), from 169 to 250 uA. Quiescent power reaches 0.707 mW in the worst sample. The input offset sigma is 1.71 mV, and the largest offset is 4.76 mV.
<!-- figures end -->

## Model

The model (`nelpad/model.py`) is a nodal small-signal description of the buffer at one corner. It holds the input transconductor with its folded-cascode pole, the parallel path as an integrator at X followed by its output transconductor, the followers' gain, output conductance and gate-source capacitance, the output pair with its gate capacitances, Cm1 and Cm2, the class-AB injection into the drive nodes, the drive-node capacitance, Rs with the FB capacitance, and the load. Each value comes from a simulation of its block alone, with its ports held at the operating point of the whole buffer and a small AC source on one port at a time (`nelpad/blocks.py`). The offset sigma sums the threshold sigma of every parallel-path device times its measured step response at PAD. The noise sums the drive-node noise of the input stage and of the parallel path, each fitted as a white floor with flicker, and refers it through their combined transconductance.

The model row of the specification compares its unloaded closed-loop |Zout| at 100 kHz with the whole buffer's at every corner. In `make model-map` and `make datasheet` on commit e7d4e0d the peaking map, alone, stays within 0.45 dB of the transistors at every load and corner. The parameters are taken with PAD unloaded, and the DC current of 5 kOhm moves the output pair away from that operating point, so with 5 kOhm the map differs by up to 0.95 dB up to 3.3 nF and by 2.4 dB at 10 nF (tt). The model leaves out the bias cell's own supply dependence, which sets the rejection of VSS below 1 kHz at slow (65.8 dB on transistors at 100 Hz against 75.2 dB in the model). The model also splits the supply rejection by block. At 1 MHz the output pair's own supply transconductance at PAD dominates, because the loop has little gain left there, while the class-AB injection into the two drive nodes cancels between the sides.

<!-- model begin -->
From `make check` and `make model-map` on commit e7d4e0d.

| Corner | Model against transistors, Zout at 100 kHz (%) |
|---|---|
| tt | 1.50 |
| slow | 0.94 |
| fast | 1.77 |

Peaking map against transistors at VDD/2 (make model-map, commit e7d4e0d):

| Load (pF) | Load resistor | tt model / transistors (dB) | slow model / transistors (dB) | fast model / transistors (dB) |
|---|---|---|---|---|
| 1 | none | 0.41 / 0.43 | 0.37 / 0.40 | 0.44 / 0.47 |
| 3.3 | none | 0.41 / 0.44 | 0.37 / 0.40 | 0.44 / 0.47 |
| 10 | none | 0.41 / 0.44 | 0.37 / 0.40 | 0.44 / 0.47 |
| 33 | none | 0.42 / 0.45 | 0.38 / 0.41 | 0.46 / 0.49 |
| 100 | none | 0.47 / 0.49 | 0.41 / 0.44 | 0.53 / 0.55 |
| 330 | none | 2.01 / 1.89 | 1.30 / 1.27 | 2.32 / 2.10 |
| 1000 | none | 6.48 / 6.33 | 5.20 / 5.14 | 6.01 / 5.78 |
| 3300 | none | 12.98 / 12.91 | 10.45 / 10.42 | 9.48 / 9.45 |
| 10000 | none | 24.08 / 24.51 | 16.19 / 16.30 | 11.29 / 11.61 |
| 1 | 5 kOhm | 0.41 / 0.44 | 0.36 / 0.40 | 0.42 / 0.46 |
| 3.3 | 5 kOhm | 0.41 / 0.44 | 0.37 / 0.40 | 0.42 / 0.46 |
| 10 | 5 kOhm | 0.41 / 0.44 | 0.37 / 0.40 | 0.43 / 0.46 |
| 33 | 5 kOhm | 0.42 / 0.45 | 0.38 / 0.41 | 0.44 / 0.47 |
| 100 | 5 kOhm | 0.46 / 0.48 | 0.40 / 0.43 | 0.50 / 0.52 |
| 330 | 5 kOhm | 1.75 / 1.17 | 1.10 / 0.68 | 2.02 / 1.48 |
| 1000 | 5 kOhm | 6.11 / 5.40 | 4.88 / 4.21 | 5.65 / 5.27 |
| 3300 | 5 kOhm | 12.50 / 11.55 | 10.09 / 9.35 | 9.16 / 9.28 |
| 10000 | 5 kOhm | 23.12 / 20.71 | 15.79 / 14.86 | 11.06 / 11.90 |
<!-- model end -->

## Layout

| Drawn cell | Layout |
|---|---|
| nelpad_input_stage | ![input stage](layout_nelpad_input_stage.png) |
| nelpad_followers | ![followers](layout_nelpad_followers.png) |
| nelpad_output_stage | ![output stage](layout_nelpad_output_stage.png) |
