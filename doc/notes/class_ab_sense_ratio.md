# Class-AB sense ratio off by a third

With the sense devices drawn as plain 1/96 copies of the output pair (PMOS 5/0.5, NMOS 1.25/0.5), the quiescent current settled at 262 uA instead of about 190 uA (blk_output_stage at tt, in its first form with the input stage stood in by its transconductance). Two effects added up. The PMOS sense drain sits near 0.6 V, so it sees about 0.35 V more drain-source voltage than the output device and reads high. The 1.25 um NMOS sense is much narrower than the 10 um fingers of the output device, and its higher threshold made it read 30% low. The minimum selector follows the smaller reading, so the NMOS error set Iq.

Fix: the NMOS sense was widened to 1.75 um and the PMOS sense narrowed to 4 um, and the reference current into the selector was cut from 2 uA to 1.7 uA. Iq was then 204 uA at typical, 211 uA at slow and 202 uA at fast (blk_output_stage at each corner, with the input stage replaced by its transconductance as a test fixture).

The replicas were later redrawn as whole fingers of the output arrays for matching (see the note on the quiescent current under mismatch), so neither can be narrowed any more. The PMOS replica still reads high at its larger drain voltage, by 19% at typical against the NMOS replica. Its diode M4 is five units where four would match the sense ratio, which leaves the PMOS side slightly lower at the selector at every corner. That side then weighs more in the minimum, so that below the loop's crossover the PMOS current is held more firmly and the NMOS device, whose gm/Id is higher, carries more of the small-signal output current. With the diode at four units the NMOS side weighed more instead, and the peaking up to 1 nF at typical was 0.5 dB higher (peaking bench at tt on both cuts).
