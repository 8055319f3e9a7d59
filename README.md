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
No sign-off run has been recorded here yet.
<!-- results end -->

Every figure above comes from schematic netlists with estimated wire loads. No cell is drawn yet, so no row has been judged on extracted transistors. Rows that miss are listed with their measured figures in `signoff/pending`, which CI prints.

## Set-up

```
make          # netlists from the schematics, then the typical function bench with its figures
make check    # tests and sign-off, as CI runs them
```

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, xschem, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on the pending list.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols |
| `spice/nelpad.spice` | the top cell, hand-written SPICE |
| `benches/` | one ngspice deck a specification row, the headroom deck, and block benches in `benches/blocks/` |
| `nelpad/` | measurement of peaking, supply rejection and THD from the raw files of the benches |
| `tests/` | tests of the measurement code with known answers, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |
