# Load strips over the via limit

## What failed

Drawing the DC paths for code 31 and ff_hot (9 mA in M4), the loads' single row of 3 um fingers could not take its current. Each strip of M4 carries two fingers, 0.9 mA, and reached its net through one of three met2 bands (o1, vdd, o2) laid across the 3 um strip: two via1 cuts a band, 0.45 mA a cut against 0.25.

## Cause

A strip's current grows with its finger width, and so does the room for bands across it, but three nets share that room. For 0.25 mA a cut the three bands need 0.93 of the strip's length, before the spacing between them.

## Fix

M3 and M4 in 2 um fingers (12 and 30, the same 24 and 60 um) in one row, in pairs about a drain as before. Each strip has its own met2 stub with via1 all along it (six cuts), and a via2 array from the stub up to its net's met3 band: o2 lowest, over the row, then vdd, then o1. o2 drops to M2 and o1 rises to M1 on met3 verticals, and vdd comes down on met4 to a via3 array along its band. The worst cut then carries 0.2 mA (DC path table).
