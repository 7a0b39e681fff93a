# trim_code_inside_mismatch, attempt 2: M4 at 66 um

- Changed: M4 from 72 um (24 x 3 um) to 66 um (22 x 3 um), M3 at 32 um. A higher r4 raises Z2, so Z1 / Z2 falls.
- Figures:

| Bench, corner | Committed | M4 66 um |
|---|---|---|
| trim, tt | 29 | 24 |
| trim, tt mismatch (10 samples) | 26 to 31, 3 on 31 | 22 to 28 |
| trim, ff_hot | 30 | 26 |
| lna nf_db, tt | 4.55 | 4.58 |
| lna nf_db, ff_hot | 5.29 | 5.33 |
| lna nf_db, ff_hot_low_supply | 5.467 | 5.513 |
| lna m4_sat_margin, ss_cold_passives_low | 1.63 | 1.54 |

- Why short: the trim row holds with margin, but the low-supply crossing goes over 5.5 dB. Not kept.
