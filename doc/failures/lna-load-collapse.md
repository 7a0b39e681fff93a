# o2 collapsing at the top codes

## What failed

With M4 at 40 um the margin row passed at code 16 (1.6 at ss_cold), but at code 31 o2 fell to 0.69 V at ss_cold and 0.73 V at ss_hot, and the replica ratio dropped to 15.

## Cause

The margin is taken at code 16, while the trim can ask for 1.5 times that current. The measure also takes Idsat at Vsd = vdd, which includes channel-length modulation and overstates how far the load is from leaving triode.

## Fix

M4 at 60 um. o2 stays above 1.2 V at code 31 at ss_cold and ss_hot, and the margin is 2.4 at ss_cold, code 16.

## Later

The CS current has since risen to about 5.1 mA at code 16, and M4 grew with it to 72 um. At code 31 o2 now sits near 1.0 V at ss_cold (0.93 V with the passives low), so the 1.2 V figure above no longer holds. The replica loop still closes there.
