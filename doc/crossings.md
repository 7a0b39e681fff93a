# Corner crossings

Besides the five signed-off corners, we ran each block's shortest bench once at the crossings that the specification's ranges allow. Slow and cold is the ss_cold corner itself. The crossings are run by `make crossings`, outside CI, with the configuration in `benches/crossings.toml`. Every bench runs at the code that the trim picks at that crossing, on the extracted core.

| Crossing | Process | vdd | Temp | res, cap |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ss_hot_passives_low | ss | 1.62 V | 85 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

## Results

Extracted core, OTA and bias from their schematics, at the trimmed code, from `make crossings` on the circuits of this version (9 minutes of wall time on 8 cores). It ran before the model's IF roll-off and distortion runs joined the benches; they add figures and change none of those below.

| Crossing | code | nf_db | s11_db | m3, m4 margin | best code | gain_db | model error | wakeup_ns | pd_current_ua | pm, cm_pm (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low_supply | 14 | 5.49 | -10.39 | 2.35, 1.87 | 19 | 33.6 | 0.13 | 153 | 0.95 | 70.2, 69.8 |
| ss_cold_passives_low | 3 | 3.76 | -10.40 | 1.59, 1.96 | 8 | 34.5 | 0.52 | 203 | 0.59 | 72.2, 64.1 |
| ss_hot_passives_low | 18 | 5.20 | -10.84 | 1.91, 1.68 | 25 | 33.5 | 0.00 | 206 | 0.96 | 67.9, 68.1 |
| ff_cold_passives_high | 3 | 3.46 | -9.72 | 3.43, 3.33 | 5 | 37.2 | 0.41 | 210 | 0.80 | 82.9, 69.8 |
| ff_hot_passives_high | 16 | 4.88 | -10.36 | 3.42, 2.20 | 17 | 35.2 | 0.10 | 215 | 1.62 | 79.0, 71.1 |

Every row holds at the crossings, and the NF at the trimmed code is within 0.03 dB of the best code's. Power is specified at tt alone, so the 18.2 and 23.4 mW at the two ff crossings with 1.98 V are not held to the 19 mW row; `make crossings` ends with make's Error 1 for that row alone.

## Cases met

- The NF at ff_hot_low_supply was 5.68 dB at first. The CS current and the loads were changed for it (failure note "LNA noise figure over 5.5 dB at ff, 1.62 V, 85 C"). With the later sink, loads and OTA it fell to 5.07 dB on the schematic, and the drawn core's capacitance and the narrower M2 (failure note on S11 with the drawn core) bring it back to 5.49 dB, 0.007 dB under its limit: the thinnest margin in the design, and over the 5.2 dB we aimed for before drawing.
- The M3 saturation margin at ss_cold_passives_low was 1.42 against the 1.5 that the design review asks for. M3 was widened to 32 um then; with the CG current lower it is 24 um and the margin 1.59.
