# Bleed sources too noisy

## What failed

With bleed sources beside the loads, NF at tt on the stand-in was 6.2 to 6.5 dB, against 5.9 dB with the loads alone.

## Cause

A triode load with Idsat at ss_cold 1.5 times its DC current has only 0.15 to 0.2 V across it at tt. A bleed source in parallel must stay saturated in that headroom, so its overdrive is under 0.1 V and its gm/Id is 15 to 20 per volt. A 1.6 mA bleed then has 25 to 30 mS of channel noise at the output, several times the load's own 4kT/r. The PMOS diodes that set the bleed gates also needed to be very wide, and their reference noise reached o1 and o2 through the mirror ratio.

## Fix

No bleed sources. M3 and M4 carry the whole DC current and are sized for the saturation margin. r3 and r4 come out near 170 and 65 ohm at tt, the same order as the mixer side's load at 1 GHz.
