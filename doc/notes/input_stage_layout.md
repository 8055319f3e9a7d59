# Input stage layout

The input stage is drawn in three rows. The PMOS row sits above a bus channel, the NMOS row below it, and the row of 1/4 units below a second, small channel. Each row reaches its own tracks on metal 2 by metal 1 stripes, gates rise on metal 3, and a net that both rows use has a track on each side of the channel, joined by one metal 3 column. The cell measures 110.8 by 49.7 um (5506 um2) inside a substrate guard ring tied to VSS.

## Arrangement

- PMOS row, TAIL_P well: the current switch M16, then the PMOS pair as M14, M12, M13, M15 (IN, FB, FB, IN) with a dummy at each end. The well's n-tap ring is strapped to TAIL_P by the pair's sources, and the dummies have gate, source and drain on that ring.
- PMOS row, VDD well: top cascodes M36, M34, M35, M37, then folding sources M32, M30, M31, M33, then the fold reference M17, the cascode bias stack and the reference mirror.
- NMOS row: mirror sinks M44, M42, M43, M45 and bottom cascodes M40, M38, M39, M41 under the PMOS pair and the top cascodes. The NMOS pair M21, M19, M20, M22 with a dummy at each end sits under the folding sources in a p-well inside deep n-well. Its p-tap ring is strapped to TAIL_N and the deep n-well ring to VDD. The bias sinks M8, M4, M5 and M18 follow.
- Unit row: the 13 switch-diode units and the 8 tail units in one row, with tail units at positions 2, 5, 7, 10, 12, 15, 17 and 20 of 21, so both groups share the row's centre. One gate bar serves the row.

In every matched group the FB devices are in the middle and each device has the same orientation. The folding nets run mostly vertically between the rows, because each group sits above or below the devices it connects to.

## Switch contacts

The 8-finger switch (pfet_01v8 7/0.18) has a gate pitch of 0.47 um, which is too tight for contacts on one side, so the kit's generator contacts the gates alternately above and below a centred diffusion. The first cut took the switch's stripes down on metal 1 through the lower contacts, and LVS found SWITCH and TAIL_P as one net. The sources and drains are now strapped on metal 2 inside the diffusion and leave on metal 3. The two gate bars are joined at the left end, and the TAIL_P ring sits 0.5 um lower to clear the lower contacts.

## Excess phase from wiring

The first cut that matched lagged 8.0 degrees at 2 MHz at typical, against 5.4 degrees for the schematic without wire loads. We found the cause by simulating the extracted netlist with the wiring capacitance of one group of nets removed at a time:

| Nets without wiring capacitance | Lag at 2 MHz, tt (deg) |
|---|---|
| none (first cut) | 7.97 |
| FOLD_TOP_FB, FOLD_TOP_N, FOLD_TOP_P | 6.46 |
| MIRROR | 6.98 |
| FOLD_BOT_FB, FOLD_BOT_N, FOLD_BOT_P | 7.57 |
| all | 5.39 |

The folding nodes carried 13 to 25 fF each against the 2 fF estimated in the schematic. We made the following changes:
- The rows were rearranged as above, so that the NMOS pair sits under the folding sources and the sinks under the PMOS pair.
- The folding tracks were placed next to their rows, so that their stripes are short and one metal 3 join spans the channel.
- Neighbours with the same gate net share one gate bar and one riser.
- The NMOS row was moved up under the lowest tracks, which only its stripes cross.
- The track pitch was reduced to 0.56 um.

The lag fell to 7.44 degrees. The signal nets now carry the following wiring capacitance, coupling included:

| Net | fF | Net | fF |
|---|---|---|---|
| MIRROR | 17.8 | FOLD_BOT_FB | 14.8 |
| FOLD_TOP_FB | 15.7 | FOLD_BOT_N | 10.0 |
| FOLD_TOP_N | 9.7 | FOLD_BOT_P | 8.9 |
| FOLD_TOP_P | 10.6 | DRIVE_N | 5.7 |
| IN | 17.3 | DRIVE_P | 5.3 |
| FB | 14.9 | whole cell | 407 |

## Results

Block bench on the extracted netlist (`signoff run signoff/nelpad_input_stage.toml`) and on the schematic without wire loads (`signoff sim signoff/nelpad_input_stage.toml blk_input_stage --corner tt,slow,fast --schematic`):

| Figure | tt | slow | fast |
|---|---|---|---|
| gm_min_us to gm_max_us, extracted | 4.90 to 5.10 | 5.27 to 5.70 | 4.47 to 4.70 |
| gm_spread_pct, extracted | 4.1 | 8.1 | 5.0 |
| phase_2mhz_deg, extracted | 7.44 | 7.13 | 7.72 |
| phase_2mhz_deg, schematic | 5.37 | 5.32 | 5.49 |
| f3db_mhz, extracted | 19.4 | 20.1 | 18.8 |
| f3db_mhz, schematic | 25.0 | 25.3 | 24.5 |

DRC is clean in Magic's and KLayout's decks, and LVS matches 59 devices and 7 ports (the dummies are dropped as shorted devices). A whole sign-off run of the cell takes about 6 s, and the Magic script about 1.3 s.

In the whole buffer (`signoff sim CONFIG step loopgain --corner tt,slow,fast` on a copy of the whole-buffer configuration, followers extracted in both runs), the extracted input stage lowers the least phase margin from 61.0 to 58.4 degrees (fast) and raises the worst small-step overshoot from 9.6 to 11.6% (fast, limit 25%).

`signoff run signoff/nelpad_input_stage.toml` on commit f9fb008 (the cell as drawn in commit c86f7d4) gives the same gm spread, 4.1 to 8.1%.
