# LNA noise figure raised by the OTA through Cf

## What failed

With the mixer and TIA attached and the LO held, the lna bench gave 6.28 dB at tt and 6.79 and 6.85 dB at ss_hot and ff_hot, against the 5.5 dB row. Per-device `.noise` at tt and code 16 put 1.4 of F - 1 (of 3.24) in the OTA, more than any LNA device but M2.

| Contributor at tt | F - 1 |
|---|---|
| M2, CS channel | 0.88 |
| OTA, all devices | 1.40 |
| M3 | 0.40 |
| R2, CG sink | 0.21 |
| M4 | 0.20 |

The largest OTA terms were not the input pair but the CMFB-controlled load (M10, 0.34), the driver (M14, 0.18), the CMFB diode (M19, 0.14) and Rz (0.13).

## Cause

At 1 GHz the OTA is open loop and its output nodes are the noisiest in the TIA. Cf (2.5 pF) is 64 ohm there, so the output noise current of the second stage, and of the first stage through it, flows straight into the TIA input and through the closed switches into o1 and o2, which are high impedance next to it. A larger capacitor across the TIA inputs only splits that current: 1.6 pF instead of 1.2 pF gave 0.13 dB.

## Fix

- A 530 ohm res_high_po in series with each Cf (tia_feedback, xr5 and xr6). At 1 GHz the path from the OTA outputs is then about 600 ohm instead of 64. At 10 MHz it is 8% of Cf's reactance.
- The resistor puts a pole in the feedback factor near 160 MHz, which took the differential margin from 75 to 56 degrees. Cc in the ota went from 0.32 to 1.2 pF, which moves the crossover from 250 to about 80 MHz and brings the margin back to 69 to 79 degrees.
- The OTA share of F - 1 fell from 1.40 to about 0.3.
- With that, the CS current rose 1.6-fold (trim_dac diode from 18 to 11 units, I_dac near 245 uA at code 16, M2 4.3 mA at tt), and M2 went from 800 to 700 um (replica 40 to 35 um) to get S11 at ff_cold back from -9.06 to -9.46 dB.
