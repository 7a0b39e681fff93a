# Corner crossings

Besides the five signed-off corners, we ran each block's shortest bench once at the crossings that the specification's ranges allow. Slow and cold is the ss_cold corner itself. The crossings are run by `make crossings`, outside CI, with the configuration in `benches/crossings.toml`. lna and trim hold the lna and trim_dac, tia_loop the mixer and ota, and receiver the bias.

| Crossing | Process | vdd | Temp | res, cap |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ss_hot_passives_low | ss | 1.62 V | 85 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

## Results

Schematic, trim code 16, from the last `make crossings` run before this note was committed.

| Crossing | nf_db | s11_db | m3, m4 margin | best code | gain_db | wakeup_ns | pd_current_ua | pm, cm_pm (deg) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low_supply | 5.49 | -10.98 | 2.47, 2.04 | 25 | 32.7 | 114 | 0.90 | 69.4, 89.6 |
| ss_cold_passives_low | 4.03 | -9.91 | 1.60, 1.55 | 14 | 36.0 | 148 | 0.58 | 73.2, 85.4 |
| ss_hot_passives_low | 5.44 | -11.36 | 1.91, 1.71 | 22 | 33.6 | 148 | 0.87 | 68.6, 83.8 |
| ff_cold_passives_high | 3.86 | -9.73 | 3.47, 2.84 | 15 | 37.4 | 169 | 0.97 | 74.3, 96.7 |
| ff_hot_passives_high | 5.08 | -11.40 | 3.52, 2.73 | 29 | 33.7 | 182 | 1.67 | 72.2, 97.1 |

Every row holds at the crossings. Power is specified at tt alone, so the 20.9 and 21.7 mW at the two ff crossings with 1.98 V are not held to the 19 mW row.

## Cases met

- The NF at ff_hot_low_supply was 5.68 dB at first. The CS current and the loads were changed for it (failure note "LNA noise figure over 5.5 dB at ff, 1.62 V, 85 C"). It is now 0.008 dB under its limit, the thinnest margin in the design.
- The M3 saturation margin at ss_cold_passives_low was 1.42 against the 1.5 that the design review asks for. M3 was widened to 32 um.
