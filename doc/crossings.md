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

Extracted core, OTA and bias from their schematics, at the trimmed code, from the command of `make crossings` on the circuits of this version (the OTA whose settle window re-arms in power-down), run alone (27 minutes of wall time on 8 cores). The wake-up after 100 ns with en low is the receiver bench's second wake-up.

| Crossing | code | nf_db | s11_db | m3, m4 margin | best code | gain_db | model error | wakeup_ns | wake-up after 100 ns off (ns) | pd_current_ua | pm, cm_pm (deg) | IIP3 (dBm, model) | ibcg margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low_supply | 15 | 5.33 | -10.02 | 2.93, 1.81 | 18 | 31.9 | 0.12 | 179 | 177 | 0.95 | 70.4, 76.2 | -8.1 | 314 |
| ss_cold_passives_low | 7 | 3.73 | -10.57 | 1.94, 1.73 | 7 | 33.6 | 0.27 | 285 | 267 | 0.58 | 70.6, 72.7 | -10.4 | 254 |
| ss_hot_passives_low | 20 | 5.16 | -10.12 | 2.34, 1.56 | 25 | 32.3 | 0.30 | 251 | 234 | 0.96 | 67.7, 75.5 | -9.2 | 242 |
| ff_cold_passives_high | 6 | 3.36 | -10.07 | 4.18, 2.95 | 5 | 36.0 | 0.35 | 144 | 144 | 0.79 | 77.7, 82.6 | -9.6 | 547 |
| ff_hot_passives_high | 18 | 4.71 | -9.87 | 4.30, 2.06 | 17 | 33.5 | 0.20 | 123 | 124 | 1.61 | 80.4, 81.3 | -9.0 | 524 |

Every row holds at the crossings, and the NF at the trimmed code is within 0.01 dB of the best code's. Power is specified at tt alone, so the 17.6 and 22.7 mW at the two ff crossings with 1.98 V are not held to the 19 mW row; signoff reports that row missed at ff_hot_passives_high for that reason alone. IIP3, a stretch row, is missed at every crossing (-8.1 to -10.4 dBm).

## Cases met

- The NF at ff_hot_low_supply was 5.68 dB at first. The CS current and the loads were changed for it (failure note "LNA noise figure over 5.5 dB at ff, 1.62 V, 85 C"). With the later sink, loads and OTA it fell to 5.07 dB on the schematic, and the drawn core's capacitance and the narrower M2 (failure note on S11 with the drawn core) brought it back to 5.49 dB. With the redrawn core's wiring and the OTA's push-pull output stage it is 5.33 dB, still over the 5.3 dB aimed for (three recorded attempts at that aim), and the thinnest NF margin in the design.
- The M3 saturation margin at ss_cold_passives_low was 1.42 against the 1.5 that the design review asks for. M3 was widened to 32 um then; with the CG current lower it is 24 um and the margin 1.94.
