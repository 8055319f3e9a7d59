# NELPAD

NELPAD is an analog output pad buffer for the 1.8 V DAC and reference pins of a microcontroller on SKY130. It is a unity-gain class-AB driver with its pad clamps, and it shares the core supply (1.62 V to 1.98 V, -40 C to 85 C). It drives board capacitance from 10 pF to 150 pF, alone or with 5 kOhm, with at most 3 dB of peaking.

The buffer is stabilised by output impedance shaping rather than by a large Miller capacitor (R. van der Zee and F. Mostert, "Output Impedance Shaping for Frequency Compensation of MOS Audio Power Amplifiers", sections II and III). Nested Miller compensation uses a source follower of unity gain as its penultimate stage, one driving each output gate, and a parallel gain path that acts only below crossover. No capacitor around an output device exceeds that device's gate-source capacitance at typical.

```
 IN ──►┌──────────────┐ DRIVE_N ┌───────────┐ GATE_N ┌──────────────┐
       │ input_stage  ├────────►│           ├───────►│              │
 FB ──►│ (gm1)        ├────────►│ followers ├───────►│ output_stage ├──► PAD
  ▲    └──────────────┘ DRIVE_P │ (A2 = 1)  │ GATE_P │ (gm3, AB)    │     │
  │    ┌──────────────┐   ▲  ▲  └───────────┘        └──┬────┬──────┘     │
  ├───►│parallel_path ├───┘  └── Cm1n, Cm1p from PAD ───┘    └ Cm2n, Cm2p │
  │    │(gmx, CX, gmy)│                                                   │
  │    └──────────────┘        pad_network: PAD ── Rs ── FB, clamps at FB │
  └───────────────────────────────────────────────────────────────────────┘
```

## Results

<!-- results begin -->
From `signoff run signoff/nelpad.toml` on commit 5978b88, schematic netlists with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peaking, 10 to 150 pF alone and with 5 kOhm, at 0.4 V, VDD/2 and VDD-0.4 V | at most 3 | 0.625 | dB | fast | 0.436 | 0.625 | met on the schematic |
| -3 dB bandwidth into 50 pF at VDD/2 | at least 1 | 2.3416 | MHz | slow | 2.3416 | 3.0083 | met on the schematic |
| Rejection of VDD at 10 kHz | at least 40 | 53.061 | dB | slow | 53.061 | 63.826 | met on the schematic |
| Rejection of VSS at 10 kHz | at least 40 | 52.732 | dB | slow | 52.732 | 60.732 | met on the schematic |
| THD, 10 kHz 1.0 Vpp at VDD/2 into 5 kOhm with 100 pF | at most -54 | -78.919 | dB | fast | -80.002 | -78.919 | met on the schematic |
| Input offset standard deviation at 0.9 V, untrimmed | at most 2.5 | 2.0318 | mV | tt, sigma of 50 samples | 2.0318 | 2.0318 | met on the schematic |
| Quiescent power, enabled and unloaded | at most 0.9 | 0.503 | mW | tt | 0.503 | 0.503 | met on the schematic |
| Largest compensation capacitor over the Cgs of its output device | at most 1 | 0.77298 |  | tt | 0.33735 | 0.77298 | met on the schematic |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2076 | mV | tt | 0.065 | 0.2076 | met on the schematic |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2377 | mV | slow | 0.0172 | 0.2377 | met on the schematic |
| Small-step overshoot, unloaded, 10 pF and 150 pF, each alone and with 5 kOhm | at most 25 | 9.9744 | % | fast | 4.422 | 9.9744 | met on the schematic |
| Settling within 5 mV after power-up and after enable | at most 10 | 7.5618 | us | slow | 5.5909 | 7.5618 | met on the schematic |
| Model against transistors, unloaded closed-loop Zout at 100 kHz | at most 20 |  | % |  |  |  | not measured |
| Rejection of VDD at 1 MHz | at least 20 | 11.532 | dB | slow | 11.532 | 12.677 | missed on the schematic (stretch) |
| Rejection of VSS at 1 MHz | at least 20 | 10.918 | dB | slow | 10.918 | 13.076 | missed on the schematic (stretch) |
| Peaking up to 1 nF | at most 6 | 5.314 | dB | tt | 3.973 | 5.314 | met on the schematic (stretch) |
<!-- results end -->

The input stage, the followers and the output stage are drawn in Magic, and every whole-buffer bench simulates their extracted netlists. The bias cell, the parallel path and the pad network are still schematics with estimated wire loads. Each drawn cell also signs off alone in its own configuration (`signoff/nelpad_input_stage.toml`, `signoff/nelpad_followers.toml`, `signoff/nelpad_output_stage.toml`), with both DRC decks, LVS and one row of its own on the extracted netlist. Rows that miss are listed with their measured figures in `signoff/pending`, which CI prints.

| Drawn cell | Layout |
|---|---|
| nelpad_input_stage | ![input stage](doc/layout_nelpad_input_stage.png) |
| nelpad_followers | ![followers](doc/layout_nelpad_followers.png) |
| nelpad_output_stage | ![output stage](doc/layout_nelpad_output_stage.png) |

## Set-up

```
make          # netlists from the schematics, then the typical function bench with its figures
make check    # layouts, tests and sign-off of every configuration, as CI runs them
```

These targets serve design work and are not part of CI:

| Target | What it runs |
|---|---|
| `make blocks` | each block bench at typical, on the schematics |
| `make headroom` | the headroom deck at three corners: every drive, gate and bias node with its margin to the rails, and each conducting device's margin above saturation |
| `make mismatch` | 400 mismatch samples at typical and 100 each at slow and fast: offset, the parallel path's node X against the rails, quiescent current and power |
| `make crossings` | each block's shortest bench and the function bench at the crossings of process, supply, temperature and passives in `benches/crossings.toml` |
| `make pictures` | the layout pictures in `doc/`, written by `tools/render_layout.py` from the extracted GDS |

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Magic, KLayout's Python module (`PYTHON_EXE` for the pictures), GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification and checks the drawn cells. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on the pending list.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols |
| `spice/nelpad.spice` | the top cell, hand-written SPICE |
| `layout/` | one Magic Tcl script for each drawn cell |
| `benches/` | one ngspice deck a specification row, design decks (headroom, loop gain, mismatch, disabled states), block benches in `benches/blocks/`, and the crossings configuration |
| `nelpad/` | measurement of peaking, supply rejection, THD, saturation margins and the compensation ratio from what the benches write |
| `tests/` | tests of the measurement code with known answers, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tools/` | the README results table and the layout pictures |
| `doc/` | design review, notes on design failures, layout pictures |
