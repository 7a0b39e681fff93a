# trim_code_inside_mismatch, attempt 1: wider M3

- Changed: M3 from 32 um (8 x 4 um) to 34, 36 and 40 um, M4 at 72 um. A lower r3 lowers Z1 / Z2, so the cancelling gm2 and the NF minimum move to a lower code.
- Figures, trim bench on the sign-off decks (best code; NF at code 16 from the trim sweep):

| M3 | Code, tt | Code, tt sample 8 | Code, ff_hot | NF16 shift, tt | NF16 shift, ff_hot |
|---|---|---|---|---|---|
| 32 um (committed) | 29 | 31 | 30 | 0 | 0 |
| 34 um | 26 | 31 | 28 | +0.04 dB | +0.04 dB |
| 36 um | 25 | 29 | 27 | +0.09 dB | +0.09 dB |
| 40 um | 22 | 26 | 26 | +0.19 dB | +0.20 dB |

- lna bench at ff_hot_low_supply (code 16): 5.487 dB at 34 um, 5.540 dB at 36 um, against 5.467 dB committed.
- Why short: M3 moves the minimum at about 0.02 dB of NF a code, three times the cost of M4 (attempt 2). At 36 um, enough to clear sample 8, the low-supply crossing is over 5.5 dB. Not kept.
