# Enable, supply-good and release

NELPAD is switched on by its EN pin and by the supply. The pin must be trustworthy as a reference from its release, so every mode change is judged by what PAD does on the way: from the release on, PAD may pass its final value by at most 50 mV after an enable, a power-up, a short EN low or a supply dip, at every corner, into 150 pF with 5 kOhm and into 10 pF alone. Until the release PAD is not driven, and the output's leakage can carry a light load past its final value, so a power-up at fast into 10 pF alone fails this bound before the release. This note describes how the buffer is released, and what changed from the first two builds. The signal path, its budgets and the reasons for it are in the README and the design review.

## Cells

| Cell | Ports | Role in the sequence |
|---|---|---|
| nelpad_supply_good | IBIAS VDD VSS GOOD | GOOD is low from VDD = 0 until VDD passes about 1.5 V, with about 50 mV of hysteresis; once it has been high and falls, it stays low for at least 5 us |
| nelpad_bias | EN GOOD IBIAS ENB ACTIVE REF_* VDD VSS | EN filter, ACTIVE = filtered EN and GOOD, reference mirrors, release delay, ENB |
| nelpad_followers | DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P REF_FOLLOW_N REF_FOLLOW_P ENB VDD VSS | both followers, a series switch from each follower's source (FS_N, FS_P) to its output gate, the gate pull-offs, and the drive-node pre-bias loops |
| nelpad_output_stage | DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P PAD REF_CLASS_AB VDD VSS | as before, with the class-AB sense devices' gates on FS_N and FS_P |
| nelpad_parallel_path | (unchanged) | X held at X_REF and the input tail off while ENB is high and for a further 1.8 us |

ACTIVE is the filtered enable. The four-input mux that is still to come in front of the buffer will take it as its enable, so that a short EN low opens no channel either.

## Normal operation

While the buffer is enabled, ENB is low. Each gate switch is closed, so each follower drives its output gate as before, and the pre-bias loops draw no current. The gate switches add their resistance and junction capacitance to the gate nodes. The PMOS gate pole was 30 MHz at fast and 43 MHz at slow on the schematic without them, and is 23.7 and 32.0 MHz on the extracted followers with them (blk_followers, pole_p_mhz), against 10 fu = 19 MHz at fast with 150 pF. The stability and peaking rows judge what that costs.

## Release sequence

1. EN rises with GOOD high, or GOOD rises with EN high. ACTIVE rises at once and every reference starts.
2. For the release delay (about 1.8 us, 2 pF charged at 1 uA), ENB stays high. Both output gates are held at their off rails by the pull-offs, and the gate switches are open. Each follower runs into its own current source, and a replica of its output device (one whole finger of it, on the follower's source) closes a loop onto the drive node, against a reference of Iq divided by the number of fingers (4 uA for the PMOS, 16 uA for the NMOS). The drive node settles where the follower's source would bias the output device near Iq at every corner, because the replica and the follower are the same devices as the ones they stand for (follower drain at its rail, so its drain-induced barrier lowering is included). The class-AB loop's sense devices take their gates from the followers' sources too, so the loop sees the pre-bias current and is in balance when ENB falls.
3. ENB falls. The gate switches close and the pre-bias loops open. Each output gate moves from its rail to its follower's source within a few nanoseconds, and both output devices start near Iq together, with the drive nodes free. The Miller capacitors then limit PAD's slew, so even 10 pF alone is moved only as fast as the loop follows.
4. The parallel path holds X at X_REF for a further 1.8 us, with its input tail off, so that the main loop alone brings PAD to its target and the integrator then removes the last 10 to 20 mV from the side it is on (note on X's hold offset).

The plan's first direction cut each follower by a switch in its drain instead. A cut drain floats to its follower's source, and when the switch closed it swung by up to 1.9 V and kicked each drive node by 0.13 to 0.55 V through the follower's Cgd, which threw PAD into 10 pF 140 to 210 mV past its value at fast (note on enable pre-bias). A switch between the follower's source and the output gate carries no such swing, because the follower's source already sits at the level the gate goes to.

## Disabled state

With ACTIVE low every reference current stops, both output gates are held at their off rails, and the gate switches are open, so PAD is high impedance. The drive nodes are not pulled to the rails any more: with the gate switches open, a follower that conducts has no path to its output gate. The supply current while disabled must not exceed the second build's 24 uA at fast, and PAD's leakage its 5.4 uA at fast.

## Short EN lows

A disabled PAD is high impedance, so any real disable lets the load discharge it (5 kOhm with 150 pF is 0.75 us). EN is therefore filtered in the bias cell. While EN is low, a current from IBIAS discharges a capacitor that EN high recharges at once, and a Schmitt trigger reads it. A low shorter than about 2 us (at least 1 us at fast) leaves ACTIVE high, so it changes nothing in the references, the followers, the output stage, the parallel path's hold or the mux. A longer low is a full disable, and the next enable is a full release. The filter's shortest full disable is stated per corner by the enable_glitch bench (filter_us). EN high acts at once, so enable is not delayed.

## Supply-good

The loop needs its tallest stack to have headroom before it is released, and a release on a supply that is still ramping winds up the integrator (design review S3). The headroom sweep (note on headroom at slow) puts the need of the tallest stacks between 1.38 V (tt) and 1.52 V (slow), which is wider than the budget below allows. nelpad_supply_good therefore does not copy one stack. It compares VDD with the source-gate voltage of a long PMOS whose gate sits at VSS, against a sink mirrored from IBIAS, and that voltage stays within 1.47 to 1.50 V at every corner because the PMOS's threshold falls from slow to fast while its overdrive rises (note on the supply-good detector). Budgets:

- The rising threshold, plus three sigma of its spread, plus the hysteresis, sits under 1.62 V at every corner.
- The falling threshold less three sigma stays above 1.35 V, and the buffer meets the function row down to 1.34 V at slow (headroom note).
- GOOD is low while VDD ramps from 0 V, before any of the detector's own bias is up.
- Once GOOD has been high and falls, it stays low for at least 5 us after VDD is back, which is longer than the release delay plus X's hold at slow. A brown-out therefore always ends in a full release and never leaves the loop half reset. At power-up there is no such hold, since everything starts from reset, so the start-up row keeps its 10 us.
- The detector draws under 1 uA from the supply, enabled or not.

EN acts only while GOOD is high. With EN tied to VDD, the release waits for GOOD, so ramps from 1 us to 1 ms all end in the same release sequence.

## Verification

| Bench | What it shows |
|---|---|
| startup | after power-up and after a long disable, at 0.4 V, VDD/2 and VDD-0.4 V, into 150 pF with 5 kOhm and into 10 pF alone: settling within 5 mV (start-up row) and PAD's excursion past its final value from the release on (enable_excursion); the disabled supply and PAD currents |
| enable_glitch | EN lows of 100 ns, 1 us, just longer than the filter and 5 ns longer than it, and a full disable during X's hold, at 0.4 V and VDD-0.4 V, both loads: excursion and return within 1 mV (en_low_excursion, en_low_settling), and the filter's shortest full disable |
| supply_ramp | VDD ramped from 0 V in 1 us to 100 us (and 1 ms outside CI) with EN tied to VDD, and dips from 1.62 V to 1.3 V for 100 ns, 1 us and 10 us, at 0.4 V and VDD-0.4 V: excursion and settling within 1 mV |
| blk_supply_good | rising and falling thresholds at every corner, their spread from a mismatch run, GOOD's hold time after a fall |
| headroom | every device's vds - vdsat on the extracted cells at every corner, and the VDD sweep that sets the threshold |
