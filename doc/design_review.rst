Design review
=============

The plan was reviewed against the specification before any design work, and the findings below were fixed in the plan or in the circuits. Later cases, from a second reading of the plan and from simulation, are added at the end. Each case names the bench or run that covers it. Row figures are from ``signoff run signoff/nelpad.toml`` on commit 5978b88. Block bench figures are from ``signoff sim signoff/nelpad.toml BENCH --corner CORNER`` on the same circuits, except where a case names an earlier cut. Every figure is from schematic netlists with estimated wire loads.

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
     - Not built yet, since no cell is drawn. When a cell is drawn, it gets its layout key in signoff/nelpad.toml, so that its extracted netlist replaces the schematic in every whole-buffer bench, and its estimated wire loads are removed in the same change. A drawn cell whose extracted netlist is missing must fail the run.
     - pending list (extracted rows)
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
     - The parallel path's output range is 1 uA per output. The worst of 50 samples is 4.4 mV and sigma is 2.0 mV.
     - offset row, 50 samples
   * - 14
     - At enable the integrating node X starts at VSS and the bias lines of the parallel path charged slowly through L = 16 and L = 20 devices. The integrator wound up, PAD ran to a rail and settled only after 20 us in the start-up bench of that cut.
     - serious
     - Bias lines of L = 4 and L = 8 devices at higher current, a clamp that holds X within a threshold of its reference, and a 2 uA input tail for the slew of X. Settling takes 5.6 to 7.6 us at the three corners.
     - start-up row
   * - 15
     - With EN low, the lvt output devices leak into PAD at the fast corner (85 C). With PAD held at mid-supply, 5.4 uA flows, against 13 nA at typical.
     - minor
     - None yet. The specification sets no limit on the disabled pad current, and the plan asks for lvt output devices. The figure is recorded here.
     - start-up bench at fast
   * - 16
     - Mismatch in the small input half devices splits the signal between DRIVE_N and DRIVE_P unevenly (up to 23% in ten samples at typical) and shifts the quiescent current.
     - minor
     - The class-AB loop absorbs the difference between the drive nodes, and the parallel path the common part. No mismatch run of the quiescent current has been made yet.
     - pending list (quiescent current under mismatch)

Headroom runs
-------------

``make headroom`` (``signoff sim signoff/nelpad.toml headroom`` at each corner) on commit c1eb5f3, unloaded at mid-supply, then with 5 kOhm at the THD swing extremes (VDD/2 - 0.5 V and VDD/2 + 0.5 V). Voltages in volts; the margin to VDD is VDD less the node voltage.

.. list-table::
   :header-rows: 1

   * - Node or figure
     - tt (1.8 V)
     - slow (1.62 V)
     - fast (1.98 V)
   * - Iq, unloaded
     - 205 uA
     - 192 uA
     - 219 uA
   * - DRIVE_P
     - 1.105
     - 0.447
     - 1.713 (0.267 below VDD)
   * - DRIVE_N
     - 1.019
     - 1.155 (0.465 below VDD)
     - 0.901
   * - GATE_P
     - 1.357
     - 0.957
     - 1.733 (0.247 below VDD)
   * - GATE_N
     - 0.558
     - 0.618
     - 0.508
   * - input stage folding nodes, top and bottom
     - 0.11 below VDD, 0.12
     - 0.08 below VDD, 0.10
     - 0.13 below VDD, 0.13
   * - parallel path X
     - 0.905
     - 0.955
     - 0.874
   * - PAD at VDD/2 + 0.5 V into 5 kOhm
     - 1.400, PMOS 410 uA, NMOS 130 uA
     - 1.310, PMOS 388 uA, NMOS 126 uA, DRIVE_P 0.376
     - 1.490, PMOS 433 uA, NMOS 135 uA
   * - PAD at VDD/2 - 0.5 V into 5 kOhm
     - 0.400, PMOS 262 uA, NMOS 182 uA
     - 0.310, PMOS 238 uA, NMOS 176 uA
     - 0.490, PMOS 286 uA, NMOS 189 uA

Disabled currents
-----------------

``signoff sim signoff/nelpad.toml startup`` at each corner on commit c1eb5f3, EN low, PAD held at mid-supply. The supply current includes the 10 uA that IBIAS keeps in its diode.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - supply current
     - 10.06 uA
     - 10.00 uA
     - 22.2 uA
   * - PAD current
     - 13 nA
     - 0.3 pA
     - 5.4 uA
