# Trim centre and low-supply NF pull against each other

## What failed

To keep every tt mismatch sample off code 31, the NF minimum has to move about four codes down. The first sizes that did it broke the noise figure at the ff_hot_low_supply crossing (ff, 1.62 V, 85 C, passives low), lna bench, code 16:

| Change | Mismatch codes, tt | nf_db, ff_hot_low_supply |
|---|---|---|
| Committed (M3 32 um, M4 72 um) | 26 to 31 | 5.467 |
| M3 36 um | up to 29 (sample 8) | 5.540 |
| M4 66 um | 22 to 28 | 5.513 |

## Cause

- The minimum sits where gm2 is above the cancelling value gm2 Rx = Z1 / Z2. Lowering Z1 / Z2 moves it down the code range, but either lever adds noise at code 16: a lower r3 takes CG signal from o1 and adds M3 channel noise, a higher r4 lowers the CS gain against the loads' and the mixer side's noise.
- Per code of shift, M3 costs about 0.02 dB and M4 about 0.008 dB. The low-supply crossing had 0.033 dB of room, so only about four codes of M4 fit.

## Fix

- M4 at 67 um (22 x 3.045 um), M3 unchanged: mismatch codes 23 to 29 at tt, NF 5.492 dB at ff_hot_low_supply.
- The room left is 0.008 dB at the crossing and one to two codes at the top of the mismatch run. More room needs NF won elsewhere, at low supply in particular (the note on the low-supply crossing lists M3, the DAC current's supply dependence and the LO swing).
