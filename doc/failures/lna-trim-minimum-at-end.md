# LNA noise minimum outside the trim range

## What failed

The trim bench picks code 31 at every corner, so the noise figure minimum lies past the top of the DAC range and the trim restores nothing. With the mixer and TIA stand-in (Cdc 5 pF, 20 ohm switches, 4 pF and 3 pF at the TIA inputs, Rf 2.4 kohm and Cf 2.5 pF to a fixed node) the NF at tt falls monotonically with code:

| Code | 0 | 8 | 16 | 24 | 31 |
|---|---|---|---|---|---|
| NF at tt, dB | 6.18 | 5.59 | 5.28 | 5.10 | 5.01 |

At the other corners the ends and the middle give:

| Corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| ss_cold | 5.06 | 4.48 | 4.39 |
| ss_hot | 7.18 | 6.20 | 5.88 |
| ff_cold | 5.00 | 4.35 | 4.24 |
| ff_hot | 7.18 | 6.09 | 5.72 |

The trim bench on the whole macro gives the same picture, code 31 at all five corners.

## Cause

The cancelling condition gm2 (Rs || Rsink) = r3 / r4 in the architecture notes (Signal path and gain) assumes that the common mode at o1 and o2 sees only the loads. At 1 GHz with the LO held it does not. We drove o1 and o2 with test currents in the whole macro at tt:

| Impedance at 1 GHz | Common mode | Differential, per side |
|---|---|---|
| o1, LNA alone | 178 ohm | 173 ohm |
| o1, mixer and TIA attached | 75 ohm | 70 ohm |
| o2, LNA alone | 51 ohm | 78 ohm |
| o2, mixer and TIA attached | 43 ohm | 44 ohm |

So the mixer side loads each output with about 120 to 130 ohm, in common mode as much as differentially. The LNA then works in current mode. Each output sees a grounded load, r3 or r4 in parallel with the mixer side, so the floating-load condition does not apply and the CG channel noise stays almost cancelled over the whole range. Its residue is 0.02 of F - 1 at code 16, against 0.9 for the CS channel, which falls as 1/gm2. A minimum needs a term that rises with code faster than the CS term falls, and the residue is a factor of four too shallow even at the range ends.

## What we tried

| Change, whole macro at tt, earlier sizes (M2 600 um, M4 40 um) and OTA | Picked code | Best NF, dB |
|---|---|---|
| M4 at 100, 200, 400 um (r4 down to about 25 ohm) | 31 | 5.36, 6.68, 8.10 |
| M2 at 100 and 150 um | 31 | 6.61, 6.20 |
| M2 at 200 and 300 um | 28, 29 | 5.96, 5.61 |

A lower r4 moves the cancelling point up but adds its own noise faster than the residue grows. A narrow M2 gives a shallow shoulder near the top (under 0.002 dB deep), made by M2's falling gm/Id and o2's headroom, not by cancelling. A minimum placed by starving o2's headroom would move with corner by several codes, so we did not use it.

## Status

Settled on the schematic. Three recorded attempts (attempt notes for trim_code_inside) did not bring the minimum inside within the noise margin. The later changes did: the CS current at about 5.1 mA at code 16, M3 at 32 um and M4 at 67 um (attempt notes for trim_code_inside_mismatch). The best code by .noise is then 25 at tt, 15 at ss_cold, 26 at ss_hot, 13 at ff_cold and 27 at ff_hot, and 23 to 29 over the 10 mismatch samples at tt (whole sign-off run). The room is small: sample 8 sits at 29, and the same M4 leaves the NF at the ff_hot_low_supply crossing 0.008 dB under its limit.

The floating-load condition still does not hold. The mixer side's common-mode impedance at the RF would have to rise well above r3 for it to.
