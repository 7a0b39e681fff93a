# ota: TIA output noise set by the first-stage loads

## What failed

Through the running mixer the TIA sees the LNA's output resistance at baseband, about 142 ohm across its inputs. With that source the TIA's output noise at 10 MHz was 125 nV/sqrt(Hz) at tt, against about 59 nV/sqrt(Hz) from the LNA and the antenna, so the OTA set the receiver's noise figure. A `.noise` breakdown at tt put 67% of the output noise power in the CMFB-controlled loads M9 and M10 (flicker and channel noise in about equal parts), 16% in the midpoint loads M7 and M8 and 17% in the input pair.

## Cause

- At 10 MHz the OTA's open-loop gain, about 30, is no larger than the noise gain 1 + Zf / 142 ohm, about 31. The loop gain there is near 1, so the output noise is close to half the open-loop gain times the OTA's input noise. More gain bandwidth lowers the input impedance but raises the noise by the same step, so only the OTA's input noise density can fall.
- The first-stage loads were NMOS current sources at 0.1 to 0.17 V of overdrive, with gm 1.5 mS each against the pair's 2.9 mS. In the kit's models the drain noise of these NMOS is about three times that of the PMOS pair for the same gm.
- M9 and M10 mirror the CMFB diode M19, so they cannot be resized alone. Shrinking them alone broke the operating point.

## Fix

- Pair and tail: the tail at 18 units, 0.84 mA, and the pair at 1440 um, 0.42 mA each in weak inversion (gm 6.6 mS). The output stage falls from 0.72 to 0.44 mA a side (M11, M12 at 46 um), which pays for it. M5 and M6 stay at 1/10 of the pair.
- Loads: M9 and M10 carry all the load current, 0.44 mA, over 0.85 kohm source resistors R8 and R9 (0.37 V), so their noise is close to 4kT/R. Their gates sit on mid, which R1 and R2 (25 kohm) tie to the x midpoint and M29 (1.5 units) lifts 0.4 V above it. They are a current source to the difference and a diode to common mode. M7 and M8 are removed.
- CMFB: it now takes current from mid through M30 (3/4 of M19). The gates of the CMFB pair are swapped (M17 on vcm, M18 on sense), so that a high output common mode raises cm_drive. The loop still breaks between cm_drive and cm_control.
- Common-mode loop through Rf (failure note "ota: common-mode loop gain negative at DC"): with twice the tail current, and the tail's gds with it, that inner positive loop reached a gain of 2 to 7 with fixed sinks. R10, 100 ohm under the common source of M13 and M14, cuts the common-mode gain of the second stage 2.5-fold and leaves the difference alone. With the loads as a common-mode diode, x has 1.1 to 1.7 kohm to common mode, and the inner loop gain is 0.27 to 0.85, against 0.17 to 0.84 before.
- M13 and M14 at L = 0.2 um (200 um) keep the DC gain at ff_hot. Cc at 2.4 pF (34.7 um) puts the input impedance at 10 MHz under the first cut's at every corner. M19 and M20 at 10 um.
- Supply current of the OTA with ibias, at tt: 1.932 mA (tail 0.84, output stage 2 x 0.44, CMFB tails 0.09, mid lift 0.07, unit diode 0.05), against 1.945 mA before.

## Results

Schematic, five corners. The TIA figures come from `.ac` and `.noise` of the TIA alone at trim code 10, with the macro's bias, the mixer switches off and a noiseless 142 ohm across the inputs. The margins come from `signoff sim signoff/tuprx.toml tia_loop --corner C`. The inner loop gain is 1 - Z_held / Z_free, from x's common-mode impedance with the CMFB held, with the input common mode held and with it free.

| Figure | Limit | Before: tt, ss_cold, ss_hot, ff_cold, ff_hot | After: tt, ss_cold, ss_hot, ff_cold, ff_hot |
|---|---|---|---|
| TIA output noise at 10 MHz (nV/sqrt(Hz)) | 45 at tt, 55 | 125.1, 113.9, 128.4, 107.4, 124.0 | 40.3, 33.5, 41.7, 34.5, 45.3 |
| Input impedance at 10 MHz (ohm) | no higher than before | 144.5, 141.4, 202.6, 95.9, 148.5 | 138.6, 136.3, 200.7, 85.6, 133.5 |
| Transimpedance at 10 MHz (ohm) | within 0.3 dB | 4356, 4608, 4811, 3781, 3957 | 4371, 4618, 4820, 3805, 3993 |
| pm_deg | at least 60 | 72.9, 80.3, 75.3, 72.3, 69.9 | 76.8, 82.7, 79.1, 75.5, 70.8 |
| cm_pm_deg | at least 50 | 91.0, 94.8, 91.7, 89.1, 90.4 | 67.7, 66.7, 69.4, 66.2, 69.0 |
| Inner common-mode loop gain | under 1 | 0.32, 0.84, 0.50, 0.28, 0.17 | 0.38, 0.85, 0.48, 0.33, 0.27 |
| IF common mode less vcm (mV) | | +24, +33, +27, 0, +8 | -3, -1, -28, +14, +5 |
| OTA supply current (mA) | no more than before at tt | 1.945, 1.639, 1.797, 2.115, 2.220 | 1.932, 1.687, 1.840, 2.022, 2.133 |

At ss_cold the tail has 0.14 V over its Vdsat (0.10 before) and the CMFB tails 0.04 V (0.01 before). With en low every node goes to its off rail as before, and a transient started with both outputs and both inputs high returns to the operating point at every corner. In 10 mismatch samples at tt, ss_cold and ss_hot the noise spans at most 0.6 nV/sqrt(Hz) and cm_pm_deg stays above 66.

Whole receiver, trim code 16, `signoff sim signoff/tuprx.toml receiver --corner C`:

| Corner | gain_db before, after | power_mw before, after | wakeup_ns before, after | pd_current_ua before, after |
|---|---|---|---|---|
| tt | 36.01, 36.28 | 18.38, 18.35 | 153.5, 153.5 | 0.91, 0.97 |
| ss_cold | 37.72, 37.90 | 13.07, 13.14 | 242.4, 242.4 | 0.88, 0.94 |
| ff_hot | 34.51, 35.18 | 23.86, 23.69 | 85.9, 107.1 | 1.13, 1.19 |

The OTA also reaches the LNA at 1 GHz through Cf. The lna bench's nf_db falls by 0.10 to 0.18 dB at the five corners (4.21 to 4.03 dB at tt) and by 0.09 dB at ff_hot_low_supply, the thinnest NF margin (5.16 to 5.07 dB). The trim bench's best code moves from 20 to 14 at tt, and the 10 mismatch samples at tt span 12 to 18 instead of 16 to 25.
