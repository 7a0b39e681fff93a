# model_agreement, attempt 1: baseband sees the real part of the LNA's impedance

- Model: the RF current converts with 2 / pi, and the TIA sees Zs' = sum over n = 1, 3, 5 of 8 / (n pi)^2 Re Zs(n f_LO), the textbook rule for a current-driven commutating mixer whose RF impedance is the same in both sidebands. Gain 2/pi |y21| |Zt| Zs' / |Zs' + Zin|.
- Figure: |model - transient| at the trimmed code, whole sign-off run on the schematic after the low-noise OTA (before the wire loads of the core were removed):

| tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 0.61 dB low | 0.92 dB low | 1.71 dB low | 0.16 dB high | 0.52 dB low |

- Why short: the error follows the TIA's input impedance (largest at ss_hot, 201 ohm; smallest at ff_cold, 86 ohm), so the current division is overestimated. An ideal-switch mixer in ngspice (Norton source with R || C, Cdc 5 pF, 10 ohm switches, resistive and capacitive baseband loads; scratch runs) shows the same: with 0.05 pF at the RF node the rule is within 0.4 dB, with 0.5 pF it reads 1 to 2.7 dB low. The LNA's outputs carry about 0.5 pF per side, so the rule does not hold.
