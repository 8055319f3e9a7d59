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
<!-- specification end -->

## Main curves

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
<!-- figures end -->

## Model

The model (`nelpad/model.py`) is a nodal small-signal description of the buffer at one corner. It holds the input transconductor with its folded-cascode pole, the parallel path as an integrator at X followed by its output transconductor, the followers' gain, output conductance and gate-source capacitance, the output pair with its gate capacitances, Cm1 and Cm2, the class-AB injection into the drive nodes, the drive-node capacitance, Rs with the FB capacitance, and the load. Each value comes from a simulation of its block alone, with its ports held at the operating point of the whole buffer and a small AC source on one port at a time (`nelpad/blocks.py`). The offset sigma sums the threshold sigma of every parallel-path device times its measured step response at PAD. The noise sums the drive-node noise of the input stage and of the parallel path, each fitted as a white floor with flicker, and refers it through their combined transconductance.

The model row of the specification compares its unloaded closed-loop |Zout| at 100 kHz with the whole buffer's at every corner. The model also splits the supply rejection by block. At 1 MHz the output pair's own supply transconductance at PAD dominates, because the loop has little gain left there, while the class-AB injection into the two drive nodes cancels between the sides.

<!-- model begin -->
<!-- model end -->

## Layout

| Drawn cell | Layout |
|---|---|
| nelpad_input_stage | ![input stage](layout_nelpad_input_stage.png) |
| nelpad_followers | ![followers](layout_nelpad_followers.png) |
| nelpad_output_stage | ![output stage](layout_nelpad_output_stage.png) |
