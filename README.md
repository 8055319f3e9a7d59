# NELPAD

NELPAD is an analog output pad buffer for the 1.8 V DAC and reference pins of a microcontroller on SKY130. It is a unity-gain class-AB driver with its pad clamps, and it shares the core supply (1.62 V to 1.98 V, -40 C to 85 C). It drives board capacitance from 10 pF to 150 pF, alone or with 5 kOhm, with at most 3 dB of peaking.

The buffer is stabilised by output impedance shaping rather than by a large Miller capacitor (R. van der Zee and F. Mostert, "Output Impedance Shaping for Frequency Compensation of MOS Audio Power Amplifiers", sections II and III). Nested Miller compensation uses a source follower of unity gain as its penultimate stage, one driving each output gate, and a parallel gain path that acts only below crossover. No capacitor around an output device exceeds that device's gate-source capacitance at typical.

```
 IN ──►┌──────────────┐ DRIVE_N ┌───────────┐ GATE_N ┌──────────────┐
       │ input_stage  ├────────►│           ├───────►│              │
 FB ──►│ (gm1)        ├────────►│ followers ├───────►│ output_stage ├──► PAD
  ▲    └──────────────┘ DRIVE_P │ (A2 = 1)  │ GATE_P │ (gm3, AB)    │     │
  │    ┌──────────────┐   ▲  ▲  └─────▲─────┘        └──┬────┬──────┘     │
  ├───►│parallel_path ├───┘  └── Cm1n, Cm1p from PAD ───┘    └ Cm2n, Cm2p │
  │    │(gmx, CX, gmy)│◄─┐          │ ENB                                 │
  │    └──────────────┘  │ ENB ┌────┴─────┐ GOOD ┌─────────────┐          │
  │                      └─────┤   bias   │◄─────┤ supply_good │          │
  │                   EN ─────►│ (filter) │      └─────────────┘          │
  │                            └──────────┘                               │
  │                            pad_network: PAD ── Rs ── FB, clamps at FB │
  └───────────────────────────────────────────────────────────────────────┘
```

The buffer is released in one sequence, whether by EN or by the supply (doc/architecture.md). EN is filtered, so a low shorter than about 2 us changes nothing, and it acts only while nelpad_supply_good reports a supply near 1.5 V or more. While ENB is high, the output gates sit at their off rails behind switches and a replica loop on each follower holds its drive node where the output would carry about Iq. When ENB falls both outputs start together, and the parallel path's integrator is held for a further 1.8 us.

## Results

