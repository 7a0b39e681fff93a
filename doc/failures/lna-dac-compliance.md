# DAC output headroom

## What failed

The DAC gave 11% less than its ratio at every corner (134 uA at code 16, tt).

## Cause

The idac pin is the replica's drain, held at o2's voltage, which is only 0.2 to 0.3 V below vdd because M3 and M4 are triode loads. The unit sources run with 0.2 V across them while the diode has its full Vsg, and channel-length modulation at L = 0.5 um takes the difference. A cascode needs another 0.2 V that is not there.

## Fix

- Units widened to 4 um (Vov near 0.1 V).
- The diode is 18 half-LSB units instead of 21. This makes up the 10% from the output headroom and the 7% that the replica diode M8 takes from I_dac.

The DAC now gives 77, 156 and 228 uA at codes 0, 16 and 31 at tt, and 150 uA at code 16 at ss_cold. The gain error moves by about 5% across corners, which the trim absorbs as a shift of a few codes.
