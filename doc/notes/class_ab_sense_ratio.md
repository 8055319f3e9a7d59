# Class-AB sense ratio off by a third

With the sense devices drawn as plain 1/96 copies of the output pair (PMOS 5/0.5, NMOS 1.25/0.5), the quiescent current settled at 262 uA instead of about 190 uA (blk_output_stage at tt, in its first form with the input stage stood in by its transconductance). Two effects added up. The PMOS sense drain sits near 0.6 V, so it sees about 0.35 V more drain-source voltage than the output device and reads high. The 1.25 um NMOS sense is much narrower than the 10 um fingers of the output device, and its higher threshold made it read 30% low. The minimum selector follows the smaller reading, so the NMOS error set Iq.

Fix: the NMOS sense was widened to 1.75 um and the PMOS sense narrowed to 4 um, and the reference current into the selector was cut from 2 uA to 1.7 uA. Iq is now 204 uA at typical, 211 uA at slow and 202 uA at fast (blk_output_stage at each corner, with the input stage replaced by its transconductance as a test fixture).
