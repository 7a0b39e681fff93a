# LNA noise figure over 5.5 dB at ff, 1.62 V, 85 C

## What failed

At the ff_hot_low_supply crossing (ff, 1.62 V, 85 C, passives low) the lna bench gave 5.68 dB at code 16 against the 5.5 dB row, and 5.55 dB at the best code (31). At ff_hot, the same corner at 1.98 V, it was 5.43 dB.

## Cause

Per-device `.noise` at code 16 (share of F, whole macro):

| Contributor | ff_hot | ff_hot_low_supply |
|---|---|---|
| M2, CS channel | 0.92 | 0.94 |
| M3 | 0.52 | 0.62 |
| M4 | 0.25 | 0.30 |
| R2, CG sink | 0.27 | 0.27 |
| OTA, all devices | 0.20 | 0.21 |
| Mixer switches | 0.06 | 0.09 |

- The loads have their gates at ground, so at 1.62 V they lose 0.36 V of drive. M3 carries the same 2.1 mA and sits at Vsd 0.36 V (o1 at 1.26 V), much nearer to saturation. Its channel noise then grows faster than its conductance falls.
- The DAC current falls with the supply, so M2 drops from 4.76 to 4.20 mA and gm2 from 70 to 62 mS, below the cancelling point.
- The LO swings 0 to vdd, so the switches are weaker at 1.62 V.

## Fix

- The trim_dac reference diode goes from 11 to 9 units, so every code gives 11/9 of the CS current (M2 5.1 mA at tt, code 16). Power at tt has room for it.
- M4 goes from 60 to 72 um (24 fingers of 3 um), scaled with the current, so o2 and the M4 margin stay where they were.
- M3 goes from 28 to 32 um (see the note on the M3 margin at passives low). At low supply the wider M3 sits deeper in triode and its share falls from 0.62 to 0.50.
- Result at ff_hot_low_supply, code 16: 5.47 dB. The margin is small (0.03 dB). A wider M4 (78 to 90 um) gains 0.02 to 0.03 dB more, but it moves the trim minimum back up to the end of the range, so we did not take it.
