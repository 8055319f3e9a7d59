Design review
=============

The plan was reviewed against the specification before any design work, and the findings below were fixed in the plan or in the circuits. Later cases, from a second reading of the plan and from simulation, are added at the end of the first table. The first build was then reviewed again, and so was the change that answered that review; their findings have tables of their own. Each case names the bench or run that covers it.

In the first table, row figures are from ``signoff run signoff/nelpad.toml`` on commit 5978b88 and block bench figures from ``signoff sim signoff/nelpad.toml BENCH --corner CORNER`` on the same circuits, except where a case names an earlier cut. Those figures are from schematic netlists with estimated wire loads. Figures in the later tables name their own runs.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A floating class-AB pair between DRIVE_N and DRIVE_P has no quiescent point at both extreme corners, because DRIVE_N - DRIVE_P changes sign from slow to fast.
     - serious
     - Nothing sits between the drive nodes. The class-AB control is a feedback loop. 1/96 replicas of both output devices feed a soft minimum selector (a PMOS pair whose one side is split between the two sense voltages), and its two output currents are injected into the drive nodes in opposite senses. The choice was made on DC runs of the output stage and followers at all three corners before AC work, with the input stage then stood in by its transconductance as a test fixture (Iq 204, 211 and 202 uA at tt, slow and fast).
     - headroom deck at three corners (below); power row; stability and THD rows at every corner
   * - 2
     - The follower and output stacks do not fit at the slow corner with PAD at 1.31 V sourcing 262 uA.
     - serious
     - Large lvt output devices (pfet_01v8_lvt 480/0.5, nfet_01v8_lvt 120/0.5), weak-inversion lvt followers with their bodies at their sources (own n-well, own p-well in deep n-well), and drive-node branches that work down to 0.3 V. At slow and PAD at 1.31 V into 5 kOhm, DRIVE_P sits at 0.376 V.
     - THD and function rows at slow; headroom deck at slow
   * - 3
     - Disabling leaves both followers on, so PAD is not high impedance.
     - serious
     - The followers cell pulls DRIVE_P and GATE_P to VDD and DRIVE_N and GATE_N to VSS while EN is low, and every reference current stops.
     - start-up bench, which prints supply and PAD current while EN is low (below); start-up row
   * - 4
     - The model row fails by construction if the model leaves out the parallel path, the drive-node capacitance or the followers' gain.
     - serious
     - Not built yet. The model must include all three, with values from block simulations at the same corner.
     - model row, on the pending list until the model exists
   * - 5
     - The budget does not cover the 25% overshoot row into 150 pF.
     - serious
     - Cm1n and Cm1p are 0.18 pF, Cm2n and Cm2p 0.085 pF, Iq about 200 uA at every corner, and the parallel path crosses at 118 to 155 kHz. Overshoot is at most 9.97% over the three corners (fast).
     - stability row at every corner
   * - 6
     - The input pairs leave a dead band in common mode at the slow corner.
     - serious
     - Short pfet_01v8 pairs (7/0.18 half devices) and a current switch with a tail ratio of 8/13, which matches the gm/Id of the two pairs. At slow, gm stays between 5.39 and 5.58 uS from 0.3 V to 1.32 V in 10 mV steps.
     - function row at slow with the 0.55 V step; THD row at slow; blk_input_stage
   * - 7
     - The gm3 and CL,max bounds of the plan contradict each other.
     - minor
     - One bound, from the load limit, with Iq set from it. The output pair gives 5.8 to 7.8 mS of gm3 at about 200 uA over the three corners.
     - stability and peaking rows
   * - 8
     - The Rs and FB pole is below the stated 1 GHz.
     - minor
     - Rs is 10 squares of res_generic_po (about 0.5 kOhm). The FB pole lies at 0.71 to 0.75 GHz over the three corners with the input gates of the parallel path as load. Clamp leakage through Rs is at most 82 nA (fast), which moves FB by 41 uV.
     - blk_pad_network at slow; peaking row at 10 pF
   * - 9
     - The offset row's corners could be read as all three.
     - minor
     - The limits name corners = ["tt"] with the reason.
     - the locked limits
   * - 10
     - Rows that bind on extracted transistors (peaking, bandwidth, supply rejection, and the model's agreement) are judged in a configuration that may hold only schematics, and removing the wire loads of a drawn cell would even improve them.
     - serious
     - Each drawn cell has its layout key in signoff/nelpad.toml, so that its extracted netlist replaces the schematic in every whole-buffer bench, and its schematic has lost its estimated wire loads. A drawn cell whose layout is missing fails the run. The followers and the input stage are drawn; see the pending list for the rest.
     - every whole-buffer row; pending list (extracted rows)
   * - 11
     - The plan's nfet_01v8_lvt 20/2 input pair has an fT of about 6 MHz at 0.2 uA. The input stage lagged 44 degrees at 10 MHz.
     - serious
     - The NMOS pair is 2.5/0.35 half devices with its body at its tail (own p-well). The stage's excess phase at 2 MHz is about 2 degrees at every corner.
     - blk_input_stage; stability rows
   * - 12
     - The output PMOS at L = 0.35 um had a Cgs of only 133 fF at typical in the first output-stage bench, below the 0.2 pF Cm1p.
     - serious
     - L = 0.5 um. Cgs is 263 fF at typical, and the largest ratio is 0.77.
     - compensation row
   * - 13
     - Under mismatch the drive nodes carry up to about 200 nA of DC imbalance from the input stage and the class-AB injection. The parallel path could correct only 0.2 uA per output, saturated in some samples and left up to 19 mV of offset in the offset run of that cut (``signoff sim signoff/nelpad.toml offset --corner tt``).
     - serious
     - The parallel path's output range was raised to 1 uA per output, which passed 50 samples. It still saturated in rare samples; see R1 below.
     - offset row, now 200 samples
   * - 14
     - At enable the integrating node X starts at VSS and the bias lines of the parallel path charged slowly through L = 16 and L = 20 devices. The integrator wound up, PAD ran to a rail and settled only after 20 us in the start-up bench of that cut.
     - serious
     - Bias lines of L = 4 and L = 8 devices at higher current, a clamp that holds X within a threshold of its reference, and a 2 uA input tail for the slew of X. Settling takes 5.6 to 7.6 us at the three corners.
     - start-up row
   * - 15
     - With EN low, the lvt output devices leak into PAD at the fast corner (85 C). With PAD held at mid-supply, 5.4 uA flows, against 13 nA at typical.
     - minor
     - None. The specification sets no limit on the disabled pad current, and the plan asks for lvt output devices. The figure is recorded under "Disabled currents" below.
     - start-up bench at fast
   * - 16
     - Mismatch in the small input half devices splits the signal between DRIVE_N and DRIVE_P unevenly (up to 23% in ten samples at typical) and shifts the quiescent current.
     - minor
     - The class-AB loop absorbs the difference between the drive nodes, and the parallel path the common part. The quiescent current under mismatch is R2 below.
     - ``make mismatch``

Review of the first build
-------------------------

The first build was run again with operating points of every device, broken-loop gain at each corner, mismatch at all three corners, crossings, a noise run and cases of enable and overdrive. Its nine findings and what was done about each follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 40 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The parallel path saturated under mismatch: 10 of 400 samples at tt and 32 of 100 at slow put X at its rail, and the offset sigma over 200 samples was 5.5 mV.
     - serious
     - Both arms of the output pair now reach the drive nodes through lvt mirrors, so X moves 0.84 V for each correcting microampere instead of 1.9 V, and the X arm keeps its headroom at slow. X_REF sits near 0.98 V, the middle of X's range. CX is 9.2 pF to hold fc. The input stage's folding currents were matched (drive-node imbalance 24 to 28 nA sigma instead of 92 to 112 nA) and the class-AB injection cascoded and balanced (its net current into each drive node is 0.5, 4.2 and -2.2 nA at tt, slow and fast with 20 nA sigma, instead of -61 nA with 59 nA sigma). With these, the correction reaches -400 nA to +1.0 uA at slow before the offset passes 1.3 mV, against a drive-node imbalance of 75 nA sigma there (5.3 sigma on the tighter side). No sample puts X at a rail. See the notes on the parallel path's offset and on the input stage's folding match.
     - offset row (200 samples); ``make mismatch`` (table below)
   * - R2
     - The quiescent current was not held under mismatch: 20% sigma over 50 samples, 141 to 346 uA.
     - serious
     - The sense replicas are whole fingers of the output devices at their length (1/12 of the PMOS and 1/6 of the NMOS), beside them in the layout. Iq sigma is 16.4 uA (7.9%) over 400 samples at tt, from 163 to 260 uA, and the worst sample's power is 0.72 mW. The typical power rose from 0.51 to 0.60 mW with the larger sense currents. See the note on the class-AB control under mismatch.
     - ``make mismatch`` (table below); power row
   * - R3
     - Enabling after a long disable threw PAD to the rail, because X rested at 0.09 V.
     - serious
     - X is held at X_REF while disabled and for 1.8 us after the release, the output stays off for 1.8 us after the references start, CX returns to X_REF and both output arms start together. The excursion past the final value is 6 to 41 mV at mid-supply and VDD - 0.4 V, but 150 to 395 mV with the input at 0.4 V, against the project's 50 mV. See the note on start-up and enable.
     - project row enable_excursion at every corner (pending list)
   * - R4
     - A floating well went below ground while disabled: the parallel path's PMOS pair well reached -0.77 V with PAD forced 0.5 V below VSS.
     - minor
     - While X is held (and so while disabled), the parallel path's input tail and with it that well are taken to VSS. The input stage's pair wells and the followers' wells were checked in the same case.
     - disabled bench at every corner (table below)
   * - R5
     - Saturation margins at slow were thin: input tail 11 mV, its cascode 6.5 mV, folding sources 10 to 37 mV.
     - minor
     - The headroom deck prints every conducting device's margin (``nelpad.margins``). The input stage's tail lost its cascode and its folding devices were resized; the parallel path's fold sources and mirror were widened. The parallel path's input tail source keeps 16 mV at slow above the switch point, with the reason beside the device.
     - ``make headroom`` (table below)
   * - R6
     - Two notes called the parallel path's saturation fixed and gave 0.3 V across its mirror.
     - minor
     - Both notes were rewritten with the runs that show the new figures.
     - the notes
   * - R7
     - Input noise above one 12-bit LSB (646 uV rms from 10 Hz to 1 MHz at tt), led by the input stage's folding mirror.
     - observation
     - No row binds it. The folding sinks are now 1/4 instead of 2/0.5, four times the gate area. The noise is now 682 uV rms at tt (218 nV/rtHz at 1 kHz, 538 at 100 kHz) on transistors, and the model gives 698 uV rms (``make datasheet`` on commit e7d4e0d). The model places it in the parallel path: its pairs' flicker below 1 kHz (98%), and above 10 kHz the current noise of its output transconductor and mirrors, referred through its falling gain (83 to 85% at every corner). The input stage's mirror is no longer the leader. See the note on the model's noise.
     - noise bench (``make datasheet``), model; datasheet
   * - R8
     - Supply rejection above crossover: 11 to 13 dB at 1 MHz against the 20 dB stretch rows.
     - observation
     - The output pair's own supply pins dominate at 1 MHz (supply-path bench and the model's split by block): a drive node can follow its rail only if the Miller current through Cm1 is supplied, and only a correction referred to IN can supply it, which feeds the signal forward as well. Three recorded attempts put capacitors from IN into the parallel path's mirror diodes. The best reached 18.6 and 19.3 dB at slow but took the 150 pF step at fast to 23.1% and the peaking to 2.10 dB, so none was kept, and the rows stay at 8.9 and 12.9 dB at slow on the pending list. See the note on supply rejection at 1 MHz.
     - psrr stretch rows; ``psrr_paths`` bench
   * - R9
     - fu/fc was 12.2 at fast with 150 pF, at its bound of 12.
     - minor
     - With 150 pF the outer crossover is 1.84, 1.68 and 1.91 MHz and the phase margin 61, 64 and 59 degrees at tt, slow and fast; fc is 121, 101 and 135 kHz. fu/fc is 15.2, 16.7 and 14.1. At the passive crossings it is 13.9 (low) and 18.0 (high).
     - loopgain and blk_parallel_path benches at each corner; crossings

