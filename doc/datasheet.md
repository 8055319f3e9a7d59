# NELPAD datasheet

NELPAD is an analog output pad buffer for the 1.8 V DAC and reference pins of a microcontroller on SKY130. It is a unity-gain class-AB driver with its pad clamps, and it runs from the core supply. It drives board capacitance from 10 pF to 150 pF, alone or in parallel with 5 kOhm, with at most 3 dB of peaking at every corner.

The buffer is stabilised by output impedance shaping (R. van der Zee and F. Mostert, "Output Impedance Shaping for Frequency Compensation of MOS Audio Power Amplifiers", sections II and III). Each output gate is driven by a source follower of unity gain inside a nested Miller loop, and a parallel integrating path raises the loop gain below crossover only. No compensation capacitor is larger than the gate-source capacitance of the output device it sits around. The specification asks for no logic, so the block has no logic bench, no OpenROAD flow and no logic fault.

## Pins

| Pin | Type | Function |
|---|---|---|
| IN | analog input | signal from the DAC or reference, 0.4 V to VDD-0.4 V |
| PAD | analog output | the pin, behind the output pair and the clamps; high impedance while EN is low or the supply is below the supply-good threshold, and for the release delay after both are met (1.69 us at tt, 2.05 us at slow and 1.45 us at fast from EN rising after a long disable; startup bench on commit 4cf869c) |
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

The table is written by `tools/datasheet.py` from the sign-off report of the commit it names. The input stage, the followers and the output stage are simulated from their extracted layouts, and the bias cell, the supply-good detector, the parallel path and the pad network from their schematics with estimated wire loads, so a transistor figure reads "extracted core". The mux rows are not built yet and read "not measured". The model row compares the model with those same netlists.

<!-- specification begin -->
From `make check` (sign-off of every configuration, as CI runs it) on commit bbbe781.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Peaking, 10 to 150 pF alone and with 5 kOhm, at 0.4 V, VDD/2 and VDD-0.4 V | at most 3 | 0.746 | dB | fast | 0.452 | 0.746 | met on the schematic | extracted core |
| -3 dB bandwidth into 50 pF at VDD/2 | at least 1 | 2.4544 | MHz | slow | 2.4544 | 3.1164 | met on the schematic | extracted core |
| Rejection of VDD at 10 kHz | at least 40 | 50.128 | dB | slow | 50.128 | 55.048 | met on the schematic | extracted core |
| Rejection of VSS at 10 kHz | at least 40 | 50.74 | dB | slow | 50.74 | 56.791 | met on the schematic | extracted core |
| THD, 10 kHz 1.0 Vpp at VDD/2 into 5 kOhm with 100 pF | at most -54 | -76.554 | dB | tt | -79.153 | -76.554 | met on the schematic | extracted core |
| Input offset standard deviation at 0.9 V, untrimmed | at most 2.5 | 1.8044 | mV | tt, sigma of 200 samples | 1.8044 | 1.8044 | met on the schematic | extracted core |
| Quiescent power, enabled and unloaded | at most 0.9 | 0.60182 | mW | tt | 0.60182 | 0.60182 | met on the schematic | extracted core |
| Largest compensation capacitor over the Cgs of its output device | at most 1 | 0.77223 |  | tt | 0.33492 | 0.77223 | met on the schematic | extracted core |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2199 | mV | tt | 0.079 | 0.2199 | met on the schematic | extracted core |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2199 | mV | tt | 0.0242 | 0.2199 | met on the schematic | extracted core |
| Small-step overshoot, unloaded, 10 pF and 150 pF, each alone and with 5 kOhm | at most 25 | 12.719 | % | fast | 4.4702 | 12.719 | met on the schematic | extracted core |
| Settling within 5 mV after power-up and after enable | at most 10 | 5.7864 | us | slow | 2.8054 | 5.7864 | met on the schematic | extracted core |
| Model against transistors, unloaded closed-loop Zout at 100 kHz | at most 20 | 1.789 | % | fast | 0.031 | 1.789 | met on the schematic | model |
| Rejection of VDD at 1 MHz | at least 20 | 9.158 | dB | slow | 9.158 | 10.808 | missed on the schematic (stretch) | extracted core |
| Rejection of VSS at 1 MHz | at least 20 | 12.488 | dB | slow | 12.488 | 13.269 | missed on the schematic (stretch) | extracted core |
| Peaking up to 1 nF | at most 6 | 6.79 | dB | tt | 5.47 | 6.79 | missed on the schematic (stretch) | extracted core |
| Settled error at PAD, each input selected in turn with the other three at other levels, into 5 kOhm with 50 pF | at most 5 |  | mV |  |  |  | not measured | extracted core |
| Settled error at PAD, each input selected in turn with the other three at other levels, into 5 kOhm with 50 pF | at most 5 |  | mV |  |  |  | not measured | extracted core |
| Rejection of VDD at 10 kHz through the mux, worst selected input | at least 40 |  | dB |  |  |  | not measured | extracted core |
| Rejection of VSS at 10 kHz through the mux, worst selected input | at least 40 |  | dB |  |  |  | not measured | extracted core |
| Rejection of VDD at 1 MHz through the mux | at least 20 |  | dB |  |  |  | not measured (stretch) | extracted core |
| Rejection of VSS at 1 MHz through the mux | at least 20 |  | dB |  |  |  | not measured (stretch) | extracted core |
| PAD past its final value from the release on, after power-up and after a long disable, at 0.4 V, VDD/2 and VDD-0.4 V, into 150 pF with 5 kOhm and into 10 pF alone | at most 50 | 21.038 | mV | fast | 0.99583 | 21.038 | met on the schematic | extracted core |
| PAD past its final value after EN lows of 100 ns, 1 us, just past the EN filter and 5 ns past it, and a disable during X's hold, at 0.4 V and VDD-0.4 V, both loads | at most 50 | 21.064 | mV | fast | 0.053018 | 21.064 | met on the schematic | extracted core |
| PAD back within 1 mV after the same EN lows, timed from EN high again | at most 10 | 7.1633 | us | slow | 0 | 7.1633 | met on the schematic | extracted core |
| PAD past its final value with EN tied to VDD, VDD ramped from 0 V in 1, 11 and 100 us and dipped from 1.62 V to 1.3 V for 100 ns, 1 us and 10 us, at 0.4 V and VDD-0.4 V into 150 pF with 5 kOhm | at most 50 | 23.161 | mV | fast | 0.9955 | 23.161 | met on the schematic | extracted core |
| PAD within 1 mV of its final value after the same ramps and dips, timed from the end of the ramp or dip | at most 20 | 15.043 | us | slow | 0 | 15.043 | met on the schematic | extracted core |
<!-- specification end -->

