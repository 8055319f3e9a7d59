# Input stage pair devices

The input stage runs each pair device near 0.1 to 0.25 uA in weak inversion, with the tail steered by a current switch. The plan sized the pairs for headroom alone (pfet_01v8 40/0.15 and nfet_01v8_lvt 20/2). In the block bench that first cut failed on speed and on gm balance, so we changed both pairs.

## What failed

With the plan's devices the short-circuit transconductance into the drive nodes lagged 44 degrees at 10 MHz at typical and rose to 2.5 times its low-frequency value near 60 MHz before it fell. The cause is the NMOS pair itself. A 20/2 device at 0.2 uA has an fT of about 6 MHz, and its drain current lags the gate well below that. The short pfet_01v8 also has half the gm/Id of the NMOS pair, because its subthreshold slope is poor at 0.15 um, so the two halves of the common-mode range gave 3 uS and 5.6 uS from the same tail.

Single diode-connected devices at 0.2 uA, body at source, in the kit's models (fT taken as gm over 2 pi Cgg):

| Device, W/L in um | VGS slow / tt / fast (V) | gm/Id slow / tt / fast (1/V) | fT slow / tt / fast (MHz) |
|---|---|---|---|
| nfet_01v8_lvt 20/2 | 0.43 / 0.35 / 0.28 | 32 / 27 / 23 | 6 / 6 / 5 |
| nfet_01v8_lvt 5/0.35 | 0.49 / 0.40 / 0.32 | 31 / 25 / 22 | 156 / 131 / 113 |
| pfet_01v8 40/0.15 | 0.68 / 0.41 / 0.17 | 18 / 14 / 13 | 27 / 21 / 18 |
| pfet_01v8_lvt 10/0.35 | 0.43 / 0.19 / 0.03 | 24 / 21 / 17 | 107 / 88 / 62 |

## What we use

- The NMOS pair is nfet_01v8_lvt at 2.5/0.35 per half device, with its body tied to the tail. The tie needs the pair in its own p-well (deep n-well). Together with an L = 4 tail mirror it holds gm within 4% across the upper common-mode range, where it first rose by 10%.
- The PMOS pair is pfet_01v8_lvt at 5/0.35 per half device, body at the tail. Its VSG is 0.41 V at slow against 0.68 V for the plan's device, so the overlap with the NMOS pair widens. At fast it conducts with VSG near zero, which still leaves 0.15 V across it at a 0.3 V common mode.
- The NMOS tail is 4/5 of the switch current, the ratio of the pairs' gm/Id, which keeps gm within 9% over the whole common-mode range at every corner.

## Matched ratios

A device drawn with nf = 2 does not carry twice the current of the same finger drawn with nf = 1. In our runs the difference was 4% for the NMOS pair and 3% for the mirror sinks, and it showed up as 20 to 30 nA of imbalance at the drive nodes. Every device of the FB branch is therefore two instances of the device used for one drive node.

## Open

The small pair devices match poorly. Ten mismatch samples at typical gave a split between DRIVE_N and DRIVE_P of 5 to 18% and a DC imbalance of 43 to 210 nA, against 10% and 50 nA. The split follows the two IN half devices, whose currents differ by exp(dVT / n UT). Bringing it under 10% needs several times the gate area, and fT falls by the same factor.