The loop-gain figures are from ``signoff sim signoff/nelpad.toml loopgain`` (drawn cells extracted) and ``blk_parallel_path --schematic`` at each corner on commit 047f45c, and from ``signoff sim benches/crossings.toml loopgain`` at the two passive crossings on commit c6a2cbd.

Review of the start-up change
-----------------------------

The change made for R1 and R3 (both output arms, CX returned to X_REF, the release delay, the X hold) was reviewed with only the specification, the plan and a description of the change to hand. The cases were worked with single-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 40 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - X_REF at 0.87 V was near the bottom of X's linear range at slow: below X_REF the range ended after 0.22 V, where the X-side sink leaves saturation and the transconductance rises fourfold.
     - serious
     - X_REF is a regular-threshold diode near 0.98 V at every corner, the middle of X's range at slow.
     - ``make mismatch`` (X's distance to both rails)
   * - C2
     - The hold switch could not short X to X_REF at slow while the integrator drove up to 2 uA through it.
     - serious
     - The integrator's input tail is taken to VSS while X is held, so the switch only equalises CX.
     - start-up bench
   * - C3
     - pfet_01v8 0.42/20 stops ngspice at ss ("Pclm is not positive").
     - serious
     - The keeper is 0.42/19; the well keeper was replaced by the tail switch of C2.
     - every bench at slow
   * - C4
     - With EN tied to a supply that ramps slower than about 11 us, the release delay and the hold run out before VDD reaches the 1.36 V the loop needs, and the integrator can wind up.
     - serious
     - Not fixed. There is no supply-good detector, and the start-up bench ramps VDD in 1 us.
     - pending list (slow supply ramp)
   * - C5
     - Any EN low pulse, however short, restarts the whole sequence: PAD is high impedance for 1.9 us and X loses its state.
     - minor
     - None. No row sets the recovery from a short disable; the settling after enable stays within the start-up row.
     - start-up row
   * - C6
     - The change's own figures missed the 50 mV excursion target at a 0.4 V input.
     - minor
     - Listed on the pending list with the figures and three recorded attempts.
     - project row enable_excursion
   * - C7
     - At X = X_REF the sources and sinks cancel only on average; the copies' drain voltages differ, so DRIVE_N and DRIVE_P get unequal corrections (98 nA apart at slow).
     - observation
     - The class-AB loop absorbs a difference between the drive nodes, as it does for the input stage's.
     - headroom deck (Iq at every corner)

Mismatch runs
-------------

``make mismatch`` on commit 047f45c: schematic netlists, 400 samples at tt and 100 each at slow and fast, seed 1, input at 0.9 V, figures from the last 5 us of a 30 us transient. The range given is the least and the greatest sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 400 samples
     - slow, 100 samples
     - fast, 100 samples
   * - offset sigma
     - 1.71 mV
     - 1.71 mV
     - 1.61 mV
   * - offset, least and greatest sample
     - -4.75 to 5.47 mV
     - -3.61 to 5.01 mV
     - -3.43 to 4.71 mV
   * - X, least and greatest sample
     - 0.850 to 1.195 V
     - 0.776 to 1.181 V
     - 0.908 to 1.201 V
   * - X sigma
     - 61 mV
     - 79 mV
     - 56 mV
   * - least distance of X to a rail
     - 0.605 V below VDD
     - 0.439 V below VDD
     - 0.779 V below VDD
   * - Iq sigma
     - 16.4 uA
     - 19.8 uA
     - 15.5 uA
   * - Iq, least and greatest sample
     - 163 to 260 uA
     - 140 to 230 uA
     - 196 to 268 uA
   * - power, greatest sample
     - 0.72 mW
     - 0.57 mW
     - 0.82 mW

Correction range
----------------

``signoff sim signoff/nelpad.toml correction_range --schematic`` at each corner on commit c6a2cbd forces a common current into both drive nodes and prints the offset and X. X moves 1.05 V per microampere at slow around zero, so the X sigma above is a drive-node imbalance of 75 nA sigma at slow and 62 nA at tt and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - current out of the drive nodes at which the offset passes 1.3 mV
     - about 550 nA (0.84 mV at 500 nA, 3.4 mV at 600 nA)
     - 400 nA (1.29 mV; 10.3 mV at 500 nA)
     - about 700 nA (0.43 mV at 600 nA, 4.0 mV at 800 nA)
   * - current into the drive nodes at which the offset passes 1.3 mV
     - above 1.2 uA
     - 1.0 to 1.2 uA
     - 1.0 to 1.2 uA
   * - tighter side over the imbalance sigma
     - 8.9
     - 5.3
     - 11

Crossings
---------

``make crossings`` on commit 047f45c runs each block's shortest bench and the function bench on the schematics (the drawn cells without their wire loads) at the crossings of ``benches/crossings.toml``. The loop-gain and step benches were added at the passive crossings on commit c6a2cbd. The table is from commit 047f45c, before the supply-good cell; on that commit every block worked at every crossing and the function row held everywhere. With that cell, the buffer is never released at sf, 1.62 V, -40 C, because the detector's rising threshold lies above 1.62 V there, so the function row fails at that crossing. The start-up bench run at that crossing on commit 4cf869c (benches/crossings.toml's crossing with that bench added for the run, not committed) never sees ENB fall within 30 us in any of its 12 cases, power-up or EN rising, and PAD ends at 0 V into 5 kOhm. The function bench of ``make crossings`` does not show it: it starts from an operating point at full supply, where ngspice finds GOOD high, and tracked within 0.17 mV there on the same commit. The crossings configuration has no bench of the supply-good cell. The output-stage block bench has no parallel path, so its overshoot is larger than the buffer's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - tracking error, worst
     - input gm, least / spread
     - fc
     - follower gain, least
     - output-stage bench Iq
     - FB pole
   * - sf, 1.62 V, -40 C
     - fails: never released
     - 5.30 uS / 4.4%
     - 125 kHz
     - 0.950
     - 215 uA
     - 0.87 GHz
   * - sf, 1.62 V, 85 C
     - 0.26 mV
     - 4.20 uS / 9.0%
     - 101 kHz
     - 0.951
     - 209 uA
     - 0.70 GHz
   * - sf, 1.98 V, -40 C
     - 0.21 mV
     - 5.70 uS / 7.5%
     - 137 kHz
     - 0.962
     - 200 uA
     - 0.78 GHz
   * - sf, 1.98 V, 85 C
     - 0.28 mV
     - 4.39 uS / 8.2%
     - 104 kHz
     - 0.961
     - 197 uA
     - 0.66 GHz
   * - fs, 1.62 V, -40 C
     - 0.23 mV
     - 5.32 uS / 10.0%
     - 135 kHz
     - 0.957
     - 217 uA
     - 0.81 GHz
   * - fs, 1.62 V, 85 C
     - 0.32 mV
     - 4.26 uS / 10.4%
     - 105 kHz
     - 0.935
     - 214 uA
     - 0.68 GHz
   * - fs, 1.98 V, -40 C
     - 0.24 mV
     - 5.72 uS / 7.7%
     - 141 kHz
     - 0.965
     - 203 uA
     - 0.73 GHz
   * - fs, 1.98 V, 85 C
     - 0.31 mV
     - 4.45 uS / 9.4%
     - 108 kHz
     - 0.939
     - 204 uA
     - 0.64 GHz
   * - ss, 1.98 V, -40 C
     - 0.21 mV
     - 5.68 uS / 6.6%
     - 142 kHz
     - 0.963
     - 204 uA
     - 0.75 GHz
   * - ff, 1.62 V, 85 C
     - 0.27 mV
     - 4.30 uS / 5.2%
     - 101 kHz
     - 0.948
     - 208 uA
     - 0.69 GHz
   * - tt, passives high
     - 0.26 mV
     - 4.90 uS / 4.1%
     - 96 kHz
     - 0.959
     - 205 uA
     - 0.62 GHz
   * - tt, passives low
     - 0.25 mV
     - 4.90 uS / 4.1%
     - 157 kHz
     - 0.959
     - 205 uA
     - 0.82 GHz

At the passive crossings the loop with 150 pF crosses at 2.18 MHz (low) and 1.73 MHz (high) with 60 and 66 degrees of margin, and the small-step overshoot is at most 10.6% and 5.6%.

Headroom runs
-------------

``make headroom`` (``signoff sim signoff/nelpad.toml headroom --schematic`` at each corner) on commit c6a2cbd, unloaded at mid-supply, then with 5 kOhm at the THD swing extremes (VDD/2 - 0.5 V and VDD/2 + 0.5 V). Voltages in volts; the margin to VDD is VDD less the node voltage.

.. list-table::
   :header-rows: 1

   * - Node or figure
     - tt (1.8 V)
     - slow (1.62 V)
     - fast (1.98 V)
   * - Iq, unloaded
     - 208 uA
     - 184 uA
     - 229 uA
   * - DRIVE_P
     - 1.104
     - 0.450
     - 1.709 (0.271 below VDD)
   * - DRIVE_N
     - 1.020
     - 1.152 (0.468 below VDD)
     - 0.904
   * - GATE_P
     - 1.356
     - 0.960
     - 1.730 (0.250 below VDD)
   * - GATE_N
     - 0.559
     - 0.616
     - 0.510
   * - parallel path X and X_REF
     - 1.025, 0.978
     - 0.985, 0.974
     - 1.057, 0.977
   * - PAD at VDD/2 + 0.5 V into 5 kOhm
     - 1.400, PMOS 436 uA, NMOS 156 uA
     - 1.310, PMOS 400 uA, NMOS 138 uA, DRIVE_P 0.374
     - 1.490, PMOS 468 uA, NMOS 170 uA
   * - PAD at VDD/2 - 0.5 V into 5 kOhm
     - 0.400, PMOS 265 uA, NMOS 185 uA
     - 0.310, PMOS 231 uA, NMOS 169 uA, DRIVE_N 0.464 below VDD
     - 0.490, PMOS 295 uA, NMOS 197 uA

The deck also prints each conducting device's margin above its saturation voltage at all three operating points (``nelpad.margins``). Below 50 mV, at any corner, are only:

- the input stage's PMOS cascode bias stack M9 and M11 (in triode by design, as written beside them);
- the parallel path's input tail source M2, 16 mV at slow above the switch point (reason beside the device);
- the input stage's DRIVE_P cascode M37, 48 mV at fast (reason beside the device).

Disabled currents and wells
---------------------------

``signoff sim signoff/nelpad.toml disabled`` and ``startup`` at each corner on commit c6a2cbd, EN low, drawn cells extracted. PAD is held at mid-supply, or forced through 100 Ohm to 0.5 V past either rail. The supply current includes the 10 uA that IBIAS keeps in its diode.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - supply current, PAD at mid-supply
     - 10.6 uA
     - 10.3 uA
     - 24.0 uA
   * - PAD current, PAD at mid-supply
     - 13 nA
     - 0.03 nA
     - 5.4 uA
   * - input stage pair wells, PAD 0.5 V below VSS (TAIL_P, TAIL_N)
     - 0.046, 0.891 V
     - 0.025, 0.643 V
     - 0.024, 0.914 V
   * - input stage pair wells, PAD 0.5 V above VDD (TAIL_P, TAIL_N)
     - 0.144, 1.099 V
     - 0.171, 0.897 V
     - 0.019, 1.130 V
   * - parallel path PMOS pair well
     - at VSS in every case
     - at VSS in every case
     - at VSS in every case
   * - follower wells (GATE_P, GATE_N)
     - at their off rails in every case
     - at their off rails in every case
     - within 10 mV of VDD, at VSS

No well goes past a rail. At fast, 7 uA of the disabled supply current is the PMOS follower's subthreshold leakage (see the note on the followers while disabled) and the PAD current is the output devices' leakage.

Review of the second build and of the enable change
---------------------------------------------------

The drawn build was reviewed again (S1 to S10), and so was the plan for enable, supply-good and the mux (P1 to P5). The rows below cover S1 to S3, S6 and P2 to P5; S4, S5, S7 to S10 and P1 belong to the mux and model work that follows and are not answered here. The enable change that answers them (doc/architecture.md) was then read against the specification by a reviewer who had no part in it, with single operating-point runs of the kit's models; its five findings are E1 to E5. Unless a row names another run, figures are from ``make check`` on commit bbbe781, drawn cells extracted. The excursion is PAD's largest distance from its final value once it has first come within 1 mV of it after the release.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 40 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Input at 0.4 V, EN rises after a long disable: PAD passed its final value by 310 mV at fast, 201 mV at tt and 140 mV at slow, since both drive nodes were released from their rails and the PMOS output ran unopposed while DRIVE_N climbed.
     - serious
     - While ENB is high the output gates sit at their off rails behind gate switches, and a replica loop on each follower's source (one output finger at Iq over the finger count) holds each drive node where the output carries about Iq. The class-AB sense gates take the followers' sources, so that loop is balanced at release (notes on enable pre-bias and on X's hold offset). The excursion after power-up and after a long disable is now at most 10.8 mV at tt, 12.1 mV at slow and 21.0 mV at fast, over 0.4 V, VDD/2 and VDD-0.4 V, 150 pF with 5 kOhm and 10 pF alone.
     - start-up bench (project row enable_excursion, met and off the pending list)
   * - S2
     - A 100 ns EN low restarted the whole sequence: PAD fell to 0.02 V and overshot 216 mV at tt.
     - serious
     - EN is filtered in the bias cell (2 pF discharged at 1 uA from IBIAS, read by a Schmitt trigger). The shortest full disable is 2.43 us at tt, 3.17 us at slow and 1.96 us at fast. A 100 ns or 1 us low now leaves PAD within 0.2 mV. A low just past the filter, a runt 5 ns past it, and a full disable during X's hold end in a full release, with at most 14.9, 12.6 and 21.1 mV of excursion at tt, slow and fast and PAD back within 1 mV at most 7.2 us after EN returns.
     - enable_glitch bench (project rows en_low_excursion and en_low_settling)
   * - S3
     - With EN tied to a supply ramping over 100 us or 1 ms, the loop was released before VDD gave it headroom, and PAD passed 0.4 V by up to 191 mV at fast.
     - serious
     - nelpad_supply_good keeps ACTIVE low until VDD passes about 1.5 V (note on the supply-good detector). Ramps of 1, 11 and 100 us and dips to 1.3 V of 100 ns, 1 us and 10 us now give at most 10.3, 6.2 and 23.2 mV of excursion at tt, slow and fast, and PAD is within 1 mV at most 15.0 us after the ramp or dip ends. The 1 ms ramp is in the table below.
     - supply_ramp bench (project rows supply_excursion and supply_settling); ``make supply-ramp-long``; blk_supply_good
   * - S6
     - The headroom deck stopped on extracted cells, and at slow the input stage's M11 and M9 were in triode and the parallel path's M2 had 15.5 mV.
     - minor
     - The deck finds devices by their connections in the simulated netlist and prints every margin (note on headroom at slow). M9 and M11 are in triode by design, as written beside them. M37 has 51.6 mV at fast. An lvt switch reference gives M2 164 mV at slow, where it leaves saturation at 1.445 V instead of 1.601 V; the NMOS pair's tail M19 then keeps 24 mV at slow with IN at 0.4 V, where it carries 1.4% of the tail, with that reason beside it.
     - ``make headroom`` (extracted and schematic); headroom_sweep
   * - P2
     - Output gates held 0.1 V short of conduction leak 19 to 61 uA while disabled, and the PMOS still leads at release.
     - serious
     - The gates stay at their off rails, and the drive nodes are pre-biased only during the release delay, when the references run. The disabled supply current fell from 24.0 to 21.2 uA at fast (10.8 uA at slow, 11.1 uA at tt, with the 10 uA in IBIAS) and PAD's leakage from 5.4 to 4.6 uA at fast.
     - start-up bench (disabled supply and PAD current); disabled bench
   * - P3
     - A short EN low drains PAD through the load.
     - serious
     - As S2. The filtered enable ACTIVE is a port of the bias cell, for the mux to take.
     - enable_glitch bench
   * - P4
     - A threshold copied from the output stack alone releases the loop before the other stacks have headroom at slow.
     - serious
     - The stacks that need the most supply lose 50 mV at 1.50 to 1.58 V and 0 mV at 1.45 to 1.52 V at slow (headroom sweep), a spread that a copied stack would carry into the threshold. The detector compares VDD with a long PMOS's Vsg instead, which sits at 1.47 to 1.50 V at every corner. Rising threshold plus three sigma plus hysteresis is 1.579, 1.586 and 1.567 V at tt, slow and fast, and the falling threshold less three sigma is 1.392, 1.409 and 1.369 V, above the 1.34 V where the function row still holds at slow (50 samples a corner).
     - blk_supply_good with its mismatch run; headroom_sweep; function bench at reduced VDD
   * - P5
     - A 300 ns brown-out gives a short GOOD low that half resets the loop.
     - serious
     - Once GOOD has been high and falls, it stays low for 7.5, 7.9 and 8.5 us after VDD is back (tt, slow, fast), longer than the release delay plus X's hold. At power-up GOOD rises within 0.07 us of the threshold, so the start-up row keeps its 10 us (at most 5.8 us).
     - supply_ramp bench (dips); blk_supply_good (hold_us, hold_start_us)
   * - E1
     - The threshold cannot meet its budget while the parallel path's tail M2 leaves saturation at 1.60 V at slow.
     - serious
     - M2 now leaves saturation at 1.445 V at slow (S6), and the budget holds at every corner (P4). The input stage's M10 and M41 still leave saturation at 1.52 and 1.50 V at slow, above the lowest falling threshold, and the function row holds there, so no stack that sets the function winds up.
     - headroom_sweep at slow; blk_supply_good
   * - E2
     - X's hold switch (nfet_01v8 1/0.15, its source on X_REF near 1 V) passed 2 nA at slow, so a disable after an overload would not reset X.
     - serious
     - The switch is a transmission gate of nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 2/0.35, 4.4 to 9.0 kOhm at slow with X 0.3 V either side of X_REF (operating points of the pair at ss, -40 C, 1.62 V), which equalises CX in about 80 ns. No bench starts from an overload.
     - enable_glitch mode 3 (a full disable during the hold)
   * - E3
     - The filter had no stated margin at fast, and a low just past it gives a runt ACTIVE pulse that empties the release delay only in part.
     - serious
     - The filter's shortest full disable is stated per corner (S2), at least 1.96 us at fast. The runt case (EN back 5 ns after the filter runs out) is a bench case at every corner and ends in a full release with at most 21.1 mV of excursion. The filter's spread under mismatch has not been run.
     - enable_glitch bench (filter_us, mode 4)
   * - E4
     - X's held level left PAD 38 to 42 mV above its value at fast until the hold ended, so one of the two loads saw the offset as excursion.
     - serious
     - The X_REF-side tail of the parallel path's output pair is 4% narrower, so the held level sits near X's working level; the offset during the hold is now 21 mV above at fast and 16 mV below at slow in scratch runs (note on X's hold offset). It still moves with the main loop's mismatch, which no bench runs.
     - start-up and enable_glitch benches
   * - E5
     - The gate switch is as large as the follower, the follower gain at 2 MHz cannot show its pole, and the follower wells float while disabled.
     - minor
     - blk_followers prints the gate pole. The PMOS pole was 36, 43 and 30 MHz at tt, slow and fast on the schematic before the switches, and is 27.5, 32.0 and 23.7 MHz on the extracted cell now (``signoff sim signoff/nelpad.toml blk_followers`` on commit 3db1e76), against 10 fu = 19 MHz at fast with 150 pF (loopgain bench, fu 1.91 MHz). The stability and peaking rows judge it: 12.7% and 0.75 dB at worst. The follower wells are FS_P and FS_N; with PAD forced 0.5 V past either rail while disabled they stay inside the rails at every corner (well_below_vss_mv and well_above_vdd_mv of the same run, 0 mV).
     - blk_followers (pole_p_mhz); disabled bench

Further cases met while building the change, each with its note:

- The drain switches of the plan kicked the drive nodes through the followers' Cgd and threw 10 pF 140 to 210 mV past its value (note on enable pre-bias).
- A regular-threshold PMOS gate switch barely conducted at slow and the buffer rang at 27 mV peak to peak with 5 kOhm at VDD-0.4 V (note on enable pre-bias).
- With EN high the operating point no longer converged, because the supply-good comparator's hysteresis is a fold that gmin and source stepping cannot follow; the configuration sets a 40 us transient fallback, and sign-off notes every bench whose operating point came from it (note on the supply-good detector).
- Trapezoidal integration at a 5 ns step rang numerically at the 3 ns release edge, by up to 47 mV into 10 pF, where a 1 ns step shows none; the mode-change benches use Gear integration.
- The supply-ramp bench first put its dip's breakpoints at fixed times, ahead of the end of the 11 us and 100 us ramps, and ngspice cut those ramps short without a word; the figures of commit 3db1e76 for those ramps were wrong and were not used. The dip now follows the ramp's end.
- On a slow ramp at fast the supply-good cell's logic follows leakage below 0.35 V, so a hold follows the first crossing and the release comes about 6 us later (note on the supply-good detector).

The 1 ms ramp runs outside CI (``make supply-ramp-long``, on commit 3db1e76, drawn cells extracted), into 150 pF with 5 kOhm with EN tied to VDD. PAD is within 1 mV of its value before the ramp ends in every case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VDD at the release
     - 1.49 V
     - 1.50 V
     - 1.48 V
   * - excursion at 0.4 V
     - 3.0 mV
     - 1.0 mV
     - 8.6 mV
   * - excursion at VDD-0.4 V
     - 1.0 mV
     - 1.0 mV
     - 29.7 mV
