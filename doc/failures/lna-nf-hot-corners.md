# LNA noise figure over 5.5 dB at the hot corners

## What failed

On the stand-in load at code 16 the NF is 6.20 dB at ss_hot and 6.09 dB at ff_hot, against the 5.5 dB row. At tt it is 5.28 dB, over the 3.8 dB budget. On the whole macro the TIA adds more (see below).

## Cause

At tt and code 16 the excess noise factor splits as follows (whole macro, LNA terms only):

| Contributor | F - 1 |
|---|---|
| CS channel, M2 | 0.91 |
| M3 | 0.35 |
| CG sink | 0.20 |
| M4 | 0.20 |
| CG channel residue | 0.02 |
| R1, replica, level shift | 0.01 |

The CS term is larger than the 0.65 budgeted because gm2 is 52 mS at 2.95 mA and the model's channel noise at 1 GHz is above the long-channel figure, with a visible 1/f share. The interface fixes the CS current at 20 I_dac, 3 mA at code 16, so more current is not ours to take. The loads cannot be weakened without losing the saturation margin.

On the whole macro the TIA inputs' noise voltage appears almost whole at o1 - o2, because o1 and o2 are high impedance next to the switch path. Across the OTA netlists met so far it added between 0.3 and 2.9 to F - 1 at tt, and with the final LNA the whole-macro NF at tt moved between 6.2 and 7.7 dB from OTA changes alone.

## What we tried

| Change, stand-in | NF at tt, dB | NF at ss_hot, dB | S11 at tt, dB |
|---|---|---|---|
| M2 600 um, C1 7.3 pF | 5.46 | 6.42 | -13.3 |
| M2 800 um, C1 10.9 pF (kept) | 5.28 | 6.20 | -12.2 |
| M2 1000 um, C1 14.5 pF | 5.18 | 6.08 | -11.1 |

## Status

Settled on the schematic. A resistor in series with Cf took the OTA's noise off o1 and o2 (failure note on the OTA through Cf), and the CS current rose to about 5.1 mA at code 16 (failure note on the low-supply crossing). The whole sign-off run gives 5.31 dB at ff_hot, the worst corner, and the ff_hot_low_supply crossing gives 5.49 dB.