## Main curves

<!-- curves begin -->
From `make model-map` and `make datasheet` on commit bbbe781: transistors on the extracted core, the model dotted or drawn as lines where it covers the curve.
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
From `make datasheet` on commit bbbe781.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| Supply current, enabled and unloaded, with IBIAS | 334 | 295 | 368 | uA |
| Supply current, disabled | 11.1 | 10.8 | 21.2 | uA |
| Pad current, disabled | -0.013 | -0.000 | -4.583 | uA |
| Slew rate, rising / falling, 150 pF with 5 kOhm | 1.13 / 1.67 | 0.83 / 1.35 | 1.48 / 1.85 | V/us |
| Slew rate, rising / falling, 50 pF alone | 1.16 / 1.73 | 0.85 / 1.41 | 1.52 / 1.96 | V/us |
| Settling to 1 mV, 0.4 V to VDD-0.4 V, worst edge and load | 5.51 | 6.39 | 4.59 | us |
| Recovery from PAD forced above VDD / below VSS | 5.16 / 8.30 | 4.12 / 9.29 | 5.67 / 7.47 | us |
| Input noise at 1 kHz, transistors / model | 212 / 210 | 230 / 227 | 209 / 207 | nV/rtHz |
| Input noise at 100 kHz, transistors / model | 539 / 543 | 556 / 559 | 510 / 513 | nV/rtHz |
| Input noise, 10 Hz to 1 MHz, transistors / model | 678 / 696 | 620 / 640 | 734 / 747 | uV rms |
| Supply rejection at 1 MHz, VDD / VSS, transistors | 10.1 / 13.1 | 9.2 / 12.5 | 10.8 / 13.3 | dB |
| Supply rejection at 1 MHz, VDD / VSS, model | 10.6 / 13.5 | 10.0 / 12.8 | 11.3 / 13.9 | dB |
| Input offset sigma, model | 2.08 | 2.13 | 1.71 | mV |

Over 200 mismatch samples at typical (seed 1), the output pair's quiescent current is 208 uA with a sigma of 15.7 uA (7.5%), from 169 to 248 uA. Quiescent power reaches 0.690 mW in the worst sample. The input offset sigma is 1.60 mV, and the largest offset is 5.65 mV.
<!-- figures end -->

## Model

