# Followers layout with gate switches

The followers cell keeps its two rows around one metal 2 bus channel. The PMOS follower M1 has its own n-well, strapped to FS_P by its sources. The gate switch M15 is the first device in the VDD well, right beside M1, so the FS_P and GATE_P buses only run over M1, M15 and the pull-off M12. The NMOS follower M4 stays in its p-well inside deep n-well, with the p-tap ring strapped to FS_N, and the gate switch M16 is the first substrate device beside it.

- Upper row, VDD well: M15, M12, M9, M3, M2, the replica M17 with its switch M18, M7, M8, M23, M24.
- Lower row, substrate: M16, M14, M10, M6, M19, M20, M5, M21, M22.
- M23 sits beside M8 and M19 beside M6, with the same orientation, because each copies its neighbour's current for the pre-bias loops.
- FS_P, GATE_P, FS_N and GATE_N are 0.8 um wide and lie next to their rows. The other buses are 0.4 um wide.
- Each bus stops at its last connection. The series nets REP_P_S and SRC_N_S share one track, and SINK_P_S and REP_N_S another.

The cell measures 2503.6 um2 against 1710 um2 before the switches were added. Six new tracks make the channel 6.4 um taller, and both rows grew by 9 to 10 um.

## Operating point of the extracted cell at fast

DRC and LVS were clean on the first cut, but follower_gain read 8.6e-6 at fast on the extracted cell. The schematic gives 0.954 there. The bench's first `op` at fast needed source stepping on the extracted netlist. The operating point of the following `ac` run failed source stepping with ngspice's default number of steps and fell back to a transient operating point, at which the gain at 2 MHz reads 0.71 for the PMOS follower and 8.6e-6 for the NMOS follower. The schematic converges at fast without any stepping. Whether the extracted netlist converges depends on the order of its devices, so a small change to the layout can bring the failure back or hide it.

More source-stepping steps give the true operating point at all three corners, while more gmin steps (`gminsteps=50`) fix fast but make slow fail. With `[spice] options = "itl6=200"` in a scratch copy of signoff/nelpad_followers.toml, `signoff run` ends in SIGNOFF PASS:

| Corner | follower_gain, schematic | follower_gain, extracted |
|---|---|---|
| tt | 0.958 | 0.958 |
| slow | 0.951 | 0.951 |
| fast | 0.954 | 0.954 |

The bench now sets itl6 = 200, and the row is met at every corner on the extracted cell (`signoff run signoff/nelpad_followers.toml`).
