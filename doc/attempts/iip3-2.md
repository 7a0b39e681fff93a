# iip3, attempt 2: TIA gain 4 dB lower

- Changed: Rf from 2.4 to 1.51 kohm (L 9.2 to 5.8 um) and Rg with it (L 27.4 to 17.3 um), so the inputs stay near 0.33 V.
- Figure (the model's block runs at tt, code 15, as in attempt 1): conversion gain 33.6 dB (from 35.5; the current into the TIA rises as its input impedance falls from 141 to 104 ohm); IIP3 -11.47 dBm against -11.94; DSB NF estimate 5.66 dB against 5.58.
- Why short: 0.5 dB of IIP3 for 1.9 dB of gain. With a lower Rf the OTA's loop gain at 10 MHz falls and its output current barely moves, so the products referred to the antenna hardly change. Not kept.
