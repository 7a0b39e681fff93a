# LNA noise minimum past code 31 at ss_hot after the sink was raised

## What failed

Raising the CG sink from 250 to 330 and 375 ohm (with the CG current 25% lower) gave 0.1 to 0.15 dB of NF at every corner, but the best code by .noise went to 31 at ss_hot (and at tt, with the 9-unit DAC diode), so trim_code_inside would fail there.

## Cause

The ibcg pin is the gate of the Vb1 replica, the sink voltage plus M1's Vgs. A larger sink raises it, and at ss_hot (1.62 V) the ibcg PMOS was left with 0.13 V across it against a Vdsat of 0.19 V. Its current fell by 17% (66 against 79 uA), the CG transconductance with it, and the NF minimum moved to a higher CS current. The same device is short of headroom at ss_cold (failure note on the ibcg output).

## What we tried

Every candidate was run with the trim bench's 32-code .noise sweep and the lna bench at tt, ss_cold, ss_hot, ff_cold, ff_hot and the ff_hot_low_supply crossing (scratch runs outside the project, a grid of 72 sizings). Best code by .noise:

| Sink | CG current | M3, M4 | DAC diode | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, low supply |
|---|---|---|---|---|---|---|---|---|---|
| 250 ohm | 2.1 mA | 32, 67 um | 9 units (first cut) | 25 | 15 | 26 | 13 | 27 | |
| 375 ohm | 1.6 mA | 24, 54 um | 9 units | 28 | 19 | 31 | 15 | 25 | 23 |
| 330 ohm | 1.6 mA | 24, 60 um | 8 units | 29 | 20 | 31 | 14 | 24 | 23 |
| 330 ohm | 1.6 mA | 24, 60 um | 6 units | 20 | 13 | 26 | 6 | 15 | 14 |

## Fix

The sink at 330 ohm, the CG current at 1.74 mA (16 units of the ibcg output), and a DAC diode of 6 units, so that every code carries 1.5 times the CS current of the 9-unit diode. At the code that the trim picks the CS current is close to the first cut's at code 16. The NF minimum is then inside the range at every corner, and the NF at the picked code is 0.3 to 0.4 dB lower than the first cut's. The ibcg output is still short of saturation at ss_hot and ss_cold; a lower Vb1 scheme stays open (failure note on the ibcg output).

Closed later at M1 itself, with the body on the source and a lower CG current (failure note on the ibcg output); the best code at ss_hot is then 27.
