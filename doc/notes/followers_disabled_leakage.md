# PMOS follower leakage while disabled

With ENB high the pull-offs hold both followers' wells at their rails. GATE_P, the PMOS follower's n-well, stays within 10.1 mV of VDD and GATE_N, the NMOS follower's p-well, within 2 uV of VSS at every corner, with the references stopped, both drive nodes left to the pull-offs, and PAD driven through 100 Ohm to mid-supply, to each rail and to 0.5 V past each rail. This is the blk_followers bench on the extracted cell (`signoff run signoff/nelpad_followers.toml`).

The followers' own supply current while disabled is 41 nA at typical and 0.05 nA at slow, but 7.0 uA at fast. Nearly all of it is subthreshold leakage of the PMOS follower (pfet_01v8_lvt 40/0.35). Its gate and source both sit at VDD, so it leaks at Vgs = 0 with its drain at VSS, and at 85 C in the ff models that is 6.6 uA. It flows from VDD through the GATE_P pull-off (M12) and sets the 10 mV drop on GATE_P. The NMOS follower leaks 1.5 nA in the same state.

No row of the specification limits the disabled supply current, so the cell is unchanged. The leakage can be removed with an nfet_01v8 switch in series with the follower's drain, gated by the local enable. The follower stays saturated as long as its drain is below DRIVE_P plus a threshold, which leaves ample room for the few millivolts that 10 uA drops across such a switch.

The figures were taken again with `signoff sim signoff/nelpad_followers.toml blk_followers` at each corner on commit f9fb008 (the followers as drawn in commit e09bd22).
