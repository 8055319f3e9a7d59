# Input stage pair devices

The input stage runs each pair device near 0.1 to 0.17 uA in weak to moderate inversion, and a current switch steers the tail to the NMOS pair once the common mode passes SWITCH_REF. The specification names the input transconductor's pairs as nfet_01v8_lvt and pfet_01v8 (NELPAD specification, list of blocks). The first cut had moved the PMOS pair to pfet_01v8_lvt for headroom and speed. That device type is not allowed there, so the PMOS pair is back on pfet_01v8 and the tail ratio of the switch has been set again for it.

## Devices

- The NMOS pair is unchanged: nfet_01v8_lvt 2.5/0.35 per half device, body tied to TAIL_N in its own p-well (deep n-well).
- The PMOS pair is pfet_01v8 7/0.18 per half device, body tied to TAIL_P in its own n-well. Every pair device is a separate instance of the same size.
- The current switch is pfet_01v8 56/0.18 with nf = 8, eight fingers of the pair device, so its VSG follows the pair over the corners. With the lvt switch of the first cut left in place, gm at slow fell to 1.5 uS at 0.4 V, because the switch took the tail before the NMOS pair could carry it.
- The tail source gives 0.56 to 0.60, 0.64 to 0.66 and 0.69 to 0.70 uA at slow, typical and fast over common mode (pfet_01v8 8.6/0.5). It had a cascode in the first cut, which left both devices in triode at slow once the switch held TAIL_P (see the note on the folding currents under mismatch).
- The switch diode is 13 units of nfet_01v8 1/4 and the NMOS tail is 8 of the same units, a ratio of 0.615 (it was 4/5). This is close to the gm/Id ratio of the two pairs, 15.2 against 25.1 at typical.

Single diode-connected devices at the pair currents, body at source, in the kit's models (fT taken as gm over 2 pi Cgg):

| Device, W/L in um, current | VGS slow / tt / fast (V) | gm/Id slow / tt / fast (1/V) | fT slow / tt / fast (MHz) |
|---|---|---|---|
| pfet_01v8 40/0.15, 0.16 uA | 0.67 / 0.40 / 0.15 | 18.2 / 14.6 / 13.2 | 22 / 17 / 15 |
| pfet_01v8 7/0.15, 0.16 uA | 0.75 / 0.50 / 0.26 | 18.5 / 14.3 / 12.1 | 111 / 87 / 72 |
| pfet_01v8 7/0.18, 0.16 uA | 0.82 / 0.60 / 0.40 | 19.0 / 15.2 / 13.7 | 102 / 85 / 77 |
| pfet_01v8 7/0.25, 0.16 uA | 0.90 / 0.70 / 0.53 | 19.4 / 17.1 / 16.7 | 81 / 74 / 72 |
| nfet_01v8_lvt 2.5/0.35, 0.1 uA | 0.50 / 0.41 / 0.33 | 31.1 / 25.1 / 21.3 | 156 / 130 / 112 |

We chose the PMOS length and width as follows:
- L = 0.18 um rather than 0.15 um, because the shorter device loses more gm/Id from slow to fast than the NMOS pair does. With W = 10 um, the PMOS half of the common-mode range spanned 1.35 in gm from slow to fast in the bench at L = 0.15 um, against 1.20 at L = 0.18 um.
- L = 0.25 um flattens gm/Id further but costs 0.15 V of VSG at slow. With W = 10 um and the switch at the same length, TAIL_P was pushed against the compliance of the tail at slow and gm fell to 4.2 uS in the NMOS half.
- W = 7 um, because the lag at 2 MHz grows with the PMOS width even at common modes where that pair carries no current. This points at its gate-drain overlap, which couples IN and FB into the folding nodes. At fast the single-pole equivalent (phase_pole_mhz) was 50.9 MHz with 10 um, 53.7 MHz with 7 um and 55.6 MHz with 5 um. At 5 um gm/Id drops further at fast, so the PMOS half spread to 1.27 and gm_error_pct at fast rose to 14.1.

## Results

The table below is of the folded cascode before its folding currents were cut to 0.5 uA. The note on the input stage folding currents under mismatch gives the present figures, with 5.7 degrees of excess phase at 2 MHz in place of 2.