<!-- results begin -->
From `signoff run signoff/nelpad.toml` on commit bbbe781: nelpad_input_stage, nelpad_followers, nelpad_output_stage from their extracted layouts, nelpad_bias, nelpad_parallel_path, nelpad_pad_network, nelpad_supply_good as schematics with estimated wire loads. The Status column is sign-off's own wording; the Netlists column says what each row simulated.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Peaking, 10 to 150 pF alone and with 5 kOhm, at 0.4 V, VDD/2 and VDD-0.4 V | at most 3 | 0.746 | dB | fast | 0.452 | 0.746 | met on the schematic | 3 extracted, 4 schematic |
| -3 dB bandwidth into 50 pF at VDD/2 | at least 1 | 2.4544 | MHz | slow | 2.4544 | 3.1164 | met on the schematic | 3 extracted, 4 schematic |
| Rejection of VDD at 10 kHz | at least 40 | 50.128 | dB | slow | 50.128 | 55.048 | met on the schematic | 3 extracted, 4 schematic |
| Rejection of VSS at 10 kHz | at least 40 | 50.74 | dB | slow | 50.74 | 56.791 | met on the schematic | 3 extracted, 4 schematic |
| THD, 10 kHz 1.0 Vpp at VDD/2 into 5 kOhm with 100 pF | at most -54 | -76.554 | dB | tt | -79.153 | -76.554 | met on the schematic | 3 extracted, 4 schematic |
| Input offset standard deviation at 0.9 V, untrimmed | at most 2.5 | 1.8044 | mV | tt, sigma of 200 samples | 1.8044 | 1.8044 | met on the schematic | 3 extracted, 4 schematic |
| Quiescent power, enabled and unloaded | at most 0.9 | 0.60182 | mW | tt | 0.60182 | 0.60182 | met on the schematic | 3 extracted, 4 schematic |
| Largest compensation capacitor over the Cgs of its output device | at most 1 | 0.77223 |  | tt | 0.33492 | 0.77223 | met on the schematic | 3 extracted, 4 schematic |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2199 | mV | tt | 0.079 | 0.2199 | met on the schematic | 3 extracted, 4 schematic |
| Settled tracking error, 0.4 V to VDD-0.4 V into 5 kOhm with 50 pF | at most 5 | 0.2199 | mV | tt | 0.0242 | 0.2199 | met on the schematic | 3 extracted, 4 schematic |
| Small-step overshoot, unloaded, 10 pF and 150 pF, each alone and with 5 kOhm | at most 25 | 12.719 | % | fast | 4.4702 | 12.719 | met on the schematic | 3 extracted, 4 schematic |
| Settling within 5 mV after power-up and after enable | at most 10 | 5.7864 | us | slow | 2.8054 | 5.7864 | met on the schematic | 3 extracted, 4 schematic |
| Model against transistors, unloaded closed-loop Zout at 100 kHz | at most 20 | 1.789 | % | fast | 0.031 | 1.789 | met on the schematic | 3 extracted, 4 schematic |
| Rejection of VDD at 1 MHz | at least 20 | 9.158 | dB | slow | 9.158 | 10.808 | missed on the schematic (stretch) | 3 extracted, 4 schematic |
| Rejection of VSS at 1 MHz | at least 20 | 12.488 | dB | slow | 12.488 | 13.269 | missed on the schematic (stretch) | 3 extracted, 4 schematic |
| Peaking up to 1 nF | at most 6 | 6.79 | dB | tt | 5.47 | 6.79 | missed on the schematic (stretch) | 3 extracted, 4 schematic |
| Settled error at PAD, each input selected in turn with the other three at other levels, into 5 kOhm with 50 pF | at most 5 |  | mV |  |  |  | not measured | 3 extracted, 4 schematic |
| Settled error at PAD, each input selected in turn with the other three at other levels, into 5 kOhm with 50 pF | at most 5 |  | mV |  |  |  | not measured | 3 extracted, 4 schematic |
| Rejection of VDD at 10 kHz through the mux, worst selected input | at least 40 |  | dB |  |  |  | not measured | 3 extracted, 4 schematic |
| Rejection of VSS at 10 kHz through the mux, worst selected input | at least 40 |  | dB |  |  |  | not measured | 3 extracted, 4 schematic |
| Rejection of VDD at 1 MHz through the mux | at least 20 |  | dB |  |  |  | not measured (stretch) | 3 extracted, 4 schematic |
| Rejection of VSS at 1 MHz through the mux | at least 20 |  | dB |  |  |  | not measured (stretch) | 3 extracted, 4 schematic |
| PAD past its final value from the release on, after power-up and after a long disable, at 0.4 V, VDD/2 and VDD-0.4 V, into 150 pF with 5 kOhm and into 10 pF alone | at most 50 | 21.038 | mV | fast | 0.99583 | 21.038 | met on the schematic | 3 extracted, 4 schematic |
| PAD past its final value after EN lows of 100 ns, 1 us, just past the EN filter and 5 ns past it, and a disable during X's hold, at 0.4 V and VDD-0.4 V, both loads | at most 50 | 21.064 | mV | fast | 0.053018 | 21.064 | met on the schematic | 3 extracted, 4 schematic |
| PAD back within 1 mV after the same EN lows, timed from EN high again | at most 10 | 7.1633 | us | slow | 0 | 7.1633 | met on the schematic | 3 extracted, 4 schematic |
| PAD past its final value with EN tied to VDD, VDD ramped from 0 V in 1, 11 and 100 us and dipped from 1.62 V to 1.3 V for 100 ns, 1 us and 10 us, at 0.4 V and VDD-0.4 V into 150 pF with 5 kOhm | at most 50 | 23.161 | mV | fast | 0.9955 | 23.161 | met on the schematic | 3 extracted, 4 schematic |
| PAD within 1 mV of its final value after the same ramps and dips, timed from the end of the ramp or dip | at most 20 | 15.043 | us | slow | 0 | 15.043 | met on the schematic | 3 extracted, 4 schematic |
<!-- results end -->

The input stage, the followers and the output stage are drawn in Magic, and every whole-buffer bench simulates their extracted netlists. The bias cell, the supply-good detector, the parallel path and the pad network are still schematics with estimated wire loads. Each drawn cell also signs off alone in its own configuration (`signoff/nelpad_input_stage.toml`, `signoff/nelpad_followers.toml`, `signoff/nelpad_output_stage.toml`), with both DRC decks, LVS and one row of its own on the extracted netlist. Rows that miss are listed with their measured figures in `signoff/pending`, which CI prints.