The model (`nelpad/model.py`) is a nodal small-signal description of the buffer at one corner. It holds the input transconductor with its folded-cascode pole, the parallel path as an integrator at X followed by its output transconductor, the followers' gain, output conductance and gate-source capacitance, the output pair with its gate capacitances, Cm1 and Cm2, the class-AB injection into the drive nodes, the drive-node capacitance, Rs with the FB capacitance, and the load. Each value comes from a simulation of its block alone, with its ports held at the operating point of the whole buffer and a small AC source on one port at a time (`nelpad/blocks.py`). The offset sigma sums the threshold sigma of every parallel-path device times its measured step response at PAD. The noise sums the drive-node noise of the input stage and of the parallel path, each fitted as a white floor with flicker, and refers it through their combined transconductance.

The model row of the specification compares its unloaded closed-loop |Zout| at 100 kHz with the whole buffer's at every corner. In `make model-map` and `make datasheet` on commit e7d4e0d the peaking map, alone, stays within 0.45 dB of the transistors at every load and corner. The parameters are taken with PAD unloaded, and the DC current of 5 kOhm moves the output pair away from that operating point, so with 5 kOhm the map differs by up to 0.95 dB up to 3.3 nF and by 2.4 dB at 10 nF (tt). The model leaves out the bias cell's own supply dependence, which sets the rejection of VSS below 1 kHz at slow (65.8 dB on transistors at 100 Hz against 75.2 dB in the model). The model also splits the supply rejection by block. At 1 MHz the output pair's own supply transconductance at PAD dominates, because the loop has little gain left there, while the class-AB injection into the two drive nodes cancels between the sides.

<!-- model begin -->
From `make check` and `make model-map` on commit bbbe781.

| Corner | Model against transistors, Zout at 100 kHz (%) |
|---|---|
| tt | 0.44 |
| slow | 0.03 |
| fast | 1.79 |

Peaking map against transistors at VDD/2 (make model-map, commit bbbe781):

| Load (pF) | Load resistor | tt model / transistors (dB) | slow model / transistors (dB) | fast model / transistors (dB) |
|---|---|---|---|---|
| 1 | none | 0.41 / 0.42 | 0.37 / 0.37 | 0.44 / 0.47 |
| 3.3 | none | 0.41 / 0.42 | 0.37 / 0.38 | 0.44 / 0.47 |
| 10 | none | 0.41 / 0.42 | 0.37 / 0.38 | 0.45 / 0.47 |
| 33 | none | 0.42 / 0.43 | 0.38 / 0.39 | 0.47 / 0.49 |
| 100 | none | 0.47 / 0.48 | 0.41 / 0.42 | 0.54 / 0.57 |
| 330 | none | 2.33 / 2.15 | 1.55 / 1.46 | 2.77 / 2.44 |
| 1000 | none | 7.01 / 6.76 | 5.65 / 5.50 | 6.73 / 6.35 |
| 3300 | none | 13.91 / 13.69 | 11.23 / 11.03 | 10.72 / 10.48 |
| 10000 | none | 27.39 / 27.44 | 18.02 / 17.69 | 13.32 / 13.30 |
| 1 | 5 kOhm | 0.41 / 0.42 | 0.37 / 0.37 | 0.43 / 0.46 |
| 3.3 | 5 kOhm | 0.41 / 0.42 | 0.37 / 0.37 | 0.43 / 0.46 |
| 10 | 5 kOhm | 0.41 / 0.42 | 0.37 / 0.38 | 0.43 / 0.46 |
| 33 | 5 kOhm | 0.42 / 0.43 | 0.38 / 0.38 | 0.45 / 0.48 |
| 100 | 5 kOhm | 0.47 / 0.46 | 0.41 / 0.40 | 0.52 / 0.53 |
| 330 | 5 kOhm | 2.03 / 1.39 | 1.31 / 0.77 | 2.42 / 1.77 |
| 1000 | 5 kOhm | 6.58 / 5.84 | 5.29 / 4.56 | 6.32 / 5.78 |
| 3300 | 5 kOhm | 13.37 / 12.25 | 10.82 / 9.89 | 10.34 / 10.14 |
| 10000 | 5 kOhm | 26.19 / 23.55 | 17.49 / 15.93 | 13.01 / 13.39 |
<!-- model end -->

## Layout

| Drawn cell | Layout |
|---|---|
| nelpad_input_stage | ![input stage](layout_nelpad_input_stage.png) |
| nelpad_followers | ![followers](layout_nelpad_followers.png) |
| nelpad_output_stage | ![output stage](layout_nelpad_output_stage.png) |