Block bench blk_input_stage (`signoff sim signoff/nelpad.toml blk_input_stage --corner tt`, then slow and fast). The bench now also steps the common mode in 50 mV steps from 0.3 V to VDD - 0.3 V and folds those points into gm_min_us, gm_max_us, gm_spread_pct and gm_error_pct.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| gm_min_us to gm_max_us | 4.80 to 5.20 | 5.39 to 5.58 | 4.44 to 4.66 | 4 to 6 (aim 4.5 to 5.5) |
| gm_error_pct | 3.9 | 11.6 | 11.3 | 20 (aim 10) |
| gm_spread_pct | 8.1 | 3.5 | 5.0 | |
| split_pct | 0.06 | 0.70 | 0.45 | 10 |
| f3db_mhz | 145 | 150 | 138 | |
| phase_2mhz_deg | 2.00 | 1.89 | 2.13 | |
| phase_pole_mhz | 57.3 | 60.5 | 53.7 | 50 |
| lowest rout (MOhm) | 48.9 | 49.6 | 34.7 | 20 |
| level_pct | 0.43 | 0.15 | 0.59 | 10 |
| imbalance_na | 8.7 | 8.7 | 12.4 | 50 |
| supply_ua | 7.66 | 7.33 | 7.85 | 10 |
| off_current_na | 0.002 | 0.002 | 0.010 | 1 |

FB and REF_INPUT no longer carry a 20 fF wire load in this cell, because the pad network and the bias cell carry the loads of the nets they drive.

## Common-mode overlap

We ran each pair alone, with SWITCH_REF forced to VSS (NMOS pair only) or to VDD (PMOS pair only), and took the range where its gm stays within 5% of its plateau.

| Corner | NMOS pair alone works from | PMOS pair alone works up to |
|---|---|---|
| slow | 0.56 V | 0.72 V |
| typical | 0.48 V | 1.13 V |
| fast | 0.44 V | above VDD - 0.3 V |

With both pairs and the switch in place, a 10 mV sweep at slow shows gm between 5.39 and 5.58 uS from 0.3 V to 1.32 V, so there is no dead band between 0.31 and 1.31 V. At slow the switch takes 10% of the tail at 0.57 V and 90% at 0.85 V. The PMOS pair does not run out of headroom inside it, because the switch holds TAIL_P 0.13 V below VDD, where the tail source still keeps 86 mV above saturation.

## Corner spread of gm

The error against 5 uS misses the 10% aim by 1.3 to 1.6 points at slow and at fast. The NMOS pair's gm/Id falls by a factor of 1.46 from slow to fast, while the tail rises by only 1.13, so the NMOS half spans 1.26 over the corners (5.58 uS at slow, 1.32 V, against 4.44 uS at fast, 0.9 V). The tail is centered so that slow and fast miss by about the same amount. The NMOS half also rises 3 to 5% from 0.9 V to VDD - 0.3 V, because the L = 4 tail sink gains current as TAIL_N rises.

In a trial with the NMOS pair at nfet_01v8_lvt 1/0.5 the NMOS half spanned about 1.17 and the phase improved, but that device has 43% less gate area than the present one, so we kept 2.5/0.35.

## Earlier cuts

The plan's devices (pfet_01v8 40/0.15 and nfet_01v8_lvt 20/2) failed on speed. The 20/2 NMOS device has an fT of about 6 MHz at 0.2 uA, and the short-circuit transconductance lagged 44 degrees at 10 MHz at typical. The 40/0.15 PMOS device is slow as well (fT 15 to 22 MHz at 0.16 uA), and a 20/0.15 PMOS pair tried in this cut put phase_pole_mhz at 42 to 47 MHz.

## Matched ratios

A device drawn with nf = 2 does not carry twice the current of the same finger drawn with nf = 1. In the first cut the difference was 4% for the NMOS pair and 3% for the mirror sinks, and it showed up as 20 to 30 nA of imbalance at the drive nodes. At the same bias, an nfet_01v8 1/4 finger inside an nf = 8 device carries 11% more than the same finger drawn alone at slow, 6% less at fast and the same at typical. Every device of the FB branch is therefore two instances of the device used for one drive node, and the switch diode and NMOS tail are built from one unit instance.

## Open

Ten mismatch samples at typical (seeds 1 to 10) with these devices gave the following, against 10% and 50 nA:
- split between DRIVE_N and DRIVE_P of 1.2 to 10.5% at 0.4 V (PMOS pair on) and 1.5 to 23% at 1.2 V (NMOS pair on);
- DC current at the drive fixtures with IN = FB of 48 to 197 nA at 0.4 V and 44 to 163 nA at 1.2 V.

The split follows the two IN half devices, whose currents differ by exp(dVT / n UT). Bringing it under 10% needs several times the gate area, and the width of the PMOS pair is held by the lag at 2 MHz.