| Drawn cell | Layout |
|---|---|
| nelpad_input_stage | ![input stage](doc/layout_nelpad_input_stage.png) |
| nelpad_followers | ![followers](doc/layout_nelpad_followers.png) |
| nelpad_output_stage | ![output stage](doc/layout_nelpad_output_stage.png) |

A Python model (`nelpad/model.py`) describes the buffer's small-signal loop node by node. The model bench (`python3 -m nelpad.agreement`, run by sign-off at every corner) simulates each block alone at the whole buffer's operating point, takes the model's transconductances, conductances and capacitances from those runs, and compares the model's unloaded |Zout| at 100 kHz with the whole buffer's. From the same parameters the model maps peaking from 1 pF to 10 nF and gives the offset sigma, the input noise and the supply rejection split by block. The datasheet (`doc/datasheet.md`) collects the figures and the main curves.

The enable filter and the supply-good detector are transistor circuits inside their cells, and the specification asks for no logic, so there is no logic bench, no OpenROAD flow and no logic fault. The planted faults are two circuit slips (`tests/faults/class_ab_reference_decimal.patch`, caught by the power row, and `tests/faults/parallel_path_cx_decimal.patch`, which moves the model's |Zout| and peaking and is caught by the stability row) and one layout slip (`tests/faults/followers_gate_via_missing.patch`, caught by LVS).

## Set-up

```
make          # netlists from the schematics and layouts of the drawn cells, then the typical function bench with its figures
make check    # the pinned Python packages in build/venv, then layouts, tests and sign-off of every configuration, as CI runs them
```

`make` builds all that the function bench simulates, the netlists of every cell and the Magic layouts of the drawn ones, and prints the bench's figures at typical. `make check` first installs the packages of `requirements.txt` into a virtual environment in `build/venv`, once and again only when that file changes, and leaves your own Python untouched. It then runs the tests and the sign-off of every configuration with that environment first on `PATH`, so that the Python steps which sign-off runs find their packages.

These targets serve design work and are not part of CI:

| Target | What it runs |
|---|---|
| `make blocks` | each block bench at typical, on the schematics |
| `make headroom` | the headroom deck at three corners, on the extracted cells and on the schematics: every drive, gate and bias node with its margin to the rails, and each conducting device's margin above saturation |
| `make supply-ramp-long` | the 1 ms supply ramp with EN tied to VDD at three corners, too long for CI |
| `make mismatch` | 400 mismatch samples at typical and 100 each at slow and fast: offset, the parallel path's node X against the rails, quiescent current and power |
| `make crossings` | each block's shortest bench and the function bench at the crossings of process, supply, temperature and passives in `benches/crossings.toml` |
| `make pictures` | the layout pictures in `doc/`, written by `tools/render_layout.py` from the extracted GDS |
| `make model-map` | the model bench and transistor peaking runs from 1 pF to 10 nF at three corners, compared by `tools/model_map.py` in `doc/datasheet_peaking_map.png`, `doc/datasheet_zout.png` and `doc/model_map.json` |
| `make datasheet` | the model map, the datasheet benches at three corners and a 200-sample mismatch run, then the curves and the generated tables of `doc/datasheet.md` |

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Magic, KLayout's Python module (`PYTHON_EXE` for the pictures), GNU make, git, Python 3.11 with its `venv` module (`make check` installs the packages of `requirements.txt`), and `signoff`, the sign-off command that judges every row of the specification and checks the drawn cells. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on the pending list.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols |
| `spice/nelpad.spice` | the top cell, hand-written SPICE |
| `layout/` | one Magic Tcl script for each drawn cell |
| `benches/` | one ngspice deck a specification row, the mode-change decks (start-up, EN lows, supply ramps and dips), design decks (headroom and its supply sweep, loop gain, mismatch, disabled states), block benches in `benches/blocks/`, and the crossings configuration |
| `nelpad/` | measurement of peaking, supply rejection, THD, saturation margins and the compensation ratio from what the benches write, and the small-signal model (`model.py`) with its parameters from block simulations (`blocks.py`, run by the model bench `agreement.py`) |
| `tests/` | tests of the measurement code with known answers, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tools/` | the README results table, the layout pictures, the model map and the datasheet's curves and tables |
| `doc/` | the datasheet, design review, notes on design failures, pictures |
