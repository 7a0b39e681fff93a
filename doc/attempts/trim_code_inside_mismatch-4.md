# trim_code_inside_mismatch, attempt 4: M4 at 67 um (kept)

- Changed: M4 from 72 um (24 x 3 um) to 67 um (22 x 3.045 um); the bench copy of M4 for the saturation margin changed with it. M3 stays at 32 um, the DAC as it was.
- Figures (signoff sim on the schematic; trim codes at ss_cold, ss_hot and ff_cold from the sign-off decks with the new size):

| Bench | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim | code | 25 | 15 | 26 | 13 | 27 |
| trim | code, 10 mismatch samples | 23 to 29 | | | | |
| lna | nf_db | 4.569 | 3.890 | 5.250 | 4.035 | 5.310 |
| lna | s11_db | -10.91 | -10.87 | -12.15 | -9.36 | -10.91 |
| lna | m3_sat_margin | 2.60 | 1.78 | 2.16 | 3.37 | 3.42 |
| lna | m4_sat_margin | 2.28 | 1.62 | 1.79 | 2.83 | 2.72 |
| receiver | gain_db | 35.01 | | | | 32.99 |
| receiver | power_mw | 17.94 | | | | |
| tia_loop | pm_deg / cm_pm_deg | 70.8 / 91.1 | | | | |

| Crossing | nf_db | m3_sat_margin | m4_sat_margin |
|---|---|---|---|
| ff_hot_low_supply | 5.492 | 2.47 | 2.04 |
| ss_cold_passives_low | 4.035 | 1.60 | 1.55 |

- The mismatch codes are 23 25 27 25 25 27 28 29 23 27 (samples 1 to 10 at tt). The same samples at ss_hot give 22 to 30, and at ff_hot 25 to 31 (sample 8); the mismatch row is judged at tt only.
- Not run after the change: lna and receiver gain at ss_cold, ss_hot, ff_cold; tia_loop away from tt. M4 is outside the TIA loop.
- Cost: 0.02 dB of NF at tt and ff_hot at code 16, 0.025 dB at ff_hot_low_supply, which now sits 0.008 dB under the 5.5 dB row. The M4 margin at ss_cold_passives_low falls from 1.63 to 1.55.
- Kept. The low-supply NF and the trim centre now pull against each other with almost no room: any later change that costs NF at ff_hot_low_supply has to be paid back elsewhere, not by a wider M4.
