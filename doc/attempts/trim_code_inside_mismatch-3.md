# trim_code_inside_mismatch, attempt 3: M4 at 67.5 to 69 um

- Changed: M4 at 69 um (23 x 3 um), 68 and 67.5 um (22 fingers), M3 at 32 um.
- Figures:

| M4 | Code, tt | Mismatch codes, tt | Code, ff_hot | lna nf_db, ff_hot_low_supply |
|---|---|---|---|---|
| 69 um | 26 | up to 31 (sample 8) | 28 | 5.487 |
| 68 um | 26 | 23 to 30 | 29 | 5.474 |
| 67.5 um | 26 | 23 to 30 | 28 | 5.483 |

- Why short: at 69 um sample 8 still lands on 31. 68 and 67.5 um hold both rows but leave sample 8 one code from the end. We took 67 um (attempt 4), one code further in, at 0.01 dB more NF.
