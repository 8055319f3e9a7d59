# Followers bench at the crossings

The followers' block bench first set DRIVE_N and DRIVE_P from fixed levels chosen by the supply alone (the levels where the whole buffer holds them at slow, typical and fast). At the crossings the supply no longer tells the process. At ss and sf with 1.98 V and -40 C the bench applied the fast corner's DRIVE_P of 1.66 V, which left the PMOS follower and the PMOS output device cut off, and the smaller follower gain read 0.007 and 0.03 (`make crossings` on commit 33febf9). The followers themselves were sound there; the fixture was wrong.

Fix: a DC servo in the bench sets each drive node so that its output device carries 200 uA, as the class-AB loop does in the buffer. Chokes open the servos at AC. The drive levels it finds at the three corners agree with the buffer's within 15 mV, and the smaller follower gain is 0.935 to 0.965 at every crossing (`signoff sim benches/crossings.toml blk_followers`), against 0.93 in the followers' configuration.
